import json
from pathlib import Path

from .cells import memristor
from .layout.primitives import Mos
from .templates import render

BENCHES = ["idle", "sine", "lobe", "retention", "psrr", "loop"]

VREF = 0.9
AMPLITUDE = 0.6
GMIN = 1e-18

# The sine starts from the erased level, below the level that M1 charges VC to at the first peak, because M4
# lowers VC only by about I_D / (C f) per cycle.
ERASE_CURRENT = 1e-6
ERASE_TIME = 1e-6
# At ten times the design frequency M1 tops VC up only a little at each peak, so the loop area settles by about a
# quarter of what is left in each cycle and needs many more cycles than at f_d.
SINE_CYCLES = 6
FAST_CYCLES = 40
STEPS_PER_CYCLE = 1000

IDLE_STOP = 1e-3
IDLE_STEP = 10e-6

RETENTION_HOLD = 1.0
READ_TIME = 100e-6
READ_SAMPLE = 0.9               # share of the read window at which G is taken
EDGE = 1e-6
RETENTION_STEP = 1e-3


def _rounded(value):
    """The value as the decks print it, so that settings and deck agree."""
    return float(f"{value:.9g}")


def _mirror(params):
    """Diode-connected nfet of M4's size, drain and gate on DECAY."""
    mos = Mos("MIRROR", params.m4_flavour, params.m4_w, params.m4_l)
    return mos.devices(drain="decay", gate="decay", source="0", body="0")


def _common(params, preamble, gmin):
    return {"preamble": list(preamble), "gmin": gmin, "vref": VREF, "mirror": _mirror(params),
            "decay_current": params.decay_current}


def sine(params, bench="sine", preamble=(), gmin=GMIN, counts=(SINE_CYCLES, FAST_CYCLES)):
    runs = []
    for label, file, frequency, cycles in (("f_d", f"{bench}_fd.txt", params.design_frequency, counts[0]),
                                           ("10 f_d", f"{bench}_10fd.txt", 10 * params.design_frequency, counts[1])):
        period = 1 / frequency
        # a quarter cycle past the last rising crossing, so that it lies inside the run
        runs.append({"label": label, "file": file, "frequency": frequency, "cycles": cycles,
                     "step": _rounded(period / STEPS_PER_CYCLE), "stop": _rounded((cycles + 0.25) * period)})
    # The lobe needs only V and I, so that it still runs on a faulted layout whose state node has lost its name.
    probes = ["v(plus)", "v(minus)", "i(vplus)"]
    junctions = bench == "sine"
    if junctions:
        probes += ["v(vnw)", "v(xdut.vc)", "v(xdut.x)"]
    erase = [(0, ERASE_CURRENT), (ERASE_TIME, ERASE_CURRENT), (ERASE_TIME + EDGE, params.decay_current)]
    deck = render("benches/sine.sp.j2", bench=bench, amplitude=AMPLITUDE, runs=runs, probes=probes,
                  erase_pwl=" ".join(f"{t:.9g} {i:.9g}" for t, i in erase), erase_time=ERASE_TIME,
                  **_common(params, preamble, gmin))
    settings = {"bench": bench, "junctions": junctions,
                "runs": [{key: run[key] for key in ("label", "file", "frequency", "cycles", "stop")} for run in runs]}
    return deck, settings


def idle(params, preamble=(), gmin=GMIN):
    cells = []
    for index, level in enumerate(params.levels):
        cells.append({"name": f"hold{index}", "decay": "0", "vc": level, "label": f"hold, VC at {level:g} V"})
    cells.append({"name": "erased", "decay": "0", "vc": 0.0, "label": "hold, erased (VC at VSS)"})
    cells.append({"name": "emulate", "decay": "decay", "vc": None, "label": "emulate, VC from the operating point"})
    cells.append({"name": "erase", "decay": "erase", "vc": None, "label": "erase (DECAY at VDD)"})
    for cell in cells:
        cell["source"] = f"plus_{cell['name']}"
    deck = render("benches/idle.sp.j2", cells=cells, step=IDLE_STEP, stop=IDLE_STOP, file="idle.txt",
                  **_common(params, preamble, gmin))
    settings = {"bench": "idle", "file": "idle.txt", "stop": IDLE_STOP,
                "sources": {f"v{cell['source']}": cell["label"] for cell in cells}}
    return deck, settings


