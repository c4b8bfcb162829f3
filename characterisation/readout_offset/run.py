#!/usr/bin/env python3
import argparse
import ast
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, kit, study  # noqa: E402
from assmeris.cells import memristor, readout  # noqa: E402
from assmeris.measure import readout as measures  # noqa: E402
from assmeris.measure.waves import MeasureError  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "readout_offset"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/readout_offset/run.py"
WORKERS = 3

SAMPLE_CORNER = "tt"
VERIFY_CORNER = "ff_hot"
SEEDS = tuple(range(1, 41))
ERASED_VC = 0.0
HOLD_TOLERANCE = 1e-4           # V between a held VC and its source
TOLERANCES = {"reltol": 1e-6, "vntol": 1e-9, "abstol": 1e-15}

# Device groups of the read-out's schematic, by the names that readout.schematic gives them
COL_INPUT, VREF_INPUT = "MINN", "MINP"
DIODE, MIRROR = "MLD", "MLM"
DRIVER, SINK, TAIL, REFERENCE = "MDRV", "MSINK", "MTAIL", "MND"
GROUPS = (COL_INPUT, VREF_INPUT, DIODE, MIRROR, DRIVER, SINK, TAIL, REFERENCE)
PARAMETERS = ("gm", "gds", "id", "delvto")

GLOBAL_MODELS = "continuous/models_global.spice"
FET_MODELS = "continuous/models_fet.spice"


# KIT MISMATCH
# The models draw local mismatch as AGAUSS(0,1.0,1) terms, one standard normal draw per instance.

def kit_file(name):
    return kit.kit_path("sky130") / "libs.tech" / "combined" / name


