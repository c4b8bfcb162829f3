#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, kit, study  # noqa: E402
from assmeris.cells import memristor, readout  # noqa: E402
from assmeris.measure import readout as measures  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata, require_end  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "readout_program"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/readout_program/run.py"
WORKERS = 3
CORNERS = ("ss_cold", "tt", "ff_hot")

# LARGEST PULSE CURRENT
BOUND = 5e-3                    # V, largest |V(COL) - VREF| in program mode
PULSE_CURRENTS = (0.3e-6, 1e-6)  # A, the row pulse's range (design review R17)
BISECTION_STEPS = 24
TOP_SHARE = 1.05                # of the sink's current without pulse, the top of both bisections
CUTOFF = 0.01                   # of the drivers' current without pulse, below which the sink has run out
ITERATIONS = 5000

# CELLS AND COLUMN
LOWEST_AMPLITUDE = 1.1          # V, the write's first pulse
KICK_FREQUENCY = 100e6          # Hz, at which the capacitance on COL is taken
KICK_POINTS = 10                # per decade
REACTANCE_SHARE = 0.2           # largest |Re Z| / |Im Z| of a node read as a capacitance
HOLD_TOLERANCE = 1e-3           # V, of a held VC; the erased cell's level is 0 V, so no share of it serves

# PULSE RUN
EDGES = (1e-9, 10e-9)
STEPS_PER_EDGE = 10
PROG_DELAY = 1e-6
LEAD = 0.5e-6                   # PROG at VDD before and after the row pulse
PULSE_WIDTH = 1e-6
SETTLE_WINDOW = 10e-6
FINAL_SPAN = 1e-6               # at the end of the run, over which final values are taken
COL_BAND = 0.5e-3               # V
OUT_BAND = 0.005                # of OUT's largest excursion after PROG opens

EPSILON0 = 8.8541878128e-12     # F/m
MODELS = Path("libs.tech") / "combined" / "continuous" / "models_fet.spice"


# SCHEMATIC

def transistors(schematic):
    """Instance path of each transistor of the read-out as the decks' xdut, by its name in the schematic."""
    found = {}
    for line in schematic.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("X") and re.fullmatch(r"sky130_fd_pr__[np]fet\w*", words[5]):
            found[words[0][1:]] = f"m.xdut.x{words[0][1:].lower()}.m{words[5]}"
    return found


def units(found, prefix):
    """Paths of the devices named prefix, prefix0, prefix1, ... and of their fingers; each must be one segment, so
    that its current, gm, gds and overlap capacitance add up to the device's."""
    paths = []
    for name, path in found.items():
        match = re.fullmatch(rf"{prefix}\d*_(\d+)_(\d+)", name)
        if not match:
            continue
        if match.group(2) != "0":
            raise ValueError(f"{name} is a segment of a stacked device, whose current and gm cannot be summed")
        paths.append(path)
    if not paths:
        raise ValueError(f"the read-out's schematic has no device {prefix}")
    return paths


def single(found, prefix):
    paths = [path for name, path in found.items() if re.fullmatch(rf"{prefix}_\d+_\d+", name)]
    if not paths:
        raise ValueError(f"the read-out's schematic has no device {prefix}")
    return paths[0]


# KIT

