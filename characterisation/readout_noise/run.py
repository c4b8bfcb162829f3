#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor, readout  # noqa: E402
from assmeris.measure import readout as measures  # noqa: E402
from assmeris.measure.waves import MeasureError, read_wrdata  # noqa: E402
from assmeris.netlist import EXTRACTION  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "readout_noise"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/readout_noise/run.py"
WORKERS = 3

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
KELVIN = 273.15

# SWEEP
START = 0.1                     # Hz
STOP = 1e9                      # Hz
POINTS = 50                     # per decade
LEAST_POINTS = 20               # per decade, below which a spectrum is refused
# The psrr bench's 1e9 H resonates in series with the state capacitor near 3.4 Hz, inside this sweep, and shorts
# COL there. 1e14 H puts that resonance near 0.01 Hz, a decade below the sweep.
INDUCTANCE = 1e14               # H
PROBE = 1e-3                    # V about VREF on the meter's PLUS

# READ WINDOWS
WINDOWS = (5e-6, 10e-6, 20e-6, 40e-6, 80e-6)
PLAN_WINDOW = 40e-6
SHARE = 0.005                   # of the level's current, for one two-point read
END_SHARE = 0.01                # of a variance, in the lowest or the highest decade of the sweep
SEARCH = (1e-6, 1e-3, 100)      # shortest and longest window, points per decade
BISECTIONS = 40

# HAND VALUES
FLAT = 10 ** 4.5                # Hz, in the flat band at every corner
FLICKER = 1e3                   # Hz, where the amplifier's 1/f noise is read

CELLS = [{"row": "row1", "held": True}, {"row": "row2", "held": False}, {"row": "row3", "held": False}]
CASES = [{"name": "erased", "label": "two erased neighbours", "level": None},
         {"name": "highest", "label": "two neighbours at the highest level", "level": "vc_high"}]


def lowest_ns(params=memristor.PARAMS):
    return min(params.weight_levels_ns)


def level_current(conductance_ns, params=memristor.PARAMS):
    return conductance_ns * 1e-9 * params.read_voltage


def case_files(case):
    name = case["name"]
    runs = [{"name": "read", "label": f"read, {case['label']}, Rf's noise restored", "gain": 1, "program": False,
             "file": f"{name}_read.txt"},
            {"name": "bare", "label": f"read, {case['label']}, ngspice's own noise sources", "gain": 0,
             "program": False, "file": f"{name}_bare.txt"}]
    if case["level"] is None:
        runs.append({"name": "follower", "label": "program mode, the amplifier as a follower", "gain": 0,
                     "program": True, "file": "follower.txt"})
    return {"op_file": f"{name}_op.txt", "level_file": f"{name}_level.txt",
            "probes": [{"sign": 1, "file": f"{name}_plus.txt"}, {"sign": -1, "file": f"{name}_minus.txt"}],
            "runs": runs}


# DECK

def rf_copy(params=readout.PARAMS):
    """The read-out's Rf chain, OUT side first as in the schematic, between the copies of OUT and COL."""
    nodes = ["copy_out"] + [f"copy_{index}" for index in range(1, params.rf_segments)] + ["copy_top"]
    return [{"a": a, "b": b, "model": readout.RESISTOR, "w": readout.RESISTOR_W, "l": params.rf_l}
            for a, b in zip(nodes, nodes[1:])]


def deck(preamble, params=memristor.PARAMS):
    read = params.read_voltage
    cells = [dict(cell, plus=benches.VREF + (read if cell["held"] else 0.0)) for cell in CELLS]
    levels = [{"name": "vc_low", "current": level_current(lowest_ns(params), params)},
              {"name": "vc_high", "current": level_current(max(params.weight_levels_ns), params)}]
    cases = []
    for case in CASES:
        files = case_files(case)
        for probe in files["probes"]:
            probe["plus"] = benches.VREF + probe["sign"] * PROBE
        cases.append(dict(files, label=case["label"],
                          neighbours="0" if case["level"] is None else f"const.{case['level']}"))
    return render("characterisation/readout_noise.sp.j2", preamble=list(preamble), gmin=benches.GMIN,
                  vref=benches.VREF, read=read, load=benches.LOAD, inductance=INDUCTANCE, cells=cells,
                  copy=rf_copy(), levels=levels, read_level="vc_low", search_low=benches.SEARCH_LOW,
                  search_high=benches.SEARCH_HIGH, search_steps=benches.SEARCH_STEPS, cases=cases,
                  points=POINTS, start=START, stop=STOP)


