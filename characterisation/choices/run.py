#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, ngspice  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.netlist import read_current_extraction  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata, require_end  # noqa: E402

RUNS = ROOT / "build" / "characterisation" / "choices"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/choices/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"
WORKERS = 2

# M1 ALONE
M1_FLAVOURS = ("pfet_01v8", "pfet_01v8_hvt")
M1_SIZES = ((0.42, 20.0), (1.0, 20.0), (2.0, 20.0), (4.0, 20.0), (2.0, 10.0), (2.0, 40.0))     # W, L in um
M1_OTHER_READS = (0.05, -0.1)           # V above VREF, for M1 of PARAMS

# M4 ALONE
M4_FLAVOUR = "nfet_01v8"
M4_SIZES = ((1.0, 10.0), (0.5, 10.0), (1.0, 20.0), (0.42, 20.0), (2.0, 20.0), (1.0, 40.0))

# M4 OF ANOTHER LENGTH IN THE EXTRACTED CELL
M4_LENGTHS = (20.0, 40.0)               # um, at M4's own width

# CELL CONDUCTANCE
VC_STEP = 5e-3                          # V, of the dc sweep of VC
VC_TOLERANCE = 1e-6                     # V, from a requested VC to the sweep point taken for it

# SINE BENCH
FREQUENCIES = (1000.0, 1500.0, 2000.0)
DECAY_CURRENTS = (0.3e-9, 0.5e-9, 0.8e-9)
EARLIER_CURRENTS = (0.3e-9, 0.5e-9)
EARLIER_M1 = "pfet_01v8"

