#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, kit, ngspice  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.netlist import read_current_extraction  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata  # noqa: E402

RUNS = ROOT / "build" / "characterisation" / "conductance"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/conductance/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"

CORNER = "tt"
SEEDS = range(1, 41)
WORKERS = 2
MIN_SAMPLES = 2

STEP = 2e-3             # V, half the span of VC over which the slope of ln G is taken
GRID = 0.5e-3           # V, step of the VC and gate sweeps
GATE_SPAN = 0.05        # V, sweep of the test deck's gate beyond the outermost levels
THRESHOLD_STEP = 1e-3   # V, added to one device's delvto in the test deck to weigh its threshold
DOMINANT_MIN_W = 0.84   # um, so that the planted width fault (W halved) stays at or above 0.42 um

TROUBLE = re.compile(r"error|failed|timestep too small|singular matrix|non-existent|no such vector", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


# MEASUREMENTS

def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {value!r}")
    return float(value)


def conductances(currents, read_voltage):
    """G from the current of the PLUS source, which ngspice counts into the source's positive node."""
    read_voltage = finite(read_voltage, "read voltage")
    if read_voltage <= 0:
        raise MeasureError(f"read voltage {read_voltage:g} V is not positive")
    found = []
    for current in currents:
        g = -finite(current, "current of the PLUS source") / read_voltage
        if g <= 0:
            raise MeasureError(f"conductance {g:.4g} S is not positive")
        found.append(g)
    return found


def at_level(sweep, values, level):
    """A positive quantity at one point of a sweep, interpolated linearly in its logarithm."""
    if len(sweep) != len(values):
        raise MeasureError(f"{len(sweep)} sweep points for {len(values)} values")
    if any(finite(value, "swept value") <= 0 for value in values):
        raise MeasureError("a swept value is not positive, so its logarithm is undefined")
    return math.exp(interpolate(sweep, [math.log(value) for value in values], finite(level, "level")))


def slope(sweep, values, level, step=STEP):
    """d ln(value) / d(sweep) at level, by a central difference over level - step to level + step."""
    step = finite(step, "step")
    if step <= 0:
        raise MeasureError(f"step {step:g} is not positive")
    low, high = at_level(sweep, values, level - step), at_level(sweep, values, level + step)
    return (math.log(high) - math.log(low)) / (2 * step)


def series_ratio(halved, other):
    """G with one device's W halved over nominal G, for two series resistors of L/W halved and other."""
    halved, other = finite(halved, "L/W of the halved device"), finite(other, "L/W of the other device")
    if halved <= 0 or other <= 0:
        raise MeasureError(f"L/W must be positive, not {halved:g} and {other:g}")
    return (halved + other) / (2 * halved + other)


def ratio(value, nominal):
    value, nominal = finite(value, "value"), finite(nominal, "nominal value")
    if nominal <= 0:
        raise MeasureError(f"nominal value {nominal:g} is not positive")
    return value / nominal


def spread(samples):
    """Mean, sample standard deviation and sigma over mean (%) of a list of samples."""
    values = [finite(value, "sample") for value in samples]
    if len(values) < MIN_SAMPLES:
        raise MeasureError(f"{len(values)} samples; the spread needs at least {MIN_SAMPLES}")
    mean = statistics.fmean(values)
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} is not positive")
    sigma = statistics.stdev(values)
    return mean, sigma, 100 * sigma / mean


def worst(samples, nominal):
    """The sample farthest from nominal in ratio, as (key, value, deviation in %); samples maps key to value."""
    if not samples:
        raise MeasureError("no samples")
    nominal = finite(nominal, "nominal value")
    if nominal <= 0:
        raise MeasureError(f"nominal value {nominal:g} is not positive")
    key = max(samples, key=lambda name: abs(finite(samples[name], f"sample {name}") / nominal - 1))
    return key, samples[key], 100 * (samples[key] / nominal - 1)


