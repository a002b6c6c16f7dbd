#!/usr/bin/env python3
"""Routed layout of the logic."""

import struct
import sys
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots" / "logic_layout.png"
GDS = Path("orfs") / "results" / "asap7" / "ctrl" / "base" / "6_final.gds"
PIXELS = 560
# Only routing metal and the cell outlines are drawn, in solid colours, so the cells'
# own device layers don't hide the routing (name, GDS layer, colour, filled).
# KLayout draws the first entry on top.
LAYERS = (
    ("M7", 70, 0x1fa3a3, True),
    ("M6", 60, 0x8a4fc9, True),
    ("M5", 50, 0xe69a1e, True),
    ("M4", 40, 0x2e9e4a, True),
    ("M3", 30, 0xd83c3c, True),
    ("M2", 20, 0x3c78d8, True),
    ("BOUNDARY", 100, 0xe8e8e8, False),
)


def run_record(folder):
    # read the bench's record of the run
    record = folder / "flow_run.txt"
    if not record.is_file():
        sys.exit(f"layout_png: no {record}; give the folder of a flow run")
    fields = dict(line.split(" = ", 1) for line in record.read_text().splitlines() if " = " in line)
    if "commit" not in fields:
        sys.exit(f"layout_png: {record} names no commit")
    return f"ctrl routed by {fields.get('command', 'benches/flow.py')} at commit {fields['commit']} in {folder}"


def with_text(png, key, value):
    """The PNG with a tEXt chunk added before its end."""
    body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = png.rfind(b"IEND") - 4
    if end < 8:
        sys.exit("layout_png: klayout wrote no PNG end chunk")
    return png[:end] + chunk + png[end:]


def main():
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png: no klayout module here; run this with $PYTHON_EXE")
    if len(sys.argv) != 2:
        sys.exit("usage: $PYTHON_EXE scripts/layout_png.py RUN_FOLDER")
    folder = Path(sys.argv[1]).resolve()
    gds = folder / GDS
    if not gds.is_file():
        sys.exit(f"layout_png: no {gds}")
    source = run_record(folder)

    # load the layout
    print(f"layout_png: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.max_hier()

    # draw the metals
    view.clear_layers()
    for name, layer, colour, filled in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/0@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if filled else 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_fit()

    # draw, then name the run inside the file
    OUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(OUT), PIXELS, PIXELS, 0, 2, 0, db.DBox(), False)
    OUT.write_bytes(with_text(OUT.read_bytes(), "Source", source))
    print(f"layout_png: {OUT.relative_to(ROOT)}, {OUT.stat().st_size / 1024:.0f} kB, from {source}", flush=True)


if __name__ == "__main__":
    main()
