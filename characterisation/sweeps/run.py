#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import importlib.util
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, kit, study  # noqa: E402
from assmeris.netlist import kit_devices  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import MeasureError, crossings, interpolate, read_wrdata  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402

# Loaded by path, so that no other folder's plot module can stand in for it
_spec = importlib.util.spec_from_file_location("sweeps_plot", HERE / "plot.py")
plot = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot)

RUNS = study.RUNS / "sweeps"
RESULTS = HERE / "results.md"
SWEEP = HERE / "sweep.csv"
COMMAND = "python3 characterisation/sweeps/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"

LOWEST = 100.0              # Hz, the grid's ends are the points nearest these
HIGHEST = 20e3
PER_DECADE = 6
LONG = 4                    # times the bench's cycle counts, for a point whose first run has not settled
WORKERS = 2
RATIO_LEVELS = (20.0, 30.0)     # %, lobe ratios whose crossings results.md gives

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_PARAMETERS = ("sw_cap_mim_ca", "sw_cap_mim_dw")


# FREQUENCY GRID

def frequencies(design, lowest=LOWEST, highest=HIGHEST, per_decade=PER_DECADE):
    """Log grid through the design frequency, per_decade points a decade, from the points nearest lowest and highest.

    Points other than the design frequency are rounded to three digits.
    """
    if not 0 < lowest < design < highest or per_decade < 3:
        raise ValueError(f"no grid for {design:g} Hz between {lowest:g} Hz and {highest:g} Hz "
                         f"at {per_decade} points a decade")
    first = round(per_decade * math.log10(lowest / design))
    last = round(per_decade * math.log10(highest / design))
    grid = []
    for step in range(first, last + 1):
        frequency = design if step == 0 else float(f"{design * 10 ** (step / per_decade):.3g}")
        grid.append(frequency)
    return grid


# NETLIST AND CAPACITOR

def mim_parameters(path):
    """Capacitance per area (F/um2) and width offset (um) of the MiM model, with corner_factor = 1 as the header sets.

    The lines read are of the form .param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + (statistical part).
    """
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    pattern = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*" + number + r"\s*\+\s*corner_factor\s*\*\s*" + number + r"\s*\}")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match and match.group(1) in MIM_PARAMETERS:
            found[match.group(1)] = float(match.group(2)) + float(match.group(3))
    missing = [name for name in MIM_PARAMETERS if name not in found]
    if missing:
        raise ValueError(f"{path}: no readable {', '.join(missing)}")
    area, offset = found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6
    if area <= 0:
        raise ValueError(f"{path}: MiM capacitance per area {area:g} F/um2 is not positive")
    return area, offset


def kit_mim_parameters(corner):
    cap, _ = corners.RESCAP[corner.get("cap")]
    return mim_parameters(kit.kit_path("sky130") / "libs.tech" / "combined" / "continuous"
                          / f"parameters_cap_{cap}.spice")


def mim_capacitance(text, area, offset):
    """Sum of the MiM instances of a netlist, as the kit's model computes each: area x (w + offset) x (l + offset)."""
    units = [(w, l, m) for model, w, l, m in kit_devices(text) if model == MIM]
    if not units:
        raise ValueError(f"the netlist has no {MIM}")
    return sum(m * area * (w + offset) * (l + offset) for w, l, m in units)


# MEASUREMENT

def last_cycle(path, cycles):
    """VC over the last whole cycle of the input, between its last two rising crossings: lowest, highest, and its
    value at the positive crest of the input, with the input current there."""
    wave = read_wrdata(path, ["v(plus)", "v(minus)", "i(vplus)", "v(xdut.vc)"])
    times, vc = wave["time"], wave["v(xdut.vc)"]
    volts = [plus - minus for plus, minus in zip(wave["v(plus)"], wave["v(minus)"])]
    rises = crossings(times, volts, rising=True)
    if len(rises) != cycles or cycles < 2:
        raise MeasureError(f"{path}: {len(rises)} rising zero crossings of the input where {cycles} are expected")
    start, end = rises[-2], rises[-1]
    values = [interpolate(times, vc, start), interpolate(times, vc, end)]
    values += [value for t, value in zip(times, vc) if start < t < end]
    crest = start + (end - start) / 4
    return {"low": min(values), "high": max(values), "crest_vc": interpolate(times, vc, crest),
            "crest_current": -interpolate(times, wave["i(vplus)"], crest)}