# OPERATING POINT

def operating_point(path, params=memristor.PARAMS):
    """Figures of the read's operating point; a level that the search did not find or the hold did not keep fails."""
    names = ["v(col)", "v(vref)", "v(out)", "i(vmeter_plus)", "i(vcopy)", "i(vcolumn)"]
    for cell in CELLS:
        names += [f"v(x{cell['row']}.vc)", f"v(hold_{cell['row']})", f"i(v{cell['row']})", f"i(vhold_{cell['row']})"]
    values = measures.read_printed(path, names)
    target = level_current(lowest_ns(params), params)

    meter = -values["i(vmeter_plus)"]
    if abs(meter - target) > measures.METER_TOLERANCE * target:
        raise MeasureError(f"{path}: the meter's search ended at {meter * 1e9:.4g} nA, not the level's "
                           f"{target * 1e9:.4g} nA")
    level = values["v(hold_row1)"]
    problems = []
    for cell in CELLS:
        row = cell["row"]
        held, wanted = values[f"v(x{row}.vc)"], values[f"v(hold_{row})"]
        if abs(held - wanted) > measures.LEVEL_TOLERANCE * abs(level):
            problems.append(f"VC of {row} at {held:.4g} V, not {wanted:.4g} V")
    cell_current = -values["i(vrow1)"]
    if abs(cell_current - target) > measures.LEVEL_TOLERANCE * target:
        problems.append(f"the read cell carries {cell_current * 1e9:.4g} nA, not {target * 1e9:.4g} nA")
    if problems:
        raise MeasureError(f"{path}: the level is not held: " + "; ".join(problems))

    column = values["i(vcolumn)"]
    drop = values["v(vref)"] - values["v(out)"]
    if column <= 0 or drop <= 0 or values["i(vcopy)"] <= 0:
        raise MeasureError(f"{path}: the column current, the drop to OUT and the current in the copy of Rf must "
                           "all be positive")
    # A neighbour's M1 and the junctions on its VC draw from its row into the hold, so the rows' sum is not the
    # column current.
    neighbours = [cell["row"] for cell in CELLS if not cell["held"]]
    return {"vc_v": level, "neighbour_vc_v": values[f"v(hold_{neighbours[0]})"], "out_v": values["v(out)"],
            "offset_v": values["v(col)"] - values["v(vref)"], "column_a": column,
            "rows_a": -sum(values[f"i(v{cell['row']})"] for cell in CELLS),
            "hold_a": max(abs(values[f"i(vhold_{row})"]) for row in neighbours),
            "r_t": drop / column, "rf": (values["v(col)"] - values["v(out)"]) / values["i(vcopy)"]}


def meter_current(path):
    return -measures.read_printed(path, ["i(vmeter_plus)"])["i(vmeter_plus)"]


def neighbour(folder, case, params=memristor.PARAMS):
    """A neighbour's conductance at the read voltage and at zero bias, from the meter at its VC; a neighbour at a
    level whose search failed fails."""
    folder = Path(folder)
    files = case_files(case)
    read = meter_current(folder / files["level_file"]) / params.read_voltage
    if case["level"] is not None:
        wanted = max(params.weight_levels_ns) * 1e-9
        if abs(read - wanted) > measures.METER_TOLERANCE * wanted:
            raise MeasureError(f"{folder}: the neighbours read {read * 1e9:.4g} nS, not the level's "
                               f"{wanted * 1e9:.4g} nS")
    plus, minus = (meter_current(folder / probe["file"]) for probe in files["probes"])
    zero_bias = (plus - minus) / (2 * PROBE)
    if read <= 0 or zero_bias <= 0:
        raise MeasureError(f"{folder}: a neighbour's conductance is not positive ({read:.4g} S at the read "
                           f"voltage, {zero_bias:.4g} S at zero bias)")
    return {"read_s": read, "zero_bias_s": zero_bias}


