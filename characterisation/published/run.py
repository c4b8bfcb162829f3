#!/usr/bin/env python3
import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, ngspice, study, templates  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import MeasureError, crossings, interpolate, read_wrdata, require_end  # noqa: E402

RUNS = study.RUNS / "published"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/published/run.py"
LIMITS = ROOT / "signoff" / "synapse.limits.toml"

GMIN = 1e-18
WORKERS = 2
LONG_CYCLES = 30
LONG_MARKS = (1, 6, 10, 20, 30)     # cycles after which VC is reported in the long run
# The long deck still carries the bench's run at ten times the design frequency; it is cut to the fewest cycles
# that the measurement accepts and is not reported.
LONG_FAST_CYCLES = 4
IDLE_WINDOW = 10e-6                 # s, the idle bench's print step
WRITE_LEVEL = 0.0                   # V above VSS on M1's gate in attempts 2 and 3

# Table 1 of the paper, W and L in um, every device sky130_fd_pr__pfet_01v8
TABLE_1 = {"M1": ("pfet_01v8", 11.0, 27.0), "M2": ("pfet_01v8", 60.0, 4.5), "M3": ("pfet_01v8", 10.5, 28.0)}


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str                       # run folder
    title: str
    sizes: dict = None              # device to (flavour, W, L); None for the revised cell's own schematic
    diode: bool = True              # M1's gate on VC, or on a fixed level


def revised_sizes(params):
    return {name: (getattr(params, f"{name.lower()}_flavour"), getattr(params, f"{name.lower()}_w"),
                   getattr(params, f"{name.lower()}_l")) for name in ("M1", "M2", "M3")}


def cells(params):
    return [
        Cell("attempt1", "attempt 1: Table 1, M1 diode-connected", TABLE_1, diode=True),
        Cell("attempt2", "attempt 2: Table 1, M1's gate at VSS", TABLE_1, diode=False),
        Cell("attempt3", "attempt 3: revised M1 to M3, M1's gate at VSS", revised_sizes(params), diode=False),
        Cell("revised", "revised cell with M4 (schematic)"),
    ]


def describe(cell, params):
    if cell.sizes is None:
        sizes = dict(revised_sizes(params), M4=(params.m4_flavour, params.m4_w, params.m4_l))
    else:
        sizes = cell.sizes
    return ", ".join(f"{name} {flavour} {w:g}/{l:g}" for name, (flavour, w, l) in sizes.items())


# NETLISTS

def study_netlist(cell, params):
    """The three PMOS and the state capacitor, without M4; DECAY is left open."""
    devices = {name: Mos(name, flavour, w, l) for name, (flavour, w, l) in cell.sizes.items()}
    gate = "VC" if cell.diode else "WRITE"
    transistors = (devices["M1"].devices(drain="VC", gate=gate, source="PLUS", body="VNW")
                   + devices["M2"].devices(drain="X", gate="VC", source="PLUS", body="VNW")
                   + devices["M3"].devices(drain="MINUS", gate="VC", source="X", body="VNW"))
    return templates.render("characterisation/published_cell.spice.j2", title=cell.title, transistors=transistors,
                            write_level=None if cell.diode else WRITE_LEVEL,
                            caps=params.cap_columns * params.cap_rows, cap_w=params.cap_w, cap_l=params.cap_l)


def netlist(cell, params):
    return memristor.schematic(params) if cell.sizes is None else study_netlist(cell, params)


# MEASUREMENT

def record_sine(settings, folder):
    """The bench's sine runs and their settling problems, which are returned where signoff would stop on them."""
    runs, problems = measures.unsettled_runs(settings, folder)
    return runs, [problem for run in problems for problem in run]


