#!/usr/bin/env python3
"""Results table of the datasheet."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow", "fast")
OUT = ROOT / "doc" / "results.rst"

# where each bench's figures come from
SOURCES = {
    "lock": "schematic, whole loop",
    "loop": "schematic, transistor run",
    "model": "model, gains from block runs",
    "monitor_ref": "Python reference",
    "logic": "logic bench (Icarus)",
    "flow": "routed logic (flow)",
}
SETTLING_ROWS = {"lock_every_corner", "settle_signs"}
SETTLING = "settling run, behavioural ring fitted at the corner"
WIRE_STAND_IN = "schematic, wire loads doubled as the layout stand-in"


class TableError(RuntimeError):
    pass


def rows(paths):
    """Spec rows of the limits and configuration files, in their order."""
    found = []
    for path in paths:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    if not found:
        raise TableError(f"no [[spec]] rows in {', '.join(str(path) for path in paths)}")
    return found


def read_values(label, folder):
    """{row: {corner: [(where, value)]}} and the unit of each row, from one run's values.csv."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise TableError(f"{label}: no values.csv in {folder}")
    values, units = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise TableError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            corner = line["where"].split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise TableError(f"{path}: row {line['row']} at an unknown corner {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError as error:
                raise TableError(f"{path}: row {line['row']} has no number ({line['value']!r})") from error
            values.setdefault(line["row"], {}).setdefault(corner, []).append((line["where"], value))
            units[line["row"]] = line["unit"]
    return values, units


def margin(value, low, high):
    """Distance of a value inside its limits, negative outside."""
    distances = [value - low] if low is not None else []
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(points, low, high):
    return min(points, key=lambda point: margin(point[1], low, high))


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at most {high:g}" if high is not None else f"at least {low:g}"


def source(spec):
    bench = spec["figure"].split(".")[0]
    if spec["name"] in SETTLING_ROWS:
        return SETTLING
    if spec.get("at", {}).get("wire"):
        return WIRE_STAND_IN
    return SOURCES.get(bench, "schematic")


def table(specs, runs, pending):
    """List-table lines, a row of the specification each."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
        "     - tt",
        "     - slow",
        "     - fast",
        "     - Margin",
        "     - From",
        "     - Run",
    ]
    for spec in specs:
        name = spec["name"]
        low, high = spec.get("min"), spec.get("max")
        if low is None and high is None:
            raise TableError(f"row {name} has no limit")

        # the newest run that has the row
        chosen = next(((label, values, units) for label, values, units in reversed(runs) if name in values), None)
        unit = spec.get("unit", "")
        cells = []
        if chosen is None:
            cells = ["", "", ""]
            margin_text = "not measured"
            run_text = "none"
        else:
            label, values, units = chosen
            unit = units.get(name, unit)
            every = []
            for corner in CORNERS:
                points = values[name].get(corner, [])
                every += points
                cells.append(f"{worst(points, low, high)[1]:.4g}" if points else "")
            where, value = worst(every, low, high)
            distance = margin(value, low, high)
            verdict = "met" if distance >= 0 else "missed"
            margin_text = f"{distance:+.3g} {unit} at {where} ({verdict})".replace("  ", " ")
            run_text = label
        notes = []
        if spec.get("stretch"):
            notes.append("stretch")
        if name in pending:
            notes.append("pending")
        title = name + (f" ({', '.join(notes)})" if notes else "")
        lines += [
            f"   * - {title}",
            f"     - {limit_text(low, high)} {unit}".rstrip(),
            *(f"     - {cell}".rstrip() for cell in cells),
            f"     - {margin_text}",
            f"     - {source(spec)}",
            f"     - {run_text}",
        ]
    return lines


def pending_rows(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="LABEL=FOLDER",
                        help="a run's label and its signoff spec folder, later runs taking precedence")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args()

    # read every run
    runs = []
    for item in arguments.runs:
        label, separator, folder = item.partition("=")
        if not separator or not label or not folder:
            raise TableError(f"{item!r} is not LABEL=FOLDER")
        print(f"results_table: reading {label} from {folder}", flush=True)
        runs.append((label, *read_values(label, folder)))

    # write the table
    specs = rows([ROOT / "signoff" / "ridal.limits.toml", ROOT / "signoff" / "ridal.toml"])
    lines = [
        ".. Generated by scripts/results_table.py from the signoff runs named in its Run column. Do not edit.",
        "",
        *table(specs, runs, pending_rows(ROOT / "signoff" / "pending")),
        "",
    ]
    arguments.out.write_text("\n".join(lines))
    print(f"results_table: {len(specs)} rows into {arguments.out}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError, tomllib.TOMLDecodeError) as failure:
        sys.exit(f"results_table: {failure}")