# SPECTRA

def read_spectrum(path, column):
    """Frequency and density of a noise run's wrdata file; the sweep must span START to STOP at LEAST_POINTS per
    decade or more, and every density must be positive."""
    data = read_wrdata(path, [column], scale="frequency")
    frequency, density = numpy.array(data["frequency"]), numpy.array(data[column])
    decades = math.log10(STOP / START)
    if (abs(frequency[0] / START - 1) > 1e-6 or abs(frequency[-1] / STOP - 1) > 1e-6
            or len(frequency) < LEAST_POINTS * decades + 1):
        raise MeasureError(f"{path}: {len(frequency)} points from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not "
                           f"{START:g} Hz to {STOP:g} Hz at {LEAST_POINTS} per decade or more")
    if not (density > 0).all():
        raise MeasureError(f"{path}: {column} is not positive at every frequency")
    return frequency, density


def at(frequency, density, wanted):
    return measures.at_frequency(list(frequency), list(density), wanted)


# READ WINDOWS

def phase_weight(frequency, window):
    """Power response of the mean over one window."""
    return numpy.sinc(numpy.asarray(frequency) * window) ** 2


def two_point_weight(frequency, window):
    """Power response of the difference of the means over two adjacent windows."""
    frequency = numpy.asarray(frequency)
    return phase_weight(frequency, window) * 4 * numpy.sin(numpy.pi * frequency * window) ** 2


def integrate(frequency, density, weight):
    """Variance of a density under a power weight by the trapezoid rule on the swept points, and the shares of it
    in the lowest and in the highest decade of the sweep."""
    frequency = numpy.asarray(frequency)
    power = numpy.asarray(density) ** 2 * weight
    pieces = (power[1:] + power[:-1]) / 2 * numpy.diff(frequency)
    variance = pieces.sum()
    if not variance > 0:
        raise MeasureError("the weighted spectrum integrates to nothing")
    lowest = pieces[frequency[1:] <= frequency[0] * 10 * (1 + 1e-9)].sum() / variance
    highest = pieces[frequency[:-1] >= frequency[-1] / 10 * (1 - 1e-9)].sum() / variance
    return variance, {"lowest": lowest, "highest": highest}


def sigma(frequency, density, weight, ends=("lowest", "highest")):
    """Root of the weighted variance and its end shares; fails when an end in ends carries more than END_SHARE."""
    variance, shares = integrate(frequency, density, weight)
    for end in ends:
        if shares[end] > END_SHARE:
            raise MeasureError(f"the {end} decade of the sweep carries {100 * shares[end]:.3g} % of the variance, "
                               f"more than {100 * END_SHARE:g} %, so the sweep does not hold the read's noise")
    return math.sqrt(variance), shares


def two_point_sigma(frequency, density, window):
    return sigma(frequency, density, two_point_weight(frequency, window))[0]


def phase_sigma(frequency, density, window):
    """Sigma of one phase and its end shares. The 1/f noise makes it grow as the sweep's lower end falls, so only
    the top end is held to END_SHARE and the share of the lowest decade is returned with it."""
    return sigma(frequency, density, phase_weight(frequency, window), ends=("highest",))


def window_grid(search=SEARCH):
    shortest, longest, points = search
    steps = round(points * math.log10(longest / shortest))
    return shortest * (longest / shortest) ** (numpy.arange(steps + 1) / steps)


