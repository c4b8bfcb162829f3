#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import read_wrdata  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402

RUNS = study.RUNS / "gmin"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/gmin/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"

GMINS = (1e-18, 1e-17)
WORKERS = 2

FIGURES = [
    ("zero_cross_pct", "zero-crossing share (%)"),
    ("peak_power_uw", "peak power (uW)"),
    ("junction_forward_v", "junction forward bias, floored (V)"),
    ("ratio_pct", "lobe ratio (%)"),
    ("drift_pct", "retention drift over 1 s (%)"),
    ("vc_change_mv", "change of VC over the retention run (mV)"),
]


def characterise(corner, gmin, netlist):
    """Sine, lobe and retention figures at one corner and one gmin.

    The lobe bench runs the sine deck without the inner probes, so one sine run gives both sets of figures.
    """
    preamble = corners.header(corner) + [f".include {netlist}"]
    base = RUNS / corner["name"] / f"gmin_{gmin:g}"

    deck, settings = benches.bench("sine", preamble=preamble, gmin=gmin)
    simulate(base / "sine", deck)
    runs = measures.sine_runs(settings, base / "sine")
    figures = dict(measures.sine_figures(runs), **measures.lobe_figures(runs))

    deck, settings = benches.bench("retention", preamble=preamble, gmin=gmin)
    simulate(base / "retention", deck)
    found, _ = measures.retention_figures(settings, base / "retention")
    figures.update(found)
    vc = read_wrdata(base / "retention" / settings["file"], ["v(xdut.vc)"])["v(xdut.vc)"]
    figures["vc_change_mv"] = (vc[-1] - vc[0]) * 1e3
    return figures


def table(results, names, generated):
    lower, upper = GMINS
    lines = [generated, "",
             "On the extracted memristor netlist, one ngspice thread per run.", "",
             f"| corner | figure | gmin {lower:g} S | gmin {upper:g} S | difference |", "|---|---|---|---|---|"]
    for name in names:
        for figure, text in FIGURES:
            a, b = results[(name, lower)][figure], results[(name, upper)][figure]
            lines.append(f"| {name} | {text} | {a:.4g} | {b:.4g} | {b - a:.3g} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args()
    netlist = args.netlist.resolve()
    if not netlist.is_file():
        sys.exit(f"no extracted netlist at {netlist}; run `signoff extract signoff/synapse.toml memristor` first")

    found = corners.corners()
    results = study.run_all({(corner["name"], gmin): (characterise, corner, gmin, netlist)
                             for corner in found for gmin in GMINS}, WORKERS)
    study.write_results(RESULTS, table(results, [corner["name"] for corner in found], study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
