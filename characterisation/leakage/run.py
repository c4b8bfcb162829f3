#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.measure.waves import MeasureError  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "leakage"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/leakage/run.py"
WORKERS = 2

# M1 ALONE
M1_FLAVOURS = ("pfet_01v8", "pfet_01v8_hvt")
M1_SIZES = ((0.42, 20.0), (1.0, 20.0), (2.0, 20.0), (4.0, 20.0), (2.0, 10.0), (2.0, 40.0))     # W, L in um
M1_OTHER_READS = (0.05, -0.1)           # V above VREF, for M1 of PARAMS

# M4 ALONE
M4_FLAVOUR = "nfet_01v8"
M4_SIZES = ((1.0, 10.0), (0.5, 10.0), (1.0, 20.0), (0.42, 20.0), (2.0, 20.0), (1.0, 40.0))

# BSIM4 gives a junction without area or perimeter a saturation current of 1e-14 A, which is most of M4's off
# current at tt, so a device that should show its channel alone gets this token area (um2) instead.
TOKEN_AREA = 1e-6


# MEASUREMENTS

def device_current(value, sign, what):
    """A device's current from a source's printed current, in the direction that the device should carry it."""
    current = sign * value
    if not current > 0:
        raise MeasureError(f"{what}: current {current:.4g} A flows against the device's direction or is zero")
    return current


# DECKS

class Case(NamedTuple):
    tag: str
    flavour: str
    w: float
    l: float
    bias: float         # V, M1's source or M4's drain
    drawn: bool = False


def diffusions(mos, drawn):
    """Diffusion area (um2) and perimeter (um) of each segment of a lone device.

    A drawn device gets the contacted diffusions that the layout draws, as Magic extracts them.
    """
    if not drawn:
        return [{"area": TOKEN_AREA, "perimeter": 0}] * len(mos.segments)
    if len(mos.segments) != 1:
        raise ValueError(f"{mos.name}: drawn diffusions are given for a single segment only")
    width, column = mos.finger_w / 1000, Mos.SD / 1000
    return [{"area": width * column, "perimeter": 2 * (width + column)}]


def lone_device(case, drain, gate, source, body):
    """Rows of a lone device of the case as Mos lists its segments, each with its diffusions.

    The inner nodes of a stack are named after the case's tag.
    """
    mos = Mos(case.tag, case.flavour, case.w, case.l)
    rows = mos.devices(drain=drain, gate=gate, source=source, body=body)
    return [{**row, **diffusion} for row, diffusion in zip(rows, diffusions(mos, case.drawn))]


def m1_cases(params):
    read = benches.VREF + params.read_voltage
    cases = [Case(f"m1_{flavour}_{w:g}_{l:g}".replace(".", "p"), flavour, w, l, read)
             for flavour in M1_FLAVOURS for w, l in M1_SIZES]
    cases += [Case(f"m1_params_{offset:+g}".replace(".", "p").replace("+", "up").replace("-", "down"),
                   params.m1_flavour, params.m1_w, params.m1_l, benches.VREF + offset) for offset in M1_OTHER_READS]
    cases.append(Case("m1_params_drawn", params.m1_flavour, params.m1_w, params.m1_l, read, drawn=True))
    return cases