def state_trace(path, frequency, cycles, stop):
    """VC at the first sample, at the end of every cycle (each rising zero crossing of V(PLUS, MINUS)) and its
    lowest and highest value over the run."""
    wave = read_wrdata(path, ["v(plus)", "v(minus)", "v(xdut.vc)"])
    times, vc = wave["time"], wave["v(xdut.vc)"]
    require_end(times, stop, path)
    volts = [plus - minus for plus, minus in zip(wave["v(plus)"], wave["v(minus)"])]
    rises = crossings(times, volts, rising=True)
    if len(rises) != cycles:
        raise MeasureError(f"{path}: {len(rises)} rising zero crossings of the input where {cycles} are expected")
    for count, instant in enumerate(rises, start=1):
        if abs(instant * frequency - count) > 0.01:
            raise MeasureError(f"{path}: rising crossing {count} at {instant:g} s does not fit {frequency:g} Hz")
    return {"first": vc[0], "ends": [interpolate(times, vc, instant) for instant in rises],
            "low": min(vc), "high": max(vc)}


def window_mean_peak(times, amps, window):
    """Largest magnitude of the current averaged over each whole window from the start, and the window's start."""
    count = int((times[-1] - times[0]) / window + 1e-9)
    if count < 1:
        raise MeasureError(f"a run of {times[-1] - times[0]:g} s holds no whole window of {window:g} s")
    worst, at = -1.0, None
    for index in range(count):
        start, end = times[0] + index * window, times[0] + (index + 1) * window
        inside = [k for k, t in enumerate(times) if start < t < end]
        t = [start] + [times[k] for k in inside] + [end]
        i = [interpolate(times, amps, start)] + [amps[k] for k in inside] + [interpolate(times, amps, end)]
        mean = abs(sum((i[k] + i[k + 1]) / 2 * (t[k + 1] - t[k]) for k in range(len(t) - 1))) / window
        if mean > worst:
            worst, at = mean, start
    return worst, at


def idle_mean(settings, folder):
    """The idle bench's largest windowed mean current over every case, and the case."""
    path = Path(folder) / settings["file"]
    sources = settings["sources"]
    wave = read_wrdata(path, [f"i({name})" for name in sources])
    require_end(wave["time"], settings["stop"], path)
    means = {name: window_mean_peak(wave["time"], wave[f"i({name})"], IDLE_WINDOW)[0] for name in sources}
    name = max(means, key=means.get)
    return means[name], sources[name]


def limit_text(row):
    """The bound of a specification row as words, to print beside a figure."""
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    raise ValueError(f"row {row.get('name')} has no bound")


def printed_rows(limits=LIMITS):
    """The memristor rows of the specification that are not stretch rows, each as (name, figure, limit)."""
    table = tomllib.loads(Path(limits).read_text())
    rows = [(row["name"], row["figure"], limit_text(row)) for row in table.get("spec", [])
            if row.get("cell") == "memristor" and not row.get("stretch")]
    if not rows:
        raise ValueError(f"{limits} has no memristor rows")
    return rows


# RUNS

def stepped_run(folder, deck):
    """Run a deck and return the singular-matrix warnings that ngspice's gmin stepping resolved.

    A state node with no DC path but leakage (VC without M4) can make the first operating point singular. ngspice
    then steps gmin down to the deck's value, and the point it reaches is kept, but each such run is listed.
    """
    return ngspice.stepped_lines(ngspice.simulate(folder, deck, gmin_stepping=True))


def long_run(folder, preamble, params):
    deck, settings = benches.bench("sine", params, preamble=preamble, gmin=GMIN,
                                   counts=(LONG_CYCLES, LONG_FAST_CYCLES))
    solver = stepped_run(folder, deck)
    design = settings["runs"][0]
    path = folder / design["file"]
    run = measures.analyse_sine(path, design["label"], design["frequency"], design["cycles"], design["stop"],
                                settings["junctions"])
    return {"run": run, "settle": measures.settle_problems(run), "solver": solver,
            "vc": state_trace(path, design["frequency"], design["cycles"], design["stop"])}