def restoring_shift(gate, currents, target, level):
    """Shift of the gate from level at which the swept current equals target, found in ln I.

    The current must fall as the gate rises (a PMOS with its source above the gate).
    """
    target = finite(target, "target current")
    if target <= 0:
        raise MeasureError(f"target current {target:g} A is not positive")
    logs = [math.log(finite(value, "swept current")) if value > 0 else None for value in currents]
    if None in logs:
        raise MeasureError("a swept current is not positive")
    if any(b >= a for a, b in zip(logs, logs[1:])):
        raise MeasureError("the current does not fall at every step of the gate sweep")
    goal = math.log(target)
    if not logs[-1] <= goal <= logs[0]:
        raise MeasureError(f"target {target:.4g} A lies outside the swept {currents[-1]:.4g} A to {currents[0]:.4g} A")
    for index in range(1, len(logs)):
        if logs[index] <= goal:
            fraction = (logs[index - 1] - goal) / (logs[index - 1] - logs[index])
            return gate[index - 1] + fraction * (gate[index] - gate[index - 1]) - finite(level, "level")
    raise MeasureError("no crossing of the target")


def read_printed(log, names):
    """Values that ngspice printed as name = number; each of names must appear once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return found


def pelgrom(models, flavour):
    """The kit's threshold matching constant for flavour (V um), from the text of models_global.spice."""
    match = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{re.escape(flavour)}\s*=\s*({NUMBER})\s*(?:;.*)?$",
                      models, re.MULTILINE)
    if not match:
        raise MeasureError(f"no threshold matching constant for {flavour}")
    return float(match.group(1))


def stack_devices(netlist):
    """Instances and models of M2 (PLUS to X) and M3 (X to MINUS), found by walking the transistors gated by VC.

    Node names are compared in lower case, as ngspice does.
    """
    stack = []
    for line in netlist.splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x") or not words[5].startswith("sky130_fd_pr__"):
            continue
        drain, gate, source = words[1:4]
        if gate == "vc" and "vc" not in (drain, source):
            stack.append((words[0], words[5], {drain, source}))
    found, used = {}, []
    for device, start, end in (("M2", "plus", "x"), ("M3", "x", "minus")):
        node, path = start, []
        while node != end:
            step = [item for item in stack if node in item[2] and item not in used]
            if len(step) != 1:
                raise MeasureError(f"{len(step)} transistors gated by VC continue {device} from node {node}")
            following = step[0][2] - {node}
            if len(following) != 1:
                raise MeasureError(f"{step[0][0]} has its drain and source on one node")
            path.append(step[0])
            used.append(step[0])
            (node,) = following
        found[device] = [(name, model) for name, model, _ in path]
    return found


def threshold_probe(path, instance, model):
    """ngspice name of the delvto of a kit transistor, whose subcircuit holds one M line named after its model."""
    return f"@m.{path}{instance}.m{model}[delvto]"


def log_problems(log, status):
    problems = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if status != 0:
        problems.append(f"ngspice exited with {status}")
    return problems


# DECKS

def state_sweep(params):
    return min(params.levels) - 2 * STEP, max(params.levels) + 2 * STEP


def gate_sweep(params):
    return min(params.levels) - GATE_SPAN, max(params.levels) + GATE_SPAN


def cell_deck(title, preamble, netlist, params, printed=()):
    """One cell in hold with VC held by a source and swept over the levels."""
    start, stop = state_sweep(params)
    return "\n".join([
        f"* conductance: {title}",
        *preamble,
        f".include {netlist}",
        f".option gmin={benches.GMIN} method=gear",
        "",
        "xcell plus minus 0 vnw 0 memristor",
        "vnw vnw 0 {vdd}",
        f"vminus minus 0 {benches.VREF}",
        f"vplus plus 0 {benches.VREF + params.read_voltage:.9g}",
        # ngspice flattens subcircuits by name, so a top-level source can hold the cell's internal node.
        f"vstate xcell.vc 0 {params.levels[0]}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vstate {start:.9g} {stop:.9g} {GRID:.9g}",
        "wrdata cell.txt i(vplus) i(vminus) v(xcell.x)",
        *[f"print {name}" for name in printed],
        ".endc",
        ".end",
        "",
    ])


def stack(params, label, gates):
    """M2 and M3 of the cell's sizes in series from plus_LABEL to minus, gates on the nodes given."""
    lines = [f"vplus_{label} plus_{label} 0 {benches.VREF + params.read_voltage:.9g}"]
    names = []
    for device, (drain, source) in (("M2", (f"x_{label}", f"plus_{label}")), ("M3", ("minus", f"x_{label}"))):
        prefix = device.lower()
        mos = Mos(f"{device}_{label}", getattr(params, f"{prefix}_flavour"), getattr(params, f"{prefix}_w"),
                  getattr(params, f"{prefix}_l"))
        for row in mos.devices(drain=drain, gate=gates[device], source=source, body="vnw"):
            lines.append(f"X{row['name']} {row['d']} {row['g']} {row['s']} {row['b']} {row['model']} "
                         f"w={row['w']:g} l={row['l']:g}")
            names.append((device, threshold_probe("", f"x{row['name'].lower()}", row["model"])))
    return lines, names


