#!/usr/bin/env python3
import argparse
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, ngspice  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.netlist import read_current_extraction  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import MeasureError, interpolate, read_wrdata, require_end  # noqa: E402

RUNS = ROOT / "build" / "characterisation" / "disturb"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/disturb/run.py"
NETLIST = ROOT / "build" / "extracted" / "memristor.spice"

# READ DISTURB
READ_WINDOW = 20e-6             # s, one read
WINDOWS = 100                   # read windows held in one continuous read
REPORTED_WINDOWS = (1, 10, 100)
STEPS_PER_WINDOW = 100
DRIFT_LIMIT_PCT = 1.0
DISTURB_CORNERS = ("ff_hot", "tt", "ss_cold")
VC_STEP = 1e-3                  # V, preset step for d ln G / d VC
SWEEP_STEP = 1e-3               # V, held VC in the bias sweep
CAP_RAMP = 1e-6                 # s, for 1 V across the MiM units
# The steepest slope of the stack is taken only where its current stands well above the junction leakage.
STACK_FLOOR = 1e-12             # A
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
TOLERANCES = "reltol=1e-6 abstol=1e-16 vntol=1e-9"

# IDLE OVER MISMATCH
SEEDS = tuple(range(1, 41))
WORKERS = 2

TROUBLE = re.compile(r"error|failed|timestep too small|singular matrix|non-existent", re.IGNORECASE)


# MEASURES

def drift_pct(reference, value):
    if not reference > 0:
        raise MeasureError(f"reference conductance {reference:.4g} S is not positive")
    return 100 * (value - reference) / reference


def first_crossing(times, values, limit_pct):
    """First instant at which values have moved limit_pct from their first value, or None if they never do."""
    reference = values[0]
    previous = 0.0
    for index in range(1, len(times)):
        moved = abs(drift_pct(reference, values[index]))
        if moved >= limit_pct:
            fraction = (limit_pct - previous) / (moved - previous)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
        previous = moved
    return None


def reads_allowed(crossing, window):
    """Whole read windows before the drift limit; the small allowance keeps an exact multiple from rounding down."""
    if crossing is None:
        raise MeasureError("the drift never reached the limit, so the reads allowed are not measured")
    return math.floor(crossing / window * (1 + 1e-9))


def extrapolated_reads(drift_end_pct, windows, limit_pct):
    """Reads to the limit at the mean rate of the whole run, for a run that stayed inside the limit."""
    if abs(drift_end_pct) >= limit_pct:
        raise MeasureError(f"drift {drift_end_pct:.4g} % is past the limit, so the reads are measured there")
    if drift_end_pct == 0:
        return math.inf
    return math.floor(windows * limit_pct / abs(drift_end_pct))


def largest(found):
    """Key and value of the largest value; the earlier key wins a tie."""
    if not found:
        raise MeasureError("no samples to take the largest of")
    key = max(found, key=found.get)
    return key, found[key]


def log_slope(volts, values, at, step):
    """d ln(value) / dV at one voltage, by a central difference of +-step."""
    low, high = (interpolate(volts, values, at + sign * step) for sign in (-1, 1))
    if low <= 0 or high <= 0:
        raise MeasureError(f"values at {at:g} V +- {step:g} V are not positive")
    return (math.log(high) - math.log(low)) / (2 * step)


def steepest_log_slope(volts, currents, floor):
    """Largest magnitude of d ln I / dV between neighbouring points with both currents above floor.

    Returns the slope and the voltage midway between the two points.
    """
    slopes = [((math.log(b) - math.log(a)) / (v2 - v1), (v1 + v2) / 2)
              for v1, v2, a, b in zip(volts, volts[1:], currents, currents[1:]) if a > floor and b > floor]
    if not slopes:
        raise MeasureError(f"no current above {floor:g} A in the stack sweep")
    return max(slopes, key=lambda found: abs(found[0]))


def log_problems(log, status):
    problems = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if status != 0:
        problems.append(f"ngspice exited with {status}")
    return problems


# WAVEFORMS

