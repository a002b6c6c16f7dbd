"""Icarus reset test of ctrl: no unknown output after reset, and bias_fast high in reset."""

import re
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "tests" / "logic" / "reset"


def test_reset_has_no_unknown_outputs():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no RTL found in rtl/"
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "reset_tb.vvp"
    print("compiling reset_tb with iverilog", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                               str(HERE / "reset_tb.sv"), *map(str, sources)],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}"

    print("running reset_tb in vvp", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=BUILD,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(run.stdout, flush=True)
    found = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    checks = re.search(r"^reset_checks = (\d+)$", run.stdout, re.M)
    bypass = re.search(r"^reset_bypass_errors = (\d+)$", run.stdout, re.M)
    assert found and checks and bypass, "reset_tb printed no result"
    assert int(checks.group(1)) > 0, "reset_tb checked nothing"
    assert int(found.group(1)) == 0, f"{found.group(1)} output bits unknown after reset"
    assert int(bypass.group(1)) == 0, f"bias_fast wrong at {bypass.group(1)} checks"
    assert run.returncode == 0, f"vvp exited {run.returncode}"