def oxide_capacitance(flavour, w, l, models=None):
    """epsrox eps0 / toxe of the kit's model bin for a device of w x l um (F/m2)."""
    path = Path(models) if models else kit.kit_path("sky130") / MODELS
    text = path.read_text().lower()
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{flavour}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"{path} has no subcircuit sky130_fd_pr__{flavour}")
    device = [line.split() for line in body.group(0).splitlines() if line.startswith("m")]
    if len(device) != 1 or len(device[0]) < 6:
        raise ValueError(f"sky130_fd_pr__{flavour} in {path} does not hold exactly one device line")
    family = device[0][5]
    found = []
    for block in re.finditer(rf"^\.model\s+{re.escape(family)}\.\d+\s+[np]mos(.*?)(?=^\.model|^\.ends|\Z)", text,
                             re.MULTILINE | re.DOTALL):
        values = {name: float(value) for name, value in
                  re.findall(r"(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?=\s|$)", block.group(1))}
        try:
            if values["lmin"] <= l * 1e-6 < values["lmax"] and values["wmin"] <= w * 1e-6 < values["wmax"]:
                found.append(values)
        except KeyError:
            raise ValueError(f"a bin of {family} in {path} gives no size range") from None
    if len(found) != 1:
        raise ValueError(f"{len(found)} bins of {family} in {path} hold a device of {w:g} x {l:g} um")
    if "toxe" not in found[0] or "epsrox" not in found[0]:
        raise ValueError(f"the bin of {family} for {w:g} x {l:g} um gives no toxe or epsrox")
    return found[0]["epsrox"] * EPSILON0 / found[0]["toxe"]


# PICKS

def threshold_current(low, high, name, limit, sign=1):
    """Pulse current at which sign x point[name] reaches limit, interpolated between the bisection's last point that
    meets it (at most limit) and its first that misses it."""
    a, b = sign * low[name], sign * high[name]
    if not low["pulse_current"] < high["pulse_current"]:
        raise MeasureError(f"the bisection's points for {name} are not in order of current")
    if not a <= limit:
        raise MeasureError(f"{name} misses its limit at the bisection's lower point, {low['pulse_current']:.4g} A")
    if not b > limit:
        raise MeasureError(f"{name} meets its limit up to the top of the bisection, {high['pulse_current']:.4g} A")
    return low["pulse_current"] + (limit - a) / (b - a) * (high["pulse_current"] - low["pulse_current"])


def largest_within(low, high, bound=BOUND):
    """Largest current into COL for which |V(COL) - VREF| stays within bound."""
    low = dict(low, size=abs(low["excursion"]))
    high = dict(high, size=abs(high["excursion"]))
    return threshold_current(low, high, "size", bound)


def sink_limit(low, high, start, cutoff=CUTOFF):
    """Current into COL at which the drivers' current falls to cutoff of its value without pulse."""
    if start <= 0:
        raise MeasureError(f"the drivers carry {start:.3g} A without pulse")
    return threshold_current(low, high, "driver_current", -cutoff * start, sign=-1)


