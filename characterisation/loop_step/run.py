#!/usr/bin/env python3
import argparse
import cmath
import dataclasses
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor, readout  # noqa: E402
from assmeris.measure import readout as measures  # noqa: E402
from assmeris.netlist import EXTRACTION  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402

RUNS = study.RUNS / "loop_step"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/loop_step/run.py"
WORKERS = 3

# The design; one with a longer zero resistor that leaves about 45 degrees in program mode at tt; and one with the
# plan's currents and Cc
VARIANTS = {
    "design": readout.PARAMS,
    "Rz 4.3 um": dataclasses.replace(readout.PARAMS, rz_l=4.3),
    "plan's currents": dataclasses.replace(readout.PARAMS, tail_units=4, stage2_units=8, driver_units=4,
                                           cc_w=14.0, cc_l=14.0),
}
WINDOW = 40e-6                  # s, of the step computed from the loop gain
BANDWIDTH = 0.5e9               # Hz, highest frequency of that computation, inside the loop bench's sweep
ROTATION = 15.0                 # degrees of phase taken from T, as a 60-degree margin read as 45


def run_bench(folder, bench, corner, schematic):
    """Run one bench of the read-out on the extracted cells; returns its settings."""
    preamble = study.readout_preamble(folder, corner, schematic, root=ROOT)
    deck, settings = benches.bench(bench, memristor.PARAMS, preamble=preamble)
    simulate(folder, deck, name=f"{bench}.sp")
    return settings


def characterise(variant, corner):
    rotation = cmath.exp(-1j * math.radians(ROTATION))
    schematic = readout.schematic(VARIANTS[variant])
    folder = RUNS / "".join(letter if letter.isalnum() else "_" for letter in variant) / corner["name"]
    loop_settings = run_bench(folder / "loop", "loop", corner, schematic)
    margins, _ = measures.loop_figures(loop_settings, folder / "loop")
    step_settings = run_bench(folder / "step", "step", corner, schematic)
    overshoots = measures.step_figures(step_settings, folder / "step")
    rows = []
    for case in loop_settings["cases"]:
        name = case["name"]
        margin = margins[f"{name}_phase_margin_deg"]
        frequency, gains = measures.loop_gain(
            measures.read_complex(folder / "loop" / case["voltage_file"], ["v(col)", "v(fb)"]),
            measures.read_complex(folder / "loop" / case["current_file"], ["i(vinj)"]))
        rows.append({"variant": variant, "corner": corner["name"], "case": name, "margin": margin,
                     "crossover": margins[f"{name}_crossover_hz"],
                     "predicted": measures.predicted_overshoot_pct(frequency, gains, WINDOW, BANDWIDTH),
                     "rotated": measures.predicted_overshoot_pct(frequency, [gain * rotation for gain in gains],
                                                                 WINDOW, BANDWIDTH),
                     "break": overshoots[f"{name}_break_overshoot_pct"],
                     "vref": overshoots[f"{name}_vref_overshoot_pct"]})
    return rows


def report(rows, generated):
    lines = [generated, "",
             f"Loop and step benches of the read-out's schematic on three extracted memristor cells "
             f"({EXTRACTION}), {benches.LOAD * 1e12:g} pF on OUT. The overshoot from T is that of the step "
             f"response of T / (1 + T) computed from the loop bench's T by an inverse FFT up to "
             f"{BANDWIDTH / 1e6:g} MHz. The overshoot at the break is that of the same response in a transient, "
             f"from a {benches.STEP * 1e3:g} mV step in the voltage source and a {benches.CURRENT_STEP * 1e9:g} nA "
             "step in the current source at the loop's break. The VREF column is the overshoot of V(COL) for a "
             f"{benches.STEP * 1e3:g} mV step on VREF, which also passes through the amplifier's non-inverting "
             f"side. The last column is the overshoot from T with {ROTATION:g} degrees less phase at every "
             "frequency.", "",
             "| variant | corner | case | phase margin (deg) | crossover (MHz) | overshoot from T (%) | "
             f"overshoot at the break (%) | overshoot for a VREF step (%) | from T less {ROTATION:g} degrees (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['variant']} | {row['corner']} | {row['case']} | {row['margin']:.1f} | "
                     f"{row['crossover'] / 1e6:.2f} | {row['predicted']:.2f} | {row['break']:.2f} | "
                     f"{row['vref']:.2f} | {row['rotated']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    study.extraction(ROOT)
    found = corners.corners()
    results = study.run_all({(variant, corner["name"]): (characterise, variant, corner)
                             for variant in VARIANTS for corner in found}, WORKERS)
    rows = [row for found_rows in results.values() for row in found_rows]
    study.write_results(RESULTS, report(rows, study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