def stack_deck(title, preamble, params, raised):
    """M2 and M3 alone, one stack for each entry of raised ({label: device whose delvto is raised, or None})."""
    start, stop = gate_sweep(params)
    lines = [f"* conductance: {title}", *preamble, f".option gmin={benches.GMIN} method=gear", "",
             "vnw vnw 0 {vdd}", f"vminus minus 0 {benches.VREF}", f"vgate gate 0 {params.levels[0]}"]
    probes, printed, alters = [], [], []
    for label, device in raised.items():
        devices, names = stack(params, label, {"M2": "gate", "M3": "gate"})
        lines += devices
        probes.append(f"i(vplus_{label})")
        printed += [name for owner, name in names if label == "both"]
        for index, name in enumerate(name for owner, name in names if owner == device):
            alters += [f"let base_{label}_{index} = {name}",
                       f"alter {name} = base_{label}_{index} + {THRESHOLD_STEP:.9g}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *alters,
              f"dc vgate {start:.9g} {stop:.9g} {GRID:.9g}", "wrdata stack.txt " + " ".join(probes)]
    lines += [f"print {name}" for name in printed]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

def simulate(folder, deck, kit_init=True):
    log, status = ngspice.run(folder, "deck.sp", deck, kit_init=kit_init)
    problems = log_problems(log, status)
    if problems:
        raise RuntimeError(f"{folder}: " + "; ".join(problems[:3]))
    return log


def run_cell(folder, title, preamble, netlist, params):
    """Figures of one cell at every level, and the mean delvto of M2 and M3."""
    if isinstance(netlist, str):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "memristor.spice").write_text(netlist)
        netlist = folder / "memristor.spice"
    names = {device: [threshold_probe("xcell.", instance, model) for instance, model in group]
             for device, group in stack_devices(Path(netlist).read_text()).items()}
    log = simulate(folder, cell_deck(title, preamble, netlist, params, [name for group in names.values()
                                                                        for name in group]))
    printed = read_printed(log, [name for group in names.values() for name in group])
    thresholds = {device: statistics.fmean(printed[name] for name in group) for device, group in names.items()}
    sweep = read_wrdata(folder / "cell.txt", ["i(vplus)", "i(vminus)", "v(xcell.x)"], scale="v-sweep")
    vc = sweep["v-sweep"]
    start, stop = state_sweep(params)
    if vc[0] > start + 1e-9 or vc[-1] < stop - 1e-9:
        raise MeasureError(f"{folder}: the sweep covers {vc[0]:g} V to {vc[-1]:g} V, not {start:g} V to {stop:g} V")
    g = conductances(sweep["i(vplus)"], params.read_voltage)
    minus = conductances([-value for value in sweep["i(vminus)"]], params.read_voltage)
    levels = {level: {"g": at_level(vc, g, level),
                      "slope": slope(vc, g, level),
                      "x": interpolate(vc, sweep["v(xcell.x)"], level),
                      "lost": 1 - at_level(vc, minus, level) / at_level(vc, g, level)}
              for level in params.levels}
    return levels, thresholds


def run_stack(folder, title, preamble, params, raised):
    log = simulate(folder, stack_deck(title, preamble, params, raised))
    probes = [f"i(vplus_{label})" for label in raised]
    sweep = read_wrdata(folder / "stack.txt", probes, scale="v-sweep")
    start, stop = gate_sweep(params)
    if sweep["v-sweep"][0] > start + 1e-9 or sweep["v-sweep"][-1] < stop - 1e-9:
        raise MeasureError(f"{folder}: the gate sweep is cut short")
    names = {}
    for device, name in stack(params, "both", {"M2": "gate", "M3": "gate"})[1]:
        names.setdefault(device, []).append(name)
    printed = read_printed(log, [name for group in names.values() for name in group])
    thresholds = {device: statistics.fmean(printed[name] for name in group) for device, group in names.items()}
    currents = {label: [-value for value in sweep[f"i(vplus_{label})"]] for label in raised}
    return sweep["v-sweep"], currents, thresholds