def largest_excursion(times, values, reference, start, stop):
    """Signed deviation from reference of largest magnitude over start <= t <= stop; the earlier wins a tie."""
    window = [value - reference for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise MeasureError(f"fewer than two points between {start:g} s and {stop:g} s")
    largest = window[0]
    for value in window[1:]:
        if abs(value) > abs(largest):
            largest = value
    return largest


def final_value(times, values, span, band):
    """Mean over the last span of the run, which must stay within band."""
    end = [value for time, value in zip(times, values) if time >= times[-1] - span]
    if len(end) < 2:
        raise MeasureError(f"fewer than two points in the last {span:g} s")
    if max(end) - min(end) > band:
        raise MeasureError(f"the waveform moves by {max(end) - min(end):.3g} over the last {span:g} s, more than "
                           f"the band of {band:.3g}, so it has not settled")
    return sum(end) / len(end)


def settling_time(times, values, start, final, band, span):
    """Time after start at which values enter final +- band for the last time; zero when they never leave it. A
    waveform still outside the band within span of the end has not settled."""
    outside = [index for index, (time, value) in enumerate(zip(times, values))
               if time >= start and abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1 or times[last] >= times[-1] - span:
        raise MeasureError(f"the waveform is outside {band:.3g} of its final value at {times[last]:g} s, within "
                           f"{span:g} s of the end")
    before, after = values[last] - final, values[last + 1] - final
    edge = band if before > 0 else -band
    share = (before - edge) / (before - after) if before != after else 0.0
    return times[last] + share * (times[last + 1] - times[last]) - start


# HAND VALUES

def sink_hand(reference_current, params=readout.PARAMS):
    """MPM copies the reference 1:1 into MND, one unit of the sink's size, and each sink unit copies MND."""
    return params.stage2_units * reference_current


def follower_error(current, operating):
    """COL's shift for a current into COL: the current over the drivers' gm times the first stage's gain."""
    gain = operating["input_gm"] / (operating["input_gds"] + operating["load_gds"])
    return current / (operating["driver_gm"] * gain)


def margin_hand(margin, current, driver_current):
    """Phase margin with a pulse current, from the margin without one, when the drivers' gm, and with it the
    loop's second pole, falls in proportion to their current while the crossover stays."""
    if not 0 < margin < 90:
        raise MeasureError(f"a margin of {margin:.3g} degrees is not that of a loop of two poles")
    if not 0 <= current < driver_current:
        raise MeasureError(f"{current:.3g} A leaves the drivers no current")
    ratio = math.tan(math.radians(90 - margin)) / (1 - current / driver_current)
    return 90 - math.degrees(math.atan(ratio))


def switch_charge(vdd, fb, vth_n, vth_p, cox_n, cox_p, area, overlap_n, overlap_p):
    """Charge that the program switch leaves on FB when PROG falls: half of each device's channel charge, and each
    gate's swing after its device has turned off, through its overlap capacitance. vth_p is a magnitude."""
    overdrive_n = max(0.0, vdd - fb - vth_n)
    overdrive_p = max(0.0, fb - vth_p)
    channel = 0.5 * area * (cox_p * overdrive_p - cox_n * overdrive_n)
    swing_n = min(vdd, fb + vth_n)
    swing_p = vdd - max(0.0, fb - vth_p)
    return channel + overlap_p * swing_p - overlap_n * swing_n


def column_capacitance(path, frequency):
    """Capacitance on COL from V(COL) for a unit AC current into it."""
    swept, vectors = measures.read_complex(path, ["v(col)"])
    impedance = measures.at_frequency(swept, vectors["v(col)"], frequency, path)
    if impedance.imag >= 0 or abs(impedance.real) > REACTANCE_SHARE * abs(impedance.imag):
        raise MeasureError(f"{path}: COL reads {impedance:.3g} Ohm at {frequency:g} Hz, not a capacitance")
    return -1 / (2 * math.pi * frequency * impedance.imag)


# DECKS

def preamble(folder, corner, schematic, cells):
    return study.readout_preamble(folder, corner, schematic, cells, root=ROOT)


def level_current(params=memristor.PARAMS):
    return max(params.weight_levels_ns) * 1e-9 * params.read_voltage


def operating_items(found):
    """What the operating point reads: sums over the units or fingers of a device, and probes of one instance."""
    sums = [{"name": name, "devices": units(found, prefix), "parameter": parameter}
            for name, prefix, parameter in (("driver_current", "MDRV", "id"), ("sink_current", "MSINK", "id"),
                                            ("driver_gm", "MDRV", "gm"), ("input_gm", "MINP", "gm"),
                                            ("input_gds", "MINP", "gds"), ("load_gds", "MLM", "gds"),
                                            ("switch_n_overlap", "MSWN", "cgdo"), ("switch_p_overlap", "MSWP", "cgdo"))]
    probes = [{"name": name, "device": single(found, prefix), "parameter": parameter}
              for name, prefix, parameter in (("reference_current", "MREF", "id"), ("switch_n_vth", "MSWN", "vth"),
                                              ("switch_p_vth", "MSWP", "vth"))]
    return sums, probes


def limit(corner, schematic, folder):
    sums, probes = operating_items(transistors(schematic))
    points = [{"current": current, "file": f"at_{index}.txt"} for index, current in enumerate(PULSE_CURRENTS)]
    searches = [{"name": "bound", "title": "largest current within the bound",
                 "test": f"abs(excursion) <= {BOUND:.9g}"},
                {"name": "sink", "title": "current at which the sink runs out",
                 "test": f"driver_current >= {CUTOFF:.9g} * const.driver_start"}]
    for search in searches:
        search.update(low_file=f"{search['name']}_low.txt", high_file=f"{search['name']}_high.txt")
    deck = render("characterisation/readout_program_limit.sp.j2", preamble=preamble(folder, corner, schematic, False),
                  gmin=benches.GMIN, iterations=ITERATIONS, vref=benches.VREF, load=benches.LOAD, sums=sums,
                  probes=probes, operating_file="operating.txt", top_share=TOP_SHARE, points=points,
                  searches=searches, steps=BISECTION_STEPS, tracked=["driver_current", "sink_current"])
    simulate(folder, deck, name="limit.sp")

    tracked = ["pulse_current", "excursion", "v(col)", "v(out)", "driver_current", "sink_current"]
    operating = measures.read_printed(folder / "operating.txt", ["excursion", "v(vdd)"]
                                      + [item["name"] for item in sums] + [probe["name"] for probe in probes])
    brackets = {search["name"]: [measures.read_printed(folder / search[key], tracked)
                                 for key in ("low_file", "high_file")] for search in searches}
    shifts = {}
    for point in points:
        values = measures.read_printed(folder / point["file"], tracked)
        shifts[point["current"]] = values["excursion"] - operating["excursion"]
    sink = sink_limit(*brackets["sink"], operating["driver_current"])
    return {"operating": operating, "largest": largest_within(*brackets["bound"]), "sink_limit": sink,
            "sink_at_limit": brackets["sink"][0]["sink_current"], "shifts": shifts,
            "sink_hand": sink_hand(operating["reference_current"])}


def cells(corner, schematic, folder):
    params = memristor.PARAMS
    erased = [{"name": "erased_top", "amplitude": corner["vdd"]},
              {"name": "erased_low", "amplitude": LOWEST_AMPLITUDE}]
    column = [{"row": benches.ROWS[0], "level": False}] + [{"row": row, "level": True} for row in benches.ROWS[1:]]
    deck = render("characterisation/readout_program_cells.sp.j2", preamble=preamble(folder, corner, schematic, True),
                  gmin=benches.GMIN, vref=benches.VREF, read=params.read_voltage, load=benches.LOAD, erased=erased,
                  column=column, inductance=benches.HOLD_INDUCTANCE, level="vc_high", current=level_current(params),
                  search_low=benches.SEARCH_LOW, search_high=benches.SEARCH_HIGH, search_steps=benches.SEARCH_STEPS,
                  frequency=KICK_FREQUENCY, points=KICK_POINTS, file="cells.txt", ac_file="column_ac.txt")
    simulate(folder, deck, name="cells.sp")
    names = ["level_vc", "meter_current"] + [f"{cell['name']}_current" for cell in erased]
    names += [f"v(x{cell['row']}.vc)" for cell in column] + [f"v(hold_{cell['row']})" for cell in column]
    values = measures.read_printed(folder / "cells.txt", names)
    if abs(values["meter_current"] - level_current(params)) > measures.METER_TOLERANCE * level_current(params):
        raise MeasureError(f"{folder}: the meter's search ended at {values['meter_current']:.4g} A, not the level's")
    for cell in column:
        held, level = values[f"v(x{cell['row']}.vc)"], values[f"v(hold_{cell['row']})"]
        if abs(held - level) > HOLD_TOLERANCE:
            raise MeasureError(f"{folder}: VC of {cell['row']} at {held:.4g} V, not its hold's {level:.4g} V")
    return {"level_vc": values["level_vc"], "erased_top": values["erased_top_current"],
            "erased_low": values["erased_low_current"],
            "capacitance": column_capacitance(folder / "column_ac.txt", KICK_FREQUENCY)}


def held_vc(settings, path, level_ns):
    """The loop bench's hold check with a pulse current on COL: the meter found the level and every VC holds it.
    The column current is reported and not held to the level, because the pulse moves COL."""
    rows = settings["rows"]
    names = ["v(col)", "v(vref)", "v(out)", "i(vmeter_plus)"]
    for row in rows:
        names += [f"v(x{row}.vc)", f"v(hold_{row})", f"i(v{row})"]
    values = measures.read_printed(path, names)
    target = level_ns * 1e-9 * settings["read_voltage"]
    if abs(-values["i(vmeter_plus)"] - target) > measures.METER_TOLERANCE * target:
        raise MeasureError(f"{path}: the meter's search ended at {-values['i(vmeter_plus)']:.4g} A, not the "
                           f"level's {target:.4g} A")
    for row in rows:
        held, level = values[f"v(x{row}.vc)"], values[f"v(hold_{row})"]
        if abs(held - level) > measures.LEVEL_TOLERANCE * abs(level):
            raise MeasureError(f"{path}: VC of {row} at {held:.4g} V, not its level's {level:.4g} V")
    return {"col_offset": values["v(col)"] - values["v(vref)"],
            "column_current": -sum(values[f"i(v{row})"] for row in rows)}


def loop(corner, schematic, folder):
    preamble_lines = preamble(folder, corner, schematic, True)
    deck, settings = benches.bench("loop", memristor.PARAMS, preamble=preamble_lines)
    simulate(folder, deck, name="loop.sp")
    figures, _ = measures.loop_figures(settings, folder)
    return {"margin": figures["program_phase_margin_deg"], "crossover": figures["program_crossover_hz"]}


def pulse_cases(currents):
    highest = max(memristor.PARAMS.weight_levels_ns)
    return [{"name": f"pulse_{index}", "label": f"program mode, {current * 1e6:.4g} uA into COL",
             "level": "vc_high", "level_ns": highest, "program": True, "pulse_current": current,
             "dc_file": f"pulse_{index}_dc.txt", "voltage_file": f"pulse_{index}_v.txt",
             "current_file": f"pulse_{index}_i.txt"} for index, current in enumerate(currents)]


def loop_currents(largest, erased):
    """The pulse range, the erased cell's current at a pulse of VDD, and the largest current within the bound when
    it lies below the range's top."""
    currents = set(PULSE_CURRENTS) | {erased}
    if largest < max(PULSE_CURRENTS):
        currents.add(largest)
    return sorted(currents)


def loop_with_current(corner, schematic, folder, currents):
    params = memristor.PARAMS
    cases = pulse_cases(currents)
    deck = render("characterisation/readout_program_loop.sp.j2", preamble=preamble(folder, corner, schematic, True),
                  gmin=benches.GMIN, vref=benches.VREF, read=params.read_voltage, rows=benches.ROWS,
                  inductance=benches.HOLD_INDUCTANCE, load=benches.LOAD, search_low=benches.SEARCH_LOW,
                  search_high=benches.SEARCH_HIGH, search_steps=benches.SEARCH_STEPS, points=benches.AC_POINTS,
                  levels=[{"name": "vc_high", "current": level_current(params)}], cases=cases,
                  start=benches.LOOP_START, stop=benches.LOOP_STOP)
    simulate(folder, deck, name="loop_current.sp")
    settings = {"rows": benches.ROWS, "read_voltage": params.read_voltage}
    rows = []
    for case in cases:
        held = held_vc(settings, folder / case["dc_file"], case["level_ns"])
        try:
            margin, crossover = measures.phase_margin(*measures.loop_gain(
                measures.read_complex(folder / case["voltage_file"], ["v(col)", "v(fb)"]),
                measures.read_complex(folder / case["current_file"], ["i(vinj)"])))
        except MeasureError as error:
            raise MeasureError(f"{case['label']}: {error}") from None
        rows.append({"current": case["pulse_current"], "margin": margin, "crossover": crossover, **held})
    return rows


def pulse_timing(edge):
    row_rise = PROG_DELAY + edge + LEAD
    prog_fall = row_rise + 2 * edge + PULSE_WIDTH + LEAD
    return {"prog_rise": PROG_DELAY, "row_rise": row_rise, "row_fall": row_rise + edge + PULSE_WIDTH,
            "prog_fall": prog_fall, "prog_width": prog_fall - PROG_DELAY - edge, "stop": prog_fall + SETTLE_WINDOW}


def pulse(corner, schematic, folder, amplitude, edge, level_vc):
    timing = pulse_timing(edge)
    rows = [{"row": benches.ROWS[0], "high": amplitude, "vc": 0.0}]
    rows += [{"row": row, "high": benches.VREF, "vc": level_vc} for row in benches.ROWS[1:]]
    step = edge / STEPS_PER_EDGE
    deck = render("characterisation/readout_program_pulse.sp.j2", preamble=preamble(folder, corner, schematic, True),
                  gmin=benches.GMIN, vref=benches.VREF, supply=corner["vdd"], amplitude=amplitude, edge=edge,
                  period=2 * timing["stop"], prog_delay=timing["prog_rise"], prog_width=timing["prog_width"],
                  row_delay=timing["row_rise"], row_width=PULSE_WIDTH, load=benches.LOAD, cells=rows, step=step,
                  stop=timing["stop"], file="pulse.txt")
    simulate(folder, deck, name="pulse.sp")
    return pulse_figures(folder / "pulse.txt", timing, edge, benches.ROWS[0])


def pulse_figures(path, timing, edge, row):
    wave = read_wrdata(path, ["v(col)", "v(out)", f"i(vsense_{row})"])
    times = wave["time"]
    require_end(times, timing["stop"], path)
    col, out = wave["v(col)"], wave["v(out)"]
    opened = timing["prog_fall"]
    middle = timing["row_rise"] + edge + PULSE_WIDTH / 2
    col_final = final_value(times, col, FINAL_SPAN, COL_BAND)
    out_kick = largest_excursion(times, out, final_value(times, out, FINAL_SPAN, math.inf), opened, times[-1])
    out_band = OUT_BAND * abs(out_kick)
    out_final = final_value(times, out, FINAL_SPAN, out_band)
    return {"closing": largest_excursion(times, col, benches.VREF, timing["prog_rise"], timing["row_rise"]),
            "during": largest_excursion(times, col, benches.VREF, timing["row_rise"], opened),
            "after": largest_excursion(times, col, benches.VREF, opened, times[-1]),
            "middle": interpolate(times, col, middle) - interpolate(times, col, timing["row_rise"]),
            "cell_current": interpolate(times, wave[f"i(vsense_{row})"], middle),
            "col_settle": settling_time(times, col, opened, col_final, COL_BAND, FINAL_SPAN),
            "out_kick": out_kick, "out_step": out_final - interpolate(times, out, opened),
            "out_settle": settling_time(times, out, opened, out_final, out_band, FINAL_SPAN)}


def kick_hand(corner, operating, capacitance, params=readout.PARAMS):
    """COL's excursion after PROG opens by hand: the switch's charge on FB over the capacitance on COL."""
    charge = switch_charge(vdd=corner["vdd"], fb=benches.VREF, vth_n=abs(operating["switch_n_vth"]),
                           vth_p=abs(operating["switch_p_vth"]),
                           cox_n=oxide_capacitance("nfet_01v8_lvt", params.switch_w / params.switch_fingers,
                                                   params.switch_l),
                           cox_p=oxide_capacitance("pfet_01v8_lvt", params.switch_w / params.switch_fingers,
                                                   params.switch_l),
                           area=params.switch_w * params.switch_l * 1e-12,
                           overlap_n=operating["switch_n_overlap"], overlap_p=operating["switch_p_overlap"])
    return charge, charge / capacitance


# RESULTS

def report(found, generated):
    names = list(found)
    lines = [generated, "",
             f"The read-out's schematic in program mode (PROG at VDD, FB joined to COL), {benches.LOAD * 1e12:g} pF "
             f"on OUT, VREF = {benches.VREF:g} V. {study.run_note('readout_program')}", "",
             "## Largest pulse current", "",
             f"An ideal DC current into COL, bisected in the control script ({BISECTION_STEPS} steps) for the largest "
             f"current with |V(COL) - VREF| within {BOUND * 1e3:g} mV and for the current at which the drivers' "
             f"summed drain current falls to {CUTOFF * 100:g} % of its value without pulse, where the sink has run "
             "out. The erased cell is one extracted cell with VC forced to VSS, MINUS at VREF and PLUS at the "
             "amplitude, the current that a program pulse starts with.", "",
             "| corner | largest current within the bound (uA) | sink runs out at (uA) | sink current there (uA) | "
             "hand, stage2_units x I_ref (uA) | erased cell at VDD (uA) | erased cell at "
             f"{LOWEST_AMPLITUDE:g} V (uA) |", "|---|---|---|---|---|---|---|"]
    for name in names:
        figures = found[name]
        limit_figures, cell_figures = figures["limit"], figures["cells"]
        lines.append(f"| {name} | {limit_figures['largest'] * 1e6:.2f} | {limit_figures['sink_limit'] * 1e6:.2f} | "
                     f"{limit_figures['sink_at_limit'] * 1e6:.2f} | {limit_figures['sink_hand'] * 1e6:.2f} | "
                     f"{cell_figures['erased_top'] * 1e6:.3f} | {cell_figures['erased_low'] * 1e6:.3f} |")
    lines += ["", "COL's DC shift from its value without pulse, against the hand value I / (gm of the drivers x "
              "gain of the first stage), both from the operating point without pulse.", "",
              "| corner | current (uA) | shift of COL (uV) | hand (uV) |", "|---|---|---|---|"]
    for name in names:
        limit_figures = found[name]["limit"]
        for current, shift in limit_figures["shifts"].items():
            lines.append(f"| {name} | {current * 1e6:.4g} | {shift * 1e6:.1f} | "
                         f"{follower_error(current, limit_figures['operating']) * 1e6:.1f} |")

    lines += ["", "## Phase margin in program mode", "",
              "The loop bench's program case (no pulse current) and the same loop with a DC current into COL, at "
              "the ends of the pulse range and at the erased cell's current for a pulse of VDD. The "
              "hand value takes the margin without current as that of two poles and moves the second pole with "
              "the drivers' current, which the pulse current takes from them.", "",
              "| corner | pulse current (uA) | phase margin (deg) | crossover (MHz) | hand (deg) | COL - VREF (mV) |",
              "|---|---|---|---|---|---|"]
    for name in names:
        figures = found[name]
        plain = figures["loop"]
        lines.append(f"| {name} | 0 (loop bench) | {plain['margin']:.1f} | {plain['crossover'] / 1e6:.2f} | | |")
        for row in figures["loop_current"]:
            hand = margin_hand(plain["margin"], row["current"], figures["limit"]["operating"]["driver_current"])
            lines.append(f"| {name} | {row['current'] * 1e6:.4g} | {row['margin']:.1f} | "
                         f"{row['crossover'] / 1e6:.2f} | {hand:.1f} | {row['col_offset'] * 1e3:.3f} |")

    lines += ["", "## COL when PROG opens after a pulse", "",
              "Three extracted cells on COL, VC preset by .ic: the cell under test erased (VC = 0 V) and the two "
              "others at the VC of the highest level that the meter search finds. The cell under test's row rises "
              f"from VREF to the amplitude for {PULSE_WIDTH * 1e6:g} us; PROG is at VDD from {LEAD * 1e6:g} us "
              f"before the row's rising edge to {LEAD * 1e6:g} us after its falling edge, and every edge takes the "
              f"time given. The maximum time step is a tenth of the edge. Excursions are from VREF and signed, "
              "as PROG closes up to the row's rising edge, during the pulse from that edge until PROG opens, and "
              "after PROG opens to the end. "
              f"Settling is taken from the start of PROG's falling edge, to within {COL_BAND * 1e3:g} mV of COL's "
              f"final value and within {OUT_BAND * 100:g} % of OUT's largest excursion from its final value after "
              f"PROG opens. COL's shift mid-pulse is taken from its value at the row's rising edge, and its hand "
              "value is the follower's error for the cell's current there. OUT's step is its final value less its "
              f"value when PROG starts to open. Final values are the mean over the last {FINAL_SPAN * 1e6:g} us of "
              f"a run that ends {SETTLE_WINDOW * 1e6:g} us after PROG opens.", "",
              "| corner | amplitude (V) | edge (ns) | cell current mid-pulse (uA) | COL as PROG closes (mV) | "
              "COL during the pulse (mV) | COL's shift mid-pulse (uV) | hand (uV) | COL after PROG opens (mV) | "
              "hand (mV) | "
              "COL settles (us) | OUT's excursion (mV) | OUT settles (us) | OUT's step (uV) |", "|---" * 14 + "|"]
    for name in names:
        figures = found[name]
        for row in figures["pulses"]:
            shift = follower_error(row["cell_current"], figures["limit"]["operating"])
            lines.append(f"| {name} | {row['amplitude']:.2f} | {row['edge'] * 1e9:g} | "
                         f"{row['cell_current'] * 1e6:.3f} | {row['closing'] * 1e3:.2f} | {row['during'] * 1e3:.2f} | "
                         f"{row['middle'] * 1e6:.1f} | {shift * 1e6:.1f} | {row['after'] * 1e3:.2f} | "
                         f"{figures['kick'][1] * 1e3:.2f} | "
                         f"{row['col_settle'] * 1e6:.2f} | "
                         f"{row['out_kick'] * 1e3:.2f} | {row['out_settle'] * 1e6:.2f} | {row['out_step'] * 1e6:.1f} |")
    lines += ["", "The hand value of COL after PROG opens is the switch's charge on FB over the capacitance on COL "
              f"at {KICK_FREQUENCY / 1e6:g} MHz with every row at VREF.", "",
              "| corner | V_th nfet (V) | V_th pfet (V) | overlap nfet (fF) | overlap pfet (fF) | charge on FB (fC) | "
              "capacitance on COL (pF) |", "|---|---|---|---|---|---|---|"]
    for name in names:
        operating = found[name]["limit"]["operating"]
        charge, _ = found[name]["kick"]
        lines.append(f"| {name} | {abs(operating['switch_n_vth']):.3f} | {abs(operating['switch_p_vth']):.3f} | "
                     f"{operating['switch_n_overlap'] * 1e15:.2f} | {operating['switch_p_overlap'] * 1e15:.2f} | "
                     f"{charge * 1e15:.2f} | {found[name]['cells']['capacitance'] * 1e12:.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    study.extraction(ROOT)
    schematic = readout.schematic(readout.PARAMS)
    names = list(CORNERS)
    try:
        found = [study.corner(name) for name in names]
    except ValueError as error:
        sys.exit(str(error))
    by_name = dict(zip(names, found))

    first = study.run_all({(kind, corner["name"]): (function, corner, schematic, RUNS / corner["name"] / kind)
                           for corner in found for kind, function in (("limit", limit), ("cells", cells),
                                                                      ("loop", loop))}, WORKERS)
    jobs = {}
    for name in names:
        corner = by_name[name]
        jobs[("loop_current", name)] = (loop_with_current, corner, schematic, RUNS / name / "loop_current",
                                        loop_currents(first[("limit", name)]["largest"],
                                                      first[("cells", name)]["erased_top"]))
        for amplitude in (corner["vdd"], LOWEST_AMPLITUDE):
            for edge in EDGES:
                folder = RUNS / name / f"pulse_{amplitude:g}V_{edge * 1e9:g}ns"
                jobs[("pulse", name, amplitude, edge)] = (pulse, corner, schematic, folder, amplitude, edge,
                                                          first[("cells", name)]["level_vc"])
    second = study.run_all(jobs, WORKERS)

    results = {}
    for name in names:
        operating = first[("limit", name)]["operating"]
        results[name] = {"limit": first[("limit", name)], "cells": first[("cells", name)],
                         "loop": first[("loop", name)], "loop_current": second[("loop_current", name)],
                         "kick": kick_hand(by_name[name], operating, first[("cells", name)]["capacitance"]),
                         "pulses": [dict(figures, amplitude=key[2], edge=key[3]) for key, figures in second.items()
                                    if key[0] == "pulse" and key[1] == name]}
    study.write_results(RESULTS, report(results, study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
