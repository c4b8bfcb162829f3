#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import kit, study  # noqa: E402
from assmeris.cells.memristor import PARAMS  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "review_cases"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/review_cases/run.py"

# Read current at 0.1 V is about 3 nA here, inside the 1 nA to 60 nA that cases 1 and 2 ask for.
STATE_VC = 0.40
DEFAULT_GMIN = "1e-12"
LOW_GMIN = "1e-18"
READ_CURRENT_NA = (1.0, 60.0)
WORKERS = 1

# CASES
CASES = [
    {
        "title": "Case 1, well bias (VNW 1.80 V and 1.85 V)",
        "runs": [("case1_supply", "case1_supply.spice.j2", {"vc": STATE_VC}, "VNW step")],
        "figures": {
            "vc_v": "VC held by the source (V)",
            "i_read_na": "read current at 0.1 V, VNW = 1.80 V (nA)",
            "g_180_ns": "G at VNW = 1.80 V (nS)",
            "g_185_ns": "G at VNW = 1.85 V (nS)",
            "dg_pct": "change of G per 50 mV of VNW (%)",
        },
    },
    {
        "title": "Case 2, hold with DECAY at VSS (VC from .ic, 10 ms)",
        "runs": [
            ("case2_hold_gmin_1e-18", "case2_hold.spice.j2", {"vc": STATE_VC, "gmin": LOW_GMIN}, "gmin 1e-18 S"),
            ("case2_hold_gmin_1e-12", "case2_hold.spice.j2", {"vc": STATE_VC, "gmin": DEFAULT_GMIN}, "gmin 1e-12 S (default)"),
        ],
        "figures": {
            "i_vc_fa": "current into VC at the start (fA)",
            "i_m1_fa": "M1's drain current into VC (fA)",
            "i_m4_fa": "M4's drain current into VC (fA)",
            "dvc_1ms_uv": "change of VC after 1 ms (uV)",
            "dvc_10ms_uv": "change of VC after 10 ms (uV)",
            "c_state_pf": "state capacitance implied by current and slope (pF)",
            "g_start_ns": "G at the start (nS)",
            "g_end_ns": "G after 10 ms (nS)",
            "dg_pct": "change of G after 10 ms (%)",
        },
    },
    {
        "title": "Case 5, gmin under a 70 Hz sine (five cycles)",
        "runs": [
            ("case5_gmin_1e-12", "case5_gmin.spice.j2", {"frequency": 70, "gmin": DEFAULT_GMIN}, "gmin 1e-12 S (default)"),
            ("case5_gmin_1e-18", "case5_gmin.spice.j2", {"frequency": 70, "gmin": LOW_GMIN}, "gmin 1e-18 S"),
        ],
        "figures": {
            "i_vc_pa": "current into VC with VC = PLUS = MINUS = 0.9 V (pA)",
            "i_peak_na": "peak current of the last cycle (nA)",
            "zero_rise_pct": "current at the rising zero crossing (% of peak)",
            "zero_fall_pct": "current at the falling zero crossing (% of peak)",
            "vc_mean_v": "mean VC over the last cycle (V)",
            "vc_step_mv": "mean VC, last cycle minus the one before (mV)",
        },
    },
]


def case_figures(name, template, values, names):
    """The figures that one run of a case template prints."""
    deck = render(f"characterisation/review_cases/{template}", **values)
    return study.read_printed(simulate(RUNS / name, deck, name="deck.spice"), names)


def read_current_problems(read_na):
    """The cases are defined at a read current inside READ_CURRENT_NA, so a VC outside it is a failure."""
    if read_na is None:
        return ["case1_supply: no read current"]
    low, high = READ_CURRENT_NA
    if not low <= read_na <= high:
        return [f"case1_supply: read current {read_na:.4g} nA is outside {low:g} nA to {high:g} nA"]
    return []


def table(cases, results, generated):
    lines = [generated, "", "At tt and 27 C, one ngspice thread per run.", ""]
    for case in cases:
        labels = [label for _, _, _, label in case["runs"]]
        lines += [f"## {case['title']}", ""]
        lines.append("| figure | " + " | ".join(labels) + " |")
        lines.append("|---|" + "---|" * len(labels))
        for figure, text in case["figures"].items():
            cells = [f"{results[name][figure]:.4g}" for name, _, _, _ in case["runs"]]
            lines.append(f"| {text} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "memristor.spice")
    args = parser.parse_args()

    netlist = args.netlist.resolve()
    if not netlist.is_file():
        sys.exit(f"no cell netlist at {netlist}; run `python3 -m assmeris build memristor` first")
    cell = {"pdk_root": kit.pdk_root(), "netlist": netlist, "m1_model": f"sky130_fd_pr__{PARAMS.m1_flavour}",
            "m4_model": f"sky130_fd_pr__{PARAMS.m4_flavour}"}
    kit.kit_path("sky130")

    # RUNS
    jobs = {name: (case_figures, name, template, dict(values, **cell), list(case["figures"]))
            for case in CASES for name, template, values, _ in case["runs"]}
    results = study.run_all(jobs, WORKERS)
    for name, found in results.items():
        print(f"{name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in found.items()))

    failures = read_current_problems(results["case1_supply"]["i_read_na"])
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        return 1

    study.write_results(RESULTS, table(CASES, results, study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