def characterise(params, netlist):
    corner = next((item for item in corners.corners() if item["name"] == CORNER), None)
    if corner is None:
        raise RuntimeError(f"the specification has no corner {CORNER}")
    nominal = corners.header(corner)

    variants = {
        "nominal": params,
        "m2_halved": dataclasses.replace(params, m2_w=params.m2_w / 2),
        "m3_halved": dataclasses.replace(params, m3_w=params.m3_w / 2),
    }
    jobs = {("width", name): (run_cell, RUNS / "width" / name, f"schematic, {name}", nominal,
                              memristor.schematic(variant), params)
            for name, variant in variants.items()}
    jobs[("extracted", 0)] = (run_cell, RUNS / "extracted" / "nominal", "extracted, nominal", nominal, netlist,
                              params)
    for seed in SEEDS:
        jobs[("extracted", seed)] = (run_cell, RUNS / "extracted" / f"seed_{seed:02d}", f"extracted, seed {seed}",
                                     corners.header(corner, seed=seed), netlist, params)
    weights = {"both": None, "m2": "M2", "m3": "M3"}
    jobs[("stack", 0)] = (run_stack, RUNS / "stack" / "nominal", "M2 and M3 alone, nominal", nominal, params,
                          weights)
    for seed in SEEDS:
        jobs[("stack", seed)] = (run_stack, RUNS / "stack" / f"seed_{seed:02d}", f"M2 and M3 alone, seed {seed}",
                                 corners.header(corner, seed=seed), params, {"both": None})

    results, failures = ngspice.run_jobs(jobs, WORKERS, (RuntimeError, MeasureError, OSError))
    if failures:
        raise RuntimeError("\n".join(f"{group} {name}: {error}" for (group, name), error in failures.items()))
    return results


# FIGURES

def width_rows(params, results):
    a2, a3 = params.m2_l / params.m2_w, params.m3_l / params.m3_w
    rows = []
    for level in params.levels:
        cell = results[("width", "nominal")][0][level]
        read = params.read_voltage
        # series resistances from the voltage at X, to try the series picture with measured values
        r2 = (read - (cell["x"] - benches.VREF)) / (cell["g"] * read)
        r3 = (cell["x"] - benches.VREF) / (cell["g"] * read)
        rows.append({
            "level": level, "g": cell["g"], "m3_share": 100 * r3 / (r2 + r3),
            "m2_ratio": ratio(results[("width", "m2_halved")][0][level]["g"], cell["g"]),
            "m3_ratio": ratio(results[("width", "m3_halved")][0][level]["g"], cell["g"]),
            "m2_formula": series_ratio(a2, a3), "m3_formula": series_ratio(a3, a2),
            "m2_resistors": series_ratio(r2, r3), "m3_resistors": series_ratio(r3, r2),
        })
    return rows


def dominant(rows):
    """Devices whose halved W lowers G at least as much as the other's at one level or more."""
    if not rows:
        raise MeasureError("no levels")
    found = set()
    for row in rows:
        m2, m3 = finite(row["m2_ratio"], "ratio with M2 halved"), finite(row["m3_ratio"], "ratio with M3 halved")
        if m2 <= m3:
            found.add("M2")
        if m3 <= m2:
            found.add("M3")
    return sorted(found)


def rms(values):
    values = [finite(value, "value") for value in values]
    if not values:
        raise MeasureError("no values")
    return math.sqrt(statistics.fmean(value * value for value in values))