def read_disturb(path, stop, read_voltage):
    wave = read_wrdata(path, ["i(vplus)", "v(xdut.vc)"])
    require_end(wave["time"], stop, path)
    if wave["time"][0] != 0:
        raise MeasureError(f"{path} starts at {wave['time'][0]:g} s, not at the preset VC")
    return wave["time"], [-current / read_voltage for current in wave["i(vplus)"]], wave["v(xdut.vc)"]


def disturb_figures(times, conductances, vc, window=READ_WINDOW, reported=REPORTED_WINDOWS, windows=WINDOWS,
                    limit_pct=DRIFT_LIMIT_PCT):
    start = conductances[0]
    if not start > 0:
        raise MeasureError(f"conductance {start:.4g} S at the start of the read is not positive")
    at = {count: interpolate(times, conductances, count * window) for count in reported}
    drift = {count: drift_pct(start, value) for count, value in at.items()}
    crossing = first_crossing(times, conductances, limit_pct)
    figures = {"g_start": start, "g": at, "drift": drift, "crossing": crossing,
               "vc_window": interpolate(times, vc, window) - vc[0], "vc_run": vc[-1] - vc[0]}
    if crossing is None:
        figures["reads"] = None
        end = drift_pct(start, interpolate(times, conductances, windows * window))
        figures["extrapolated"] = extrapolated_reads(end, windows, limit_pct)
    else:
        figures["reads"] = reads_allowed(crossing, window)
    return figures


def read_bias(path, stop):
    """Held-VC sweep: conductance of the cell, net current into VC, and M1, M4 and the stack alone."""
    wave = read_wrdata(path, ["i(vplus)", "i(vhold)", "i(vm1)", "i(vm4)", "i(vstack)"])
    require_end(wave["time"], stop, path)
    return {"vc": wave["time"], "cell": [-value for value in wave["i(vplus)"]], "net": wave["i(vhold)"],
            "m1": wave["i(vm1)"], "m4": [-value for value in wave["i(vm4)"]],
            "stack": [-value for value in wave["i(vstack)"]]}


def read_capacitance(path, stop):
    wave = read_wrdata(path, ["i(vcap)"])
    require_end(wave["time"], stop, path)
    capacitance = -interpolate(wave["time"], wave["i(vcap)"], stop / 2) * CAP_RAMP
    if not capacitance > 0:
        raise MeasureError(f"{path}: state capacitance {capacitance:.4g} F is not positive")
    return capacitance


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


# DECKS

def device_lines(name, drain, gate, source, body, params):
    """Lone copy of one of the cell's devices at the sizes of params, its segment nodes kept apart."""
    ports = {drain, gate, source, body}
    rows = memristor.device(params, name).devices(drain=drain, gate=gate, source=source, body=body)
    node = lambda value: value if value in ports else f"alone_{value}"  # noqa: E731
    return [f"Xalone_{m['name']} {node(m['d'])} {node(m['g'])} {node(m['s'])} {node(m['b'])} {m['model']} "
            f"w={m['w']:g} l={m['l']:g}" for m in rows]


def options(preamble):
    return [*preamble, ".option gmin=1e-18 method=gear"]


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "* wrdata keeps eight digits by default, too few for the VC step of a read at ss_cold",
            "set numdgt=12", *lines, ".endc", ".end"]