def point(settings, folder, decay_current, capacitance):
    """One row of the sweep from a sine run's folder; a run that has not settled is kept with its problems."""
    runs = [measures.analyse_sine(Path(folder) / run["file"], label, run["frequency"], run["cycles"], run["stop"],
                                  settings["junctions"])
            for run, label in zip(settings["runs"], ("f", "10 f"))]
    if len(runs) != 2 or runs[1].frequency != 10 * runs[0].frequency or not settings["junctions"]:
        raise MeasureError("the sweep needs a sine run with the inner probes at f and one at 10 f")
    at, fast = runs
    problems = [measures.settle_problems(run) for run in runs]
    state = last_cycle(Path(folder) / settings["runs"][0]["file"], settings["runs"][0]["cycles"])
    low, high = state["low"], state["high"]
    cycle = at.last
    if cycle.area <= 0:
        raise MeasureError(f"no loop area at {at.frequency:g} Hz, so the lobe ratio is undefined")
    return {
        "frequency_hz": at.frequency,
        "cycles_f": settings["runs"][0]["cycles"],
        "cycles_10f": settings["runs"][1]["cycles"],
        "settled_f": not problems[0],
        "settled_10f": not problems[1],
        "loop_area_nva": cycle.area * 1e9,
        "lobe_ratio_pct": 100 * fast.last.area / cycle.area,
        "zero_cross_pct": cycle.zero_cross_share,
        "peak_power_uw": cycle.peak_power * 1e6,
        "peak_current_na": cycle.peak_current * 1e9,
        "crest_current_na": state["crest_current"] * 1e9,
        "crest_vc_v": state["crest_vc"],
        "junction_forward_v": max(0.0, at.junction_bias),
        "vc_low_v": low,
        "vc_high_v": high,
        "vc_ripple_mv": (high - low) * 1e3,
        "vc_ripple_hand_mv": decay_current / (capacitance * at.frequency) * 1e3,
        "problems": "; ".join(problems[0] + problems[1]),
    }


def characterise(corner, frequency, netlist, capacitance):
    """Rows of one corner and frequency: the bench's own cycle counts, and longer runs where those do not settle."""
    params = dataclasses.replace(memristor.PARAMS, design_frequency=frequency)
    preamble = corners.header(corner) + [f".include {netlist}"]
    rows = []
    for factor in (1, LONG):
        folder = RUNS / corner["name"] / (f"{frequency:g}Hz" if factor == 1 else f"{frequency:g}Hz_x{factor}")
        counts = (factor * benches.SINE_CYCLES, factor * benches.FAST_CYCLES)
        deck, settings = benches.bench("sine", params, preamble=preamble, gmin=benches.GMIN, counts=counts)
        simulate(folder, deck)
        row = point(settings, folder, params.decay_current, capacitance)
        rows.append(dict(corner=corner["name"], design_frequency_hz=memristor.PARAMS.design_frequency, **row))
        if row["settled_f"] and row["settled_10f"]:
            break
    return rows


# CROSSINGS OF THE LOBE RATIO

def ratio_crossings(frequencies, ratios, level):
    """Frequencies at which the ratio passes level, interpolated on log f, each with "rises" or "falls".

    A point exactly on level counts as above it.
    """
    if len(frequencies) != len(ratios):
        raise ValueError("as many ratios as frequencies are needed")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ValueError("frequencies must rise")
    found = []
    for (f0, r0), (f1, r1) in zip(zip(frequencies, ratios), zip(frequencies[1:], ratios[1:])):
        if (r0 < level) == (r1 < level):
            continue
        share = (level - r0) / (r1 - r0)
        at = 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
        found.append((at, "rises" if r1 > r0 else "falls"))
    return found


# RESULTS

def _number(value, digits=4):
    return f"{value:.{digits}g}"


def write_sweep(rows, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=plot.COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("yes" if row[key] else "no") if isinstance(row[key], bool)
                             else _number(row[key], 6) if isinstance(row[key], float) else row[key]
                             for key in plot.COLUMNS})


def crossing_text(found):
    if not found:
        return "not crossed"
    return ", ".join(f"{direction} at " + (f"{at / 1e3:.3g} kHz" if at >= 1e3 else f"{at:.3g} Hz")
                     for at, direction in found)


