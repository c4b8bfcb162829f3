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

from assmeris import benches, corners, kit, study  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "conductance"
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
VC_TOLERANCE = 1e-6     # V, from a requested VC to the sweep point taken for it


# MEASUREMENTS

def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {value!r}")
    return float(value)


def conductances(currents, read_voltage):
    """G from the current of the PLUS source, which ngspice counts into the source's positive node.

    read_voltage is PLUS - MINUS and may be of either sign; a current against it gives no positive G and fails.
    """
    read_voltage = finite(read_voltage, "read voltage")
    if read_voltage == 0:
        raise MeasureError("no read voltage across the cell")
    found = []
    for current in currents:
        g = -finite(current, "current of the PLUS source") / read_voltage
        if g <= 0:
            raise MeasureError(f"conductance {g:.4g} S at a read of {read_voltage:+.3g} V is not positive")
        found.append(g)
    return found


def sweep_point(sweep, values, at, tolerance=VC_TOLERANCE):
    """The value at the one sweep point within tolerance of at; a sweep that misses at fails."""
    if len(sweep) != len(values):
        raise MeasureError(f"{len(sweep)} sweep points for {len(values)} values")
    near = [index for index, point in enumerate(sweep) if abs(point - at) <= tolerance]
    if len(near) != 1:
        span = f"{sweep[0]:g} V to {sweep[-1]:g} V" if sweep else "nothing"
        raise MeasureError(f"{len(near)} sweep points within {tolerance:g} V of {at:g} V (sweep covers {span})")
    return values[near[0]]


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


def pelgrom(models, flavour):
    """The kit's threshold matching constant for flavour (V um), from the text of models_global.spice."""
    name = f"sw_mm_vth0_sky130_fd_pr__{re.escape(flavour)}"
    match = re.search(rf"^\+\s*{name}\s*=\s*({study.NUMBER})\s*(?:;.*)?$", models, re.MULTILINE)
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


# DECKS

def state_sweep(params):
    return min(params.levels) - 2 * STEP, max(params.levels) + 2 * STEP


def read_sweep(params):
    """VC from below 0 V to above the highest level, so that VC = 0 V and every level have a slope."""
    return min(0.0, *params.levels) - 2 * STEP, max(params.levels) + 2 * STEP


def gate_sweep(params):
    return min(params.levels) - GATE_SPAN, max(params.levels) + GATE_SPAN


def cell_deck(title, preamble, netlist, plus, sweep, printed=()):
    """One cell in hold, PLUS at plus, with VC held by a source and swept from sweep[0] to sweep[1]."""
    start, stop = sweep
    return render("characterisation/conductance_cell.sp.j2", title=title, header=preamble, netlist=netlist,
                  gmin=benches.GMIN, vref=benches.VREF, plus=plus, start=start, stop=stop, step=GRID,
                  printed=list(printed))


def stack_rows(params, label):
    """M2 and M3 of the cell's sizes in series from plus_LABEL to minus, both gates on the swept node."""
    rows = []
    for device, drain, source in (("M2", f"x_{label}", f"plus_{label}"), ("M3", "minus", f"x_{label}")):
        prefix = device.lower()
        mos = Mos(f"{device}_{label}", getattr(params, f"{prefix}_flavour"), getattr(params, f"{prefix}_w"),
                  getattr(params, f"{prefix}_l"))
        for row in mos.devices(drain=drain, gate="gate", source=source, body="vnw"):
            rows.append(dict(row, device=device, probe=threshold_probe("", f"x{row['name'].lower()}", row["model"])))
    return rows


def stack_probes(params):
    """delvto names of the stack that the test deck prints, by device."""
    names = {}
    for row in stack_rows(params, "both"):
        names.setdefault(row["device"], []).append(row["probe"])
    return names


