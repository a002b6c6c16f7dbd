"""Smoke test of the ctrl co-simulation under ngspice."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ridal import cosim, measure, monitor, spice  # noqa: E402

KIT_CELLS = Path("/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp")
MODELS = Path("/opt/pdk/asap7/models/ngspice/7nm_TT.pm")
OSDI = Path("/opt/pdk/asap7/models/osdi/bsimcmg.osdi")
SCRATCH = ROOT / "build" / "tests" / "cosim"
VDD = 0.7

BAND, FINE, ICP, RATIO = 7, 512, 9, 13
P_CODE, S_CODE = 5, 3


def kit_subcircuits(names, target):
    """Copy kit cells and the parasitic subcircuits they call, M devices renamed to N."""
    blocks = {}
    current = None
    text = KIT_CELLS.read_text()
    for line in text.splitlines():
        head = line.split()
        if head and head[0].lower() == ".subckt":
            current = head[1]
            blocks[current] = []
        if current is not None:
            blocks[current].append(line)
            if head and head[0].lower() == ".ends":
                current = None

    # gather the cells and what they instantiate
    wanted, queue = [], list(names)
    while queue:
        name = queue.pop()
        if name in wanted:
            continue
        if name not in blocks:
            raise FileNotFoundError(f"{name} not in {KIT_CELLS}")
        wanted.append(name)
        joined = "\n".join(blocks[name]).replace("\n+", " ")
        for line in joined.splitlines():
            if line[:1].lower() == "x":
                queue.append(line.split()[-1] if "$" not in line else line.split("$")[0].split()[-1])

    # rename the devices for the OSDI model, which takes no W
    lines = [f"* {', '.join(names)} from {KIT_CELLS.name}, converted for the OSDI model by tests/cosim"]
    for name in reversed(wanted):
        for line in blocks[name]:
            if line.startswith("M"):
                line = re.sub(r"\s[Ww]=\S+", "", "N" + line)
            lines.append(line)
    target.write_text("\n".join(lines) + "\n")
    return target


def run_smoke(case, bb_level, limits):
    folder = SCRATCH / case
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    header = folder / "header.spice"
    header.write_text(f"* typical\n.include {MODELS}\n.temp 25\n.param vdd={VDD}\n")
    cells = kit_subcircuits([cosim.INVERTER], folder / "kit_cells.spice")

    lines = cosim.spice_lines(folder, BAND, FINE, ICP, RATIO, VDD, monitor=(0, *limits))

    # Johnson state of a 4 GHz ring, state0 150 ps ahead of clk_div8, each bit one ring cycle later
    for bit in range(4):
        lines.append(f"vstate{bit} state{bit} 0 pulse(0 {{vdd}} {0.85 + 0.25 * bit:.2f}n 20p 20p 0.98n 2n)")
    lines += [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vreset rst_n 0 pwl(0 0 4n 0 4.02n {vdd})",
        "vreference refclk 0 pulse(0 {vdd} 0.3n 20p 20p 1.98n 4n)",
        "vclock clk_div8 0 pulse(0 {vdd} 1n 20p 20p 0.98n 2n)",
        "vfeedback fb 0 pulse(0 {vdd} 1.3n 20p 20p 1.23n 2.5n)",
        f"vsign bb 0 {bb_level * VDD}",
        ".options method=trap",
        ".tran 5p 160n",
    ]
    corner = spice.Corner(name="tt", vdd=VDD, temp=25, rscale=1, cscale=1, wire=1, ratio=RATIO,
                          header=header, netlist=cells, folder=folder)
    waves = [f"v({net})" for net in ("refclk", "clk_div8", "rst_n", *cosim.OUTPUTS, *cosim.MONITOR_OUTPUTS)]
    print(f"running {case}: bb held at {bb_level * VDD:.2f} V", flush=True)
    result = spice.run(case, "\n".join(lines), corner, waves=waves)
    time = result.vectors["time"]
    levels = {net: result.vectors[f"v({net})"] for net in cosim.OUTPUTS}
    codes = cosim.decode(levels, VDD)
    print(f"{case}: steps = {result.steps}, cpu_s = {result.cpu_s:.1f}", flush=True)
    check_monitor(result, limits)
    return time, codes


def check_monitor(result, limits):
    # the last 16-cycle reading on the monitor's own nets, 32 for a 4 GHz ring
    time = result.vectors["time"]
    shown = cosim.decode({net: result.vectors[f"v({net})"] for net in cosim.MONITOR_OUTPUTS}, VDD,
                         fields=cosim.MONITOR)
    edges = {net: measure.crossings(time, result.vectors[f"v({net})"], VDD / 2, "rise")
             for net in ("refclk", "clk_div8", "rst_n")}
    reading = monitor.loop_reading(time, shown["mon_count"], edges["refclk"], edges["rst_n"][0], 0.0,
                                   edges["clk_div8"])
    flag = int(shown["mon_flag"][np.searchsorted(time, reading["read_at"], "right") - 1])
    print(f"monitor: window {reading['opened'] * 1e9:.2f} to {reading['closed'] * 1e9:.2f} ns reads "
          f"{reading['count']}, flag {flag} for {limits}", flush=True)
    assert reading["count"] == 32
    assert reading["closed"] == pytest.approx(88.3e-9, abs=0.05e-9)
    assert flag == int(not limits[0] <= 32 <= limits[1])


def window(time, code, start, stop):
    # time-weighted mean of a code over [start, stop]
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, code)))


def check_static(time, codes):
    held = (time > 0.5e-9) & (time < 3.9e-9)
    assert np.all(codes["bias_fast"][held] == 1), "bias_fast is not high in reset"
    late = time > 20e-9
    assert np.all(codes["band"][late] == BAND), "band is not the preset"
    assert np.all(codes["icp"][late] == ICP), "icp is not the preset"
    assert np.all(codes["cp_en"][late] == 1), "cp_en is not asserted with the presets"
    assert np.all(codes["bias_fast"][late] == 0), "bias_fast is not low with the presets"
    assert np.all(codes["p"][late] == P_CODE) and np.all(codes["s"][late] == S_CODE), "P, S do not match N = 13"


def test_fine_rises_with_bb_high():
    time, codes = run_smoke("smoke_high", 1, (40, 50))
    check_static(time, codes)
    start = window(time, codes["fine"], 6e-9, 12e-9)
    end = window(time, codes["fine"], 130e-9, 160e-9)
    print(f"fine from {start:.2f} to {end:.2f}", flush=True)
    assert start == pytest.approx(FINE, abs=0.5), "fine does not start at the preset"
    assert end > FINE + 2, "fine did not rise with bb held high"


def test_fine_falls_with_bb_low():
    time, codes = run_smoke("smoke_low", 0, (31, 33))
    check_static(time, codes)
    start = window(time, codes["fine"], 6e-9, 12e-9)
    end = window(time, codes["fine"], 130e-9, 160e-9)
    print(f"fine from {start:.2f} to {end:.2f}", flush=True)
    assert start == pytest.approx(FINE, abs=0.5), "fine does not start at the preset"
    assert end < FINE - 2, "fine did not fall with bb held low"
