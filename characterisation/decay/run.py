#!/usr/bin/env python3
import argparse
import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.netlist import EXTRACTION  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402

RUNS = study.RUNS / "decay"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/decay/run.py"
WORKERS = 2

FREQUENCIES = (1000.0, 1500.0, 2000.0)
DECAY_CURRENTS = (0.3e-9, 0.5e-9, 0.8e-9)
EARLIER_CURRENTS = (0.3e-9, 0.5e-9)
EARLIER_M1 = "pfet_01v8"


# MEASUREMENTS

def sine_point(settings, folder):
    """Figures of one sine run, as the bench computes them, and its settling problems.

    A run that has not settled keeps its figures and its problems; any other fault of the waveforms fails.
    """
    runs, problems = measures.unsettled_runs(settings, folder)
    figures = {**measures.sine_figures(runs), **measures.lobe_figures(runs)}
    return {"figures": figures, "settled_f": not problems[0], "settled_10f": not problems[1],
            "problems": problems[0] + problems[1]}


# RUNS

def sine_cells():
    """Netlists of the sine runs: (label, title, decay currents)."""
    return [("extracted", "extracted", DECAY_CURRENTS),
            ("schematic", "schematic", EARLIER_CURRENTS),
            ("schematic_pfet_01v8", f"schematic, M1 {EARLIER_M1}", EARLIER_CURRENTS)]


def run_sine(corner, netlist, label, params, frequency, decay_current):
    params = dataclasses.replace(params, design_frequency=frequency, decay_current=decay_current)
    deck, settings = benches.bench("sine", params, preamble=corners.header(corner) + [f".include {netlist}"])
    folder = RUNS / "sine" / label / corner["name"] / f"{frequency:g}Hz_{decay_current * 1e9:g}nA"
    simulate(folder, deck)
    return sine_point(settings, folder)


# RESULTS

def _number(value, digits=4):
    return f"{value:.{digits}g}"


def sine_table(found, names, netlist, params):
    lines = ["## Lobe ratio, zero-crossing share and peak power against f and I_D", "",
             f"The project's sine bench (`assmeris.benches.bench(\"sine\", ...)`) with the design frequency set to f "
             f"and I_D set as given, {benches.SINE_CYCLES} cycles at f and {benches.FAST_CYCLES} at 10 f, gmin "
             f"{benches.GMIN:g} S. The figures are those of `sine_figures` and `lobe_figures`. The cell is the "
             f"extracted netlist `{netlist}`, the schematic of `PARAMS` (M1 {params.m1_flavour} "
             f"{params.m1_w:g}/{params.m1_l:g} um), or that schematic with M1 in {EARLIER_M1} of the same size. The "
             "lobe ratio is the loop area at 10 f over that at f, and the other two figures are at f. A figure in "
             "parentheses is from a run that has not settled, and its problems are listed below the table.", "",
             "| cell | I_D (nA) | f (kHz) | " + " | ".join(f"lobe ratio {name} (%)" for name in names) + " | "
             + " | ".join(f"zero-crossing share {name} (%)" for name in names) + " | "
             + " | ".join(f"peak power {name} (uW)" for name in names) + " |",
             "|---|---|---|" + "---|" * 3 * len(names)]

    def shown(point, key, settled, digits=4):
        text = _number(point["figures"][key], digits)
        return text if settled else f"({text})"

    unsettled = []
    for label, title, currents in sine_cells():
        for current in currents:
            for frequency in FREQUENCIES:
                points = [found[(label, name, frequency, current)] for name in names]
                cells = ([shown(point, "ratio_pct", point["settled_f"] and point["settled_10f"]) for point in points]
                         + [shown(point, "zero_cross_pct", point["settled_f"], 3) for point in points]
                         + [shown(point, "peak_power_uw", point["settled_f"]) for point in points])
                lines.append(f"| {title} | {current * 1e9:g} | {frequency / 1e3:g} | " + " | ".join(cells) + " |")
                unsettled += [f"- {title}, {name}, {frequency:g} Hz, I_D = {current * 1e9:g} nA: "
                              + "; ".join(point["problems"]) for name, point in zip(names, points)
                              if point["problems"]]
    lines += ["", "Runs that have not settled:", ""] + (unsettled or ["- none"])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    params = memristor.PARAMS
    study.extraction(ROOT)

    netlists = {"extracted": ROOT / EXTRACTION}
    schematics = {"schematic": memristor.schematic(params),
                  "schematic_pfet_01v8": memristor.schematic(dataclasses.replace(params, m1_flavour=EARLIER_M1))}
    for label, text in schematics.items():
        netlists[label] = RUNS / "netlists" / f"{label}.spice"
        netlists[label].parent.mkdir(parents=True, exist_ok=True)
        netlists[label].write_text(text)

    found = corners.corners()
    names = [corner["name"] for corner in found]
    jobs = {(label, corner["name"], frequency, current):
            (run_sine, corner, netlists[label], label, params, frequency, current)
            for label, _, currents in sine_cells() for corner in found
            for current in currents for frequency in FREQUENCIES}
    results = study.run_all(jobs, WORKERS)

    lines = [study.generated(COMMAND), "", study.run_note("decay"), ""]
    lines += sine_table(results, names, EXTRACTION, params)
    study.write_results(RESULTS, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