def stack_deck(title, preamble, params, raised):
    """M2 and M3 alone, one stack for each entry of raised ({label: device whose delvto is raised, or None})."""
    start, stop = gate_sweep(params)
    stacks = [{"label": label, "rows": stack_rows(params, label)} for label in raised]
    alters = [{"base": f"base_{stack['label']}_{index}", "name": row["probe"]} for stack in stacks
              for index, row in enumerate(row for row in stack["rows"] if row["device"] == raised[stack["label"]])]
    printed = [row["probe"] for stack in stacks if stack["label"] == "both" for row in stack["rows"]]
    return render("characterisation/conductance_stack.sp.j2", title=title, header=preamble, gmin=benches.GMIN,
                  vref=benches.VREF, plus=benches.VREF + params.read_voltage, start=start, stop=stop, step=GRID,
                  stacks=stacks, alters=alters, threshold_step=THRESHOLD_STEP, printed=printed)


# RUNS

def read_cell(folder, sweep):
    found = read_wrdata(folder / "cell.txt", ["i(vplus)", "i(vminus)", "v(xcell.x)"], scale="v-sweep")
    vc = found["v-sweep"]
    start, stop = sweep
    if vc[0] > start + 1e-9 or vc[-1] < stop - 1e-9:
        raise MeasureError(f"{folder}: the sweep covers {vc[0]:g} V to {vc[-1]:g} V, not {start:g} V to {stop:g} V")
    return found


def run_cell(folder, title, preamble, netlist, params):
    """Figures of one cell at every level, and the mean delvto of M2 and M3."""
    if isinstance(netlist, str):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "memristor.spice").write_text(netlist)
        netlist = folder / "memristor.spice"
    names = {device: [threshold_probe("xcell.", instance, model) for instance, model in group]
             for device, group in stack_devices(Path(netlist).read_text()).items()}
    wanted = [name for group in names.values() for name in group]
    sweep = state_sweep(params)
    log = simulate(folder, cell_deck(title, preamble, netlist, benches.VREF + params.read_voltage, sweep, wanted))
    printed = study.read_printed(log, wanted)
    thresholds = {device: statistics.fmean(printed[name] for name in group) for device, group in names.items()}
    found = read_cell(folder, sweep)
    vc = found["v-sweep"]
    g = conductances(found["i(vplus)"], params.read_voltage)
    minus = conductances([-value for value in found["i(vminus)"]], params.read_voltage)
    levels = {level: {"g": at_level(vc, g, level),
                      "slope": slope(vc, g, level),
                      "x": interpolate(vc, found["v(xcell.x)"], level),
                      "lost": 1 - at_level(vc, minus, level) / at_level(vc, g, level)}
              for level in params.levels}
    return levels, thresholds


def run_read(folder, corner, netlist, plus, params):
    """G and d ln G / d VC at one corner and one PLUS voltage, at VC = 0 V and every level."""
    sweep = read_sweep(params)
    simulate(folder, cell_deck(f"{corner['name']}, PLUS at {plus:g} V", corners.header(corner), netlist, plus,
                               sweep))
    found = read_cell(folder, sweep)
    vc = found["v-sweep"]
    g = conductances(found["i(vplus)"], plus - benches.VREF)
    return {point: (sweep_point(vc, g, point), slope(vc, g, point)) for point in (0.0, *params.levels)}


def run_stack(folder, title, preamble, params, raised):
    log = simulate(folder, stack_deck(title, preamble, params, raised))
    probes = [f"i(vplus_{label})" for label in raised]
    sweep = read_wrdata(folder / "stack.txt", probes, scale="v-sweep")
    start, stop = gate_sweep(params)
    if sweep["v-sweep"][0] > start + 1e-9 or sweep["v-sweep"][-1] < stop - 1e-9:
        raise MeasureError(f"{folder}: the gate sweep is cut short")
    names = stack_probes(params)
    printed = study.read_printed(log, [name for group in names.values() for name in group])
    thresholds = {device: statistics.fmean(printed[name] for name in group) for device, group in names.items()}
    currents = {label: [-value for value in sweep[f"i(vplus_{label})"]] for label in raised}
    return sweep["v-sweep"], currents, thresholds


def reads(params):
    """PLUS for a read above VREF and for one below it."""
    return benches.VREF + params.read_voltage, benches.VREF - params.read_voltage


