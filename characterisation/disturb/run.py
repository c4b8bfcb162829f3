#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata, require_end  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "disturb"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/disturb/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"

# READ DISTURB
READ_WINDOW = 20e-6             # s, one read
WINDOWS = 100                   # read windows held in one continuous read
REPORTED_WINDOWS = (1, 10, 100)
STEPS_PER_WINDOW = 100
DRIFT_LIMIT_PCT = 1.0
DISTURB_CORNERS = ("ff_hot", "tt", "ss_cold")
SWEEP_STEP = 1e-3               # V, held VC in the bias sweep
CAP_RAMP = 1e-6                 # s, for 1 V across the MiM units
# The steepest slope of the stack is taken only where its current stands well above the junction leakage.
STACK_FLOOR = 1e-12             # A
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
# Tolerances of the read decks; the bias deck keeps ngspice's defaults.
RELTOL = 1e-6
ABSTOL = 1e-16                  # A
VNTOL = 1e-9                    # V
WORKERS = 2


# MEASURES

def drift_pct(reference, value):
    if not reference > 0:
        raise MeasureError(f"reference conductance {reference:.4g} S is not positive")
    return 100 * (value - reference) / reference


def first_crossing(times, values, limit_pct):
    """First instant at which values have moved limit_pct from their first value, or None if they never do."""
    reference = values[0]
    previous = 0.0
    for index in range(1, len(times)):
        moved = abs(drift_pct(reference, values[index]))
        if moved >= limit_pct:
            fraction = (limit_pct - previous) / (moved - previous)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
        previous = moved
    return None


def reads_allowed(crossing, window):
    """Whole read windows before the drift limit; the small allowance keeps an exact multiple from rounding down."""
    if crossing is None:
        raise MeasureError("the drift never reached the limit, so the reads allowed are not measured")
    return math.floor(crossing / window * (1 + 1e-9))


def extrapolated_reads(drift_end_pct, windows, limit_pct):
    """Reads to the limit at the mean rate of the whole run, for a run that stayed inside the limit."""
    if abs(drift_end_pct) >= limit_pct:
        raise MeasureError(f"drift {drift_end_pct:.4g} % is past the limit, so the reads are measured there")
    if drift_end_pct == 0:
        return math.inf
    return math.floor(windows * limit_pct / abs(drift_end_pct))


def steepest_log_slope(volts, currents, floor):
    """Largest magnitude of d ln I / dV between neighbouring points with both currents above floor.

    Returns the slope and the voltage midway between the two points.
    """
    slopes = [((math.log(b) - math.log(a)) / (v2 - v1), (v1 + v2) / 2)
              for v1, v2, a, b in zip(volts, volts[1:], currents, currents[1:]) if a > floor and b > floor]
    if not slopes:
        raise MeasureError(f"no current above {floor:g} A in the stack sweep")
    return max(slopes, key=lambda found: abs(found[0]))


# WAVEFORMS

def read_disturb(path, stop, read_voltage):
    wave = read_wrdata(path, ["i(vplus)", "v(xdut.vc)"])
    require_end(wave["time"], stop, path)
    if wave["time"][0] != 0:
        raise MeasureError(f"{path} starts at {wave['time'][0]:g} s, not at the preset VC")
    return wave["time"], [-current / read_voltage for current in wave["i(vplus)"]], wave["v(xdut.vc)"]


def disturb_figures(times, conductances, vc, window=READ_WINDOW, reported=REPORTED_WINDOWS, windows=WINDOWS,
                    limit_pct=DRIFT_LIMIT_PCT):
    start = conductances[0]
    if not start > 0:
        raise MeasureError(f"conductance {start:.4g} S at the start of the read is not positive")
    at = {count: interpolate(times, conductances, count * window) for count in reported}
    drift = {count: drift_pct(start, value) for count, value in at.items()}
    crossing = first_crossing(times, conductances, limit_pct)
    figures = {"g_start": start, "g": at, "drift": drift, "crossing": crossing,
               "vc_window": interpolate(times, vc, window) - vc[0], "vc_run": vc[-1] - vc[0]}
    if crossing is None:
        figures["reads"] = None
        end = drift_pct(start, interpolate(times, conductances, windows * window))
        figures["extrapolated"] = extrapolated_reads(end, windows, limit_pct)
    else:
        figures["reads"] = reads_allowed(crossing, window)
    return figures


def read_bias(path, stop):
    """Held-VC sweep: net current into VC of the cell, and the currents of M1, M4 and the stack alone."""
    wave = read_wrdata(path, ["i(vhold)", "i(vm1)", "i(vm4)", "i(vstack)"])
    require_end(wave["time"], stop, path)
    return {"vc": wave["time"], "net": wave["i(vhold)"], "m1": wave["i(vm1)"],
            "m4": [-value for value in wave["i(vm4)"]],
            "stack": [-value for value in wave["i(vstack)"]]}


