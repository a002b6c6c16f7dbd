#!/usr/bin/env python3
"""Datasheet plots."""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"
sys.path.insert(0, str(ROOT / "benches"))

# the windows that the lock bench judges
from lock import SETTLED, TAIL  # noqa: E402


def newest(bench, corner, name):
    # take the newest run of the bench, from signoff run or signoff sim
    found = [path for path in (ROOT / "build" / "signoff").glob(f"*/spec/{bench}/{corner}/{name}") if path.is_file()]
    if not found:
        raise SystemExit(f"plots: no {name} from bench {bench} at {corner}; run the bench first")
    return max(found, key=lambda path: path.stat().st_mtime)


def rows(path):
    # skip the generator's comment lines
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def tuning(corner="tt"):
    source = newest("osc", corner, "osc_tuning.csv")
    table = rows(source)
    bands = sorted({int(row["band"]) for row in table})
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in bands:
        points = sorted((int(row["fine"]), float(row["f_GHz"])) for row in table if int(row["band"]) == band)
        axes.plot([code for code, _ in points], [value for _, value in points], color="tab:blue", lw=0.8)
    axes.axhspan(2.5, 4.0, color="tab:green", alpha=0.12, label="2.5 to 4.0 GHz")
    axes.set_xlabel("fine code")
    axes.set_ylabel("ck0 frequency (GHz)")
    axes.set_title(f"Tuning curves, 32 bands, {corner}, transistors (osc bench)", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    target = OUT / f"tuning_{corner}.png"
    figure.savefig(target)
    print(f"plots: {target.relative_to(ROOT)} from {source.relative_to(ROOT)}")


def lock(corner="tt", judged=SETTLED, tail=TAIL):
    source = newest("lock", corner, "lock_error.csv")
    table = rows(source)
    cycles = [int(row["cycle"]) for row in table]
    error = [float(row["error_ps"]) for row in table]
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110)
    for axes in (whole, zoom):
        axes.plot(cycles, error, marker=".", lw=0.8)
        axes.axhline(0, color="grey", lw=0.5)
        # the cycles that lock_typical judges, and the last ones of the lock-point rows
        axes.axvspan(cycles[-judged] - 0.5, cycles[-1] + 0.5, color="tab:green", alpha=0.10,
                     label=f"last {judged} cycles")
        axes.axvspan(cycles[-tail] - 0.5, cycles[-1] + 0.5, color="tab:green", alpha=0.15,
                     label=f"last {tail} cycles")
        axes.set_xlabel("reference cycle")
    whole.set_ylabel("fb - ref at the PFD (ps)")
    whole.legend(fontsize=7, loc="upper right")
    window = error[-judged:]
    zoom.set_xlim(cycles[-judged] - 1, cycles[-1] + 1)
    zoom.set_ylim(min(window) - 1, max(window) + 1)
    zoom.set_title(f"last {judged} cycles", fontsize=8)
    figure.suptitle(f"Time error from presets, whole loop on transistors, {corner} (lock bench)", fontsize=9)
    figure.tight_layout()
    target = OUT / f"lock_{corner}.png"
    figure.savefig(target)
    print(f"plots: {target.relative_to(ROOT)} from {source.relative_to(ROOT)}")


def phase_noise(corner="tt"):
    # take a saved run's CSV where one is named, since every signoff sim empties its folder
    if corner.endswith(".csv"):
        source = Path(corner).resolve()
        if not source.is_file():
            raise SystemExit(f"plots: no {corner}")
    else:
        source = newest("model", corner, "phase_noise.csv")
    with open(source) as handle:
        origin = handle.readline().lstrip("# ").strip()
    found = re.search(r"corner (\w+)", origin)
    if not found:
        raise SystemExit(f"plots: {source} does not say its corner on its first line")
    corner = found.group(1)
    table = rows(source)
    if not table:
        raise SystemExit(f"plots: {source} holds no rows")
    names = [name for name in table[0] if name not in ("ratio", "offset_hz")]

    # pick the ratio with the most time jitter, the phase noise's integral over the ratio squared
    ratios = sorted({int(row["ratio"]) for row in table})

    def jitter(ratio):
        picked = [row for row in table if int(row["ratio"]) == ratio]
        offsets = [float(row["offset_hz"]) for row in picked]
        total = [sum(10 ** (float(row[name]) / 10) for name in names) for row in picked]
        power = sum((a + b) / 2 * (f1 - f0) for a, b, f0, f1 in zip(total, total[1:], offsets, offsets[1:]))
        return power / ratio ** 2

    ratio = max(ratios, key=jitter)
    picked = [row for row in table if int(row["ratio"]) == ratio]
    offsets = [float(row["offset_hz"]) / 1e6 for row in picked]
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    total = [0.0] * len(picked)
    for name in names:
        values = [float(row[name]) for row in picked]
        total = [sum_ + 10 ** (value / 10) for sum_, value in zip(total, values)]
        if max(values) > -200:
            axes.semilogx(offsets, values, lw=0.9, label=name)
    axes.semilogx(offsets, [10 * math.log10(value) for value in total], color="black", lw=1.2, ls="--", label="sum")
    axes.set_xlabel("offset (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(bottom=max(min(10 * math.log10(value) for value in total) - 40, -200))
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    rms = math.sqrt(jitter(ratio) * 2) / (2 * math.pi * 250e6) * 1e12
    axes.set_title(f"Closed-loop phase noise by source, N = {ratio}, {corner}, {rms:.1f} ps rms (model bench estimate)",
                   fontsize=9)
    figure.text(0.01, 0.005, origin, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    target = OUT / f"phase_noise_{corner}.png"
    figure.savefig(target)
    print(f"plots: {target.relative_to(ROOT)} from {source} ({origin})")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    wanted = sys.argv[1:] or ["tuning", "lock"]
    for name in wanted:
        kind, _, corner = name.partition(":")
        action = {"tuning": tuning, "lock": lock, "phase_noise": phase_noise}[kind]
        action(corner) if corner else action()


if __name__ == "__main__":
    main()