def m4_cases(params):
    middle = params.levels[len(params.levels) // 2]
    cases = [Case(f"m4_{M4_FLAVOUR}_{w:g}_{l:g}".replace(".", "p"), M4_FLAVOUR, w, l, middle) for w, l in M4_SIZES]
    cases.append(Case("m4_params_drawn", params.m4_flavour, params.m4_w, params.m4_l, middle, drawn=True))
    return cases


def op_deck(title, preamble, cases, printed):
    return render("characterisation/leakage.sp.j2", title=title, preamble=list(preamble), gmin=benches.GMIN,
                  cases=cases, printed=printed)


def m1_deck(preamble, params):
    """Each M1 diode-connected from its own source supply onto VC at the highest level, well on VNW."""
    vc = params.levels[0]
    cases, printed = [], []
    for case in m1_cases(params):
        source, drain = f"s_{case.tag}", f"d_{case.tag}"
        cases.append({"sources": [{"name": f"v{source}", "node": source, "volts": case.bias},
                                  {"name": f"v{drain}", "node": drain, "volts": vc}],
                      "rows": lone_device(case, drain, drain, source, "vnw")})
        printed.append(f"i(v{drain})")
    return op_deck("M1 alone at the read bias of the highest level", preamble, cases, printed), printed


def m4_deck(preamble, params):
    """Each M4 off, drain at the middle level, gate, source and body at VSS."""
    cases, printed = [], []
    for case in m4_cases(params):
        drain = f"d_{case.tag}"
        cases.append({"sources": [{"name": f"v{drain}", "node": drain, "volts": case.bias}],
                      "rows": lone_device(case, drain, "0", "0", "0")})
        printed.append(f"i(v{drain})")
    return op_deck("M4 alone in hold", preamble, cases, printed), printed


# RUNS

def run_m1(corner, params):
    deck, printed = m1_deck(corners.header(corner), params)
    values = study.read_printed(simulate(RUNS / "m1" / corner["name"], deck), printed)
    return {case.tag: device_current(values[name], 1, f"{case.tag} at {corner['name']}")
            for case, name in zip(m1_cases(params), printed)}


def run_m4(corner, params):
    deck, printed = m4_deck(corners.header(corner), params)
    values = study.read_printed(simulate(RUNS / "m4" / corner["name"], deck), printed)
    return {case.tag: device_current(values[name], -1, f"{case.tag} at {corner['name']}")
            for case, name in zip(m4_cases(params), printed)}


# RESULTS

def size_text(case):
    segments = len(Mos(case.tag, case.flavour, case.w, case.l).segments)
    text = f"{case.w:g}/{case.l:g}" + (f" ({segments} segments)" if segments > 1 else "")
    return text + (", drawn diffusions" if case.drawn else "")


def picoamps(value):
    return f"{value * 1e12:.4g}"


def m1_table(found, names, params):
    read = benches.VREF + params.read_voltage
    lines = ["## M1 alone at the read bias of the highest level", "",
             f"Each device is diode-connected, with gate and drain held at VC = {params.levels[0]:g} V (the highest "
             f"level), its source at VREF + read voltage ({read:g} V) unless the table gives another, and its well "
             "on VNW at the corner's VDD. The figure is the drain current from the op point, in pA. A device longer "
             "than 20 um is a series stack of segments, as the layout draws it. The devices have a token diffusion "
             "area, so the figure is the channel alone, except in the row with the drawn diffusions, where the "
             "drain junction is added. gmin alone carries about 2e-6 pA at these biases.", "",
             "| device | W/L (um) | source (V) | " + " | ".join(names) + " |",
             "|---|---|---|" + "---|" * len(names)]
    for case in m1_cases(params):
        lines.append(f"| {case.flavour} | {size_text(case)} | {case.bias:g} | "
                     + " | ".join(picoamps(found[name][case.tag]) for name in names) + " |")
    return lines


def m4_table(found, names, params):
    middle = params.levels[len(params.levels) // 2]
    lines = ["## M4 alone in hold", "",
             f"{M4_FLAVOUR} with its drain held at {middle:g} V (the middle level) and its gate, source and body at "
             "VSS. The figure is the drain current from the op point, in pA, with a token diffusion area except in "
             "the row with the drawn diffusions, as for M1.", "",
             "| W/L (um) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for case in m4_cases(params):
        lines.append(f"| {size_text(case)} | " + " | ".join(picoamps(found[name][case.tag]) for name in names)
                     + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    params = memristor.PARAMS
    found = corners.corners()
    names = [corner["name"] for corner in found]

    jobs = {("m1", name): (run_m1, corner, params) for name, corner in zip(names, found)}
    jobs.update({("m4", name): (run_m4, corner, params) for name, corner in zip(names, found)})
    results = study.run_all(jobs, WORKERS)
    m1 = {name: results[("m1", name)] for name in names}
    m4 = {name: results[("m4", name)] for name in names}

    lines = [study.generated(COMMAND), "", study.run_note("leakage"), ""]
    lines += m1_table(m1, names, params) + [""]
    lines += m4_table(m4, names, params)
    study.write_results(RESULTS, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