def spread_rows(params, results, coefficient):
    gate, currents, base_thresholds = results[("stack", 0)]
    cell_base = results[("extracted", 0)][1]
    rows = []
    for level in params.levels:
        nominal = results[("extracted", 0)][0][level]
        samples = {seed: results[("extracted", seed)][0][level]["g"] for seed in SEEDS}
        mean, sigma, sigma_pct = spread(samples.values())
        key, value, deviation = worst(samples, nominal["g"])

        # A delvto step moves I by less than the same step of the gate, because the model's mobility depends on
        # the threshold, so each device's weight is measured with its delvto raised (towards zero for a PMOS).
        target = at_level(gate, currents["both"], level)
        common = math.log(at_level(gate, currents["both"], level - THRESHOLD_STEP) / target)
        weights = {"M2": math.log(at_level(gate, currents["m2"], level) / target) / common,
                   "M3": math.log(at_level(gate, currents["m3"], level) / target) / common}

        stack_runs = {seed: results[("stack", seed)] for seed in SEEDS}
        shifts = {seed: restoring_shift(run[0], run[1]["both"], target, level) for seed, run in stack_runs.items()}
        sigma_shift = statistics.stdev(shifts.values())
        areas = {device: getattr(params, f"{device.lower()}_w") * getattr(params, f"{device.lower()}_l")
                 for device in ("M2", "M3")}
        kit_sigma = math.hypot(*(weights[device] * coefficient / math.sqrt(areas[device]) for device in ("M2", "M3")))

        def weighted(thresholds, base):
            return sum(weights[device] * (thresholds[device] - base[device]) for device in ("M2", "M3"))

        stack_residual = rms(shifts[seed] - weighted(run[2], base_thresholds) for seed, run in stack_runs.items())
        own = {seed: -nominal["slope"] * weighted(results[("extracted", seed)][1], cell_base) for seed in SEEDS}
        measured = {seed: math.log(samples[seed] / nominal["g"]) for seed in SEEDS}
        rows.append({
            "level": level, "g": nominal["g"], "slope": nominal["slope"], "lost": 100 * nominal["lost"],
            "mean": mean, "sigma_pct": sigma_pct, "worst_seed": key, "worst_g": value, "worst_pct": deviation,
            "stack_slope": slope(gate, currents["both"], level), "weight2": weights["M2"], "weight3": weights["M3"],
            "sigma_vt": sigma_shift, "kit_sigma_vt": kit_sigma, "stack_residual": stack_residual,
            "predicted_pct": 100 * sigma_shift * abs(nominal["slope"]),
            "kit_predicted_pct": 100 * kit_sigma * abs(nominal["slope"]),
            "own_predicted_pct": 100 * statistics.stdev(own.values()),
            "own_residual_pct": 100 * rms(measured[seed] - own[seed] for seed in SEEDS),
        })
    return rows