def characterise(cell, corner, params):
    base = RUNS / cell.name
    preamble = corners.header(corner) + [f".include {base / 'memristor.spice'}"]
    base = base / corner["name"]
    found = {"solver": {}}

    deck, settings = benches.bench("sine", params, preamble=preamble, gmin=GMIN)
    found["solver"]["sine"] = stepped_run(base / "sine", deck)
    runs, found["settle"] = record_sine(settings, base / "sine")
    found["figures"] = {f"sine.{key}": value for key, value in measures.sine_figures(runs).items()}
    found["figures"].update({f"lobe.{key}": value for key, value in measures.lobe_figures(runs).items()})
    found["peak_current_na"] = runs[0].last.peak_current * 1e9
    design = settings["runs"][0]
    found["vc"] = state_trace(base / "sine" / design["file"], design["frequency"], design["cycles"], design["stop"])

    # The published circuit has no erase, so the bench's start leaves VC wherever the operating point puts it.
    # The second long run starts from VC at VSS, where an erase would leave it.
    found["long"] = long_run(base / "long", preamble, params)
    found["erased"] = long_run(base / "long_erased", preamble + [".ic v(xdut.vc)=0"], params)
    found["solver"]["long"] = found["long"]["solver"]
    found["solver"]["long_erased"] = found["erased"]["solver"]

    deck, settings = benches.bench("idle", params, preamble=preamble, gmin=GMIN)
    found["solver"]["idle"] = stepped_run(base / "idle", deck)
    idle, lines = measures.idle_figures(settings, base / "idle")
    found["figures"]["idle.current_na"] = idle["current_na"]
    found["idle_case"] = lines[-1].removeprefix("largest: ")
    found["idle_mean"] = idle_mean(settings, base / "idle")
    return found


# RESULTS

def _long_table(study_cells, results, names, key, title):
    marks = " | ".join(f"after {mark}" for mark in LONG_MARKS)
    out = ["", title, "", "VC in volts at the first sample and at the end of each cycle named.", "",
           f"| cell | corner | first | {marks} | change in cycle {LONG_CYCLES} (mV) | lowest | highest "
           f"| zero-crossing share in cycle {LONG_CYCLES} (%) | peak power (uW) | settle problems |",
           "|---|---|---|" + "---|" * len(LONG_MARKS) + "---|---|---|---|---|---|"]
    for cell in study_cells:
        for name in names:
            long = results[(cell.name, name)][key]
            vc, last = long["vc"], long["run"].last
            ends = " | ".join(f"{vc['ends'][mark - 1]:.4f}" for mark in LONG_MARKS)
            out.append(f"| {cell.name} | {name} | {vc['first']:.4f} | {ends} "
                       f"| {(vc['ends'][-1] - vc['ends'][-2]) * 1e3:.3g} | {vc['low']:.4f} | {vc['high']:.4f} "
                       f"| {last.zero_cross_share:.4g} | {last.peak_power * 1e6:.4g} | {len(long['settle'])} |")
    return out