def bias_deck(preamble, params):
    read = benches.VREF + params.read_voltage
    units = params.cap_columns * params.cap_rows
    lines = ["* disturb bias: memristor with VC held at the read, M1, M4 and the M2/M3 stack alone, MiM units",
             *options(preamble), "",
             "* CELL WITH VC HELD",
             "vnw vnw 0 {vdd}", f"vminus minus 0 {benches.VREF}", f"vplus plus 0 {read:g}",
             "xprobe plus minus 0 vnw 0 memristor",
             "vhold xprobe.vc 0 0",
             "* A copy of the held VC drives the lone devices, so that their currents stay out of the cell's.",
             "evc vc 0 xprobe.vc 0 1", "",
             "* M1 ALONE",
             f"vm1_source m1_source 0 {read:g}", "vm1 m1_drain vc 0",
             *device_lines("M1", "m1_drain", "m1_drain", "m1_source", "vnw", params), "",
             "* M4 ALONE",
             "vm4 m4_drain vc 0", *device_lines("M4", "m4_drain", "0", "0", "0", params), "",
             "* STACK ALONE",
             f"vstack stack_source 0 {read:g}", *device_lines("M2", "stack_x", "vc", "stack_source", "vnw", params),
             *device_lines("M3", "minus", "vc", "stack_x", "vnw", params), "",
             "* STATE CAPACITOR",
             f"vcap cap_top 0 pwl(0 0 {CAP_RAMP:g} 1)",
             *[f"Xcap{index} cap_top 0 sky130_fd_pr__cap_mim_m3_1 w={params.cap_w:g} l={params.cap_l:g}"
               for index in range(units)], ""]
    lines += control([f"dc vhold 0 {read:g} {SWEEP_STEP:g}",
                      "* the waveform reader takes its scale from a column named time, so VC is renamed",
                      "let time = v(xprobe.vc)", "setscale time",
                      "wrdata bias.txt i(vplus) i(vhold) i(vm1) i(vm4) i(vstack)",
                      f"tran {CAP_RAMP / 100:g} {CAP_RAMP:g}", "wrdata cap.txt i(vcap)"])
    return "\n".join(lines) + "\n", read


def read_deck(preamble, params, level):
    read = benches.VREF + params.read_voltage
    step = READ_WINDOW / STEPS_PER_WINDOW
    stop = WINDOWS * READ_WINDOW
    lines = [f"* disturb: memristor in a read from VC = {level:g} V for {WINDOWS} read windows, DECAY at VSS",
             *options(preamble),
             "* Tight tolerances, because with the defaults the operating point at the preset VC is off by up to",
             "* 1e-5 of G, which shows as a step in the first nanoseconds and is all of the drift at ss_cold.",
             f".option {TOLERANCES}", "",
             "* CELL IN A READ",
             "xdut plus minus 0 vnw 0 memristor",
             "vnw vnw 0 {vdd}", f"vminus minus 0 {benches.VREF}", f"vplus plus 0 {read:g}",
             f".ic v(xdut.vc)={level:g}", ""]
    lines += control([f"tran {step:g} {stop:g} 0 {step:g}", "wrdata disturb.txt i(vplus) v(xdut.vc)"])
    return "\n".join(lines) + "\n", stop


# RUNS

def simulate(folder, deck):
    log, status = ngspice.run(folder, "deck.sp", deck)
    problems = log_problems(log, status)
    if problems:
        raise RuntimeError(f"{folder.relative_to(ROOT)}: " + "; ".join(problems[:3]))


def disturb_levels(params):
    """Every stored level, highest conductance (lowest VC) first."""
    return [("highest" if index == 0 else f"level {index + 1}", level) for index, level in enumerate(params.levels)]


def characterise_disturb(corner, netlist, params):
    preamble = corners.header(corner) + [f".include {netlist}"]
    base = RUNS / "read" / corner["name"]

    deck, read = bias_deck(preamble, params)
    simulate(base / "bias", deck)
    bias = read_bias(base / "bias" / "bias.txt", read)
    capacitance = read_capacitance(base / "bias" / "cap.txt", CAP_RAMP)
    thermal = BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)
    slope, slope_vc = steepest_log_slope(bias["vc"], bias["stack"], STACK_FLOOR)
    n = -1 / (thermal * slope)
    stack = {"capacitance": capacitance, "thermal": thermal, "n": n, "slope_vc": slope_vc,
             "slope_current": interpolate(bias["vc"], bias["stack"], slope_vc)}

    found = []
    for name, level in disturb_levels(params):
        deck, stop = read_deck(preamble, params, level)
        folder = base / f"vc_{level:g}"
        simulate(folder, deck)
        figures = disturb_figures(*read_disturb(folder / "disturb.txt", stop, params.read_voltage))
        at = {key: interpolate(bias["vc"], values, level) for key, values in bias.items() if key != "vc"}
        conductance_slope = log_slope(bias["vc"], bias["cell"], level, VC_STEP)
        charge = READ_WINDOW / capacitance
        if not figures["vc_window"]:
            raise MeasureError(f"{folder}: VC did not move in the first window, so the cell's capacitance is unknown")
        figures.update({
            "name": name, "level": level, "m1": at["m1"], "m4": at["m4"], "net": at["net"],
            "rest": at["net"] - at["m1"] + at["m4"], "slope": conductance_slope,
            "cell_capacitance": at["net"] * READ_WINDOW / figures["vc_window"],
            "hand_nut": -100 * at["m1"] * charge / (n * thermal),
            "hand_m1": 100 * conductance_slope * at["m1"] * charge,
            "hand_m4": -100 * conductance_slope * at["m4"] * charge,
            "hand_net": 100 * conductance_slope * at["net"] * charge,
        })
        found.append(figures)
    return stack, found