def matching_coefficients(text):
    """The kit's threshold matching coefficients (V um) by model name."""
    found = {}
    for match in re.finditer(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*({study.NUMBER})", text, re.MULTILINE):
        model, value = match.group(1), float(match.group(2))
        if model in found:
            raise MeasureError(f"the kit gives the matching coefficient of {model} twice")
        found[model] = value
    if not found:
        raise MeasureError("the kit's global models hold no threshold matching coefficient")
    return found


def model_block(text, model):
    """Active parameter and instance lines of a kit transistor's subcircuit, continuation lines joined."""
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise MeasureError(f"the kit has no subcircuit sky130_fd_pr__{model}")
    end = re.compile(r"^\.model\s", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    if not end:
        raise MeasureError(f"the subcircuit sky130_fd_pr__{model} has no model card after it")
    lines = []
    for line in text[start.start():end.start()].splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return "\n".join(lines)


def evaluate(expression, names):
    """Value of a kit parameter expression of numbers, + - * / ** and sqrt, with names from names."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MeasureError(f"the kit expression {expression!r} uses {node.id}, which the hand value lacks")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan, ast.Pow: left ** right}[type(node.op)]
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt"
                and len(node.args) == 1):
            return math.sqrt(value(node.args[0]))
        raise MeasureError(f"the kit expression {expression!r} is beyond the hand value's reader")

    try:
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise MeasureError(f"the kit expression {expression!r} does not parse") from None
    return value(tree)


def threshold_sigma(block, model, w, l, coefficients):
    """Standard deviation (V) of the delvto that the model draws for one instance of W x L (um).

    delvto is taken with the draw at one and at zero, and every corner shift at zero; their difference is the
    draw's share, because delvto is linear in it.
    """
    text = block.lower()
    parameters = dict(re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", text))
    if "delvto" not in parameters:
        raise MeasureError(f"sky130_fd_pr__{model} sets no delvto")
    draws = [name for name, expression in parameters.items() if "agauss" in expression and name not in
             ("delvto", "swx_vth")]
    if draws:
        raise MeasureError(f"sky130_fd_pr__{model} also draws mismatch in {', '.join(draws)}")

    def at(draw):
        names = {"w": w, "l": l, "mult": 1.0, "mc_mm_switch": 1.0, "mismatch_factor": 1.0, "draw": draw}
        names.update({f"sw_mm_vth0_sky130_fd_pr__{name}": value for name, value in coefficients.items()})
        for name in re.findall(r"\bsw_vth0_\w+", text):
            names.setdefault(name, 0.0)
        for name in ("swx_vth", "delvto"):
            if name in parameters:
                names[name] = evaluate(re.sub(r"agauss\([^)]*\)", "draw", parameters[name]), names)
        return names["delvto"]

    sigma = at(1.0) - at(0.0)
    if not math.isfinite(sigma) or sigma <= 0:
        raise MeasureError(f"sky130_fd_pr__{model} draws no threshold mismatch")
    return sigma


# READ-OUT INSTANCES

INSTANCE = re.compile(r"^X(?P<name>(?P<group>M[A-Z]+)\d*_\d+_\d+) \S+ \S+ \S+ \S+ sky130_fd_pr__(?P<model>\S+) "
                      r"w=(?P<w>\S+) l=(?P<l>\S+)$", re.MULTILINE)


def instances(schematic, groups=GROUPS):
    """Transistor instances of the read-out by group: name, model, W and L (um)."""
    found = {group: [] for group in groups}
    for match in INSTANCE.finditer(schematic):
        if match.group("group") in found:
            found[match.group("group")].append({"name": match.group("name"), "model": match.group("model"),
                                                "w": float(match.group("w")), "l": float(match.group("l"))})
    empty = [group for group, rows in found.items() if not rows]
    if empty:
        raise MeasureError(f"the read-out's schematic has no {', '.join(empty)}")
    return found


def probe(instance, parameter):
    return f"@m.xdut.x{instance['name'].lower()}.msky130_fd_pr__{instance['model']}[{parameter}]"


def probes(found):
    return [probe(instance, parameter) for rows in found.values() for instance in rows for parameter in PARAMETERS]


# OFFSET OVER MISMATCH

def sample_deck(corner, seed, schematic_path, found):
    title = f"{corner['name']}, " + ("nominal" if seed is None else f"mismatch seed {seed}")
    preamble = corners.header(corner, seed=seed) + [f".include {schematic_path}"]
    return render("characterisation/readout_offset_sample.sp.j2", title=title, preamble=preamble,
                  gmin=benches.GMIN, vref=benches.VREF, load=benches.LOAD, probes=probes(found), **TOLERANCES)


def read_sample(log, found):
    """Offset (V) and each instance's printed parameters of one operating point."""
    names = ["v(col)", "v(vref)", "v(out)"] + probes(found)
    values = study.read_printed(log, names)
    devices = {group: [{**instance, **{parameter: values[probe(instance, parameter)] for parameter in PARAMETERS}}
                       for instance in rows] for group, rows in found.items()}
    return {"offset": values["v(col)"] - values["v(vref)"], "out": values["v(out)"], "devices": devices}


def run_sample(corner, seed):
    folder = RUNS / "samples" / ("nominal" if seed is None else f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    schematic = readout.schematic(readout.PARAMS)
    (folder / "readout.spice").write_text(schematic)
    found = instances(schematic)
    log = simulate(folder, sample_deck(corner, seed, folder / "readout.spice", found), name="offset.sp")
    return read_sample(log, found)


def largest(offsets):
    """Seed and offset of the largest magnitude; the earlier seed wins a tie."""
    if not offsets:
        raise MeasureError("no samples to take the largest of")
    seed = max(offsets, key=lambda key: abs(offsets[key]))
    return seed, offsets[seed]


def offset_statistics(offsets):
    if len(offsets) < 2:
        raise MeasureError(f"{len(offsets)} samples give no standard deviation")
    seed, worst = largest(offsets)
    return {"mean": statistics.fmean(offsets.values()), "sigma": statistics.stdev(offsets.values()),
            "largest": worst, "seed": seed, "count": len(offsets)}


# HAND VALUE OF THE OFFSET

def group_figures(devices):
    """Summed gm, gds and drain current of each group at the operating point."""
    figures = {}
    for group, rows in devices.items():
        gm, gds, current = (sum(abs(row[key]) for row in rows) for key in ("gm", "gds", "id"))
        if gm <= 0 or current <= 0:
            raise MeasureError(f"{group} carries no current at the operating point")
        figures[group] = {"gm": gm, "gds": gds, "id": current, "efficiency": gm / current}
    return figures


def weights(figures):
    """Input offset (V) per volt of threshold rise in each group.

    A rise lowers an NMOS's current and a PMOS's alike. The pair and the load mirror enter directly; the second
    stage moves the voltage that STAGE1 must take from MIRROR, which reaches the input divided by the first
    stage's gain. The reference diode MND sets both the tail and the sink, so it counts only through their
    unequal efficiencies.
    """
    pair, load = figures[VREF_INPUT]["gm"], figures[MIRROR]["gm"]
    gain = pair / (figures[VREF_INPUT]["gds"] + figures[MIRROR]["gds"])
    sink = figures[SINK]["efficiency"] / figures[DRIVER]["efficiency"]
    tail = figures[TAIL]["efficiency"] / figures[DIODE]["efficiency"]
    return {COL_INPUT: 1.0, VREF_INPUT: -1.0, MIRROR: load / pair, DIODE: -load / pair + 1 / gain,
            DRIVER: -1 / gain, SINK: sink / gain, TAIL: -tail / gain, REFERENCE: (tail - sink) / gain}


def group_sigma(rows, sigmas):
    """Threshold sigma of a group of instances in parallel, each weighed by its gm."""
    total = sum(abs(row["gm"]) for row in rows)
    return math.sqrt(sum((abs(row["gm"]) * sigma) ** 2 for row, sigma in zip(rows, sigmas))) / total


def hand_offset(devices, global_text, fet_text):
    """Each group's threshold sigma from the kit, its weight and its share of the offset sigma."""
    coefficients = matching_coefficients(global_text)
    figures = group_figures(devices)
    weights_of = weights(figures)
    blocks, rows = {}, []
    for group in GROUPS:
        members = devices[group]
        sigmas = []
        for member in members:
            model = member["model"]
            if model not in blocks:
                blocks[model] = model_block(fet_text, model)
            sigmas.append(threshold_sigma(blocks[model], model, member["w"], member["l"], coefficients))
        sigma = group_sigma(members, sigmas)
        rows.append({"group": group, "model": members[0]["model"], "count": len(members),
                     "w": sum(member["w"] for member in members), "l": members[0]["l"],
                     "coefficient": coefficients[members[0]["model"]], "sigma": sigma,
                     "gm": figures[group]["gm"], "weight": weights_of[group],
                     "share": abs(weights_of[group]) * sigma})
    total = math.sqrt(sum(row["share"] ** 2 for row in rows))
    return rows, total


def thresholds(devices):
    """gm-weighted threshold rise (V) of each group from its printed delvto, which is negative for a PMOS rise."""
    rises = {}
    for group, rows in devices.items():
        total = sum(abs(row["gm"]) for row in rows)
        sign = -1.0 if rows[0]["model"].startswith("pfet") else 1.0
        rises[group] = sign * sum(abs(row["gm"]) * row["delvto"] for row in rows) / total
    return rises


def predicted_offsets(nominal, samples):
    """Each sample's offset from its drawn thresholds, with the nominal run's weights."""
    weights_of = weights(group_figures(nominal["devices"]))
    base = thresholds(nominal["devices"])
    predicted = {}
    for seed, sample in samples.items():
        rises = thresholds(sample["devices"])
        predicted[seed] = nominal["offset"] + sum(weights_of[group] * (rises[group] - base[group])
                                                  for group in weights_of)
    return predicted


def agreement(predicted, simulated):
    """Slope through the means, correlation and rms difference of simulated against predicted offsets."""
    seeds = sorted(simulated)
    if sorted(predicted) != seeds or len(seeds) < 2:
        raise MeasureError("the predicted and simulated offsets are not of the same samples")
    x, y = [predicted[seed] for seed in seeds], [simulated[seed] for seed in seeds]
    if statistics.pvariance(x) == 0 or statistics.pvariance(y) == 0:
        raise MeasureError("the offsets do not vary over the samples")
    slope = statistics.covariance(x, y) / statistics.variance(x)
    residual = math.sqrt(statistics.fmean((b - a) ** 2 for a, b in zip(x, y)))
    return {"slope": slope, "correlation": statistics.correlation(x, y), "residual": residual,
            "sigma": statistics.stdev(x)}


# VERIFY READ

def cases(sigma, worst):
    return [{"name": "zero", "label": "no offset", "offset": 0.0},
            {"name": "plus_sigma", "label": "plus one sigma", "offset": sigma},
            {"name": "minus_sigma", "label": "minus one sigma", "offset": -sigma},
            {"name": "largest", "label": "largest sample", "offset": worst}]


def phases(params, rows=benches.ROWS):
    tested = rows[0]
    return [{"name": "phase1", "rows": {row: benches.VREF + (params.read_voltage if row == tested else 0.0)
                                        for row in rows}},
            {"name": "phase2", "rows": {row: benches.VREF for row in rows}}]


def meter_points(params):
    points = []
    for state, label in (("level", "level"), (ERASED_VC, "erased")):
        for sign, side in ((1, "above"), (-1, "below")):
            points.append({"name": f"meter_{label}_{side}", "state": state,
                           "plus": benches.VREF + sign * params.read_voltage})
    return points


def verify_deck(params, preamble, offsets):
    level = min(params.weight_levels_ns)
    deck = render("characterisation/readout_offset_verify.sp.j2", preamble=preamble, gmin=benches.GMIN,
                  vref=benches.VREF, read=params.read_voltage, load=benches.LOAD, rows=benches.ROWS,
                  tested=benches.ROWS[0], inductance=benches.HOLD_INDUCTANCE, level_ns=level,
                  current=level * 1e-9 * params.read_voltage, search_low=benches.SEARCH_LOW,
                  search_high=benches.SEARCH_HIGH, search_steps=benches.SEARCH_STEPS,
                  meter_points=meter_points(params), cases=offsets, phases=phases(params), **TOLERANCES)
    settings = {"level_ns": level, "read_voltage": params.read_voltage, "rows": benches.ROWS,
                "cases": offsets, "phases": [phase["name"] for phase in phases(params)],
                "meter": [point["name"] for point in meter_points(params)]}
    return deck, settings


def verify_names(settings):
    names = list(settings["meter"])
    for case in settings["cases"]:
        for phase in settings["phases"]:
            prefix = f"{case['name']}_{phase}"
            names += [f"{prefix}_col", f"{prefix}_out", f"{prefix}_vref"]
            names += [f"{prefix}_{kind}_{row}" for row in settings["rows"] for kind in ("i", "minus", "vc")]
    return names


def verify_reads(settings, values):
    """Current from the row sources and at the cells' MINUS, OUT and COL of each case and phase; fails on a VC
    that is not held."""
    reads = {}
    for case in settings["cases"]:
        for phase in settings["phases"]:
            prefix = f"{case['name']}_{phase}"
            loose = [row for row in settings["rows"] if abs(values[f"{prefix}_vc_{row}"]) > HOLD_TOLERANCE]
            if loose:
                raise MeasureError(f"{case['label']}, {phase}: VC of {', '.join(loose)} is not held at its level")
            reads[(case["name"], phase)] = {
                "rows": sum(values[f"{prefix}_i_{row}"] for row in settings["rows"]),
                "column": sum(values[f"{prefix}_minus_{row}"] for row in settings["rows"]),
                "tested": values[f"{prefix}_minus_{settings['rows'][0]}"],
                "out": values[f"{prefix}_out"], "col": values[f"{prefix}_col"], "vref": values[f"{prefix}_vref"]}
    return reads


def zero_bias_conductance(above, below):
    """Incremental conductance at zero bias of a cell whose current is a (exp(v / v0) - 1), fitted to its chord
    conductances at the read above and below VREF."""
    if not (above > 0 and below > 0):
        raise MeasureError(f"chord conductances of {above:.4g} S and {below:.4g} S do not fit a cell")
    ratio = math.log(above / below)
    if abs(ratio) < 1e-12:
        return above
    return above * ratio / math.expm1(ratio)


def cell_conductances(settings, values):
    """Chord conductances of the level's cell and of an erased cell, and their zero-bias conductance."""
    read, level = settings["read_voltage"], settings["level_ns"] * 1e-9
    if abs(values["meter_level_above"] - level * read) > measures.METER_TOLERANCE * level * read:
        raise MeasureError(f"the meter's search ended at {values['meter_level_above'] * 1e9:.4g} nA, not the "
                           f"level's {level * read * 1e9:.4g} nA")
    found = {}
    for label in ("level", "erased"):
        above = values[f"meter_{label}_above"] / read
        below = values[f"meter_{label}_below"] / -read
        found[label] = {"above": above, "below": below, "zero": zero_bias_conductance(above, below)}
    return found


def verify_errors(settings, reads):
    """Error of the one-point and two-point reads of each case against the offset-free read, in per cent of the
    level's current, from the row sources and from OUT.

    R_T is taken from the offset-free phase 1 with the current at the cells' MINUS, which is the current that
    reaches the read-out.
    """
    level_current = settings["level_ns"] * 1e-9 * settings["read_voltage"]
    zero = reads[("zero", "phase1")]
    if zero["column"] <= 0:
        raise MeasureError(f"the offset-free column current is {zero['column']:.4g} A, not positive")
    transresistance = (zero["vref"] - zero["out"]) / zero["column"]
    if transresistance <= 0:
        raise MeasureError(f"R_T of {transresistance:.4g} Ohm is not positive")

    def read_of(case, phase, source):
        found = reads[(case, phase)]
        return found["rows"] if source == "rows" else (found["vref"] - found["out"]) / transresistance

    def two(case, source):
        return read_of(case, "phase1", source) - read_of(case, "phase2", source)

    rows = []
    for case in settings["cases"]:
        name = case["name"]
        row = {"name": name, "label": case["label"], "offset": case["offset"],
               "col": reads[(name, "phase1")]["col"] - reads[(name, "phase1")]["vref"]}
        for source in ("rows", "out"):
            row[f"one_{source}"] = 100 * (read_of(name, "phase1", source) - read_of("zero", "phase1", source)) \
                / level_current
            row[f"two_{source}"] = 100 * (two(name, source) - two("zero", source)) / level_current
        rows.append(row)
    return rows, transresistance


def tested_conductances(reads, case, phases):
    """Conductance of the tested cell seen from COL in each phase: the change of its MINUS current over the
    change of COL between the case and the offset-free read."""
    found = {}
    for phase in phases:
        moved, zero = reads[(case, phase)], reads[("zero", phase)]
        step = moved["col"] - zero["col"]
        if step == 0:
            raise MeasureError(f"COL does not move between the offset-free read and {case} in {phase}")
        found[phase] = -(moved["tested"] - zero["tested"]) / step
    return found


def hand_errors(offset, conductances, neighbours, transresistance, level_current):
    """One-point errors in per cent of the level's current for an offset at VREF: every cell passes the offset
    times its zero-bias conductance, and OUT also moves by the offset itself."""
    rows_error = -offset * (neighbours * conductances["erased"]["zero"] + conductances["level"]["zero"])
    return {"one_rows": 100 * rows_error / level_current,
            "one_out": 100 * (rows_error - offset / transresistance) / level_current}


def run_verify(corner, offsets, params):
    folder = RUNS / "verify" / corner["name"]
    preamble = study.readout_preamble(folder, corner, readout.schematic(readout.PARAMS), root=ROOT)
    deck, settings = verify_deck(params, preamble, offsets)
    values = study.read_printed(simulate(folder, deck, name="verify.sp"), verify_names(settings))
    reads = verify_reads(settings, values)
    errors, transresistance = verify_errors(settings, reads)
    conductances = cell_conductances(settings, values)
    level_current = settings["level_ns"] * 1e-9 * settings["read_voltage"]
    for row in errors:
        row["hand"] = hand_errors(row["offset"], conductances, len(settings["rows"]) - 1, transresistance,
                                  level_current)
    zero = reads[("zero", "phase1")]
    return {"errors": errors, "transresistance": transresistance, "conductances": conductances,
            "level_ns": settings["level_ns"], "column": zero["column"], "feed": zero["rows"] - zero["column"],
            "tested": tested_conductances(reads, "plus_sigma", settings["phases"])}


# RESULTS

def report(generated, nominal, figures, predicted, fit, hand_rows, hand_sigma, verify):
    lines = [generated, "", study.run_note("readout_offset"), "",
             "## Input offset over mismatch", "",
             f"The read-out alone at {SAMPLE_CORNER}, COL joined to FB with no current on the column, "
             f"VREF = {benches.VREF:g} V, PROG at 0 V, {benches.LOAD * 1e12:g} pF on OUT. The offset is V(COL) - "
             f"VREF at the operating point, for the nominal models and mismatch seeds {SEEDS[0]} to {SEEDS[-1]}. "
             "The hand sigma is the kit's, below. The hand value of the largest sample is its offset predicted from "
             "its own drawn delvto of every instance, with the weights below.", "",
             "| figure | simulated (mV) | hand (mV) |", "|---|---|---|",
             f"| nominal (systematic) offset | {1e3 * nominal['offset']:.3f} | |",
             f"| mean over {figures['count']} samples | {1e3 * figures['mean']:.3f} | |",
             f"| sample standard deviation | {1e3 * figures['sigma']:.3f} | {1e3 * hand_sigma:.3f} |",
             f"| largest magnitude, seed {figures['seed']} | {1e3 * figures['largest']:.3f} | "
             f"{1e3 * predicted[figures['seed']]:.3f} |", "",
             f"Over the {figures['count']} samples the simulated offset against the one predicted from the drawn "
             f"delvto has a slope of {fit['slope']:.4f} and a correlation of {fit['correlation']:.5f}, with "
             f"{1e3 * fit['residual']:.3f} mV rms between them. The predicted offsets have a sample standard "
             f"deviation of {1e3 * fit['sigma']:.3f} mV.", "",
             "## Hand value from the kit's matching coefficients", "",
             "Each group's threshold sigma is that of its instances in parallel, weighed by gm. The weight is the "
             "input offset per volt of threshold rise, with gm and gds from the nominal operating point at "
             f"{SAMPLE_CORNER}.", "",
             "| group | model | instances | total W (um) | L (um) | A (mV um) | sigma of Vt (mV) | gm (uS) | weight "
             "| share of the offset sigma (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in hand_rows:
        lines.append(f"| {row['group']} | {row['model']} | {row['count']} | {row['w']:g} | {row['l']:g} | "
                     f"{1e3 * row['coefficient']:.3f} | {1e3 * row['sigma']:.3f} | {1e6 * row['gm']:.2f} | "
                     f"{row['weight']:.4f} | {1e3 * row['share']:.3f} |")
    lines += [f"| total | | | | | | | | | {1e3 * hand_sigma:.3f} |", "",
              "## Verify read with an offset", "",
              f"At {VERIFY_CORNER}, one extracted cell at {verify['level_ns']:g} nS with its row at VREF + "
              f"{memristor.PARAMS.read_voltage:g} V and two erased cells (VC = {ERASED_VC:g} V) with their rows at "
              "VREF, each VC held through the inductor. A source between VREF and the read-out's VREF pin stands "
              "for the offset. Phase 1 has the tested row at the read, phase 2 every row at VREF. Errors are in per "
              "cent of the level's current against the offset-free read. A cell in weak inversion depends on MINUS "
              "only through its reverse current, which is the same in both phases, so the hand value of the "
              "two-point error is zero. R_T = "
              f"{verify['transresistance'] / 1e6:.4f} MOhm, from V(OUT) of the offset-free phase 1 and its column "
              f"current of {verify['column'] * 1e9:.4f} nA at the cells' MINUS. The row sources carry "
              f"{verify['feed'] * 1e9:.4f} nA more than that in the same phase, M1's current into the held VC.", "",
              "| offset case | source (mV) | COL - VREF in phase 1 (mV) | one-point, rows (%) | hand (%) | "
              "one-point, OUT (%) | hand (%) | two-point, rows (%) | two-point, OUT (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in verify["errors"]:
        hand = row["hand"]
        lines.append(f"| {row['label']} | {1e3 * row['offset']:.3f} | {1e3 * row['col']:.3f} | "
                     f"{row['one_rows']:.2f} | {hand['one_rows'] + 0.0:.2f} | {row['one_out']:.2f} | "
                     f"{hand['one_out'] + 0.0:.2f} | {row['two_rows']:.3f} | {row['two_out']:.3f} |")
    lines += ["", "Conductances of the hand value, from the meter cell with its VC forced and PLUS at VREF plus and "
              "minus the read:", "",
              "| cell | chord above VREF (nS) | chord below VREF (nS) | zero bias (nS) |", "|---|---|---|---|"]
    for label, name in (("level", f"{verify['level_ns']:g} nS level"), ("erased", "erased")):
        found = verify["conductances"][label]
        lines.append(f"| {name} | {1e9 * found['above']:.4g} | {1e9 * found['below']:.4g} | "
                     f"{1e9 * found['zero']:.4g} |")
    tested = verify["tested"]
    lines += ["", "Seen from COL, the tested cell's conductance is "
              f"{1e9 * tested['phase1']:.3f} nS in phase 1 and {1e9 * tested['phase2']:.3f} nS in phase 2 (the "
              "change of its MINUS current over the change of COL from the offset-free run to plus one sigma)."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    study.extraction(ROOT)
    try:
        sample_corner, verify_corner = study.corner(SAMPLE_CORNER), study.corner(VERIFY_CORNER)
        global_text, fet_text = kit_file(GLOBAL_MODELS).read_text(), kit_file(FET_MODELS).read_text()
    except (ValueError, RuntimeError, OSError) as error:
        sys.exit(str(error))

    found = study.run_all({seed: (run_sample, sample_corner, seed) for seed in (None, *SEEDS)}, WORKERS)
    nominal = found[None]
    samples = {seed: found[seed] for seed in SEEDS}
    offsets = {seed: sample["offset"] for seed, sample in samples.items()}
    try:
        figures = {**offset_statistics(offsets), "offsets": offsets}
        hand_rows, hand_sigma = hand_offset(nominal["devices"], global_text, fet_text)
        predicted = predicted_offsets(nominal, samples)
        fit = agreement(predicted, offsets)
    except MeasureError as error:
        sys.exit(str(error))

    verify = study.run_all({VERIFY_CORNER: (run_verify, verify_corner, cases(figures["sigma"], figures["largest"]),
                                            memristor.PARAMS)}, 1)[VERIFY_CORNER]
    study.write_results(RESULTS, report(study.generated(COMMAND), nominal, figures, predicted, fit, hand_rows,
                                        hand_sigma, verify))
    return 0


if __name__ == "__main__":
    sys.exit(main())
