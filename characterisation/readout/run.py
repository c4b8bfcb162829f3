#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, kit, study  # noqa: E402
from assmeris.cells import memristor, readout  # noqa: E402
from assmeris.measure import readout as measures  # noqa: E402
from assmeris.layout.rules import GRID_NM, nm  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata, require_end  # noqa: E402
from assmeris.netlist import EXTRACTION, READOUT_EXTRACTION  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "readout"
RESULTS = Path(__file__).resolve().parent / "results.md"
RESULTS_EXTRACTED = Path(__file__).resolve().parent / "results-extracted.md"
COMMAND = "python3 characterisation/readout/run.py"
WORKERS = 3

# GAIN SWEEP
# The column current runs from zero past the current that takes OUT to ground at the lowest Rf of the corners.
SWEEP_STEP = 5e-9
SWEEP_STOP = 300e-9
AC_GROUND = 1.0                 # F on COL and FB, a short at every frequency of the sweep
GAIN_START = 1.0
GAIN_STOP = 1e9
GAIN_PER_DECADE = 20
LOW_FREQUENCY_PHASE = 1.0       # degrees; at GAIN_START the gain must be flat
HALF = 0.5

# READ STEP
SETTLE_BAND = 0.005             # of the step
READ_RISE = 1e-6
READ_WIDTH = 10e-6
READ_EDGE = 10e-9
READ_STOP = 21e-6
READ_STEP = 2e-9
READ_RELTOL = 1e-4               # 1e-5 stops at ff_hot with a time step too small 0.1 ns into the run
FINAL_SHARE = 0.1               # of a phase, at its end, over which its final value is taken
STILL = 1e-9                    # a step below this share of the level is rounding

# RF ALONE
RF_FILE = "rf.txt"
LINEAR_TOLERANCE = 1e-3         # largest error of a resistor drawn to a scaled value, as a share

# TEMPERATURE COEFFICIENT
# ngspice drops tc1 and tc2 of the xhigh poly body, whose resistance is an expression of its own voltage, so the
# stand-in draws each xhigh poly resistor of the read-out longer or shorter by the factor they give at the corner.
RESISTOR_MODELS = "libs.tech/combined/continuous/models_resistors.spice"
BODY_SUBCKT = "sky130_fd_pr__res_xhigh_po"
BODY_MODEL = re.compile(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*\{([^{}]+)\}\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)\s*$",
                        re.IGNORECASE)
TEMPERATURE_CORNERS = ("ss_cold", "ff_hot")

# EXTRACTED READ-OUT
# The extraction renumbers the devices, so the figures read from device probes have no device to name there.
PROBED = ("reference_ua", "tail_ua", "sink_ua", "tail_headroom_mv", "pair_headroom_mv")
LENGTH = re.compile(r"(?<=\s)l\s*=\s*(\S+)", re.IGNORECASE)
SAME_LENGTH = 1e-6              # relative


def limits(names, path=corners.LIMITS):
    """The limit of each named row of the specification, as (kind, value)."""
    table = tomllib.loads(Path(path).read_text())
    found = {}
    for name in names:
        rows = [spec for spec in table.get("spec", []) if spec.get("name") == name]
        if len(rows) != 1 or len(set(rows[0]) & {"min", "max"}) != 1:
            raise ValueError(f"{path} has no single {name} row with one min or max")
        kind = "min" if "min" in rows[0] else "max"
        found[name] = (kind, rows[0][kind])
    return found


# GAIN

def sweep_points(step=SWEEP_STEP, stop=SWEEP_STOP):
    count = int(round(stop / step))
    return [{"current": index * step, "op_file": f"gain_op_{index:03d}.txt", "ac_file": f"gain_ac_{index:03d}.txt"}
            for index in range(count + 1)]


def bias_probes(params):
    """Drain currents of the reference and of one unit of the tail and of the second stage's sink, and the nodes and
    saturation voltages that give the first stage's headroom."""
    return {"reference": "@m.xdut.xmref_0_0.msky130_fd_pr__nfet_01v8[id]",
            "tail_unit": "@m.xdut.xmtail0_0_0.msky130_fd_pr__nfet_01v8[id]",
            "sink_unit": "@m.xdut.xmsink0_0_0.msky130_fd_pr__nfet_01v8[id]",
            "tail_vdsat": "@m.xdut.xmtail0_0_0.msky130_fd_pr__nfet_01v8[vdsat]",
            "pair_vdsat": "@m.xdut.xminp_0_0.msky130_fd_pr__nfet_01v8_lvt[vdsat]",
            "tail": "v(xdut.tail)", "stage1": "v(xdut.stage1)", "mirror": "v(xdut.mirror)"}


