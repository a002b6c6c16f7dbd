"""Fixed-seed threshold mismatch"""

import re

import numpy as np

from ridal import blocks

# Threshold mismatch: sigma = 20 mV * sqrt(one fin * 20 nm / (nfin * l * m)),
# drawn per device as delvtrand, one normal draw a device in deck order.
SIGMA_MINIMUM = 20e-3
MINIMUM_AREA = 1 * 20e-9

_DEVICE = re.compile(r"^\s*(N\S+)\s", re.I)
_PARAMETER = re.compile(r"(?<![a-z_])(nfin|l|m)\s*=\s*(\S+)", re.I)


class MismatchError(RuntimeError):
    pass


def threshold_sigma(nfin, length, multiplier=1):
    """Threshold sigma in volts of a device of nfin fins, length in metres and multiplier m."""
    if nfin <= 0 or length <= 0 or multiplier <= 0:
        raise MismatchError(f"device of {nfin} fins, l = {length:g}, m = {multiplier:g} has no area")
    return SIGMA_MINIMUM * float(np.sqrt(MINIMUM_AREA / (nfin * length * multiplier)))


def devices(text, subckt):
    """(name, nfin, l, m) of every device of a subcircuit, in deck order."""
    found = []
    for line in blocks.subckt_lines(text, subckt):
        hit = _DEVICE.match(line)
        if not hit:
            continue
        params = {key.lower(): value for key, value in _PARAMETER.findall(line)}
        if "nfin" not in params or "l" not in params:
            raise MismatchError(f"{subckt}: device {hit.group(1)} has no nfin or l")
        found.append((hit.group(1), blocks.spice_number(params["nfin"]), blocks.spice_number(params["l"]),
                      blocks.spice_number(params.get("m", "1"))))
    if not found:
        raise MismatchError(f"{subckt}: no devices")
    return found


def draw(text, seed, subckts):
    """Offsets in volts, {subckt: {device: offset}}, from numpy's default_rng(seed)."""
    rng = np.random.default_rng(seed)
    offsets = {}
    for subckt in subckts:
        listed = devices(text, subckt)
        sigmas = np.array([threshold_sigma(nfin, length, multiplier) for _, nfin, length, multiplier in listed])
        values = rng.standard_normal(len(listed)) * sigmas
        offsets[subckt] = {name: float(value) for (name, _, _, _), value in zip(listed, values)}
    return offsets