def retention(params, preamble=(), gmin=GMIN):
    high = VREF + params.read_voltage
    second = READ_TIME + EDGE + RETENTION_HOLD
    stop = _rounded(second + EDGE + READ_TIME)
    pwl = [(0, high), (READ_TIME, high), (READ_TIME + EDGE, VREF), (second, VREF), (second + EDGE, high), (stop, high)]
    middle = params.levels[len(params.levels) // 2]
    deck = render("benches/retention.sp.j2", hold=RETENTION_HOLD, pwl=pwl, vc=middle, step=RETENTION_STEP,
                  stop=stop, file="retention.txt", **_common(params, preamble, gmin))
    settings = {"bench": "retention", "file": "retention.txt", "stop": stop, "read_voltage": params.read_voltage,
                "reads": [READ_SAMPLE * READ_TIME, second + EDGE + READ_SAMPLE * READ_TIME]}
    return deck, settings


def bench(name, params=memristor.PARAMS, **options):
    if name in ("sine", "lobe"):
        return sine(params, bench=name, **options)
    return {"idle": idle, "retention": retention, "psrr": psrr, "loop": loop, "step": step}[name](params, **options)


def write(folder, name, params=memristor.PARAMS, **options):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, settings = bench(name, params, **options)
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.json").write_text(json.dumps(settings, indent=1) + "\n")
    return folder / f"{name}.sp"


# READ-OUT BENCHES
# Three cells on the column, each row at the read voltage, and a fourth cell as the meter that finds the levels.

ROWS = ["row1", "row2", "row3"]
HOLD_INDUCTANCE = 1e9           # H, about 6e13 Ohm at 10 kHz
LOAD = 1e-12                    # F on OUT
PSRR_FREQUENCY = 1e4
SEARCH_STEPS = 36
SEARCH_LOW = -0.2               # V of VC; below VSS is past the erased level
SEARCH_HIGH = 1.2               # V of VC; above the lowest level at every corner
AC_POINTS = 20                  # per decade
LOOP_START = 1.0
LOOP_STOP = 1e9


def _level_current(params, conductance_ns):
    return conductance_ns * 1e-9 * params.read_voltage


def _readout_common(params, preamble, gmin):
    return {"preamble": list(preamble), "gmin": gmin, "vref": VREF, "read": params.read_voltage, "rows": ROWS,
            "inductance": HOLD_INDUCTANCE, "load": LOAD, "search_low": SEARCH_LOW, "search_steps": SEARCH_STEPS,
            "points": AC_POINTS}


def psrr(params, preamble=(), gmin=GMIN):
    highest = max(params.weight_levels_ns)
    current = _level_current(params, highest)
    deck = render("benches/psrr.sp.j2", current=current, search_high=SEARCH_HIGH, dc_file="psrr_dc.txt",
                  ac_file="psrr_ac.txt", start=PSRR_FREQUENCY / 10, stop=PSRR_FREQUENCY * 10,
                  **_readout_common(params, preamble, gmin))
    settings = {"bench": "psrr", "rows": ROWS, "frequency": PSRR_FREQUENCY, "dc_file": "psrr_dc.txt",
                "ac_file": "psrr_ac.txt", "level_ns": highest, "read_voltage": params.read_voltage}
    return deck, settings


def _loop_cases(params, bench):
    """The levels to search and the three cases of the loop: read at the lowest and the highest level, and program
    mode at the highest."""
    highest, lowest = max(params.weight_levels_ns), min(params.weight_levels_ns)
    levels = [{"name": "vc_high", "current": _level_current(params, highest)},
              {"name": "vc_low", "current": _level_current(params, lowest)}]
    cases = []
    for name, label, level, conductance, program in (
            ("lowest", "read, cells at the lowest level", "vc_low", lowest, False),
            ("highest", "read, cells at the highest level", "vc_high", highest, False),
            ("program", "program mode, PROG at VDD, cells at the highest level", "vc_high", highest, True)):
        cases.append({"name": name, "label": label, "level": level, "level_ns": conductance, "program": program,
                      "dc_file": f"{bench}_{name}_dc.txt", "voltage_file": f"{bench}_{name}_v.txt",
                      "current_file": f"{bench}_{name}_i.txt", "file": f"{bench}_{name}.txt"})
    return levels, cases


def loop(params, preamble=(), gmin=GMIN):
    levels, cases = _loop_cases(params, "loop")
    deck = render("benches/loop.sp.j2", levels=levels, cases=cases, search_high=SEARCH_HIGH, start=LOOP_START,
                  stop=LOOP_STOP, **_readout_common(params, preamble, gmin))
    settings = {"bench": "loop", "rows": ROWS, "read_voltage": params.read_voltage,
                "cases": [{key: case[key] for key in ("name", "label", "level_ns", "dc_file", "voltage_file",
                                                      "current_file")} for case in cases]}
    return deck, settings


# CLOSED-LOOP STEP
# Not a signoff bench: the characterisation compares its overshoots with the loop bench's loop gain.

STEP = 1e-3                     # V, in vinj and on VREF
CURRENT_STEP = 2e-9             # A, in iinj; OUT takes it through Rf, about 8 mV
STEP_RELTOL = 1e-5              # the steps move COL by microvolts and its current by picoamperes
STEP_DELAY = 1e-6
STEP_EDGE = 1e-9
STEP_STOP = 11e-6
STEP_TIME = 1e-9


def step(params, preamble=(), gmin=GMIN):
    levels, cases = _loop_cases(params, "step")
    deck = render("benches/step.sp.j2", levels=levels, cases=cases, search_high=SEARCH_HIGH, voltage_step=STEP,
                  current_step=CURRENT_STEP, reltol=STEP_RELTOL, delay=STEP_DELAY, edge=STEP_EDGE, stop=STEP_STOP,
                  tran_step=STEP_TIME, **_readout_common(params, preamble, gmin))
    settings = {"bench": "step", "voltage_step": STEP, "current_step": CURRENT_STEP, "delay": STEP_DELAY,
                "edge": STEP_EDGE, "stop": STEP_STOP,
                "cases": [{key: case[key] for key in ("name", "label", "file", "voltage_file", "current_file")}
                          for case in cases]}
    return deck, settings