def table(params, width, spreads, coefficient, draws):
    read = benches.VREF + params.read_voltage
    lines = [f"Generated by `{COMMAND}`; do not edit.", "",
             f"Corner {CORNER}, one cell in hold: DECAY at VSS, MINUS at {benches.VREF:g} V, PLUS at {read:g} V, "
             f"VNW at the corner's VDD, VC held by a source at each level. G = I(PLUS) / {params.read_voltage:g} V. "
             f"M2 {params.m2_flavour} {params.m2_w:g}/{params.m2_l:g} um, M3 {params.m3_flavour} "
             f"{params.m3_w:g}/{params.m3_l:g} um.", "",
             "## Width sensitivity (schematic netlist)", "",
             "G with one W halved over nominal G, against the series formula with a = L/W and with the nominal "
             "resistances of M2 and M3 taken from V(X).", "",
             "| VC (V) | G (nS) | read voltage across M3 (%) | M2 halved | formula | formula, measured R "
             "| M3 halved | formula | formula, measured R |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in width:
        lines.append(f"| {row['level']:g} | {row['g'] * 1e9:.4g} | {row['m3_share']:.1f} | {row['m2_ratio']:.3f} "
                     f"| {row['m2_formula']:.3f} | {row['m2_resistors']:.3f} | {row['m3_ratio']:.3f} "
                     f"| {row['m3_formula']:.3f} | {row['m3_resistors']:.3f} |")
    devices = dominant(width)
    gap = max(abs(row["m2_ratio"] - row["m3_ratio"]) for row in width)
    lines += ["", f"The two ratios differ by at most {100 * gap:.2f} points. The device whose halving lowers G more "
              f"is {' at some levels and '.join(devices)} at {'the others' if len(devices) > 1 else 'every level'}."]
    for device in devices:
        w = getattr(params, f"{device.lower()}_w")
        held = "meets" if w >= DOMINANT_MIN_W else "misses"
        lines.append(f"{device} has W = {w:g} um, so the width fault draws it at {w / 2:g} um, which {held} the rule "
                     f"of W at least {DOMINANT_MIN_W:g} um.")

    lines += ["", f"## Untrimmed spread (extracted netlist, seeds {SEEDS[0]} to {SEEDS[-1]})", "",
              "The worst sample is the one farthest from nominal G.", "",
              "| VC (V) | G nominal (nS) | mean (nS) | sigma/mean (%) | worst seed | worst G (nS) "
              "| worst against nominal (%) "
              "| share of I(PLUS) not reaching MINUS, nominal (%) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in spreads:
        lines.append(f"| {row['level']:g} | {row['g'] * 1e9:.4g} | {row['mean'] * 1e9:.4g} | {row['sigma_pct']:.2f} "
                     f"| {row['worst_seed']} | {row['worst_g'] * 1e9:.4g} | {row['worst_pct']:+.2f} "
                     f"| {row['lost']:.2g} |")

    lines += ["", f"## Threshold sigma of the M2 and M3 stack (test deck of the two devices, seeds {SEEDS[0]} to "
              f"{SEEDS[-1]})", "",
              "The gate shift is the change of the common gate voltage that restores the nominal current. The weight "
              f"of a device is the change of ln I for {THRESHOLD_STEP * 1e3:g} mV of its delvto over that for "
              f"{THRESHOLD_STEP * 1e3:g} mV of the gate.", "",
              "| VC (V) | d ln I / d VG (1/V) | weight of M2 | weight of M3 | sigma_Vt, gate shift (mV) "
              "| sigma_Vt, kit coefficient (mV) | rms of gate shift less weighted delvto (mV) |",
              "|---|---|---|---|---|---|---|"]
    for row in spreads:
        lines.append(f"| {row['level']:g} | {row['stack_slope']:.3g} | {row['weight2']:.3f} | {row['weight3']:.3f} "
                     f"| {row['sigma_vt'] * 1e3:.3g} | {row['kit_sigma_vt'] * 1e3:.3g} "
                     f"| {row['stack_residual'] * 1e3:.2g} |")
    areas = {device: getattr(params, f"{device.lower()}_w") * getattr(params, f"{device.lower()}_l")
             for device in ("M2", "M3")}
    lines += ["", f"Kit coefficient for {params.m2_flavour}: {coefficient * 1e3:.4g} mV um "
              f"(sw_mm_vth0_sky130_fd_pr__{params.m2_flavour} in models_global.spice), so "
              f"{coefficient / math.sqrt(areas['M2']) * 1e3:.3g} mV for M2 and "
              f"{coefficient / math.sqrt(areas['M3']) * 1e3:.3g} mV for M3. Sigma of the delvto drawn over the seeds: "
              + ", ".join(f"{name} {draws[key]['M2'] * 1e3:.3g} mV in M2 and {draws[key]['M3'] * 1e3:.3g} mV in M3"
                          for key, name in (("stack", "test deck"), ("extracted", "extracted cell"))) + "."]

    lines += ["", "## Levels for the crossbar", "",
              "Sigma predicted is sigma_Vt times the slope, with sigma_Vt from the test deck's gate shift, from the "
              "kit coefficient, and from the delvto drawn in the cell's own samples weighted as above.", "",
              "| level (VC, V) | G (nS) | d ln G / d VC (1/V) | sigma measured (%) | sigma predicted, gate shift (%) "
              "| sigma predicted, kit coefficient (%) | sigma predicted, cell's own draws (%) "
              "| rms of ln G less own-draw prediction (%) |",
              "|---|---|---|---|---|---|---|---|"]
    for row in spreads:
        lines.append(f"| {row['level']:g} | {row['g'] * 1e9:.4g} | {row['slope']:.3g} | {row['sigma_pct']:.2f} "
                     f"| {row['predicted_pct']:.2f} | {row['kit_predicted_pct']:.2f} | {row['own_predicted_pct']:.2f} "
                     f"| {row['own_residual_pct']:.2f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args()
    netlist = NETLIST
    try:
        read_current_extraction(ROOT)
    except ValueError as error:
        sys.exit(str(error))

    try:
        params = memristor.PARAMS
        if params.m2_flavour != params.m3_flavour:
            raise MeasureError("the kit prediction takes one coefficient for M2 and M3, which differ in flavour")
        models = kit.kit_path("sky130") / "libs.tech" / "combined" / "continuous" / "models_global.spice"
        coefficient = pelgrom(models.read_text(), params.m2_flavour)
        results = characterise(params, netlist)
        width = width_rows(params, results)
        spreads = spread_rows(params, results, coefficient)
        draws = {"stack": {device: statistics.stdev(results[("stack", seed)][2][device] for seed in SEEDS)
                           for device in ("M2", "M3")},
                 "extracted": {device: statistics.stdev(results[("extracted", seed)][1][device] for seed in SEEDS)
                               for device in ("M2", "M3")}}
    except (RuntimeError, MeasureError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    RESULTS.write_text(table(params, width, spreads, coefficient, draws))
    print(RESULTS.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