def headroom(point):
    """Drain-source voltage less the saturation voltage of the tail and of the worse side of the input pair (V)."""
    tail = point["tail"] - point["tail_vdsat"]
    pair = min(point["stage1"], point["mirror"]) - point["tail"] - point["pair_vdsat"]
    return tail, pair


def open_loop(frequency, gain, path=""):
    """DC gain (V/V) and unity-gain frequency of an open-loop gain sweep."""
    magnitudes = [abs(value) for value in gain]
    phase = math.degrees(math.atan2(gain[0].imag, gain[0].real))
    if abs(phase) > LOW_FREQUENCY_PHASE:
        raise MeasureError(f"{path}: the gain's phase at {frequency[0]:g} Hz is {phase:.2f} degrees, so the sweep "
                           "does not start in the flat band or the amplifier does not invert as expected")
    if magnitudes[0] <= 1:
        raise MeasureError(f"{path}: the gain at {frequency[0]:g} Hz is {magnitudes[0]:.3g}, not above one")
    for index in range(1, len(magnitudes)):
        if magnitudes[index] < 1:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            db_low, db_high = (20 * math.log10(magnitudes[index - 1]), 20 * math.log10(magnitudes[index]))
            share = db_low / (db_low - db_high)
            return magnitudes[0], 10 ** (low + share * (high - low))
    raise MeasureError(f"{path}: the gain does not fall below one up to {frequency[-1]:g} Hz")


def half_gain_out(outs, gains):
    """V(OUT) at which the DC gain has fallen to half its value at the first point, interpolated linearly.

    The points run from zero column current upward, so OUT falls along them.
    """
    if len(outs) != len(gains) or len(outs) < 2:
        raise MeasureError("the gain sweep needs at least two points of OUT and gain")
    target = HALF * gains[0]
    for index in range(1, len(gains)):
        if gains[index] <= target:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return outs[index - 1] + share * (outs[index] - outs[index - 1])
    raise MeasureError(f"the gain does not fall to half of {gains[0]:.4g} down to OUT = {outs[-1]:.4g} V")


def gain_figures(settings, folder):
    """Operating point and DC gain of every point of the sweep, and the unity-gain frequency where the gain is
    above one. The DC gain is the real part at the sweep's first frequency, so it turns negative once OUT has hit
    ground."""
    folder = Path(folder)
    points = []
    for point in settings["points"]:
        names = ["v(out)", "v(col)", "i(vdd)", *settings["probes"].values()]
        values = measures.read_printed(folder / point["op_file"], names)
        path = folder / point["ac_file"]
        frequency, vectors = measures.read_complex(path, ["v(out)", "v(vref_in)"])
        gain = [out / drive for out, drive in zip(vectors["v(out)"], vectors["v(vref_in)"])]
        found = {"current": point["current"], "out": values["v(out)"], "col": values["v(col)"],
                 "supply": -values["i(vdd)"], "gain": gain[0].real, "unity": None,
                 **{key: values[name] for key, name in settings["probes"].items()}}
        if gain[0].real > 1:
            found["gain"], found["unity"] = open_loop(frequency, gain, path)
        points.append(found)
    if not points or points[0]["current"] != 0:
        raise MeasureError("the gain sweep must start at zero column current")
    return points


def at_current(points, current):
    """The sweep point of one column current, which must be a point of the sweep."""
    for point in points:
        if abs(point["current"] - current) <= 1e-6 * current:
            return point
    raise MeasureError(f"{current * 1e9:g} nA is not a point of the gain sweep")


# READ STEP