def results_table(study_cells, results, names, rows, params, generated):
    out = [generated, "",
           f"Sine, lobe and idle benches at gmin {GMIN:g} S, f_d = {params.design_frequency:g} Hz, "
           f"I_D = {params.decay_current * 1e9:g} nA in the bench's mirror. "
           f"The state capacitor is {params.cap_columns * params.cap_rows} x cap_mim_m3_1 "
           f"{params.cap_w:g} x {params.cap_l:g} um from VC to MINUS in every cell, and every n-well is on VNW.", "",
           "| cell | devices (W/L in um) |", "|---|---|"]
    for cell in study_cells:
        out.append(f"| {cell.name}, {cell.title} | {describe(cell, params)} |")

    out += ["", "## Last cycle of the bench's sine run", "",
            "| cell | corner | zero-crossing share (%) | peak power (uW) | peak current (nA) | lobe ratio (%) "
            "| junction forward bias, floored (V) | settle problems |",
            "|---|---|---|---|---|---|---|---|"]
    for cell in study_cells:
        for name in names:
            found = results[(cell.name, name)]
            figures = found["figures"]
            out.append(f"| {cell.name} | {name} | {figures['sine.zero_cross_pct']:.4g} "
                       f"| {figures['sine.peak_power_uw']:.4g} | {found['peak_current_na']:.4g} "
                       f"| {figures['lobe.ratio_pct']:.4g} | {figures['sine.junction_forward_v']:.3g} "
                       f"| {len(found['settle'])} |")

    cycles = benches.SINE_CYCLES
    out += ["", f"## VC in the bench's run at f_d ({cycles} cycles)", "",
            "| cell | corner | VC at the start of the last cycle (V) | at its end (V) | change (mV) "
            "| lowest over the run (V) | highest (V) |", "|---|---|---|---|---|---|---|"]
    for cell in study_cells:
        for name in names:
            vc = results[(cell.name, name)]["vc"]
            start, end = vc["ends"][-2], vc["ends"][-1]
            out.append(f"| {cell.name} | {name} | {start:.4f} | {end:.4f} | {(end - start) * 1e3:.3g} "
                       f"| {vc['low']:.4f} | {vc['high']:.4f} |")

    out += _long_table(study_cells, results, names, "long",
                       f"## VC over {LONG_CYCLES} cycles at f_d from the bench's start")
    out += _long_table(study_cells, results, names, "erased",
                       f"## VC over {LONG_CYCLES} cycles at f_d from VC = 0 V (.ic)")

    out += ["", "## Idle bench", "",
            f"The bench figure is the largest magnitude of any sample. The mean is the largest magnitude of the "
            f"current averaged over each {IDLE_WINDOW * 1e6:g} us of the run, which a spike of the solver's "
            "step control cannot move.", "",
            "| cell | corner | bench figure (nA) | case | largest mean (nA) | case |", "|---|---|---|---|---|---|"]
    for cell in study_cells:
        for name in names:
            found = results[(cell.name, name)]
            mean, case = found["idle_mean"]
            out.append(f"| {cell.name} | {name} | {found['figures']['idle.current_na']:.4g} | {found['idle_case']} "
                       f"| {mean * 1e9:.4g} | {case} |")

    out += ["", "## Figures beside the memristor rows", "",
            "Each figure of the bench beside the bound of its row in the specification, which signoff judges on the "
            "extracted cell. A sine run that has not settled would make the bench's measurement stop with an error, "
            "so its sine and lobe figures are marked unsettled.", "",
            "| cell | row | limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for cell in study_cells:
        for row, figure, limit in rows:
            entries = []
            for name in names:
                found = results[(cell.name, name)]
                entry = f"{found['figures'][figure]:.4g}"
                if figure.split(".")[0] in ("sine", "lobe") and found["settle"]:
                    entry += ", unsettled"
                entries.append(entry)
            out.append(f"| {cell.name} | {row} | {limit} | " + " | ".join(entries) + " |")

    out += ["", "## Settle problems", ""]
    for cell in study_cells:
        for name in names:
            found = results[(cell.name, name)]
            listed = ([f"bench run, {problem}" for problem in found["settle"]]
                      + [f"{LONG_CYCLES} cycles, {problem}" for problem in found["long"]["settle"]]
                      + [f"{LONG_CYCLES} cycles from VC = 0, {problem}" for problem in found["erased"]["settle"]])
            out.append(f"- {cell.name}, {name}: " + ("; ".join(listed) if listed else "none"))

    out += ["", "## Operating points reached by gmin stepping", ""]
    stepped = [f"- {cell.name}, {name}, {run}: {'; '.join(lines)}" for cell in study_cells for name in names
               for run, lines in results[(cell.name, name)]["solver"].items() if lines]
    out += stepped or ["none"]
    return "\n".join(out) + "\n"


def main():
    argparse.ArgumentParser(prog=COMMAND).parse_args()
    params = memristor.PARAMS
    study_cells = cells(params)
    rows = printed_rows()
    for cell in study_cells:
        (RUNS / cell.name).mkdir(parents=True, exist_ok=True)
        (RUNS / cell.name / "memristor.spice").write_text(netlist(cell, params))

    found = corners.corners()
    results = study.run_all({(cell.name, corner["name"]): (characterise, cell, corner, params)
                             for cell in study_cells for corner in found}, WORKERS)
    names = [corner["name"] for corner in found]
    study.write_results(RESULTS, results_table(study_cells, results, names, rows, params, study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