def read_capacitance(path, stop):
    wave = read_wrdata(path, ["i(vcap)"])
    require_end(wave["time"], stop, path)
    capacitance = -interpolate(wave["time"], wave["i(vcap)"], stop / 2) * CAP_RAMP
    if not capacitance > 0:
        raise MeasureError(f"{path}: state capacitance {capacitance:.4g} F is not positive")
    return capacitance


# DECKS

def lone_rows(name, drain, gate, source, body, params):
    """Lone copy of one of the cell's devices at the sizes of params, its segment nodes kept apart."""
    ports = {drain, gate, source, body}
    rows = memristor.device(params, name).devices(drain=drain, gate=gate, source=source, body=body)
    node = lambda value: value if value in ports else f"alone_{value}"  # noqa: E731
    return [dict(m, name=f"alone_{m['name']}", d=node(m["d"]), g=node(m["g"]), s=node(m["s"]), b=node(m["b"]))
            for m in rows]


def bias_deck(preamble, netlist, params):
    read = benches.VREF + params.read_voltage
    deck = render("characterisation/disturb_bias.sp.j2", header=preamble, netlist=netlist, gmin=benches.GMIN,
                  vref=benches.VREF, read=read,
                  m1=lone_rows("M1", "m1_drain", "m1_drain", "m1_source", "vnw", params),
                  m4=lone_rows("M4", "m4_drain", "0", "0", "0", params),
                  stack=(lone_rows("M2", "stack_x", "vc", "stack_source", "vnw", params)
                         + lone_rows("M3", "minus", "vc", "stack_x", "vnw", params)),
                  ramp=CAP_RAMP, units=params.cap_columns * params.cap_rows, cap_w=params.cap_w, cap_l=params.cap_l,
                  sweep_step=SWEEP_STEP)
    return deck, read


def read_deck(preamble, netlist, params, level):
    step = READ_WINDOW / STEPS_PER_WINDOW
    stop = WINDOWS * READ_WINDOW
    deck = render("characterisation/disturb_read.sp.j2", header=preamble, netlist=netlist, gmin=benches.GMIN,
                  vref=benches.VREF, read=benches.VREF + params.read_voltage, level=level, windows=WINDOWS,
                  reltol=RELTOL, abstol=ABSTOL, vntol=VNTOL, step=step, stop=stop)
    return deck, stop


# RUNS

def disturb_levels(params):
    """Every stored level, highest conductance (lowest VC) first."""
    return [("highest" if index == 0 else f"level {index + 1}", level) for index, level in enumerate(params.levels)]


def characterise_disturb(corner, netlist, params, table):
    """Read disturb at one corner; table is the conductance runner's, for d ln G / d VC at each level."""
    preamble = corners.header(corner)
    base = RUNS / "read" / corner["name"]
    plus = benches.VREF + params.read_voltage

    deck, read = bias_deck(preamble, netlist, params)
    simulate(base / "bias", deck)
    bias = read_bias(base / "bias" / "bias.txt", read)
    capacitance = read_capacitance(base / "bias" / "cap.txt", CAP_RAMP)
    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    slope, slope_vc = steepest_log_slope(bias["vc"], bias["stack"], STACK_FLOOR)
    n = -1 / (thermal * slope)
    stack = {"capacitance": capacitance, "thermal": thermal, "n": n, "slope_vc": slope_vc,
             "slope_current": interpolate(bias["vc"], bias["stack"], slope_vc)}

    found = []
    for name, level in disturb_levels(params):
        deck, stop = read_deck(preamble, netlist, params, level)
        folder = base / f"vc_{level:g}"
        simulate(folder, deck)
        figures = disturb_figures(*read_disturb(folder / "disturb.txt", stop, params.read_voltage))
        at = {key: interpolate(bias["vc"], values, level) for key, values in bias.items() if key != "vc"}
        _, conductance_slope = study.conductance_at(table, corner["name"], plus, level)
        charge = READ_WINDOW / capacitance
        if not figures["vc_window"]:
            raise MeasureError(f"{folder}: VC did not move in the first window, so the cell's capacitance is unknown")
        figures.update({
            "name": name, "level": level, "m1": at["m1"], "m4": at["m4"], "net": at["net"],
            "rest": at["net"] - at["m1"] + at["m4"], "slope": conductance_slope,
            "cell_capacitance": at["net"] * READ_WINDOW / figures["vc_window"],
            "hand_nut": -100 * at["m1"] * charge / (n * thermal),
            "hand_m1": 100 * conductance_slope * at["m1"] * charge,
            "hand_m4": -100 * conductance_slope * at["m4"] * charge,
            "hand_net": 100 * conductance_slope * at["net"] * charge,
        })
        found.append(figures)
    return stack, found


# RESULTS

def reads_text(figures):
    if figures["reads"] is not None:
        return str(figures["reads"]), f"{figures['crossing'] * 1e6:.4g}"
    extrapolated = figures["extrapolated"]
    estimate = "no drift resolved" if math.isinf(extrapolated) else f"about {extrapolated:.3g} by extrapolation"
    return f"more than {WINDOWS} ({estimate})", f"more than {WINDOWS * READ_WINDOW * 1e6:g}"


