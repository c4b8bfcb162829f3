#!/usr/bin/env python3
import argparse
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.netlist import read_current_extraction  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import MeasureError  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402

RUNS = study.RUNS / "idle_mismatch"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/idle_mismatch/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"

CORNERS = ("ff_hot", "tt", "ss_cold")
SEEDS = tuple(range(1, 41))
WORKERS = 2


# MEASURES

def largest(found):
    """Key and value of the largest value; the earlier key wins a tie."""
    if not found:
        raise MeasureError("no samples to take the largest of")
    key = max(found, key=found.get)
    return key, found[key]


def idle_cases(settings, folder):
    """Largest input current of each idle case, by its label, as the idle bench's figure takes it."""
    currents = measures.idle_currents(settings, folder)
    return {settings["sources"][name]: value for name, value in currents.items()}


def summarise_idle(nominal, samples):
    """Per case: nominal, mean and largest over the samples, and the sample that gives the largest."""
    rows = []
    for label in nominal:
        found = {seed: cases[label] for seed, cases in samples.items()}
        seed, worst = largest(found)
        rows.append({"case": label, "nominal": nominal[label], "mean": statistics.fmean(found.values()),
                     "largest": worst, "seed": seed})
    return rows


def idle_limit(limits=corners.LIMITS):
    table = tomllib.loads(Path(limits).read_text())
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == "idle_current"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{limits} has no single idle_current row with a max")
    return rows[0]["max"]


# RUNS

def characterise_idle(corner, seed, netlist, params):
    preamble = corners.header(corner, seed=seed) + [f".include {netlist}"]
    folder = RUNS / corner["name"] / ("nominal" if seed is None else f"seed_{seed}")
    deck, settings = benches.bench("idle", params, preamble=preamble)
    simulate(folder, deck)
    return idle_cases(settings, folder)


# RESULTS

def idle_tables(idle, limit, seeds):
    lines = ["## Idle current over mismatch", "",
             f"PLUS = MINUS = VREF for {benches.IDLE_STOP * 1e3:g} ms on the idle bench. Each figure is the largest "
             f"magnitude of the input current over the run, over mismatch seeds {seeds[0]} to {seeds[-1]} "
             f"({len(seeds)} samples). The idle_current row is at most {limit:g} nA.", "",
             "| corner | case | nominal (nA) | mean (nA) | largest (nA) | seed of the largest |",
             "|---|---|---|---|---|---|"]
    for name, rows in idle.items():
        for row in rows:
            lines.append(f"| {name} | {row['case']} | {row['nominal'] * 1e9:.4g} | {row['mean'] * 1e9:.4g} | "
                         f"{row['largest'] * 1e9:.4g} | {row['seed']} |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args()
    params = memristor.PARAMS
    try:
        read_current_extraction(ROOT)
        limit = idle_limit()
        found = {name: study.corner(name) for name in CORNERS}
    except ValueError as error:
        sys.exit(str(error))

    samples = study.run_all({(name, seed): (characterise_idle, corner, seed, NETLIST, params)
                             for name, corner in found.items() for seed in (None, *SEEDS)}, WORKERS)
    idle = {name: summarise_idle(samples[(name, None)], {seed: samples[(name, seed)] for seed in SEEDS})
            for name in CORNERS}
    lines = [study.generated(COMMAND), "", "On the extracted memristor netlist, one ngspice thread per run.", ""]
    study.write_results(RESULTS, "\n".join(lines + idle_tables(idle, limit, SEEDS)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