def characterise_idle(corner, seed, netlist, params):
    preamble = corners.header(corner, seed=seed) + [f".include {netlist}"]
    folder = RUNS / "idle" / corner["name"] / ("nominal" if seed is None else f"seed_{seed}")
    deck, settings = benches.bench("idle", params, preamble=preamble)
    simulate(folder, deck)
    return idle_cases(settings, folder)


def idle_limit():
    table = tomllib.loads(corners.LIMITS.read_text())
    rows = [spec for spec in table.get("spec", []) if spec.get("name") == "idle_current"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{corners.LIMITS} has no single idle_current row with a max")
    return rows[0]["max"]


# RESULTS

def reads_text(figures):
    if figures["reads"] is not None:
        return str(figures["reads"]), f"{figures['crossing'] * 1e6:.4g}"
    extrapolated = figures["extrapolated"]
    estimate = "no drift resolved" if math.isinf(extrapolated) else f"about {extrapolated:.3g} by extrapolation"
    return f"more than {WINDOWS} ({estimate})", f"more than {WINDOWS * READ_WINDOW * 1e6:g}"


def disturb_tables(disturb, params):
    read_mv = params.read_voltage * 1e3
    lines = ["## Read disturb", "",
             f"The read holds PLUS at VREF + {read_mv:g} mV from the preset VC for {WINDOWS} windows of "
             f"{READ_WINDOW * 1e6:g} us, with MINUS at VREF and DECAY at VSS. G is I(PLUS) over the read voltage, "
             "and the drift is taken from G at the start of the read. The columns give G and its drift after 1, 10 "
             "and 100 read windows.", "",
             "| corner | level | VC (V) | G start (nS) | G after 1 (nS) | G after 10 (nS) | G after 100 (nS) "
             "| drift after 1 (%) | drift after 10 (%) | drift after 100 (%) | VC change over the run (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (_, found) in disturb.items():
        for figures in found:
            g = figures["g"]
            drift = figures["drift"]
            lines.append(f"| {name} | {figures['name']} | {figures['level']:g} | {figures['g_start'] * 1e9:.5g} | "
                         + " | ".join(f"{g[count] * 1e9:.5g}" for count in REPORTED_WINDOWS) + " | "
                         + " | ".join(f"{drift[count]:.3g}" for count in REPORTED_WINDOWS)
                         + f" | {figures['vc_run'] * 1e3:.4g} |")

    lines += ["", f"### Reads allowed for at most {DRIFT_LIMIT_PCT:g} % drift", "",
              "| corner | level | reads allowed | longest single read (us) |", "|---|---|---|---|"]
    for name, (_, found) in disturb.items():
        for figures in found:
            reads, longest = reads_text(figures)
            lines.append(f"| {name} | {figures['name']} | {reads} | {longest} |")

    lines += ["", "### Hand values", "",
              f"C is the MiM units alone. n is from the steepest slope of the lone M2/M3 stack's current against VC "
              f"at the read bias, where that current is above {STACK_FLOOR * 1e12:g} pA. Where the slope lies at "
              "that floor, it is still steepening there, and n at lower currents is smaller.", "",
              "| corner | C (pF) | UT (mV) | n | VC of the slope (V) | stack current there (pA) | 1 / (n UT) (1/V) |",
              "|---|---|---|---|---|---|---|"]
    for name, (stack, _) in disturb.items():
        lines.append(f"| {name} | {stack['capacitance'] * 1e12:.4g} | {stack['thermal'] * 1e3:.4g} | "
                     f"{stack['n']:.3g} | {stack['slope_vc']:.4g} | {stack['slope_current'] * 1e12:.3g} | "
                     f"{1 / (stack['n'] * stack['thermal']):.4g} |")

    lines += ["",
              "Currents are into VC with VC held at the level, except M4's, which is out of VC. The rest is the held "
              "cell's net current less lone copies of M1 and M4, which is the leakage of the extracted diffusions "
              "and gmin. The cell's C is the net current times one window over the VC step in the first window of "
              "the read. The changes of G are for one window: the review's form -I_M1 t / (C n UT), and the "
              "measured d ln G / d VC times the VC step that M1, M4 or the net current gives on C.", "",
              "| corner | VC (V) | I_M1 (pA) | I_M4 (pA) | rest (pA) | net (pA) | cell's C (pF) "
              "| d ln G / d VC (1/V) | n UT form (%) | M1 part (%) | M4 part (%) | net, hand (%) | simulated (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (_, found) in disturb.items():
        for f in found:
            lines.append(f"| {name} | {f['level']:g} | {f['m1'] * 1e12:.4g} | {f['m4'] * 1e12:.4g} | "
                         f"{f['rest'] * 1e12:.4g} | {f['net'] * 1e12:.4g} | {f['cell_capacitance'] * 1e12:.4g} | "
                         f"{f['slope']:.4g} | {f['hand_nut']:.3g} | {f['hand_m1']:.3g} | {f['hand_m4']:.3g} | "
                         f"{f['hand_net']:.3g} | {f['drift'][1]:.3g} |")
    return lines


def idle_tables(idle, limit, seeds):
    lines = ["", "## Idle current over mismatch", "",
             f"PLUS = MINUS = VREF for {benches.IDLE_STOP * 1e3:g} ms on the idle bench. Each figure is the largest "
             f"magnitude of the input current over the run, over mismatch seeds {seeds[0]} to {seeds[-1]} "
             f"({len(seeds)} samples). The idle_current row is at most {limit:g} nA.", "",
             "| corner | case | nominal (nA) | mean (nA) | largest (nA) | seed of the largest | held |",
             "|---|---|---|---|---|---|---|"]
    for name, rows in idle.items():
        for row in rows:
            held = "yes" if row["largest"] * 1e9 <= limit and row["nominal"] * 1e9 <= limit else "no"
            lines.append(f"| {name} | {row['case']} | {row['nominal'] * 1e9:.4g} | {row['mean'] * 1e9:.4g} | "
                         f"{row['largest'] * 1e9:.4g} | {row['seed']} | {held} |")
    return lines


def main():
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args()
    netlist = NETLIST
    params = memristor.PARAMS
    try:
        read_current_extraction(ROOT)
    except ValueError as error:
        sys.exit(str(error))
    limit = idle_limit()
    found = {corner["name"]: corner for corner in corners.corners()}
    missing = [name for name in DISTURB_CORNERS if name not in found]
    if missing:
        sys.exit(f"the specification has no corner {', '.join(missing)}")

    jobs = {("read disturb", name, None): (characterise_disturb, found[name], netlist, params)
            for name in DISTURB_CORNERS}
    jobs.update({("idle", name, seed): (characterise_idle, found[name], seed, netlist, params)
                 for name in DISTURB_CORNERS for seed in (None, *SEEDS)})
    results, failures = ngspice.run_jobs(jobs, WORKERS, (RuntimeError, MeasureError, ValueError))
    if failures:
        for (kind, name, seed), error in failures.items():
            print(f"{kind} at {name}" + (f", seed {seed}" if kind == "idle" else "") + f": {error}", file=sys.stderr)
        return 1
    disturb = {name: result for (kind, name, _), result in results.items() if kind == "read disturb"}
    samples = {(name, seed): result for (kind, name, seed), result in results.items() if kind == "idle"}

    idle = {name: summarise_idle(samples[(name, None)], {seed: samples[(name, seed)] for seed in SEEDS})
            for name in DISTURB_CORNERS}
    lines = [f"Generated by `{COMMAND}` on the extracted memristor netlist, one ngspice thread per run; do not edit.",
             ""]
    lines += disturb_tables(disturb, params) + idle_tables(idle, limit, SEEDS)
    RESULTS.write_text("\n".join(lines) + "\n")
    print(RESULTS.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