def shortest_window(sigma_of, bound, search=SEARCH):
    """Shortest window whose sigma is at most bound, by a scan of a log grid and bisection inside the first step
    that meets it; None when no window of the grid meets it. A bound met at the grid's shortest window fails."""
    grid = window_grid(search)
    if sigma_of(grid[0]) <= bound:
        raise MeasureError(f"the bound is met already at {grid[0] * 1e6:g} us, the shortest window searched")
    for low, high in zip(grid, grid[1:]):
        if sigma_of(high) <= bound:
            for _ in range(BISECTIONS):
                middle = math.sqrt(low * high)
                low, high = (low, middle) if sigma_of(middle) <= bound else (middle, high)
            return high
    return None


def least_sigma(sigma_of, search=SEARCH):
    """Least sigma over the search grid and its window; the shorter window wins a tie."""
    grid = window_grid(search)
    values = [sigma_of(window) for window in grid]
    index = int(numpy.argmin(values))
    return grid[index], values[index]


# HAND VALUES

def thermal(temperature_c, conductance):
    """Thermal noise current density of a conductance, A per root hertz."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + KELVIN) * conductance)


def hand_densities(temperature_c, rf, read_s, neighbours_s, en, read_a):
    """Hand current densities at COL: Rf, the amplifier's input noise on the column's conductance, and the cells'
    channel noise (4kTG of the neighbours at zero bias and 2qI of the read cell)."""
    column = 1 / rf + read_s + sum(neighbours_s)
    figures = {"rf": thermal(temperature_c, 1 / rf), "amplifier": en * column,
               "cells": math.sqrt(thermal(temperature_c, sum(neighbours_s)) ** 2 + 2 * CHARGE * read_a)}
    figures["total"] = math.sqrt(sum(value ** 2 for value in figures.values()))
    return figures


def flicker_coefficient(en_flicker, en_flat, column):
    """K of the amplifier's 1/f noise as a current at COL, S(f) = K / f, from the follower's input noise at FLICKER
    less its flat-band part, times the column's conductance."""
    excess = en_flicker ** 2 - en_flat ** 2
    if excess <= 0:
        raise MeasureError(f"the amplifier's input noise at {FLICKER:g} Hz is not above its flat band, so it shows "
                           "no 1/f part")
    return FLICKER * excess * column ** 2


def hand_sigmas(white, flicker, window):
    """Per phase and two-point sigma of a white density plus K / f from START: S / 2T and S / T for the white part,
    K (ln(1 / (pi START T)) + 3/2 - gamma - ln 2) and 4 K ln 2 for the 1/f part."""
    phase = white ** 2 / (2 * window) + flicker * (math.log(1 / (math.pi * START * window)) + 1.5
                                                   - numpy.euler_gamma - math.log(2))
    two_point = white ** 2 / window + 4 * flicker * math.log(2)
    return math.sqrt(phase), math.sqrt(two_point)


# RUNS

def characterise(corner):
    folder = RUNS / corner["name"]
    preamble = study.readout_preamble(folder, corner, readout.schematic(readout.PARAMS), root=ROOT)
    simulate(folder, deck(preamble), name="noise.sp")

    frequency, inputs = read_spectrum(folder / "follower.txt", "inoise_spectrum")
    found = []
    for case in CASES:
        files = case_files(case)
        point = operating_point(folder / files["op_file"])
        spectra = {run["name"]: read_spectrum(folder / run["file"], "onoise_spectrum") for run in files["runs"]}
        if any(len(swept) != len(frequency) or (swept != frequency).any() for swept, _ in spectra.values()):
            raise MeasureError(f"{folder}: the noise runs were not swept alike")
        found.append(analyse({"corner": corner, "case": case, "point": point, "neighbour": neighbour(folder, case),
                              "frequency": frequency, "current": spectra["read"][1] / point["r_t"],
                              "bare": spectra["bare"][1] / point["r_t"], "en": inputs}))
    return found