def settling_time(times, values, start, end, band=SETTLE_BAND):
    """Time from start until values stay within band of the step they make between start and end.

    The level before the step is the value at start, the final level the mean over the last FINAL_SHARE of the
    span; a span that is still moving by more than the band there is not settled and fails.
    """
    span = [(time, value) for time, value in zip(times, values) if start <= time <= end]
    if len(span) < 3:
        raise MeasureError(f"too few points between {start:g} s and {end:g} s")
    before = interpolate(times, values, start)
    tail = [value for time, value in span if time >= end - FINAL_SHARE * (end - start)]
    if len(tail) < 2:
        raise MeasureError(f"too few points in the last {FINAL_SHARE:.0%} of the span ending at {end:g} s")
    final = sum(tail) / len(tail)
    step = final - before
    if abs(step) <= STILL * max(abs(before), abs(final)):
        raise MeasureError(f"no step between {start:g} s and {end:g} s")
    limit = band * abs(step)
    if max(tail) - min(tail) > limit:
        raise MeasureError(f"not settled at {end:g} s: the last {FINAL_SHARE:.0%} moves by "
                           f"{(max(tail) - min(tail)) * 1e3:.3g} mV against a band of {limit * 1e3:.3g} mV")
    last_outside = start
    for time, value in span:
        if abs(value - final) > limit:
            last_outside = time
    return last_outside - start, step


def settle_figures(settings, folder):
    figures = {}
    for case in settings["cases"]:
        path = Path(folder) / case["file"]
        wave = read_wrdata(path, ["v(out)", "v(col)"])
        require_end(wave["time"], settings["stop"], path)
        rise, fall = settings["rise"], settings["rise"] + settings["edge"] + settings["width"]
        up, up_step = settling_time(wave["time"], wave["v(out)"], rise, fall)
        down, down_step = settling_time(wave["time"], wave["v(out)"], fall, settings["stop"])
        figures[case["name"]] = {"rise": up, "fall": down, "step": up_step, "return": down_step}
    return figures


# EXTRACTED READ-OUT

def scaled_resistors(text, params, drawn=readout.PARAMS):
    """The extracted netlist with the l of every Rf and Rz line changed from its drawn length to that of params.

    The extraction renumbers the devices, so Rf and Rz are told apart by their drawn lengths alone.
    """
    if math.isclose(drawn.rf_l, drawn.rz_l, rel_tol=SAME_LENGTH):
        raise ValueError(f"Rf and Rz are both drawn {drawn.rf_l:g} um long, so their lines cannot be told apart")
    lengths = {"Rf": (drawn.rf_l, params.rf_l), "Rz": (drawn.rz_l, params.rz_l)}
    counts = dict.fromkeys(lengths, 0)
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("*") or readout.RESISTOR.lower() not in line.lower().split():
            lines.append(line)
            continue
        try:
            (length,) = [float(value) for value in LENGTH.findall(line)]
        except ValueError:
            raise ValueError(f"line {number}: no single readable l in {line.strip()!r}") from None
        names = [name for name, (old, _) in lengths.items() if math.isclose(length, old, rel_tol=SAME_LENGTH)]
        if not names:
            raise ValueError(f"line {number}: l = {length:g} is neither Rf's {drawn.rf_l:g} nor Rz's {drawn.rz_l:g}")
        counts[names[0]] += 1
        lines.append(LENGTH.sub(f"l={lengths[names[0]][1]:.9g}", line))
    if counts != {"Rf": drawn.rf_segments, "Rz": 1}:
        raise ValueError(f"{counts['Rf']} lines of Rf and {counts['Rz']} of Rz, not {drawn.rf_segments} and 1, "
                         f"in a total of {drawn.rf_segments + 1}")
    return "\n".join(lines) + "\n"


def read_extracted(root=ROOT):
    """Text of the extracted read-out, once make holds it up to date and its Rf and Rz lines are the drawn ones."""
    text = study.extraction(root, READOUT_EXTRACTION)
    try:
        scaled_resistors(text, readout.PARAMS)
    except ValueError as error:
        sys.exit(f"{READOUT_EXTRACTION}: {error}")
    return text


# RUNS

def preamble(corner, folder, params, extracted, cells=True):
    """Deck lines that load the read-out: its schematic, or with extracted (the text of its extracted netlist) that
    netlist with Rf and Rz drawn to the lengths of params."""
    netlist = readout.schematic(params) if extracted is None else scaled_resistors(extracted, params)
    return study.readout_preamble(folder, corner, netlist, cells, root=ROOT)


def runs(extracted):
    return RUNS if extracted is None else RUNS / "extracted"


def run_bench(folder, bench, corner, params, extracted):
    deck, settings = benches.bench(bench, memristor.PARAMS, preamble=preamble(corner, folder, params, extracted))
    simulate(folder, deck, name=f"{bench}.sp")
    return settings