def characterise(params, netlist, found):
    corner = study.corner(CORNER)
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
    for item in found:
        for plus in reads(params):
            jobs[("read", (item["name"], plus))] = (run_read, RUNS / "read" / item["name"] / f"plus_{plus:g}V", item,
                                                    netlist, plus, params)
    return study.run_all(jobs, WORKERS)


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


def read_rows(results, names, params):
    """Rows of the conductance table: every corner, both reads, VC = 0 V and every level."""
    rows = []
    for name in names:
        for plus in reads(params):
            for vc, (g, slope_per_v) in results[("read", (name, plus))].items():
                rows.append({"corner": name, "plus_v": plus, "vc_v": vc, "g_s": g, "slope_per_v": slope_per_v})
    return rows


def read_table(results, names, netlist, params):
    points = (0.0, *params.levels)
    above, below = reads(params)
    start, stop = read_sweep(params)
    lines = ["## Conductance for a read above and below VREF", "",
             f"The cell of `{netlist}` in hold (DECAY at VSS, MINUS at VREF = {benches.VREF:g} V, VNW at the "
             f"corner's VDD), PLUS at {above:g} V or {below:g} V, and VC held by a source on `xcell.vc` and swept by "
             f"a dc analysis from {start * 1e3:g} mV to {stop * 1e3:g} mV in {GRID * 1e3:g} mV steps. "
             "G = -I(PLUS) / (PLUS - MINUS), in nS, at the sweep point of each VC, and a current against the read "
             "voltage fails the run. I(PLUS) includes M1's current and the junction leakage of PLUS. The ratio row "
             "is G below VREF over G above it. `conductance.json` holds these figures with d ln G / d VC, a central "
             f"difference over VC +- {STEP * 1e3:g} mV.", "",
             "| corner | PLUS (V) | " + " | ".join(f"VC = {vc:g} V" for vc in points) + " |",
             "|---|---|" + "---|" * len(points)]
    for name in names:
        found = {plus: results[("read", (name, plus))] for plus in (above, below)}
        for plus in (above, below):
            lines.append(f"| {name} | {plus:g} | " + " | ".join(f"{found[plus][vc][0] * 1e9:.4g}" for vc in points)
                         + " |")
        lines.append(f"| {name} | ratio | "
                     + " | ".join(f"{found[below][vc][0] / found[above][vc][0]:.3g}" for vc in points) + " |")
    return lines


def table(params, width, spreads, coefficient, draws, generated):
    read = benches.VREF + params.read_voltage
    lines = [generated, "",
             f"The width, spread and threshold studies run at corner {CORNER} with one cell in hold: DECAY at VSS, "
             f"MINUS at {benches.VREF:g} V, PLUS at {read:g} V, VNW at the corner's VDD, VC held by a source at each "
             f"level. G = I(PLUS) / {params.read_voltage:g} V. "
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
    return lines


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args()
    netlist = NETLIST
    extraction = study.extraction(ROOT)

    found = corners.corners()
    names = [item["name"] for item in found]
    try:
        params = memristor.PARAMS
        if params.m2_flavour != params.m3_flavour:
            raise MeasureError("the kit prediction takes one coefficient for M2 and M3, which differ in flavour")
        models = kit.kit_path("sky130") / "libs.tech" / "combined" / "continuous" / "models_global.spice"
        coefficient = pelgrom(models.read_text(), params.m2_flavour)
        results = characterise(params, netlist, found)
        width = width_rows(params, results)
        spreads = spread_rows(params, results, coefficient)
        draws = {"stack": {device: statistics.stdev(results[("stack", seed)][2][device] for seed in SEEDS)
                           for device in ("M2", "M3")},
                 "extracted": {device: statistics.stdev(results[("extracted", seed)][1][device] for seed in SEEDS)
                               for device in ("M2", "M3")}}
        rows = read_rows(results, names, params)
    except (RuntimeError, MeasureError, OSError) as error:
        print(error, file=sys.stderr)
        return 1

    study.write_conductance(study.CONDUCTANCE, rows, extraction, COMMAND)
    lines = table(params, width, spreads, coefficient, draws, study.generated(COMMAND))
    lines += ["", *read_table(results, names, netlist.relative_to(ROOT), params)]
    study.write_results(RESULTS, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