def with_offsets(text, offsets):
    """The netlist with delvtrand on every device of the subcircuits in offsets."""
    lines = text.splitlines()
    inside = None
    placed = {subckt: set() for subckt in offsets}
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = next((name for name in offsets if name.lower() == words[1].lower()), None)
            continue
        if head == ".ends":
            inside = None
            continue
        if inside is None:
            continue
        hit = _DEVICE.match(line)
        if not hit:
            continue
        name = hit.group(1)
        if name not in offsets[inside]:
            raise MismatchError(f"{inside}: device {name} has no offset drawn")
        if re.search(r"delvtrand\s*=", line, re.I):
            raise MismatchError(f"{inside}: device {name} already carries delvtrand")
        body, mark, comment = line.partition("$")
        lines[index] = f"{body.rstrip()} delvtrand={offsets[inside][name]:.6e}"
        if mark:
            lines[index] += f" {mark}{comment}"
        placed[inside].add(name)
    for subckt, names in offsets.items():
        missing = set(names) - placed[subckt]
        if missing:
            raise MismatchError(f"{subckt}: no place for the offsets of {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def copy_subckt(text, subckt, name):
    """The subcircuit subckt of a netlist again under name, continuation lines joined and comments dropped.

    A subcircuit placed more than once takes its delvtrand on every placement
    alike, so each placement that needs its own draw gets a copy of its own.
    """
    ports = _ports(text, subckt)
    lines = blocks.subckt_lines(text, subckt)
    return "\n".join([f".subckt {name} {' '.join(ports)}", *[line for line in lines if line], f".ends {name}"])


def _ports(text, subckt):
    # the .subckt line with its continuation lines
    for line in blocks.joined_lines(text):
        words = line.split("$")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [word for word in words[2:] if "=" not in word]
    raise MismatchError(f"subcircuit {subckt} not found")


def rebind(text, instance, subckt):
    """The netlist with one instance placed as subckt in place of its own subcircuit."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise MismatchError(f"{len(found)} places of instance {instance}, not one")
    index = found[0]
    body, mark, comment = lines[index].partition("$")
    words = body.split()
    if any("=" in word for word in words) or len(words) < 3:
        raise MismatchError(f"instance {instance} is not a plain placement: {lines[index]!r}")
    words[-1] = subckt
    lines[index] = " ".join(words) + (f" {mark}{comment}" if mark else "")
    return "\n".join(lines) + "\n"


def spread(values, nominal):
    """Sample sigma and the largest deviation from nominal, both in percent of nominal."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MismatchError("a spread needs two or more samples")
    if not np.all(np.isfinite(values)) or not np.isfinite(nominal) or nominal == 0:
        raise MismatchError("samples or nominal not finite")
    deviations = (values - nominal) / nominal * 100
    worst = deviations[int(np.argmax(np.abs(deviations)))]
    return float(np.std(values, ddof=1) / abs(nominal) * 100), float(worst)


# gain calibration of the proportional path

# The logic holds UP and then DN at CAL_CODE and counts ring cycles over
# CAL_WINDOW reference cycles in each state.
CAL_CODE = 2
CAL_WINDOW = 64
ALPHA_TARGET = 0.18
CODE_TOP = 31


def code_current(bit_currents, code):
    """Current of a pump code, the sum of the currents of its set bits (bit_currents[0] is bit 0)."""
    currents = np.asarray(bit_currents, dtype=float)
    if currents.shape != (5,) or not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MismatchError(f"five positive bit currents needed, not {bit_currents!r}")
    if not 1 <= code <= CODE_TOP or int(code) != code:
        raise MismatchError(f"pump code {code!r} outside 1..{CODE_TOP}")
    return float(sum(currents[bit] for bit in range(5) if (int(code) >> bit) & 1))


def calibration_code(reading, ratio, cal_code=CAL_CODE, window=CAL_WINDOW, target=ALPHA_TARGET):
    """Pump code and failure flag that gain calibration takes from a held reading.

    reading is c_up - c_dn in ring cycles, ideally 2 alpha(cal_code) N window.
    The code is target 2 cal_code N window / reading rounded half up and held to
    1..CODE_TOP. A reading under one cycle, or a code past CODE_TOP, fails; the
    code is then held at CODE_TOP.
    """
    if not np.isfinite(reading) or ratio <= 0:
        raise MismatchError(f"reading {reading!r} at ratio {ratio!r} cannot set a code")
    if reading < 1:
        return CODE_TOP, True
    code = int(np.floor(target * 2 * cal_code * ratio * window / reading + 0.5))
    if code > CODE_TOP:
        return CODE_TOP, True
    return max(code, 1), False


def scaled(value, numerator, denominator):
    """value times numerator over denominator, each a positive product of currents and gains."""
    items = (value, numerator, denominator)
    if not all(np.isfinite(item) for item in items) or min(numerator, denominator) <= 0:
        raise MismatchError(f"cannot scale {value!r} by {numerator!r} over {denominator!r}")
    return value * numerator / denominator


def calibrate(reference, devices, ratio):
    """Held reading, code, failure flag and alpha of one set of devices after gain calibration.

    reference holds the reference devices' held reading in ring cycles
    (reading) and pulse alpha (alpha) at a pump code (code) from transients,
    and, like devices, the transconductor's current swing between the held
    states (swing), its small-signal gm (gm) and the five bit currents (bits).
    The ring, R and f_out are common to both, so the reading goes as the swing,
    rounded to whole ring cycles as the logic counts them, and alpha at the
    code that it sets goes as gm times that code's current summed from its
    bits.
    """
    reading = scaled(reference["reading"], devices["swing"], reference["swing"])
    code, failed = calibration_code(float(np.floor(reading + 0.5)), ratio)
    alpha = scaled(reference["alpha"], devices["gm"] * code_current(devices["bits"], code),
                   reference["gm"] * code_current(reference["bits"], reference["code"]))
    return reading, code, failed, alpha


def landing(alphas, target=ALPHA_TARGET, within=3.0):
    """Sigma, rms and worst deviation of alphas from target, in percent of target, and how many lie outside within."""
    alphas = np.asarray(alphas, dtype=float)
    if alphas.size < 2 or not np.all(np.isfinite(alphas)) or np.any(alphas <= 0):
        raise MismatchError("a landing needs two or more positive alphas")
    deviations = (alphas / target - 1) * 100
    worst = int(np.argmax(np.abs(deviations)))
    return {
        "sigma_pct": float(np.std(alphas, ddof=1) / target * 100),
        "rms_pct": float(np.sqrt(np.mean(deviations ** 2))),
        "worst_pct": float(deviations[worst]),
        "worst_index": worst,
        "outside": int(np.count_nonzero(np.abs(deviations) > within)),
    }
