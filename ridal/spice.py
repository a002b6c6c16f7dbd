"""Run ngspice decks for the benches."""

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np


def process_cpu_s():
    """CPU seconds of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class SimulationError(RuntimeError):
    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wire: float
    ratio: int
    header: Path
    netlist: Path
    folder: Path


def shunt(corner_):
    """The node shunt of a deck that holds the filtered gate line, at the corner's temperature."""
    return SHUNT_COARSE if corner_.temp < COLD_SHUNT_BELOW else SHUNT_FINE


def corner():
    # read the corner that signoff sets
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
    if missing:
        raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
    env = os.environ
    return Corner(
        name=env.get("SIGNOFF_CORNER", "tt"),
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        rscale=float(env.get("SIGNOFF_RSCALE", 1)),
        cscale=float(env.get("SIGNOFF_CSCALE", 1)),
        wire=float(env.get("SIGNOFF_WIRE", 1)),
        ratio=int(float(env.get("SIGNOFF_RATIO", 16))),
        header=Path(env["SIGNOFF_HEADER"]),
        netlist=Path(env["SIGNOFF_NETLIST"]),
        folder=Path(env["SIGNOFF_DIR"]),
    )


@dataclass
class Result:
    measures: dict
    steps: int
    cpu_s: float
    log: Path
    vectors: dict = field(default_factory=dict)
    own_cpu_s: float = 0.0


_MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.I)
# ngspice lower-cases the deck, a d_cosim path among it, so a folder with
# capitals leaves the logic unloaded with only warnings
_FAILURES = ("^error", "fatal", "aborted", "timestep too small", "no such vector", "simulation interrupted",
             "unknown subckt", "unknown model", "could not find", "unable to open input file",
             "mismatched xspice/co-simulator")
_FATAL = re.compile("(" + "|".join(_FAILURES) + ")", re.I)
# a steered run stops on purpose, and says so at each stop
_FATAL_STEERED = re.compile("(" + "|".join(item for item in _FAILURES if item != "simulation interrupted") + ")", re.I)
_TRAN = re.compile(r"^\s*\.tran\s+\S+\s+([-+0-9.eE]+)(\s|$)", re.I | re.M)
_OP_FAILED = re.compile(r"transient op failed", re.I)
# Below 0 C the oscillator chain has no operating point with 1 Tohm on every
# node, so its decks start there with 10 Gohm rather than fail twice first.
COLD_SHUNT_BELOW = 0.0
_NO_POINT = re.compile(r"transient op failed|operating point could not be simulated|no convergence in dc", re.I)
SHUNT_FINE = "rshunt=1e12"
SHUNT_COARSE = "rshunt=1e10"


def _ngspice(deck, log, folder):
    """The finished process, its log and output, and its own CPU seconds."""
    proc = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = proc.stdout.read()
    proc.stdout.close()

    # reap it here, so that its CPU is its own while other threads run ngspice too
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace") if log.exists() else ""
    return proc, text + output, usage.ru_utime + usage.ru_stime


