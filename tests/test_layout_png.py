"""Run record and text chunk of the layout picture."""

import struct
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import layout_png  # noqa: E402

# a 1x1 white PNG: signature, IHDR, IDAT and IEND
PIXEL = bytes.fromhex(
    "89504e470d0a1a0a0000000d4948445200000001000000010802000000907753de"
    "0000000c49444154789c63f8ffff3f0005fe02fe0def46b80000000049454e44ae426082")


def chunks(png):
    # walk the chunks, checking each CRC
    found, offset = [], 8
    while offset < len(png):
        length, kind = struct.unpack(">I4s", png[offset:offset + 8])
        data = png[offset + 8:offset + 8 + length]
        (crc,) = struct.unpack(">I", png[offset + 8 + length:offset + 12 + length])
        assert crc == zlib.crc32(kind + data), kind
        found.append((kind, data))
        offset += 12 + length
    return found


def test_text_chunk_sits_before_the_end():
    marked = layout_png.with_text(PIXEL, "Source", "run at commit 1234abc")
    listed = chunks(marked)
    assert [kind for kind, _ in listed] == [b"IHDR", b"IDAT", b"tEXt", b"IEND"]
    assert listed[2][1] == b"Source\0run at commit 1234abc"


def test_record_names_its_commit(tmp_path):
    (tmp_path / "flow_run.txt").write_text("command = python3 benches/flow.py /x\ncommit = 1234abc\nfolder = /x\n")
    source = layout_png.run_record(tmp_path)
    assert "1234abc" in source and "python3 benches/flow.py /x" in source


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        layout_png.run_record(tmp_path)
    (tmp_path / "flow_run.txt").write_text("folder = /x\n")
    with pytest.raises(SystemExit):
        layout_png.run_record(tmp_path)


def test_file_without_an_end_fails():
    with pytest.raises(SystemExit):
        layout_png.with_text(PIXEL[:-12], "Source", "run")