def run_gain(folder, corner, params, extracted):
    points = sweep_points()
    probes = bias_probes(params) if extracted is None else {}
    deck = render("characterisation/readout_gain.sp.j2",
                  preamble=preamble(corner, folder, params, extracted, cells=False),
                  gmin=benches.GMIN, vref=benches.VREF, load=benches.LOAD, inductance=benches.HOLD_INDUCTANCE,
                  ground=AC_GROUND, points=points, probes=list(probes.values()), per_decade=GAIN_PER_DECADE,
                  start=GAIN_START, stop=GAIN_STOP)
    simulate(folder, deck, name="gain.sp")
    return gain_figures({"points": points, "probes": probes}, folder)


def settle_settings(params):
    highest, lowest = max(params.weight_levels_ns), min(params.weight_levels_ns)
    levels = [{"name": "vc_high", "current": highest * 1e-9 * params.read_voltage},
              {"name": "vc_low", "current": lowest * 1e-9 * params.read_voltage}]
    cases = [{"name": "highest", "label": f"cells at {highest:g} nS", "level": "vc_high", "file": "settle_high.txt"},
             {"name": "lowest", "label": f"cells at {lowest:g} nS", "level": "vc_low", "file": "settle_low.txt"}]
    return levels, cases


def run_settle(folder, corner, params, extracted):
    levels, cases = settle_settings(memristor.PARAMS)
    deck = render("characterisation/readout_settle.sp.j2", preamble=preamble(corner, folder, params, extracted),
                  gmin=benches.GMIN, reltol=READ_RELTOL, vref=benches.VREF, read=memristor.PARAMS.read_voltage,
                  load=benches.LOAD, rows=benches.ROWS, inductance=benches.HOLD_INDUCTANCE, rise=READ_RISE,
                  edge=READ_EDGE, width=READ_WIDTH, levels=levels, cases=cases, search_low=benches.SEARCH_LOW,
                  search_high=benches.SEARCH_HIGH, search_steps=benches.SEARCH_STEPS, step=READ_STEP,
                  stop=READ_STOP)
    simulate(folder, deck, name="settle.sp")
    settings = {"rise": READ_RISE, "edge": READ_EDGE, "width": READ_WIDTH, "stop": READ_STOP, "cases": cases}
    return settle_figures(settings, folder)