def disturb_tables(disturb, params):
    read_mv = params.read_voltage * 1e3
    lines = ["## Read disturb", "",
             f"The read holds PLUS at VREF + {read_mv:g} mV from the preset VC for {WINDOWS} windows of "
             f"{READ_WINDOW * 1e6:g} us, with MINUS at VREF and DECAY at VSS. G is I(PLUS) over the read voltage, "
             "and the drift is taken from G at the start of the read. The columns give G and its drift after 1, 10 "
             "and 100 read windows.", "",
             "| corner | level | VC (V) | G start (nS) | G after 1 (nS) | G after 10 (nS) | G after 100 (nS) "
             "| drift after 1 (%) | drift after 10 (%) | drift after 100 (%) | VC change over the run (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (_, found) in disturb.items():
        for figures in found:
            g = figures["g"]
            drift = figures["drift"]
            lines.append(f"| {name} | {figures['name']} | {figures['level']:g} | {figures['g_start'] * 1e9:.5g} | "
                         + " | ".join(f"{g[count] * 1e9:.5g}" for count in REPORTED_WINDOWS) + " | "
                         + " | ".join(f"{drift[count]:.3g}" for count in REPORTED_WINDOWS)
                         + f" | {figures['vc_run'] * 1e3:.4g} |")

    lines += ["", f"### Reads allowed for at most {DRIFT_LIMIT_PCT:g} % drift", "",
              "| corner | level | reads allowed | longest single read (us) |", "|---|---|---|---|"]
    for name, (_, found) in disturb.items():
        for figures in found:
            reads, longest = reads_text(figures)
            lines.append(f"| {name} | {figures['name']} | {reads} | {longest} |")

    lines += ["", "### Hand values", "",
              f"C is the MiM units alone. n is from the steepest slope of the lone M2/M3 stack's current against VC "
              f"at the read bias, where that current is above {STACK_FLOOR * 1e12:g} pA. Where the slope lies at "
              "that floor, it is still steepening there, and n at lower currents is smaller.", "",
              "| corner | C (pF) | UT (mV) | n | VC of the slope (V) | stack current there (pA) | 1 / (n UT) (1/V) |",
              "|---|---|---|---|---|---|---|"]
    for name, (stack, _) in disturb.items():
        lines.append(f"| {name} | {stack['capacitance'] * 1e12:.4g} | {stack['thermal'] * 1e3:.4g} | "
                     f"{stack['n']:.3g} | {stack['slope_vc']:.4g} | {stack['slope_current'] * 1e12:.3g} | "
                     f"{1 / (stack['n'] * stack['thermal']):.4g} |")

    lines += ["",
              "Currents are into VC with VC held at the level, except M4's, which is out of VC. The rest is the held "
              "cell's net current less lone copies of M1 and M4, which is the leakage of the extracted diffusions "
              "and gmin. The cell's C is the net current times one window over the VC step in the first window of "
              "the read. d ln G / d VC is the conductance runner's (`characterisation/conductance/conductance.json`), "
              "at the corner and the level with PLUS at the read. The changes of G are for one window: the review's "
              "form -I_M1 t / (C n UT), and d ln G / d VC times the VC step that M1, M4 or the net current gives on "
              "C.", "",
              "| corner | VC (V) | I_M1 (pA) | I_M4 (pA) | rest (pA) | net (pA) | cell's C (pF) "
              "| d ln G / d VC (1/V) | n UT form (%) | M1 part (%) | M4 part (%) | net, hand (%) | simulated (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (_, found) in disturb.items():
        for f in found:
            lines.append(f"| {name} | {f['level']:g} | {f['m1'] * 1e12:.4g} | {f['m4'] * 1e12:.4g} | "
                         f"{f['rest'] * 1e12:.4g} | {f['net'] * 1e12:.4g} | {f['cell_capacitance'] * 1e12:.4g} | "
                         f"{f['slope']:.4g} | {f['hand_nut']:.3g} | {f['hand_m1']:.3g} | {f['hand_m4']:.3g} | "
                         f"{f['hand_net']:.3g} | {f['drift'][1]:.3g} |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args()
    params = memristor.PARAMS
    extraction = study.extraction(ROOT)
    try:
        table = study.read_conductance(extraction)
        found = {name: study.corner(name) for name in DISTURB_CORNERS}
    except (MeasureError, ValueError) as error:
        sys.exit(str(error))

    disturb = study.run_all({name: (characterise_disturb, corner, NETLIST, params, table)
                             for name, corner in found.items()}, WORKERS)
    lines = [study.generated(COMMAND), "", "On the extracted memristor netlist, one ngspice thread per run.", ""]
    study.write_results(RESULTS, "\n".join(lines + disturb_tables(disturb, params)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