def report(rows, capacitances, names, netlist, generated):
    design = memristor.PARAMS.design_frequency
    lines = [generated, "",
             f"Sine bench on `{netlist}` at {design:g} Hz design frequency and I_D = "
             f"{memristor.PARAMS.decay_current * 1e9:g} nA, one ngspice thread per run, gmin {benches.GMIN:g} S. "
             "Figures at f are from the last cycle at f; the lobe ratio is the loop area at 10 f over that at f. "
             f"A point is run with the bench's cycle counts ({benches.SINE_CYCLES} at f, {benches.FAST_CYCLES} at 10 f) "
             f"and, where that run has not settled, once more with {LONG} times as many. "
             "A figure in parentheses is from a run that has not settled and is left out of the curves.", "",
             "The current and VC at the crest are taken at the positive crest of the input in the last whole cycle at f.", "",
             "| corner | f (Hz) | cycles at f, 10 f | loop area (nV A) | lobe ratio (%) | zero-crossing share (%) | peak power (uW) "
             "| peak current (nA) | current at the crest (nA) | VC at the crest (V) | junction forward bias (V) "
             "| VC ripple (mV) | I_D / (C f) (mV) | lowest VC (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        def shown(key, settled):
            text = _number(row[key])
            return text if settled else f"({text})"
        at = row["settled_f"]
        both = at and row["settled_10f"]
        frequency = f"{row['frequency_hz']:g}" + (" (f_d)" if row["frequency_hz"] == design else "")
        cells = [row["corner"], frequency, f"{row['cycles_f']:g}, {row['cycles_10f']:g}", shown("loop_area_nva", at), shown("lobe_ratio_pct", both),
                 shown("zero_cross_pct", at), shown("peak_power_uw", at), shown("peak_current_na", at),
                 shown("crest_current_na", at), shown("crest_vc_v", at), shown("junction_forward_v", at), shown("vc_ripple_mv", at), _number(row["vc_ripple_hand_mv"]),
                 shown("vc_low_v", at)]
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "Crossings of the lobe ratio, interpolated on log f between neighbouring settled points:", "",
              "| corner | " + " | ".join(f"{level:g} %" for level in RATIO_LEVELS) + " |",
              "|---|" + "---|" * len(RATIO_LEVELS)]
    for name in names:
        usable = sorted((row for row in rows if row["corner"] == name and row["settled_f"] and row["settled_10f"]),
                        key=lambda row: row["frequency_hz"])
        found = [ratio_crossings([row["frequency_hz"] for row in usable], [row["lobe_ratio_pct"] for row in usable],
                                 level)
                 for level in RATIO_LEVELS]
        lines.append(f"| {name} | " + " | ".join(crossing_text(item) for item in found) + " |")

    lines += ["", "State capacitance C of the hand value, the MiM instances of the netlist as the kit's model "
              "computes them at each corner:", "", "| corner | C (pF) |", "|---|---|"]
    lines += [f"| {name} | {capacitances[name] * 1e12:.4g} |" for name in names]

    unsettled = [row for row in rows if row["problems"]]
    lines += ["", "Runs that have not settled:", ""]
    lines += [f"- {row['corner']}, {row['frequency_hz']:g} Hz, {row['cycles_f']:g} and {row['cycles_10f']:g} cycles: "
              f"{row['problems']}" for row in unsettled] or ["- none"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    netlist = NETLIST
    text = study.extraction(ROOT)

    found = corners.corners()
    names = [corner["name"] for corner in found]
    capacitances = {corner["name"]: mim_capacitance(text, *kit_mim_parameters(corner)) for corner in found}
    grid = frequencies(memristor.PARAMS.design_frequency)
    jobs = {(corner["name"], frequency): (characterise, corner, frequency, netlist, capacitances[corner["name"]])
            for corner in found for frequency in grid}
    results = study.run_all(jobs, WORKERS)
    rows = [row for found_rows in results.values() for row in found_rows]

    write_sweep(rows, RUNS / "sweep.csv")
    write_sweep(rows, SWEEP)
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    study.write_results(RESULTS, report(rows, capacitances, names, shown, study.generated(COMMAND)))
    return plot.main([])


if __name__ == "__main__":
    sys.exit(main())