def rf_segments(params):
    nodes = ["top"] + [f"n{index}" for index in range(1, params.rf_segments)] + ["0"]
    return [{"name": f"rf{index}", "a": a, "b": b} for index, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def body_coefficients(text, subckt=BODY_SUBCKT):
    """tc1 (an expression of the kit's parameters), tc2 and tnom of the body model inside one resistor subcircuit of
    the kit's model file."""
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and (match := BODY_MODEL.match(line.strip())):
            found.append(match.groups())
    if len(found) != 1:
        raise MeasureError(f"found {len(found)} body models with tc1, tc2 and tnom in {subckt}, not one")
    tc1, tc2, tnom = found[0]
    try:
        return tc1.strip(), tc2, float(tnom)
    except ValueError:
        raise MeasureError(f"the body model of {subckt} has an unreadable tnom {tnom!r}") from None


def temperature_factor(temp, tc1, tc2, tnom):
    delta = temp - tnom
    return 1 + tc1 * delta + tc2 * delta ** 2


def scaled_length(length, resistance, doubled, factor):
    """The length at which a resistor that reads resistance at length and doubled at twice the length reads factor
    times resistance, taking the resistance as affine in length."""
    slope = (doubled - resistance) / length
    if slope <= 0:
        raise MeasureError(f"the resistance does not rise with length ({resistance:g} Ohm, then {doubled:g} Ohm)")
    scaled = length + (factor - 1) * resistance / slope
    if scaled <= 0:
        raise MeasureError(f"a factor of {factor:g} leaves no length")
    return scaled


def on_grid(length):
    """A length in um on the manufacturing grid, which the read-out's schematic and layout take alone."""
    return nm(length) / 1000


def allowed_error(length, resistance, doubled, target):
    """Largest share by which a resistor drawn to target may miss it: the affine fit's tolerance and half a grid
    step of length."""
    return LINEAR_TOLERANCE + (doubled - resistance) / length * GRID_NM / 2e3 / target


def run_chain(folder, corner, count, length, tc1, tc2):
    """Resistance of count xhigh poly segments in series at the corner, and the body's tc1 and tc2 there."""
    folder.mkdir(parents=True, exist_ok=True)
    nodes = ["top"] + [f"n{index}" for index in range(1, count)] + ["0"]
    segments = [{"name": f"r{index}", "a": a, "b": b, "length": length}
                for index, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    deck = render("characterisation/readout_rf.sp.j2", preamble=corners.header(corner), segments=segments,
                  resistor=readout.RESISTOR, width=readout.RESISTOR_W, tc1=tc1, tc2=tc2, file=RF_FILE)
    simulate(folder, deck, name="rf.sp")
    values = measures.read_printed(folder / RF_FILE, ["i(vchain)", "v(tc1)", "v(tc2)"])
    if -values["i(vchain)"] <= 0:
        raise MeasureError(f"{folder / RF_FILE}: no current through the chain")
    return -1.0 / values["i(vchain)"], values["v(tc1)"], values["v(tc2)"]


def kit_body():
    return body_coefficients((kit.kit_path("sky130") / RESISTOR_MODELS).read_text())


def run_rf(folder, corner, params):
    tc1, tc2, _ = kit_body()
    return run_chain(folder, corner, params.rf_segments, params.rf_l, tc1, tc2)[0]


def temperature_params(folder, corner, params):
    """The parameter set with Rf and Rz drawn to the resistance that the body's coefficients give at the corner,
    and the figures of that scaling."""
    tc1_text, tc2_text, tnom = kit_body()
    scaled, found = {}, {}
    for name, count, field in (("rf", params.rf_segments, "rf_l"), ("rz", 1, "rz_l")):
        length = getattr(params, field)
        resistance, tc1, tc2 = run_chain(folder / name, corner, count, length, tc1_text, tc2_text)
        doubled = run_chain(folder / f"{name}_doubled", corner, count, 2 * length, tc1_text, tc2_text)[0]
        factor = temperature_factor(corner["temp"], tc1, tc2, tnom)
        scaled[field] = on_grid(scaled_length(length, resistance, doubled, factor))
        drawn = run_chain(folder / f"{name}_scaled", corner, count, scaled[field], tc1_text, tc2_text)[0]
        if abs(drawn / (factor * resistance) - 1) > allowed_error(length, resistance, doubled, factor * resistance):
            raise MeasureError(f"{name} drawn at {scaled[field]:.4g} um reads {drawn:.6g} Ohm, not {factor:.5g} "
                               f"times {resistance:.6g} Ohm")
        found.update({"tc1": tc1, "tc2": tc2, "factor": factor, f"{name}_ohm": resistance,
                      f"{name}_scaled_ohm": drawn, f"{name}_scaled_l": scaled[field]})
    return dataclasses.replace(params, **scaled), found


def characterise_temperature(corner, extracted=None, params=readout.PARAMS):
    folder = runs(extracted) / "temperature" / corner["name"]
    scaled, found = temperature_params(folder / "resistors", corner, params)
    psrr = measures.psrr_figures(run_bench(folder / "psrr", "psrr", corner, scaled, extracted), folder / "psrr")
    loop_settings = run_bench(folder / "loop", "loop", corner, scaled, extracted)
    loop, _ = measures.loop_figures(loop_settings, folder / "loop")
    return {"scaling": found, "psrr": psrr, "loop": loop, "loop_cases": loop_settings["cases"]}


def characterise(corner, extracted=None, params=readout.PARAMS):
    folder = runs(extracted) / corner["name"]
    psrr_settings = run_bench(folder / "psrr", "psrr", corner, params, extracted)
    psrr = measures.psrr_figures(psrr_settings, folder / "psrr")
    loop_settings = run_bench(folder / "loop", "loop", corner, params, extracted)
    loop, _ = measures.loop_figures(loop_settings, folder / "loop")
    points = run_gain(folder / "gain", corner, params, extracted)
    settle = run_settle(folder / "settle", corner, params, extracted)
    rf = run_rf(folder / "rf", corner, params)
    return {"psrr": psrr, "loop": loop, "loop_cases": loop_settings["cases"], "points": points, "settle": settle,
            "rf": rf}


# RESULTS

def figures(result, params=readout.PARAMS, probed=True):
    """The table's figures of one corner; without probed, those of PROBED are left out."""
    points, psrr, loop = result["points"], result["psrr"], result["loop"]
    full_scale = len(benches.ROWS) * max(memristor.PARAMS.weight_levels_ns) * 1e-9 * memristor.PARAMS.read_voltage
    idle, loaded = points[0], at_current(points, full_scale)
    if idle["unity"] is None or loaded["unity"] is None:
        raise MeasureError("the open-loop gain is not above one with no column current and at full scale")
    transresistance = (benches.VREF - psrr["out_v"]) / (psrr["column_current_na"] * 1e-9)
    found = {
        "dc_gain_db": 20 * math.log10(idle["gain"]),
        "dc_gain_full_db": 20 * math.log10(loaded["gain"]),
        "unity_mhz": idle["unity"] / 1e6,
        "unity_full_mhz": loaded["unity"] / 1e6,
        "psrr_db": psrr["psrr_db"],
        "out_full_v": psrr["out_v"],
        "out_half_gain_v": half_gain_out([point["out"] for point in points], [point["gain"] for point in points]),
        "col_offset_idle_mv": 1e3 * (idle["col"] - benches.VREF),
        "col_offset_full_mv": psrr["col_offset_mv"],
        "supply_idle_ua": 1e6 * idle["supply"],
        "supply_full_ua": 1e6 * loaded["supply"],
        "transresistance_mohm": transresistance / 1e6,
        "rf_mohm": result["rf"] / 1e6,
        "transresistance_share_pct": 100 * (transresistance / result["rf"] - 1),
    }
    if probed:
        found.update({
            "reference_ua": 1e6 * idle["reference"],
            "tail_ua": 1e6 * idle["tail_unit"] * params.tail_units,
            "sink_ua": 1e6 * idle["sink_unit"] * params.stage2_units,
            "tail_headroom_mv": 1e3 * min(headroom(idle)[0], headroom(loaded)[0]),
            "pair_headroom_mv": 1e3 * min(headroom(idle)[1], headroom(loaded)[1]),
        })
    for case in result["loop_cases"]:
        found[f"{case['name']}_margin_deg"] = loop[f"{case['name']}_phase_margin_deg"]
        found[f"{case['name']}_crossover_mhz"] = loop[f"{case['name']}_crossover_hz"] / 1e6
    for name, settle in result["settle"].items():
        found[f"settle_{name}_rise_us"] = settle["rise"] * 1e6
        found[f"settle_{name}_fall_us"] = settle["fall"] * 1e6
    return found


ROWS = [
    ("dc_gain_db", "DC gain, no column current (dB)", ".1f"),
    ("dc_gain_full_db", "DC gain at full scale (dB)", ".1f"),
    ("unity_mhz", "unity-gain frequency, no column current (MHz)", ".2f"),
    ("unity_full_mhz", "unity-gain frequency at full scale (MHz)", ".2f"),
    ("lowest_margin_deg", "phase margin, read, cells at the lowest level (deg)", ".1f"),
    ("highest_margin_deg", "phase margin, read, cells at the highest level (deg)", ".1f"),
    ("program_margin_deg", "phase margin, program mode (deg)", ".1f"),
    ("lowest_crossover_mhz", "loop crossover, read, lowest level (MHz)", ".2f"),
    ("highest_crossover_mhz", "loop crossover, read, highest level (MHz)", ".2f"),
    ("program_crossover_mhz", "loop crossover, program mode (MHz)", ".2f"),
    ("psrr_db", "PSRR at 10 kHz, three cells at the highest level (dB)", ".2f"),
    ("out_full_v", "OUT at full scale (V)", ".3f"),
    ("out_half_gain_v", "OUT at which the DC gain has fallen to half (V)", ".3f"),
    ("settle_highest_rise_us", "0.5 % settling, rows to the read, cells at the highest level (us)", ".2f"),
    ("settle_highest_fall_us", "0.5 % settling, rows back to VREF, cells at the highest level (us)", ".2f"),
    ("settle_lowest_rise_us", "0.5 % settling, rows to the read, cells at the lowest level (us)", ".2f"),
    ("settle_lowest_fall_us", "0.5 % settling, rows back to VREF, cells at the lowest level (us)", ".2f"),
    ("col_offset_idle_mv", "COL - VREF, no column current (mV)", ".3f"),
    ("col_offset_full_mv", "COL - VREF at full scale (mV)", ".3f"),
    ("supply_idle_ua", "supply current, no column current (uA)", ".2f"),
    ("supply_full_ua", "supply current at full scale (uA)", ".2f"),
    ("reference_ua", "reference current (uA)", ".3f"),
    ("tail_ua", "tail current (uA)", ".2f"),
    ("sink_ua", "second stage's sink current (uA)", ".2f"),
    ("tail_headroom_mv", "tail's Vds - Vdsat, the less of no current and full scale (mV)", ".0f"),
    ("pair_headroom_mv", "input pair's Vds - Vdsat, the worse side, the less of no current and full scale (mV)", ".0f"),
    ("transresistance_mohm", "R_T = (VREF - V(OUT)) / I_col at full scale (MOhm)", ".3f"),
    ("rf_mohm", "Rf, the drawn chain alone at the corner (MOhm)", ".3f"),
    ("transresistance_share_pct", "R_T against Rf (%)", "+.2f"),
]


def margins(found, names, limit_rows):
    """Each row's worst figure over the corners against its limit, with the share of the limit left."""
    lines = []
    for name, figure in names:
        kind, limit = limit_rows[name]
        values = [corner_figures[figure] for corner_figures in found.values()]
        worst = min(values) if kind == "min" else max(values)
        left = (worst - limit) if kind == "min" else (limit - worst)
        lines.append({"row": name, "kind": kind, "limit": limit, "values": values, "worst": worst,
                      "left_pct": 100 * left / abs(limit)})
    return lines


def report(found, limit_rows, generated, extracted=False):
    names = list(found)
    netlist = f"extracted netlist ({READOUT_EXTRACTION}, with its wiring capacitance, " if extracted else "schematic ("
    rows = [row for row in ROWS if not (extracted and row[0] in PROBED)]
    lines = [generated, "",
             f"The read-out's {netlist}{readout.RESISTOR} Rf of {readout.PARAMS.rf_segments} segments) at each "
             f"corner, {benches.LOAD * 1e12:g} pF on OUT. Full scale is three cells at "
             f"{max(memristor.PARAMS.weight_levels_ns):g} nS and a {memristor.PARAMS.read_voltage:g} V read. psrr, "
             "the phase margins, OUT at full scale, COL - VREF at full scale and R_T come from the project's psrr and "
             f"loop benches on three cells of {EXTRACTION}. The gain, the unity-gain frequency, the currents and the "
             "OUT at which the gain halves come from an open-loop AC run with an ideal current source on the column "
             f"from 0 to {SWEEP_STOP * 1e9:g} nA in {SWEEP_STEP * 1e9:g} nA steps, and the settling from a "
             f"transient in which every row steps to the read and back after {READ_WIDTH * 1e6:g} us. "
             + study.run_note("readout/extracted" if extracted else "readout"), "",
             "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for key, label, style in rows:
        lines.append(f"| {label} | " + " | ".join(format(found[name][key], style) for name in names) + " |")
    if extracted:
        probe = bias_probes(readout.PARAMS)["reference"]
        lines += ["", "These figures are not measured on the extracted netlist. They are read from probes of named "
                  f"devices, such as `{probe}`, and the extraction renumbers the devices (X0, X1, ...), so no probe "
                  "can name them. results.md gives them for the schematic.", ""]
        lines += [f"- {label}" for key, label, _ in ROWS if key in PROBED]
    lines += ["", "## Margins", "",
              "| row | limit | " + " | ".join(names) + " | worst | left of the limit |",
              "|---|---|" + "---|" * len(names) + "---|---|"]
    for row in margins(found, [("psrr", "psrr_db"), ("stability", "phase_margin_deg")], limit_rows):
        sign = "at least" if row["kind"] == "min" else "at most"
        lines.append(f"| {row['row']} | {sign} {row['limit']:g} | " + " | ".join(f"{value:.2f}" for value in
                                                                             row["values"])
                     + f" | {row['worst']:.2f} | {row['left_pct']:.1f} % |")
    return "\n".join(lines) + "\n"


TEMPERATURE_ROWS = [
    ("tc1", "body tc1 at the corner's sheet resistance (1/K)", ".3e"),
    ("factor", "factor at the corner's temperature", ".4f"),
    ("rf_mohm", "Rf (MOhm)", ".3f"),
    ("rz_kohm", "Rz (kOhm)", ".2f"),
    ("psrr_db", "PSRR at 10 kHz (dB)", ".2f"),
    ("lowest_margin_deg", "phase margin, read, lowest level (deg)", ".1f"),
    ("highest_margin_deg", "phase margin, read, highest level (deg)", ".1f"),
    ("program_margin_deg", "phase margin, program mode (deg)", ".1f"),
    ("out_full_v", "OUT at full scale (V)", ".3f"),
    ("col_offset_full_mv", "COL - VREF at full scale (mV)", ".3f"),
    ("transresistance_mohm", "R_T at full scale (MOhm)", ".3f"),
]


def bench_figures(psrr, loop, cases):
    found = {"psrr_db": psrr["psrr_db"], "out_full_v": psrr["out_v"], "col_offset_full_mv": psrr["col_offset_mv"],
             "transresistance_mohm": (benches.VREF - psrr["out_v"]) / (psrr["column_current_na"] * 1e-9) / 1e6,
             "phase_margin_deg": loop["phase_margin_deg"]}
    for case in cases:
        found[f"{case['name']}_margin_deg"] = loop[f"{case['name']}_phase_margin_deg"]
    return found


def temperature_figures(nominal, result):
    """Figures of one corner as simulated, with Rf and Rz at 25 C, and with the body's coefficient."""
    scaling = result["scaling"]
    simulated = {"tc1": scaling["tc1"], "factor": 1.0, "rf_mohm": scaling["rf_ohm"] / 1e6,
                 "rz_kohm": scaling["rz_ohm"] / 1e3, **{key: nominal[key] for key, _, _ in TEMPERATURE_ROWS[4:]}}
    scaled = {"tc1": scaling["tc1"], "factor": scaling["factor"], "rf_mohm": scaling["rf_scaled_ohm"] / 1e6,
              "rz_kohm": scaling["rz_scaled_ohm"] / 1e3,
              **bench_figures(result["psrr"], result["loop"], result["loop_cases"])}
    return simulated, scaled


def temperature_report(found, extracted=False):
    names = list(found)
    tc1, tc2, tnom = kit_body()
    drawn = "both are drawn longer or shorter"
    if extracted:
        drawn = f"the l of each Rf and Rz line of the extracted netlist is rewritten so that {drawn}"
    lines = ["## Rf with its temperature coefficient", "",
             f"The kit's xhigh poly body has tc1 = {tc1} /K and tc2 = {tc2} /K2 about {tnom:g} C, which ngspice "
             f"drops, so the benches see Rf and Rz at their 25 C value at every corner. Here {drawn} "
             "by the factor 1 + tc1 dT + tc2 dT2 at the corner's temperature and sheet resistance, "
             "with the length found from the chain's resistance at its drawn and twice its drawn length, and the "
             "psrr and loop benches run again.", "",
             "| figure | " + " | ".join(f"{name} at 25 C | {name} with the coefficient" for name in names) + " |",
             "|---|" + "---|---|" * len(names)]
    for key, label, style in TEMPERATURE_ROWS:
        cells = []
        for name in names:
            cells += [format(value[key], style) for value in found[name]]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--extracted", action="store_true",
                        help=f"run on {READOUT_EXTRACTION} in place of the schematic, into {RESULTS_EXTRACTED.name}")
    arguments = parser.parse_args(argv)
    study.extraction(ROOT)
    extracted = read_extracted(ROOT) if arguments.extracted else None
    limit_rows = limits(["psrr", "stability"])
    jobs = {("nominal", corner["name"]): (characterise, corner, extracted) for corner in corners.corners()}
    jobs.update({("temperature", name): (characterise_temperature, study.corner(name), extracted)
                 for name in TEMPERATURE_CORNERS})
    results = study.run_all(jobs, WORKERS)
    found = {}
    for (kind, name), result in results.items():
        if kind == "nominal":
            found[name] = figures(result, probed=not arguments.extracted)
            found[name]["phase_margin_deg"] = result["loop"]["phase_margin_deg"]
    temperature = {name: temperature_figures(found[name], results[("temperature", name)])
                   for name in TEMPERATURE_CORNERS}
    command = COMMAND + (" --extracted" if arguments.extracted else "")
    text = report(found, limit_rows, study.generated(command), arguments.extracted)
    text += "\n" + "\n".join(temperature_report(temperature, arguments.extracted)) + "\n"
    study.write_results(RESULTS_EXTRACTED if arguments.extracted else RESULTS, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