TROUBLE = re.compile(r"error|failed|timestep too small|singular matrix|non-existent|no such vector", re.IGNORECASE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# MEASUREMENTS

def read_printed(log, names):
    """Values that ngspice printed as name = number; each name must be printed exactly once.

    A line that starts with one of the names and does not read as a number fails, so that a garbled value is
    never taken for a missing one.
    """
    wanted = {name.lower() for name in names}
    found = {}
    for number, line in enumerate(log.splitlines(), start=1):
        words = line.split()
        if not words or words[0].lower() not in wanted:
            continue
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise MeasureError(f"log line {number}: unreadable value {line.strip()!r}")
        name, value = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(value):
            raise MeasureError(f"log line {number}: {name} is not finite")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def device_current(value, sign, what):
    """A device's current from a source's printed current, in the direction that the device should carry it."""
    current = sign * value
    if not current > 0:
        raise MeasureError(f"{what}: current {current:.4g} A flows against the device's direction or is zero")
    return current


def sweep_point(sweep, values, at, tolerance=VC_TOLERANCE):
    """The value at the sweep point within tolerance of at; a sweep that does not reach at fails."""
    if len(sweep) != len(values):
        raise MeasureError(f"{len(sweep)} sweep points for {len(values)} values")
    near = [index for index, point in enumerate(sweep) if abs(point - at) <= tolerance]
    if len(near) != 1:
        span = f"{sweep[0]:g} V to {sweep[-1]:g} V" if sweep else "nothing"
        raise MeasureError(f"{len(near)} sweep points within {tolerance:g} V of {at:g} V (sweep covers {span})")
    return values[near[0]]


def conductance(current, plus, minus):
    """G of the cell from the current of the PLUS source, which ngspice counts into the source's positive node.

    The read voltage may be of either sign, and G must come out positive.
    """
    read = plus - minus
    if read == 0:
        raise MeasureError("no read voltage across the cell")
    g = -current / read
    if not g > 0:
        raise MeasureError(f"current {current:.4g} A at a read of {read:+.3g} V gives no positive conductance")
    return g


def sine_point(settings, folder):
    """Figures of one sine run, as the bench computes them, and its settling problems.

    A run that has not settled keeps its figures and its problems; any other fault of the waveforms fails.
    """
    try:
        runs = measures.sine_runs(settings, folder)
        problems = [[], []]
    except MeasureError:
        runs = [measures.analyse_sine(Path(folder) / run["file"], run["label"], run["frequency"], run["cycles"],
                                      run["stop"], settings["junctions"])
                for run in settings["runs"]]
        problems = [measures.settle_problems(run) for run in runs]
        if not any(problems):
            raise
    figures = {**measures.sine_figures(runs), **measures.lobe_figures(runs)}
    return {"figures": figures, "settled_f": not problems[0], "settled_10f": not problems[1],
            "problems": problems[0] + problems[1]}


def log_problems(log, status):
    problems = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if status != 0:
        problems.append(f"ngspice exited with {status}")
    return problems


# DECKS

class Case(NamedTuple):
    tag: str
    flavour: str
    w: float
    l: float
    bias: float         # V, M1's source or M4's drain
    drawn: bool = False


def diffusions(mos, drawn):
    """ad, as, pd and ps of each segment of a lone device.

    BSIM4 gives a junction without area or perimeter a saturation current of 1e-14 A, which is most of M4's off
    current at tt, so a device that should show its channel alone gets a token area instead. A drawn device gets
    the contacted diffusions that the layout draws, as Magic extracts them.
    """
    if not drawn:
        return ["ad=1e-06 as=1e-06 pd=0 ps=0"] * len(mos.segments)
    if len(mos.segments) != 1:
        raise ValueError(f"{mos.name}: drawn diffusions are given for a single segment only")
    width, column = mos.finger_w / 1000, Mos.SD / 1000
    area, perimeter = width * column, 2 * (width + column)
    return [f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"]


def instance(row, extra):
    """A netlist line of one segment as Mos.devices lists it, with its diffusions."""
    return (f"X{row['name']} {row['d']} {row['g']} {row['s']} {row['b']} {row['model']} w={row['w']:g} "
            f"l={row['l']:g} {extra}")


def lone_device(case, drain, gate, source, body):
    """A lone device of the case as Mos lists its segments; the inner nodes of a stack are named after its tag."""
    mos = Mos(case.tag, case.flavour, case.w, case.l)
    rows = mos.devices(drain=drain, gate=gate, source=source, body=body)
    return [instance(row, extra) for row, extra in zip(rows, diffusions(mos, case.drawn))]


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


def op_deck(title, preamble, devices, printed):
    return "\n".join([f"* choices: {title}", *preamble, f".option gmin={benches.GMIN} method=gear", "",
                      "vnw vnw 0 {vdd}", *devices, "",
                      ".control", "set num_threads=1", "op", *[f"print {name}" for name in printed],
                      ".endc", ".end", ""])


def m1_deck(preamble, params):
    """Each M1 diode-connected from its own source supply onto VC at the highest level, well on VNW."""
    vc = params.levels[0]
    lines, printed = [], []
    for case in m1_cases(params):
        drain = f"d_{case.tag}"
        lines += [f"vs_{case.tag} s_{case.tag} 0 {case.bias:.9g}", f"v{drain} {drain} 0 {vc:.9g}",
                  *lone_device(case, drain, drain, f"s_{case.tag}", "vnw")]
        printed.append(f"i(v{drain})")
    return op_deck("M1 alone at the read bias of the highest level", preamble, lines, printed), printed


def m4_deck(preamble, params):
    """Each M4 off, drain at the middle level, gate, source and body at VSS."""
    lines, printed = [], []
    for case in m4_cases(params):
        drain = f"d_{case.tag}"
        lines += [f"v{drain} {drain} 0 {case.bias:.9g}", *lone_device(case, drain, "0", "0", "0")]
        printed.append(f"i(v{drain})")
    return op_deck("M4 alone in hold", preamble, lines, printed), printed


def vc_points(params):
    return (0.0, *params.levels)


def cell_deck(preamble, netlist, plus, params):
    """One cell in hold with VC held by a top-level source on xcell.vc and swept from VSS past the lowest level."""
    stop = max(vc_points(params))
    return "\n".join([
        f"* choices: cell in hold, PLUS at {plus:g} V, VC swept", *preamble, f".include {netlist}",
        f".option gmin={benches.GMIN} method=gear", "",
        "xcell plus minus 0 vnw 0 memristor",
        "vnw vnw 0 {vdd}", f"vminus minus 0 {benches.VREF}", f"vplus plus 0 {plus:.9g}",
        # ngspice flattens subcircuits by name, so a top-level source can hold the cell's internal node.
        "vstate xcell.vc 0 0", "",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        # one step beyond the last point, so that rounding in the sweep cannot drop it
        f"dc vstate 0 {stop + VC_STEP:.9g} {VC_STEP:.9g}", "wrdata cell.txt i(vplus)", ".endc", ".end", ""])


def cell_variant(text, m4_length=None, keep_m4=True, keep_rest=True):
    """The extracted cell with M4 redrawn at another length, left out, or alone.

    A longer M4 is a stack of segments as Mos lists them, and each segment takes the diffusions that Magic
    extracted for M4, so that M4's drain junction on VC stays as drawn.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("the extracted netlist has continuation lines, which this runner does not read")
    m4 = [index for index, line in enumerate(lines) if "sky130_fd_pr__nfet_01v8" in line.split()]
    if len(m4) != 1:
        raise ValueError(f"{len(m4)} nfet_01v8 instances in the extracted netlist where M4 alone is expected")
    words = lines[m4[0]].split()
    drain, gate, source, body = words[1:5]
    values = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    try:
        width = float(values["w"])
        junctions = " ".join(f"{key}={values[key]}" for key in ("ad", "as", "pd", "ps"))
    except (KeyError, ValueError):
        raise ValueError(f"M4's line gives no readable w, ad, as, pd and ps: {lines[m4[0]]!r}") from None
    replaced = [lines[m4[0]]]
    if m4_length is not None:
        rows = Mos("M4", "nfet_01v8", width, m4_length).devices(drain=drain, gate=gate, source=source, body=body)
        replaced = [instance(row, junctions) for row in rows]
    out = []
    for index, line in enumerate(lines):
        if index == m4[0]:
            out += replaced if keep_m4 else []
        elif line.strip() and line[0].isalpha() and not keep_rest:
            continue
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def balance_variants(params):
    """Cells whose hold current out of VC is printed: (tag, title, M4 length, keep M4, keep the rest)."""
    own = f"{params.m4_w:g}/{params.m4_l:g}"
    variants = [("cell", f"cell, M4 {own}", None, True, True), ("no_m4", "cell without M4", None, False, True),
                ("m4", f"M4 {own} alone", None, True, False)]
    for length in M4_LENGTHS:
        size = f"{params.m4_w:g}/{length:g}"
        tag = f"{length:g}".replace(".", "p")
        variants += [(f"cell_m4_{tag}", f"cell, M4 {size}", length, True, True),
                     (f"m4_{tag}", f"M4 {size} alone", length, True, False)]
    return variants


def balance_deck(preamble, netlists, vc):
    """Each variant in hold with VC held at vc by a top-level source; its current is printed."""
    lines, printed = [], []
    for netlist in netlists.values():
        lines += [f".include {netlist}"]
    lines += ["", f"vref ref 0 {benches.VREF}"]
    for tag in netlists:
        lines += [f"x{tag} ref ref 0 vnw 0 memristor_{tag}", f"vstate_{tag} x{tag}.vc 0 {vc:.9g}"]
        printed.append(f"i(vstate_{tag})")
    return op_deck(f"hold current out of VC at {vc:g} V", preamble, lines, printed), printed


def renamed(text, tag):
    """The netlist with its subcircuit renamed, so that several variants can share a deck."""
    return text.replace(".subckt memristor ", f".subckt memristor_{tag} ", 1).replace(
        ".ends memristor", f".ends memristor_{tag}", 1)


def retention_label(length):
    return "extracted" if length is None else f"m4_{length:g}".replace(".", "p")


def write_variants(extracted, params):
    """Netlists of the hold table, by tag, and of the retention runs, by M4 length, written once for every corner."""
    folder = RUNS / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    balance, retention = {}, {}
    for tag, _, length, keep_m4, keep_rest in balance_variants(params):
        balance[tag] = folder / f"balance_{tag}.spice"
        balance[tag].write_text(renamed(cell_variant(extracted, length, keep_m4, keep_rest), tag))
    for length in (None, *M4_LENGTHS):
        retention[length] = folder / f"retention_{retention_label(length)}.spice"
        retention[length].write_text(cell_variant(extracted, length))
    return balance, retention


def vc_change(settings, folder):
    """VC at the second read less VC at the first, from the retention bench's waveform."""
    path = Path(folder) / settings["file"]
    wave = read_wrdata(path, ["v(xdut.vc)"])
    require_end(wave["time"], settings["stop"], path)
    first, second = (interpolate(wave["time"], wave["v(xdut.vc)"], at) for at in settings["reads"])
    return second - first


# RUNS

def simulate(folder, deck):
    # Old waveforms must not survive a run that fails before it writes its own.
    if folder.exists():
        shutil.rmtree(folder)
    log, status = ngspice.run(folder, "deck.sp", deck)
    problems = log_problems(log, status)
    if problems:
        raise RuntimeError(f"{folder.relative_to(ROOT)}: " + "; ".join(problems[:3]))
    return log


def run_m1(corner, params):
    deck, printed = m1_deck(corners.header(corner), params)
    log = simulate(RUNS / "m1" / corner["name"], deck)
    values = read_printed(log, printed)
    return {case.tag: device_current(values[name], 1, f"{case.tag} at {corner['name']}")
            for case, name in zip(m1_cases(params), printed)}


def run_m4(corner, params):
    deck, printed = m4_deck(corners.header(corner), params)
    log = simulate(RUNS / "m4" / corner["name"], deck)
    values = read_printed(log, printed)
    return {case.tag: device_current(values[name], -1, f"{case.tag} at {corner['name']}")
            for case, name in zip(m4_cases(params), printed)}


def run_cell(corner, netlist, plus, params):
    folder = RUNS / "read" / corner["name"] / f"plus_{plus:g}V"
    simulate(folder, cell_deck(corners.header(corner), netlist, plus, params))
    sweep = read_wrdata(folder / "cell.txt", ["i(vplus)"], scale="v-sweep")
    return {vc: conductance(sweep_point(sweep["v-sweep"], sweep["i(vplus)"], vc), plus, benches.VREF)
            for vc in vc_points(params)}


def run_balance(corner, netlists, params):
    folder = RUNS / "balance" / corner["name"]
    middle = params.levels[len(params.levels) // 2]
    deck, printed = balance_deck(corners.header(corner), netlists, middle)
    values = read_printed(simulate(folder, deck), printed)
    # The holding source takes in what flows into VC, so the current out of VC is its current reversed.
    return {tag: -values[name] for tag, name in zip(netlists, printed)}


def run_retention(corner, path, length, params):
    deck, settings = benches.bench("retention", params, preamble=corners.header(corner) + [f".include {path}"])
    folder = RUNS / "retention" / retention_label(length) / corner["name"]
    simulate(folder, deck)
    figures, _ = measures.retention_figures(settings, folder)
    return {"drift_pct": figures["drift_pct"], "vc_change": vc_change(settings, folder)}


def run_sine(corner, netlist, label, params, frequency, decay_current):
    params = dataclasses.replace(params, design_frequency=frequency, decay_current=decay_current)
    deck, settings = benches.bench("sine", params, preamble=corners.header(corner) + [f".include {netlist}"])
    folder = RUNS / "sine" / label / corner["name"] / f"{frequency:g}Hz_{decay_current * 1e9:g}nA"
    simulate(folder, deck)
    return sine_point(settings, folder)


# RESULTS

def _number(value, digits=4):
    return f"{value:.{digits}g}"


def size_text(case):
    segments = len(Mos(case.tag, case.flavour, case.w, case.l).segments)
    text = f"{case.w:g}/{case.l:g}" + (f" ({segments} segments)" if segments > 1 else "")
    return text + (", drawn diffusions" if case.drawn else "")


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
                     + " | ".join(_number(found[name][case.tag] * 1e12) for name in names) + " |")
    return lines


def m4_table(found, names, params):
    middle = params.levels[len(params.levels) // 2]
    lines = ["## M4 alone in hold", "",
             f"{M4_FLAVOUR} with its drain held at {middle:g} V (the middle level) and its gate, source and body at "
             "VSS. The figure is the drain current from the op point, in pA, with a token diffusion area except in "
             "the row with the drawn diffusions, as for M1.", "",
             "| W/L (um) | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for case in m4_cases(params):
        lines.append(f"| {size_text(case)} | " + " | ".join(_number(found[name][case.tag] * 1e12) for name in names)
                     + " |")
    return lines


def cell_table(found, names, netlist, params):
    points = vc_points(params)
    reads = [benches.VREF + params.read_voltage, benches.VREF - params.read_voltage]
    lines = ["## Conductance for a read above and below VREF", "",
             f"The cell of `{netlist}` in hold (DECAY at VSS, MINUS at VREF = {benches.VREF:g} V, VNW at the "
             f"corner's VDD), PLUS at {reads[0]:g} V or {reads[1]:g} V, and VC held by a source on `xcell.vc` and "
             f"swept by a dc analysis in {VC_STEP * 1e3:g} mV steps. G = abs(I(PLUS)) / {params.read_voltage:g} V, in "
             "nS, at the sweep point of each VC, and a current against the read voltage fails the run. I(PLUS) "
             "includes M1's current and the junction leakage of PLUS. The ratio row is G below VREF over G above "
             "it.", "",
             "| corner | PLUS (V) | " + " | ".join(f"VC = {vc:g} V" for vc in points) + " |",
             "|---|---|" + "---|" * len(points)]
    for name in names:
        above, below = (found[(name, plus)] for plus in reads)
        for plus in reads:
            lines.append(f"| {name} | {plus:g} | " + " | ".join(_number(found[(name, plus)][vc] * 1e9)
                                                              for vc in points) + " |")
        lines.append(f"| {name} | ratio | " + " | ".join(_number(below[vc] / above[vc], 3) for vc in points) + " |")
    return lines


def balance_table(found, names, params):
    middle = params.levels[len(params.levels) // 2]
    variants = balance_variants(params)
    lines = ["## Hold current out of VC at the middle level", "",
             f"The extracted cell in hold (PLUS and MINUS at VREF = {benches.VREF:g} V, DECAY at VSS, VNW at the "
             f"corner's VDD) with VC held at {middle:g} V by a source on the cell's VC, and the current that the "
             "source must supply, in fA. A positive figure leaves VC. The cell is whole, without M4, or M4 alone, "
             f"and a longer M4 is a stack of segments each with M4's extracted diffusions, at M4's width.", "",
             "| corner | " + " | ".join(title for _, title, *_ in variants) + " |",
             "|---|" + "---|" * len(variants)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(_number(found[name][tag] * 1e15) for tag, *_ in variants) + " |")
    return lines


def retention_table(found, names, params):
    middle = params.levels[len(params.levels) // 2]
    lengths = (None, *M4_LENGTHS)
    lines = ["## Retention bench with a longer M4", "",
             f"The project's retention bench (hold from VC = {middle:g} V for {benches.RETENTION_HOLD:g} s between "
             "two reads) on the extracted cell, and on the same netlist with M4 redrawn as for the table above. "
             "The drift is the bench's `drift_pct`, and the change of VC is taken between the two reads.", "",
             "| M4 (um) | " + " | ".join(f"drift {name} (%)" for name in names) + " | "
             + " | ".join(f"change of VC {name} (mV)" for name in names) + " |",
             "|---|" + "---|" * 2 * len(names)]
    for length in lengths:
        size = f"{params.m4_w:g}/{params.m4_l if length is None else length:g}"
        size += " (extracted)" if length is None else ""
        lines.append(f"| {size} | " + " | ".join(_number(found[(name, length)]["drift_pct"]) for name in names)
                     + " | " + " | ".join(_number(found[(name, length)]["vc_change"] * 1e3) for name in names)
                     + " |")
    return lines


def sine_cells():
    return [("extracted", "extracted", DECAY_CURRENTS),
            ("schematic", "schematic", EARLIER_CURRENTS),
            ("schematic_pfet_01v8", f"schematic, M1 {EARLIER_M1}", EARLIER_CURRENTS)]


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
    unsettled = []
    for label, title, currents in sine_cells():
        for current in currents:
            for frequency in FREQUENCIES:
                points = [found[(label, name, frequency, current)] for name in names]

                def shown(point, key, scale, settled, digits=4):
                    text = _number(point["figures"][key] * scale, digits)
                    return text if settled else f"({text})"

                cells = ([shown(point, "ratio_pct", 1, point["settled_f"] and point["settled_10f"])
                          for point in points]
                         + [shown(point, "zero_cross_pct", 1, point["settled_f"], 3) for point in points]
                         + [shown(point, "peak_power_uw", 1, point["settled_f"]) for point in points])
                lines.append(f"| {title} | {current * 1e9:g} | {frequency / 1e3:g} | " + " | ".join(cells) + " |")
                unsettled += [f"- {title}, {name}, {frequency:g} Hz, I_D = {current * 1e9:g} nA: "
                              + "; ".join(point["problems"]) for name, point in zip(names, points)
                              if point["problems"]]
    lines += ["", "Runs that have not settled:", ""] + (unsettled or ["- none"])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    netlist = NETLIST
    params = memristor.PARAMS
    try:
        balance, retention = write_variants(read_current_extraction(ROOT), params)
    except ValueError as error:
        sys.exit(str(error))

    schematics = {"schematic": memristor.schematic(params),
                  "schematic_pfet_01v8": memristor.schematic(dataclasses.replace(params, m1_flavour=EARLIER_M1))}
    netlists = {"extracted": netlist}
    for label, text in schematics.items():
        path = RUNS / "netlists" / f"{label}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        netlists[label] = path

    found = corners.corners()
    names = [corner["name"] for corner in found]
    shown = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    reads = (benches.VREF + params.read_voltage, benches.VREF - params.read_voltage)
    # The long sine runs go first, so that the short runs fill the end.
    jobs = {("sine", (label, corner["name"], frequency, current)):
            (run_sine, corner, netlists[label], label, params, frequency, current)
            for label, _, currents in sine_cells() for corner in found
            for current in currents for frequency in FREQUENCIES}
    jobs.update({("m1", corner["name"]): (run_m1, corner, params) for corner in found})
    jobs.update({("m4", corner["name"]): (run_m4, corner, params) for corner in found})
    jobs.update({("cell", (corner["name"], plus)): (run_cell, corner, netlist, plus, params)
                 for corner in found for plus in reads})
    jobs.update({("balance", corner["name"]): (run_balance, corner, balance, params) for corner in found})
    jobs.update({("retention", (corner["name"], length)): (run_retention, corner, path, length, params)
                 for corner in found for length, path in retention.items()})
    found_results, failures = ngspice.run_jobs(jobs, WORKERS, (RuntimeError, MeasureError, ValueError))
    if failures:
        for (group, key), error in failures.items():
            print(f"{group} {key}: {error}", file=sys.stderr)
        return 1
    results = {group: {} for group in ("m1", "m4", "cell", "balance", "retention", "sine")}
    for (group, key), result in found_results.items():
        results[group][key] = result

    lines = [f"Generated by `{COMMAND}`; do not edit.", "",
             "Every run has its own folder under `build/characterisation/choices/`, the kit's models at the corner "
             f"(`assmeris.corners.header`), gmin {benches.GMIN:g} S with Gear integration and one ngspice thread.",
             ""]
    lines += m1_table(results["m1"], names, params) + [""]
    lines += m4_table(results["m4"], names, params) + [""]
    lines += cell_table(results["cell"], names, shown, params) + [""]
    lines += balance_table(results["balance"], names, params) + [""]
    lines += retention_table(results["retention"], names, params) + [""]
    lines += sine_table(results["sine"], names, shown, params)
    RESULTS.write_text("\n".join(lines) + "\n")
    print(RESULTS.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
