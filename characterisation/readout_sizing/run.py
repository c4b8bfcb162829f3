#!/usr/bin/env python3
import argparse
import dataclasses
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import corners, study  # noqa: E402
from assmeris.cells import readout  # noqa: E402
from assmeris.measure import readout as measures  # noqa: E402
from assmeris.measure.waves import MeasureError  # noqa: E402

RUNS = study.RUNS / "readout_sizing"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/readout_sizing/run.py"
WORKERS = 3


def _readout_runner():
    spec = importlib.util.spec_from_file_location("readout_runner", ROOT / "characterisation" / "readout" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RUNNER = _readout_runner()

# The read-out before this study, and each attempt's variants, spelled out in full so that they do not move with
# the design.
PREVIOUS = {"tail_units": 8, "stage2_units": 40, "load_w": 8.0, "driver_units": 10, "rz_l": 2.74, "cf_w": 7.0,
            "cf_l": 7.0, "cc_w": 17.0, "cc_l": 17.0, "switch_w": 10.0}
VARIANTS = [
    ("previous design", "", PREVIOUS),
    ("tail 12 units, sink 60, Rz 2.0 um", "1", {**PREVIOUS, "tail_units": 12, "stage2_units": 60, "rz_l": 2.0}),
    ("driver 20 units, sink 80, Rz 2.0 um", "1", {**PREVIOUS, "driver_units": 20, "stage2_units": 80, "rz_l": 2.0}),
    ("Cc 20 x 20 um", "1", {**PREVIOUS, "cc_w": 20.0, "cc_l": 20.0}),
    ("load 4/1, driver 20, sink 80, Rz 2.0, Cf 9 x 9", "2",
     {**PREVIOUS, "load_w": 4.0, "driver_units": 20, "stage2_units": 80, "rz_l": 2.0, "cf_w": 9.0, "cf_l": 9.0}),
    ("load 2/1, tail 12, driver 20, sink 120, Rz 2.0, Cf 9 x 9", "2",
     {**PREVIOUS, "load_w": 2.0, "tail_units": 12, "driver_units": 20, "stage2_units": 120, "rz_l": 2.0,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 12, driver 20, sink 120, Rz 2.2, Cf 9 x 9", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 12, "driver_units": 20, "stage2_units": 120, "rz_l": 2.2,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 12, driver 25, sink 150, Rz 2.0, Cf 9 x 9", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 12, "driver_units": 25, "stage2_units": 150, "rz_l": 2.0,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 12, driver 25, sink 150, Rz 1.9, Cf 9 x 9", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 12, "driver_units": 25, "stage2_units": 150, "rz_l": 1.9,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 12, driver 25, sink 150, Rz 2.1, Cf 9 x 9", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 12, "driver_units": 25, "stage2_units": 150, "rz_l": 2.1,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 12, driver 28, sink 168, Rz 1.9, Cf 9 x 9", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 12, "driver_units": 28, "stage2_units": 168, "rz_l": 1.9,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 14, driver 25, sink 175, Rz 1.8, Cf 9 x 9", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 14, "driver_units": 25, "stage2_units": 175, "rz_l": 1.8,
      "cf_w": 9.0, "cf_l": 9.0}),
    ("load 1/1, tail 12, driver 25, sink 150, Rz 2.0, Cf 9 x 9, switch 20/0.5", "3",
     {**PREVIOUS, "load_w": 1.0, "tail_units": 12, "driver_units": 25, "stage2_units": 150, "rz_l": 2.0,
      "cf_w": 9.0, "cf_l": 9.0, "switch_w": 20.0}),
]


def variant_params(changes, params=readout.PARAMS):
    return dataclasses.replace(params, **changes)


def characterise(index, corner, scaled):
    """psrr and loop figures of one variant at one corner, with Rf and Rz at 25 C or with their coefficient."""
    params = variant_params(VARIANTS[index][2])
    folder = RUNS / f"variant_{index}" / (corner["name"] + ("_coefficient" if scaled else ""))
    if scaled:
        params, _ = RUNNER.temperature_params(folder / "resistors", corner, params)
    psrr = measures.psrr_figures(RUNNER.run_bench(folder / "psrr", "psrr", corner, params), folder / "psrr")
    loop_settings = RUNNER.run_bench(folder / "loop", "loop", corner, params)
    loop, _ = measures.loop_figures(loop_settings, folder / "loop")
    return {"psrr": psrr["psrr_db"], "out": psrr["out_v"], "col_mv": psrr["col_offset_mv"],
            **{case["name"]: loop[f"{case['name']}_phase_margin_deg"] for case in loop_settings["cases"]}}


def least(results, key, scaled):
    """The least figure over the runs of one variant, with the coefficient or without."""
    values = [found[key] for (corner, with_coefficient), found in results.items() if with_coefficient == scaled]
    if not values:
        raise MeasureError(f"no run {'with' if scaled else 'without'} the coefficient")
    return min(values)


def summarise(results):
    """The least psrr and phase margin of one variant, without and with the coefficient, and its worst case."""
    cases = ("lowest", "highest", "program")
    return {"psrr": least(results, "psrr", False), "psrr_coefficient": least(results, "psrr", True),
            "margin": min(least(results, case, False) for case in cases),
            "margin_coefficient": min(least(results, case, True) for case in cases),
            **{case: min(least(results, case, False), least(results, case, True)) for case in cases}}


def report(rows, limit_rows, generated):
    psrr_limit, margin_limit = limit_rows["psrr"][1], limit_rows["stability"][1]
    lines = [generated, "",
             "psrr and loop benches of the read-out's schematic on three extracted cells, for the read-out before the "
             "study and for the variants of each sizing attempt, at tt, ss_cold and ff_hot, and again at ss_cold and "
             "ff_hot with Rf and Rz drawn to their value with the kit's temperature coefficient (as "
             "characterisation/readout does). Each figure is the least over those runs. A third of the limit above "
             f"it is {psrr_limit * 4 / 3:.1f} dB for psrr and {margin_limit * 4 / 3:.0f} degrees for stability. "
             + study.run_note("readout_sizing"), "",
             "| attempt | variant | tail units | sink units | least psrr (dB) | with the coefficient (dB) | "
             "least phase margin (deg) | with the coefficient (deg) | least, read at the lowest level (deg) | "
             "least, program mode (deg) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (label, attempt, changes), found in rows:
        params = variant_params(changes)
        lines.append(f"| {attempt or '-'} | {label} | {params.tail_units} | {params.stage2_units} | "
                     f"{found['psrr']:.2f} | {found['psrr_coefficient']:.2f} | {found['margin']:.1f} | "
                     f"{found['margin_coefficient']:.1f} | {found['lowest']:.1f} | {found['program']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    study.extraction(ROOT)
    limit_rows = RUNNER.limits(["psrr", "stability"])
    jobs = {}
    for index in range(len(VARIANTS)):
        for corner in corners.corners():
            jobs[(index, corner["name"], False)] = (characterise, index, corner, False)
            if corner["name"] in RUNNER.TEMPERATURE_CORNERS:
                jobs[(index, corner["name"], True)] = (characterise, index, corner, True)
    results = study.run_all(jobs, WORKERS)
    rows = []
    for index, variant in enumerate(VARIANTS):
        found = {(corner, scaled): value for (key, corner, scaled), value in results.items() if key == index}
        rows.append((variant, summarise(found)))
    study.write_results(RESULTS, report(rows, limit_rows, study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