def run(name, body, corner_, measures=(), waves=None, includes=(), control=(), steer=("run",)):
    """Write NAME.sp in the corner's folder, run it, return its measures.

    body holds the circuit and analysis lines; waves is a list of vector
    expressions written by wrdata to NAME.dat after the run. steer holds the
    control lines that run the analysis, for a run that stops, alters a
    source and resumes.
    """
    folder = corner_.folder
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    data = folder / f"{name}.dat"
    lines = [f"* {name}", f".include {corner_.header}", f".include {corner_.netlist}"]
    lines += [f".include {Path(item).resolve()}" for item in includes]
    # measures go after the run, inside the control block: a deck-level .meas
    # makes batch mode run the analysis a second time
    circuit = [line for line in body.splitlines() if not line.strip().lower().startswith(".meas")]
    after = [line.strip()[1:] for line in body.splitlines() if line.strip().lower().startswith(".meas")]
    lines.append("\n".join(circuit))
    lines.append(".options acct")
    lines.append(".control")
    lines += list(steer)
    lines.append("rusage everything")
    lines += after
    lines += list(control)
    if waves:
        lines.append("set wr_singlescale")
        lines.append("set wr_vecnames")
        lines.append(f"wrdata {data} " + " ".join(waves))
    lines.append(".endc")
    lines.append(".end")
    deck.write_text("\n".join(lines) + "\n")
    if data.exists():
        data.unlink()

    # run it, one thread
    started = time.process_time()
    proc, text, own = _ngspice(deck, log, folder)

    # Retry a failed transient operating point once without the direct Newton
    # iteration. At fast, band 0, fine 0, the held ring nodes leave that
    # iteration in a state from which gmin and source stepping both fail,
    # while gmin stepping from the start finds the same, single solution.
    if _OP_FAILED.search(text) and "noopiter" not in body.lower():
        log.replace(log.with_name(f"{name}.opfail.log"))
        lines.insert(lines.index(".options acct") + 1, ".options noopiter")
        deck.write_text("\n".join(lines) + "\n")
        if data.exists():
            data.unlink()
        print(f"{name}: transient operating point failed, again with noopiter", flush=True)
        proc, text, again = _ngspice(deck, log, folder)
        own += again

    # Retry once more with a 10 Gohm shunt. At fast (-40 C) the oscillator
    # chain's operating point fails with 1 Tohm on every node, gmin and source
    # stepping included, and passes with 10 Gohm, which pulls the DAC gate line
    # by about 20 uV there against 0.2 mV with 1 Gohm.
    if _NO_POINT.search(text) and SHUNT_FINE in body:
        log.replace(log.with_name(f"{name}.opfail{SHUNT_FINE.split('=')[1]}.log"))
        lines = [line.replace(SHUNT_FINE, SHUNT_COARSE) for line in lines if line != ".options noopiter"]
        deck.write_text("\n".join(lines) + "\n")
        if data.exists():
            data.unlink()
        print(f"{name}: transient operating point failed, again with {SHUNT_COARSE}", flush=True)
        proc, text, again = _ngspice(deck, log, folder)
        own += again
    fatal = _FATAL_STEERED if "resume" in steer else _FATAL
    for line in text.splitlines():
        if fatal.search(line.strip()):
            raise SimulationError(f"{name}: {line.strip()} (see {log})", own)
    if proc.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {proc.returncode}; see {log}", own)

    # collect measures and statistics
    found = {}
    for line in text.splitlines():
        hit = _MEASURE.match(line)
        if hit:
            try:
                found[hit.group(1).lower()] = float(hit.group(2))
            except ValueError:
                pass
    lost = [m for m in measures if m.lower() not in found]
    if lost:
        raise SimulationError(f"{name}: measures missing: {', '.join(lost)} (see {log})")
    steps = 0
    hit = re.search(r"Accepted timepoints\s*=\s*(\d+)", text)
    if hit:
        steps = int(hit.group(1))
    hit = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.]+)", text)
    cpu = float(hit.group(1)) if hit else time.process_time() - started

    result = Result(found, steps, cpu, log, own_cpu_s=own)
    if waves:
        if not data.exists():
            raise SimulationError(f"{name}: no waveform data written (see {log})")
        table = np.loadtxt(data, skiprows=1)
        if table.ndim != 2 or table.shape[0] < 2:
            raise SimulationError(f"{name}: waveform data empty (see {log})")
        heads = data.read_text().splitlines()[0].split()
        result.vectors = {head: table[:, index] for index, head in enumerate(heads)}

        # a transient must reach its stop time, whatever ngspice's exit code
        stop = _TRAN.search(body)
        if stop and "time" in result.vectors and result.vectors["time"][-1] < float(stop.group(1)) * (1 - 1e-9):
            raise SimulationError(f"{name}: the transient ended at {result.vectors['time'][-1]:.4e} s, "
                                  f"before its stop at {float(stop.group(1)):.4e} s (see {log})")
    return result


def variant(corner, label, process=None, temp=None, **params):
    """The corner with another process, temperature or parameters, from a rewritten copy of its header.

    The copy and the runs that use it go in the folder label under the
    corner's folder. Each changed line must stand once in the header, or the
    corner could not be what its name says.
    """
    text = corner.header.read_text()
    changes = []
    if process is not None:
        changes.append((r"7nm_[A-Za-z]+\.pm", f"7nm_{process.upper()}.pm"))
    if temp is not None:
        changes.append((r"^\.temp .*$", f".temp {temp:g}"))
    for key, value in params.items():
        changes.append((rf"^\.param {key}\s*=.*$", f".param {key}={value:g}"))
    for pattern, line in changes:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise SimulationError(f"{corner.header}: {count} places for {line!r}, not one")
    folder = corner.folder / label
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner.name}, {label}\n" + text)
    fields = {key: value for key, value in params.items() if key in ("vdd", "rscale", "cscale", "wire")}
    return replace(corner, name=f"{corner.name}_{label}", temp=corner.temp if temp is None else float(temp),
                   header=header, folder=folder, **fields)