def analyse(found, params=memristor.PARAMS):
    """Figures of one corner and case: densities in the flat band with their hand values, the sigma of each read
    window and the pick of the window."""
    frequency, current, point = found["frequency"], found["current"], found["point"]
    read_a = level_current(lowest_ns(params), params)
    read_s, neighbours_s = lowest_ns(params) * 1e-9, [found["neighbour"]["zero_bias_s"]] * 2
    column = 1 / point["rf"] + read_s + sum(neighbours_s)
    en_flat = at(frequency, found["en"], FLAT)
    # A current at COL reads as Rf / R_T of itself through R_T, and the simulated densities are read that way.
    reading = point["rf"] / point["r_t"]
    hand = {name: value * reading for name, value in
            hand_densities(found["corner"]["temp"], point["rf"], read_s, neighbours_s, en_flat, read_a).items()}
    flicker = flicker_coefficient(at(frequency, found["en"], FLICKER), en_flat, column) * reading ** 2

    total, bare = at(frequency, current, FLAT), at(frequency, found["bare"], FLAT)
    if total <= bare:
        raise MeasureError(f"{found['corner']['name']}: restoring Rf's noise did not raise the noise at {FLAT:g} Hz")
    densities = {"total": total, "bare": bare, "rf": math.sqrt(total ** 2 - bare ** 2), "en": en_flat,
                 "column_s": column}

    windows = []
    for window in WINDOWS:
        phase, shares = phase_sigma(frequency, current, window)
        hand_phase, hand_two_point = hand_sigmas(hand["total"], flicker, window)
        windows.append({"window": window, "phase": phase, "lowest": shares["lowest"],
                        "two_point": two_point_sigma(frequency, current, window), "hand_phase": hand_phase,
                        "hand_two_point": hand_two_point})
    sigma_of = lambda window: two_point_sigma(frequency, current, window)  # noqa: E731
    pick = {"shortest": shortest_window(sigma_of, SHARE * read_a), "least": least_sigma(sigma_of),
            "plan": sigma_of(PLAN_WINDOW)}
    return {"corner": found["corner"]["name"], "case": found["case"]["name"], "point": point,
            "neighbour": found["neighbour"], "densities": densities, "hand": hand, "windows": windows, "pick": pick}


# RESULTS

