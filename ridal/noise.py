"""Random jitter estimate."""

import math
import re

import numpy as np

from ridal import blocks, model, osc, spice

F_LOW = 100e3
F_HIGH = 125e6
GOLDEN = (math.sqrt(5) - 1) / 2
PHASES = tuple(f"v(ck{index})" for index in range(8))

# The ring is symmetric, so one node is kicked and its devices are read,
# and the eight nodes are counted alike.
KICK_NODE = "r0"
RING_NODE_COUNT = 8


class NoiseError(RuntimeError):
    pass


# known spectra and integrals

def _spectrum(name, offsets, values):
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or offsets.shape != values.shape:
        raise NoiseError(f"{name}: needs two or more offsets with one value each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name}: holds values that are not finite")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise NoiseError(f"{name}: offsets must be positive and rising")
    if np.any(values < 0):
        raise NoiseError(f"{name}: a power density cannot be negative")
    return offsets, values


def integrate_log(offsets, values, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a density over [f_low, f_high], piecewise power law between the points."""
    offsets, values = _spectrum("integral", offsets, values)
    if f_low < offsets[0] * (1 - 1e-9) or f_high > offsets[-1] * (1 + 1e-9):
        raise NoiseError(f"the spectrum covers {offsets[0]:.4g} to {offsets[-1]:.4g} Hz, "
                         f"not {f_low:.4g} to {f_high:.4g} Hz")
    grid = np.unique(np.concatenate([[f_low, f_high], offsets[(offsets > f_low) & (offsets < f_high)]]))
    density = log_interp(grid, offsets, values)
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], density[:-1], density[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def log_interp(grid, offsets, values):
    """Density at grid, interpolated on log-log axes (linearly where a value is zero)."""
    grid = np.asarray(grid, dtype=float)
    if np.all(values > 0):
        return np.exp(np.interp(np.log(grid), np.log(offsets), np.log(values)))
    return np.interp(grid, offsets, values)


def phase_jitter(offsets, single_sideband, f_out, f_low=F_LOW, f_high=F_HIGH):
    """Rms time jitter in s from L(f) in rad^2/Hz: sqrt(2 integral of L) / (2 pi f_out)."""
    if not f_out > 0:
        raise NoiseError(f"carrier must be a positive frequency, not {f_out}")
    return math.sqrt(2 * integrate_log(offsets, single_sideband, f_low, f_high)) / (2 * math.pi * f_out)


# impulse sensitivity

def kick_plan(count, doubled, gap_cycles):
    """Cycle, phase in cycles and relative size of each kick, counted from the first cycle kicked.

    Phases step by 0.382 of a cycle (one less the golden ratio), so that they
    spread over the cycle, and each kick goes in the first cycle that leaves
    at least gap_cycles after the one before, 1.38 cycles apart for a gap of
    1.25. Each of the first doubled kicks is followed by a kick of twice its
    size at the same phase, whole cycles later, so that the check of
    linearity compares like with like.
    """
    if count < 2 or doubled < 0 or doubled > count or gap_cycles <= 0:
        raise NoiseError(f"{count} kicks with {doubled} doubled cannot be scheduled")
    plan = []
    for index in range(count):
        plan.append((index * (1 - GOLDEN) % 1.0, 1.0))
        if index < doubled:
            plan.append((index * (1 - GOLDEN) % 1.0, 2.0))
    kicks = []
    cycle = 0
    for phase, size in plan:
        if kicks:
            while cycle + phase - last < gap_cycles:
                cycle += 1
        last = cycle + phase
        kicks.append((cycle, phase, size))
    return kicks


def kick_stop(frequency, count, doubled, gap_cycles, start, margin=0.1):
    """End of both runs: the plan's cycles at the expected frequency, two gaps after the last, and a margin.

    The margin covers a ring that runs slower than expected, since the kicks
    land on the free run's own crossings.
    """
    last_cycle, _, _ = kick_plan(count, doubled, gap_cycles)[-1]
    return start + (last_cycle + 2 + 2 * gap_cycles) * (1 + margin) / frequency


def kick_schedule(rises, count, doubled, gap_cycles, start):
    """Kick times and relative sizes, on the rising crossings of the kicked node in the free run.

    A kick at phase x of a cycle goes x of that cycle's own length after the
    cycle's rising crossing, counted from the first crossing after start. So a
    doubled kick lands at its twin's phase whatever the ring's period: a
    schedule at the model's expected frequency, 0.5% off the ring's at tt and
    N = 16, put the doubled kick 0.009 of a cycle after its twin, on the
    ISF's steepest flank, and it read 1.63 times its twin instead of 2.
    Two gaps of crossings must follow the last kick, for its shift.
    """
    rises = np.asarray(rises, dtype=float)
    first = int(np.searchsorted(rises, start))
    plan = kick_plan(count, doubled, gap_cycles)
    needed = first + plan[-1][0] + 2 + int(math.ceil(2 * gap_cycles))
    if rises.size <= needed:
        raise NoiseError(f"the free run has {rises.size} rising crossings of the kicked node, "
                         f"the kicks need {needed + 1}")
    kicks = []
    for cycle, phase, size in plan:
        begin, end = rises[first + cycle], rises[first + cycle + 1]
        kicks.append((float(begin + phase * (end - begin)), size))
    return kicks


def kick_pwl(kicks, charge, width):
    """PWL points of triangular current kicks of charge * size coulombs."""
    points = ["0 0"]
    for when, size in kicks:
        peak = 2 * charge * size / width
        points.append(f"{when:.6e} 0 {when + width / 2:.6e} {peak:.6e} {when + width:.6e} 0")
    return " ".join(points)


def isf_runs(name, corner, band, fine, schedule, charge, width, stop, max_steps=osc.STEPS):
    """The oscillator chain at one code, free and then with charge kicks into one ring node.

    schedule takes the free run and gives the kicks, so that they land on its
    crossings. Both runs share the largest step of max_steps that gets them
    through, so that the integration's own edge noise is alike in both.
    Returns the free run, the kicked run and the kicks.
    """
    steps = [(0.0, band, fine)]
    waves = [*PHASES, "v(xosc.r0)", "v(xosc.r3)", "v(xosc.r4)", "v(vring)"]
    lost = 0.0
    for tmax in max_steps:
        free = None
        try:
            body = osc.chain(corner, steps, stop, None, tmax)
            free = spice.run(f"{name}_free", body, corner, waves=waves, includes=[osc.LEVEL])
            kicks = schedule(free)
            body += f"\nIkick 0 xosc.{KICK_NODE} pwl({kick_pwl(kicks, charge, width)})"
            kicked = spice.run(f"{name}_kicked", body, corner, waves=waves, includes=[osc.LEVEL])
            break
        except spice.SimulationError as error:
            if "too small" not in str(error).lower() or tmax == max_steps[-1]:
                raise
            lost += error.cpu_s + (free.own_cpu_s if free is not None else 0.0)
            print(f"{name}: time step too small at a largest step of {tmax * 1e12:g} ps, both again smaller",
                  flush=True)
    for result in (free, kicked):
        result.tmax = tmax
        if result.steps == 0:
            result.steps = int(result.vectors["time"].size)
        result.cpu_s = max(result.cpu_s, result.own_cpu_s)
    kicked.cpu_s += lost
    return free, kicked, kicks


def phase_edges(vectors, level):
    """Rising and falling crossings of the eight phases, merged and sorted."""
    found = []
    for name in PHASES:
        if name not in vectors:
            raise NoiseError(f"the run has no {name}")
        for edge in ("rise", "fall"):
            found.append(osc.edges(vectors["time"], vectors[name], level, edge))
    return np.sort(np.concatenate(found))


def kick_shifts(free_edges, kicked_edges, kicks, period, settle_cycles=0.5):
    """Phase lead in radians that each kick leaves, from the edges of the kicked and free runs.

    Edges are paired by count. A kick's shift is the mean lead of the edges
    between settle_cycles after it and the next kick, less the mean lead
    before it, so that a kick's transient does not count.
    """
    free_edges = np.asarray(free_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    first = kicks[0][0]
    if np.searchsorted(free_edges, first) != np.searchsorted(kicked_edges, first):
        raise NoiseError("the kicked and free runs hold different edge counts before the first kick")
    count = min(free_edges.size, kicked_edges.size)
    times = free_edges[:count]
    lead = free_edges[:count] - kicked_edges[:count]
    if np.max(np.abs(lead)) > period / 4:
        raise NoiseError(f"the kicked run leads by up to {np.max(np.abs(lead)) * 1e12:.2f} ps, "
                         "so its edges cannot be paired with the free run's")
    bounds = [when for when, _ in kicks] + [times[-1] + period]
    means = []
    starts = [times[0]] + [when + settle_cycles * period for when, _ in kicks]
    for begin, end in zip(starts, bounds):
        inside = (times > begin) & (times < end)
        if inside.sum() < 4:
            raise NoiseError(f"only {int(inside.sum())} edges between {begin:.4e} and {end:.4e} s")
        means.append(float(np.mean(lead[inside])))
    return 2 * np.pi * np.diff(means) / period


def kick_phases(rises, kicks, period):
    """Phase in radians of each kick after the last rising crossing of the kicked node in the free run."""
    rises = np.asarray(rises, dtype=float)
    phases = []
    for when, _ in kicks:
        before = rises[rises <= when]
        if before.size == 0:
            raise NoiseError(f"no rising edge of the kicked node before the kick at {when:.4e} s")
        phases.append(2 * np.pi * ((when - before[-1]) / period % 1.0))
    return np.array(phases)


def isf_table(phases, shifts, charge, points=64):
    """Sensitivity h(x) in rad/C on a uniform grid of x, from scattered kicks, periodic in 2 pi."""
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    shifts = np.asarray(shifts, dtype=float)
    if phases.size < 8 or phases.shape != shifts.shape:
        raise NoiseError(f"an ISF needs eight or more kicks with one shift each, has {phases.size}")
    if not charge > 0:
        raise NoiseError(f"kick charge must be positive, not {charge}")
    order = np.argsort(phases)
    grid = np.arange(points) * 2 * np.pi / points
    sensitivity = np.interp(grid, phases[order], shifts[order] / charge, period=2 * np.pi)
    return grid, sensitivity


def isf_figures(sensitivity, q_max):
    """Gamma rms and dc for a sensitivity in rad/C and a q_max in C."""
    gamma = np.asarray(sensitivity, dtype=float) * q_max
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


def isf_check(phases, shifts, sizes, tolerance=0.2, floor=0.3):
    """Ratio of the doubled kicks' shifts to their single twins', checked against 2.

    The twin is the single kick just before a doubled one, at the same phase.
    Twins whose shift is below floor times the largest single shift are left
    out, because the integration's edge noise dominates them. The ratio is a
    least-squares fit over the twins, because one twin on the ISF's steep
    flank near the node's crossing can read far off 2 from the edge noise and
    the 4 ps kick alone (2.93 at tt with doubled wires). Returns the fitted
    ratio and each twin's own.
    """
    shifts = np.asarray(shifts, dtype=float)
    sizes = np.asarray(sizes, dtype=float)
    single = sizes == 1.0
    if not single.any():
        raise NoiseError("no single kicks")
    largest = float(np.max(np.abs(shifts[single])))
    pairs = []
    for index in np.flatnonzero(sizes == 2.0):
        if index == 0 or sizes[index - 1] != 1.0:
            raise NoiseError(f"doubled kick {index} does not follow a single kick")
        if abs(shifts[index - 1]) >= floor * largest:
            pairs.append((shifts[index - 1], shifts[index]))
    if not pairs:
        raise NoiseError("no doubled kick landed where the sensitivity is large enough to check")
    twins, doubled = np.array(pairs).T
    fitted = float(twins @ doubled / (twins @ twins))
    if abs(fitted - 2) > 2 * tolerance:
        raise NoiseError(f"kicks of twice the charge moved the phase {fitted:.2f} times as far, so the kicks are "
                         "not small")
    return fitted, [float(value) for value in doubled / twins]


def node_charge(free, kicked, kicks, charge, width, node="v(xosc.r0)"):
    """Capacitance of the kicked node from its voltage step, and q_max = C times the node's swing."""
    time = kicked.vectors["time"]
    steps = []
    for when, size in kicks:
        after = when + width
        moved = np.interp(after, time, kicked.vectors[node]) - np.interp(after, free.vectors["time"], free.vectors[node])
        if moved != 0:
            steps.append(charge * size / moved)
    if not steps:
        raise NoiseError("no kick moved the node")
    capacitance = float(np.median(steps))
    if capacitance <= 0:
        raise NoiseError(f"the node's capacitance reads {capacitance:.3g} F from the kicks")
    swing = float(np.ptp(free.vectors[node][free.vectors["time"] > kicks[0][0]]))
    return capacitance, capacitance * swing


# device noise

def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    if not path.exists():
        raise NoiseError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise NoiseError(f"{path.name} holds no data")
    heads = lines[0].split()
    table = np.loadtxt(lines[1:], ndmin=2)
    if table.shape[1] != len(heads):
        raise NoiseError(f"{path.name}: {table.shape[1]} columns for {len(heads)} names")
    return {head: table[:, index] for index, head in enumerate(heads)}


def read_raw(path):
    """Real vectors of an ASCII ngspice raw file, by name."""
    if not path.exists():
        raise NoiseError(f"{path.name} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        heads = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path.name} is not an ASCII raw file") from None
    names = [lines[heads + 1 + index].split()[1] for index in range(count)]
    numbers = " ".join(lines[values + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path.name}: {len(numbers)} numbers for {points} points of {count} vectors")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


NOISE_SWEEP = "dec 10 1e5 2e10"


def ring_devices(text, node="p" + KICK_NODE[1:]):
    """Devices of the ring subcircuit whose drain is node: (name, drain, gate, source, bulk, rest)."""
    found = []
    for line in blocks.subckt_lines(text, "ring"):
        words = line.split()
        if words and words[0].lower().startswith("n") and len(words) >= 6 and words[1].lower() == node:
            found.append((words[0], *[word.lower() for word in words[1:5]], " ".join(words[5:])))
    if not found:
        raise NoiseError(f"the ring has no device with its drain on {node}")
    return found


def ring_voltage(node, sample):
    """Voltage of a ring port at one sample of the free run: pK is xosc.rK, vss is ground."""
    if node == "vss":
        return 0.0
    if node == "vring":
        return sample["v(vring)"]
    hit = re.fullmatch(r"p(\d)", node)
    if not hit or f"v(xosc.r{hit.group(1)})" not in sample:
        raise NoiseError(f"no voltage for ring node {node}")
    return sample[f"v(xosc.r{hit.group(1)})"]


def device_noise(name, corner, devices, samples):
    """Drain current noise, one-sided in A^2/Hz, of the devices on one node at each sample of node voltages.

    Every terminal is held by a DC source at the sample's voltage, and the
    drains of one sample share one source, whose current a unit CCVS turns
    into the output voltage of .noise. Returns the frequencies and one
    spectrum a sample.
    """
    lines = ["* dummy input of the noise analysis", "Vdum dum 0 dc 0 ac 1", "Rdum dum 0 1k"]
    for index, sample in enumerate(samples):
        drain = ring_voltage(devices[0][1], sample)
        lines += [f"* sample {index}", f"Vd{index} d{index} 0 dc {drain:.6f}", f"Hs{index} o{index} 0 Vd{index} 1"]
        for number, (device, _, gate, source, bulk, rest) in enumerate(devices):
            nodes = []
            for role, port in (("g", gate), ("s", source), ("b", bulk)):
                net = f"{role}{index}_{number}"
                lines.append(f"V{net} {net} 0 dc {ring_voltage(port, sample):.6f}")
                nodes.append(net)
            lines.append(f"N{index}_{number} d{index} {' '.join(nodes)} {rest}")
    lines.append(".options sparse")
    steer = ["set wr_singlescale", "set wr_vecnames"]
    for index in range(len(samples)):
        steer += [f"noise v(o{index}) vdum {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {corner.folder / f'{name}_{index}.dat'} onoise_spectrum"]
    result = spice.run(name, "\n".join(lines), corner, steer=steer)
    spectra = []
    for index in range(len(samples)):
        columns = read_columns(corner.folder / f"{name}_{index}.dat")
        if "onoise_spectrum" not in columns:
            raise NoiseError(f"{name}: sample {index} has no onoise_spectrum")
        spectra.append(columns["onoise_spectrum"] ** 2)
        frequency = columns["frequency"]
    return frequency, np.array(spectra), result


def ring_phase_noise(offsets, frequency, spectra, sample_phases, grid, sensitivity, nodes=RING_NODE_COUNT):
    """Open-loop phase noise S_phi in rad^2/Hz (one-sided) of the ring from its nodes' device noise.

    The white part (the spectrum's top point) enters through the rms of
    h(x) sqrt(W(x)) and the flicker rest through its mean, taken as correlated
    over the cycle: S_phi = nodes (mean(h^2 W) + mean(h sqrt(F))^2) / (2 pi f)^2.
    """
    offsets = np.asarray(offsets, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if spectra.shape != (len(sample_phases), len(frequency)):
        raise NoiseError("one spectrum is needed for every sample phase")
    h = np.interp(np.asarray(sample_phases) % (2 * np.pi), grid, sensitivity, period=2 * np.pi)
    white = spectra[:, -1]
    white_term = float(np.mean(h ** 2 * white))
    flicker = np.array([log_interp(offsets, frequency, np.maximum(row - white_point, 0) + 1e-60)
                        for row, white_point in zip(spectra, white)])
    flicker_term = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
    return nodes * (white_term + flicker_term) / (2 * np.pi * offsets) ** 2


# block noise into vring

BLOCK_INSTANCES = ("xbias", "xpump", "xprop", "xband", "xfine")


def block_lines(text):
    """Bias, pump, prop and DAC instances of the oscillator level with their wire loads, vss on ground."""
    kept = []
    for line in blocks.subckt_lines(text, "oscillator"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        nets = {word.lower() for word in words[1:-1]}
        if head in BLOCK_INSTANCES or (head.startswith("c") and not nets & {f"tap{k}" for k in range(8)}):
            kept.append(" ".join("0" if word.lower() == "vss" else word for word in words))
    found = {line.split()[0].lower() for line in kept}
    missing = [name for name in BLOCK_INSTANCES if name not in found]
    if missing:
        raise NoiseError(f"the oscillator level has no {', '.join(missing)}")
    return kept


def code_sources(name, width, code, vdd):
    return [f"V{name}{index} {name}{index} 0 dc {vdd * ((code >> index) & 1):.4g}" for index in range(width)]


def group_of(vector):
    """Source group of a per-device noise vector, or None for a total or generator vector."""
    name = vector.lower()
    if not name.startswith("onoise_") or name == "onoise_spectrum":
        return None
    device = name[len("onoise_"):]
    for suffix in ("_1overf", "_thermal", "_id", "_rd", "_rs", "_rg", "_corl", "_igs", "_igd", "_igb", "_igbs",
                   "_igbd", "_shot", "_flicker"):
        if device.endswith(suffix):
            return None
    if "xband" in device or "xfine" in device:
        return "dac"
    if "xbias" in device:
        return "bias"
    if "xpump" in device:
        return "pump"
    if "xprop" in device:
        return "prop_r" if re.search(r"(^|\.)rp$", device) else "prop_gm"
    return "other"


def block_noise(name, corner, band, fine, icp, vring, delta=64):
    """Noise current into vring by source group, pump idle and pump on, and the fine DAC's current per code.

    vring is held at the free run's mean by a DC source whose current a unit
    CCVS turns into the output of .noise. The fine code is moved by delta
    codes at the operating point for the current per code.
    """
    vdd = corner.vdd
    other = fine - delta if fine >= delta else fine + delta
    lines = [f"Vdd vdd 0 {vdd}", *block_lines(osc.LEVEL.read_text()), f"Vhold vring 0 dc {vring:.6f}", "Hsense out 0 Vhold 1",
             "Vdum dum 0 dc 0 ac 1", "Rdum dum 0 1k", "Vup up 0 dc 0", "Vdn dn 0 dc 0", f"Vcp_en0 cp_en 0 dc {vdd}",
             "Vbias_fast bias_fast 0 dc 0"]
    lines += code_sources("band", 5, band, vdd) + code_sources("fine", 10, fine, vdd)
    lines += code_sources("icp", 5, icp, vdd)
    lines.append(f".options sparse {spice.shunt(corner)}")
    # noise first, so the spectra land in plots noise1 and noise3
    steer = ["set filetype=ascii", f"noise v(out) vdum {NOISE_SWEEP} 1", "setplot noise1",
             f"write {corner.folder / f'{name}_idle.raw'}",
             f"alter vup = {vdd}", f"alter vdn = {vdd}", f"noise v(out) vdum {NOISE_SWEEP} 1", "setplot noise3",
             f"write {corner.folder / f'{name}_on.raw'}", "alter vup = 0", "alter vdn = 0"]
    steer += ["op", "let ifine = i(vhold)", "print ifine"]
    steer += [f"alter vfine{index} = {vdd * ((other >> index) & 1):.4g}" for index in range(10)
              if (other >> index) & 1 != (fine >> index) & 1]
    steer += ["op", "let iother = i(vhold)", "print iother"]
    result = spice.run(name, "\n".join(lines), corner, measures=["ifine", "iother"], steer=steer)
    per_code = abs(result.measures["iother"] - result.measures["ifine"]) / delta
    if not per_code > 0:
        raise NoiseError(f"{name}: the fine DAC's current does not move with its code")
    groups = {}
    for label in ("idle", "on"):
        vectors = read_raw(corner.folder / f"{name}_{label}.raw")
        if "frequency" not in vectors or "onoise_spectrum" not in vectors:
            raise NoiseError(f"{name}: the {label} noise run holds no spectrum")
        sums = {}
        for vector, values in vectors.items():
            group = group_of(vector)
            if group:
                sums[group] = sums.get(group, 0) + values ** 2
        total = vectors["onoise_spectrum"] ** 2
        if not sums or abs(sum(sums.values())[-1] / total[-1] - 1) > 0.05:
            raise NoiseError(f"{name}: the devices' noise does not add up to the {label} total")
        groups[label] = sums
        frequency = vectors["frequency"]
    return frequency, groups, per_code, result


# edges of the reference path and the divider

# Path depths in inverter-like stages, counted from the netlists: both inputs
# of the PFD to up or dn (three each), and the tap buffer, prescaler and
# counter from ck0 to fb. Each is given the refbuf's own jitter per stage.
REFBUF_STAGES = 2
PFD_STAGES = 6
DIVIDER_STAGES = 8


def stage_lines(text, output="out"):
    """The refbuf devices that drive output, their gates moved to a node of their own, vss on ground."""
    kept = []
    for line in blocks.subckt_lines(text, "refbuf"):
        words = line.split()
        if words and words[0].lower().startswith("n") and len(words) >= 6 and words[1].lower() == output:
            nodes = [("0" if word.lower() == "vss" else word) for word in words[1:5]]
            nodes[1] = "gate"
            kept.append(" ".join([f"{words[0]}s", *nodes, *words[5:]]))
    if len(kept) < 2:
        raise NoiseError(f"refbuf has {len(kept)} devices driving {output}, not an inverter")
    return kept


def stage_noise(name, corner, load_lines):
    """Output voltage noise density of refbuf's output stage held at its own threshold.

    A noiseless 100 MOhm resistor from the output to the gates biases the
    inverter at its trip point, and 1 nF on the gates opens that loop above a
    few Hz. A larger resistor would let the gates' leakage pull them off. The integral over
    the sweep is gamma kT/C times the stage's own gain, an upper estimate of
    the noise that an edge passing the threshold sees. Returns the
    frequencies, the density in V^2/Hz and the output's level.
    """
    lines = [f"Vdd vdd 0 {corner.vdd}", *stage_lines(corner.netlist.read_text()), "Rfb out gate 1e8 noisy=0", "Cfb gate 0 1n",
             "Cw out 0 {0.15f*wire}", "Vdum dum 0 dc 0 ac 1", "Rdum dum 0 1k", *load_lines, ".options sparse"]
    steer = ["set wr_singlescale", "set wr_vecnames", f"noise v(out) vdum {NOISE_SWEEP}", "setplot noise1",
             f"wrdata {corner.folder / f'{name}.dat'} onoise_spectrum", "op", "let vout = v(out)", "print vout"]
    result = spice.run(name, "\n".join(lines), corner, measures=["vout"], steer=steer)
    columns = read_columns(corner.folder / f"{name}.dat")
    if "onoise_spectrum" not in columns:
        raise NoiseError(f"{name}: no onoise_spectrum")
    return columns["frequency"], columns["onoise_spectrum"] ** 2, result.measures["vout"], result


def slew_at(time, wave, level, edge="rise"):
    """Mean slope in V/s of a wave at its crossings of level."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    crossings = osc.edges(time, wave, level, edge)
    if crossings.size == 0:
        raise NoiseError("the wave never crosses its level")
    slopes = []
    for when in crossings:
        index = int(np.clip(np.searchsorted(time, when), 2, time.size - 3))
        span = slice(index - 2, index + 2)
        slopes.append(abs(np.polyfit(time[span], wave[span], 1)[0]))
    return float(np.mean(slopes))


def edge_jitter(offsets, density, slew):
    """Rms edge jitter in s of a node: its integrated voltage noise over its slew at the threshold."""
    if not slew > 0:
        raise NoiseError(f"slew must be positive, not {slew}")
    offsets, density = _spectrum("edge noise", offsets, density)
    return math.sqrt(integrate_log(offsets, density, offsets[0], offsets[-1])) / slew


def on_fraction(width, f_ref):
    """Share of each reference period in which the pump's up and dn are both on."""
    if not 0 < width < 1 / f_ref:
        raise NoiseError(f"a pump on-time of {width:.4g} s does not fit one reference period")
    return width * f_ref


# loop shaping and the estimate

def loop_response(offsets, alpha, beta, carry, delay, f_ref):
    """H at each offset, from the model's z-domain loop."""
    z = np.exp(2j * np.pi * np.asarray(offsets, dtype=float) / f_ref)
    return model.closed_loop(z, alpha, beta, carry, delay)


def current_phase_noise(offsets, frequency, density, kring):
    """Open-loop S_phi in rad^2/Hz of a noise current density into vring, Kring in Hz/A."""
    shaped = log_interp(offsets, frequency, np.maximum(density, 1e-60))
    return (kring ** 2) * shaped / np.asarray(offsets, dtype=float) ** 2


def reference_phase_noise(offsets, sigma_edge, f_ref, f_out):
    """S_phi in rad^2/Hz at the output of white edge jitter once a reference period, before H."""
    return np.full(np.asarray(offsets).shape, (2 * np.pi * f_out) ** 2 * 2 * sigma_edge ** 2 / f_ref)


def estimate(offsets, open_loop, reference, quantization, response, f_out):
    """Closed-loop L(f) of every source, rms jitter in s of each, and the rms time error at the detector.

    open_loop holds S_phi of the sources inside the loop, which 1 - H shapes,
    and reference those outside it, which H shapes. quantization is the fine
    DAC's L(f), shaped by 1 - H. The detector sees fb less ref, so every
    source reaches it through 1 - H in time.
    """
    offsets = np.asarray(offsets, dtype=float)
    high_pass = np.abs(1 - response) ** 2
    low_pass = np.abs(response) ** 2
    time_scale = (2 * np.pi * f_out) ** 2
    sources, jitter, detector = {}, {}, 0.0
    for name, s_phi in open_loop.items():
        sources[name] = s_phi * high_pass / 2
        detector += integrate_log(offsets, s_phi * high_pass / time_scale)
    for name, s_phi in reference.items():
        sources[name] = s_phi * low_pass / 2
        detector += integrate_log(offsets, s_phi * high_pass / time_scale)
    sources["quantization"] = quantization * high_pass
    detector += integrate_log(offsets, 2 * quantization * high_pass / time_scale)
    for name, single_sideband in sources.items():
        jitter[name] = phase_jitter(offsets, single_sideband, f_out)
    total = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return sources, jitter, total, math.sqrt(detector)


# ring measurement

# Six doubled kicks at the plan's first six phases leave three or more twins
# where the sensitivity is large; three left one at tt and N = 16. A kick's
# lead still grows by about 2% over the first cycle after it (a lone kick at
# tt, N = 16, band 18, fine 435: 439 fs over that cycle, 449 fs after), so
# each shift is read from one cycle after its kick, and a gap of 1.75 cycles
# leaves 12 or more edges to average. In runs of the ISF alone at that code,
# doubled twins read 1.90 times as far with half a cycle of settling in gaps
# of 1.25 cycles, 1.93 with three quarters, and 2.03 with one cycle in gaps
# of 1.75 cycles.
KICK_COUNT = 20
KICK_DOUBLED = 6
KICK_GAP = 1.75
KICK_SETTLE = 1.0
KICK_CHARGE = 0.5e-15
KICK_WIDTH = 4e-12
KICK_START = 1.0e-9
CYCLE_SAMPLES = 16


def ring_noise(name, corner, band, fine, expected, offsets, max_steps=osc.STEPS):
    """ISF of the ring from kicks, its devices' noise along the cycle, and its open-loop S_phi at offsets.

    A kick of 0.5 fC over 4 ps moves the phase by up to about 0.5 ps at 4 GHz
    and tt (a lone kick at band 18, fine 435: 449 fs, with 8 fs rms between
    the settled edges at a largest step of 2 ps). At the ring's former
    current, a kick of 1 fC over 2 ps (a peak of 1 mA, above the stage's
    0.55 mA then) read 1.65 times a single kick instead of 2.
    """
    stop = kick_stop(expected, KICK_COUNT, KICK_DOUBLED, KICK_GAP, KICK_START)
    level = corner.vdd / 2

    def node_rises(free):
        # rising crossings of the kicked node at the middle of its swing once started
        time = free.vectors["time"]
        node = free.vectors["v(xosc.r0)"][time > KICK_START / 2]
        if node.size == 0:
            raise NoiseError(f"{name}: the free run ends before {KICK_START / 2 * 1e9:g} ns")
        return osc.edges(time, free.vectors["v(xosc.r0)"], (node.max() + node.min()) / 2)

    free, kicked, kicks = isf_runs(name, corner, band, fine,
                                   lambda run: kick_schedule(node_rises(run), KICK_COUNT, KICK_DOUBLED, KICK_GAP,
                                                             KICK_START),
                                   KICK_CHARGE, KICK_WIDTH, stop, max_steps)
    time = free.vectors["time"]

    # period and kick phases from the free run
    rises = osc.edges(time, free.vectors["v(ck0)"], level)
    rises = rises[rises > KICK_START / 2]
    if rises.size < 4:
        raise NoiseError(f"{name}: only {rises.size} rising edges of ck0 in the free run")
    period = float(np.mean(np.diff(rises)))
    crossings = node_rises(free)
    phases = kick_phases(crossings, kicks, period)

    # phase shift of each kick, its linearity, and the sensitivity
    shifts = kick_shifts(phase_edges(free.vectors, level), phase_edges(kicked.vectors, level), kicks, period,
                         KICK_SETTLE)
    sizes = np.array([size for _, size in kicks])
    linearity, ratios = isf_check(phases, shifts, sizes)
    single = sizes == 1.0
    grid, sensitivity = isf_table(phases[single], shifts[single], KICK_CHARGE)
    capacitance, q_max = node_charge(free, kicked, kicks, KICK_CHARGE, KICK_WIDTH)
    gamma_rms, gamma_dc = isf_figures(sensitivity, q_max)

    # node voltages over the last whole cycle of the free run
    last = crossings[crossings < time[-1] - period]
    if last.size == 0:
        raise NoiseError(f"{name}: no whole cycle at the end of the free run")
    sample_phases = 2 * np.pi * np.arange(CYCLE_SAMPLES) / CYCLE_SAMPLES
    sample_times = last[-1] + sample_phases / (2 * np.pi) * period
    waves = ("v(xosc.r0)", "v(xosc.r3)", "v(xosc.r4)", "v(vring)")
    samples = [{wave: float(np.interp(when, time, free.vectors[wave])) for wave in waves} for when in sample_times]
    frequency, spectra, device_run = device_noise(f"{name}_devices", corner, ring_devices(corner.netlist.read_text()),
                                                  samples)
    s_phi = ring_phase_noise(offsets, frequency, spectra, sample_phases, grid, sensitivity)
    vring = float(np.mean(free.vectors["v(vring)"][time > KICK_START]))
    return {
        "s_phi": s_phi, "period": period, "vring": vring, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
        "q_max": q_max, "capacitance": capacitance, "linearity": linearity, "ratios": ratios, "grid": grid, "sensitivity": sensitivity,
        "kicks": len(kicks), "runs": [free, kicked, device_run],
    }