def report(rows, generated, params=memristor.PARAMS):
    read_a = level_current(lowest_ns(params), params)
    bound = SHARE * read_a
    lines = [generated, "",
             f"The read-out's schematic on a column of three extracted memristor cells ({EXTRACTION}) as in a verify "
             f"of the {lowest_ns(params):g} nS level, the read cell's row at VREF + {params.read_voltage:g} V and two "
             "neighbours with their rows at VREF, either erased (VC at 0 V) or at the highest level. Each VC is held "
             f"through {INDUCTANCE:g} H, COL and FB are joined and OUT carries {benches.LOAD * 1e12:g} pF. ngspice's "
             f"noise command runs on V(OUT) from {START:g} Hz to {STOP:g} Hz at {POINTS} points per decade, with the "
             "thermal noise of Rf, which ngspice leaves out, restored by a linear resistor of Rf's value. Output "
             f"densities are taken to the column through R_T. {study.run_note('readout_noise')}", "",
             "## Operating point", "",
             "R_T is (VREF - V(OUT)) over the current into the read-out's COL, and Rf the drawn chain's resistance "
             "at the same bias. The neighbours' conductance is the meter's at their VC.", "",
             "| corner | neighbours | VC of the level (V) | V(OUT) (V) | V(COL) - VREF (uV) | column current (nA) | "
             "rows' current (nA) | into a neighbour's VC (pA) | R_T (MOhm) | Rf (MOhm) | neighbour at 0.1 V (nS) | "
             "neighbour at zero bias (nS) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        point, found = row["point"], row["neighbour"]
        lines.append(f"| {row['corner']} | {row['case']} | {point['vc_v']:.4f} | {point['out_v']:.5f} | "
                     f"{point['offset_v'] * 1e6:.1f} | {point['column_a'] * 1e9:.4f} | {point['rows_a'] * 1e9:.4f} | "
                     f"{point['hold_a'] * 1e12:.1f} | {point['r_t'] / 1e6:.4f} | {point['rf'] / 1e6:.4f} | "
                     f"{found['read_s'] * 1e9:.1f} | {found['zero_bias_s'] * 1e9:.1f} |")
    lines += ["", f"## Current noise density at {FLAT / 1e3:.1f} kHz", "",
              "Rf's simulated share is the root of the difference of the runs with and without its restored noise. "
              "The amplifier's input noise is that of the program-mode run, where the amplifier is a follower, "
              "referred to VREF. Hand values are read through R_T like the simulated ones, that is scaled by "
              "Rf / R_T.", "",
              "| corner | neighbours | simulated (fA/rtHz) | without Rf (fA/rtHz) | Rf (fA/rtHz) | Rf, hand "
              "(fA/rtHz) | amplifier input noise (nV/rtHz) | 1/Rf + sum of G (uS) | amplifier, hand (fA/rtHz) | "
              "cells, hand (fA/rtHz) | total, hand (fA/rtHz) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        found, hand = row["densities"], row["hand"]
        lines.append(f"| {row['corner']} | {row['case']} | {found['total'] * 1e15:.1f} | {found['bare'] * 1e15:.1f} | "
                     f"{found['rf'] * 1e15:.1f} | {hand['rf'] * 1e15:.1f} | {found['en'] * 1e9:.2f} | "
                     f"{found['column_s'] * 1e6:.3f} | {hand['amplifier'] * 1e15:.1f} | {hand['cells'] * 1e15:.1f} | "
                     f"{hand['total'] * 1e15:.1f} |")
    lines += ["", "## Noise of a read", "",
              f"Sigma of the mean over one phase and of the two-point read, in pA and as a share of the level's "
              f"{read_a * 1e9:g} nA. The hand values take the hand total above as white and add the amplifier's "
              f"1/f noise as K / f, with K from its input noise at {FLICKER:g} Hz less the flat band, times the "
              f"square of 1/Rf + sum of G. A phase's figure grows as the sweep's lower end at {START:g} Hz falls, "
              "and the last column gives the share of its variance in the lowest decade.", "",
              "| corner | neighbours | window (us) | phase (pA) | phase, hand (pA) | two-point (pA) | two-point (%) | "
              "two-point, hand (pA) | phase's variance below 1 Hz (%) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for window in row["windows"]:
            lines.append(f"| {row['corner']} | {row['case']} | {window['window'] * 1e6:g} | "
                         f"{window['phase'] * 1e12:.2f} | {window['hand_phase'] * 1e12:.2f} | "
                         f"{window['two_point'] * 1e12:.2f} | {100 * window['two_point'] / read_a:.3f} | "
                         f"{window['hand_two_point'] * 1e12:.2f} | {100 * window['lowest']:.1f} |")
    shortest, longest, _ = SEARCH
    lines += ["", "## Read window", "",
              f"The shortest window per phase whose two-point sigma is at most {100 * SHARE:g} % of the level "
              f"({bound * 1e12:.0f} pA), searched from {shortest * 1e6:g} us to {longest * 1e6:g} us, and the least "
              "two-point sigma over that search.", "",
              f"| corner | neighbours | shortest window (us) | least two-point sigma (pA) | at window (us) | "
              f"two-point at {PLAN_WINDOW * 1e6:g} us (%) | {PLAN_WINDOW * 1e6:g} us holds |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        pick = row["pick"]
        shortest_text = "none" if pick["shortest"] is None else f"{pick['shortest'] * 1e6:.1f}"
        window, least = pick["least"]
        lines.append(f"| {row['corner']} | {row['case']} | {shortest_text} | {least * 1e12:.2f} | "
                     f"{window * 1e6:.1f} | {100 * pick['plan'] / read_a:.3f} | "
                     f"{'yes' if pick['plan'] <= bound else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    study.extraction(ROOT)
    found = corners.corners()
    results = study.run_all({corner["name"]: (characterise, corner) for corner in found}, WORKERS)
    rows = [row for corner in found for row in results[corner["name"]]]
    study.write_results(RESULTS, report(rows, study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
