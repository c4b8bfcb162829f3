import cmath
import math
from pathlib import Path

import numpy

from .waves import MeasureError, data_rows, interpolate, read_wrdata, require_end, require_rising

# A held level counts as held when each V(VC) and the column current are within this share of the level, and the
# meter's search as found when its current is within METER_TOLERANCE of the level's.
LEVEL_TOLERANCE = 0.01
METER_TOLERANCE = 1e-3
FREQUENCY_TOLERANCE = 1e-6


def read_printed(path, names):
    """Values of an ngspice print redirected to a file, one 'name = value' line each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no operating-point file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        if not equals or not name:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} printed twice")
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_complex(path, names):
    """Frequency and each complex vector of an AC wrdata file, whose header names a vector once for its real part
    and once for its imaginary part."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no AC file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header != expected:
        raise MeasureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(expected)!r}")
    frequency, vectors = [], {name: [] for name in names}
    for values in data_rows(path, lines, len(header)):
        frequency.append(values[0])
        for index, name in enumerate(names):
            vectors[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    require_rising(path, frequency, "frequency")
    return frequency, vectors


def at_frequency(frequency, values, wanted, path=""):
    """The value at one swept frequency, which must be a point of the sweep."""
    for point, value in zip(frequency, values):
        if abs(point - wanted) <= FREQUENCY_TOLERANCE * wanted:
            return value
    raise MeasureError(f"{path}: {wanted:g} Hz is not a point of the sweep")


# HELD LEVELS

def _off(value, target):
    return abs(value - target) > LEVEL_TOLERANCE * abs(target)


def held_level(settings, path, level_ns):
    """Operating-point figures of a bench whose cells are held at one level; a level not held fails."""
    rows = settings["rows"]
    names = ["v(col)", "v(vref)", "v(out)", "i(vmeter_plus)"]
    for row in rows:
        names += [f"v(x{row}.vc)", f"v(hold_{row})", f"i(v{row})"]
    values = read_printed(path, names)
    target = level_ns * 1e-9 * settings["read_voltage"]

    meter = -values["i(vmeter_plus)"]
    if abs(meter - target) > METER_TOLERANCE * target:
        raise MeasureError(f"{path}: the meter's search ended at {meter * 1e9:.4g} nA, not the level's "
                           f"{target * 1e9:.4g} nA, so no VC gives {level_ns:g} nS")
    problems = []
    for row in rows:
        held, level = values[f"v(x{row}.vc)"], values[f"v(hold_{row})"]
        if _off(held, level):
            problems.append(f"VC of {row} at {held:.4g} V, not its level's {level:.4g} V")
    column = -sum(values[f"i(v{row})"] for row in rows)
    if _off(column, len(rows) * target):
        problems.append(f"column current {column * 1e9:.4g} nA, not {len(rows)} x {target * 1e9:.4g} nA")
    if problems:
        raise MeasureError(f"{path}: the level is not held: " + "; ".join(problems))

    figures = {"out_v": values["v(out)"], "col_offset_mv": 1e3 * (values["v(col)"] - values["v(vref)"]),
               "column_current_na": 1e9 * column}
    for row in rows:
        figures[f"vc_{row}_v"] = values[f"v(x{row}.vc)"]
    return figures


# PSRR

def psrr_figures(settings, folder):
    folder = Path(folder)
    figures = held_level(settings, folder / settings["dc_file"], settings["level_ns"])
    path = folder / settings["ac_file"]
    frequency, vectors = read_complex(path, ["v(vdd)", "v(out)"])
    supply = at_frequency(frequency, vectors["v(vdd)"], settings["frequency"], path)
    out = at_frequency(frequency, vectors["v(out)"], settings["frequency"], path)
    if abs(supply) == 0:
        raise MeasureError(f"{path}: no ripple on VDD")
    if abs(out) == 0:
        raise MeasureError(f"{path}: no ripple on OUT, so the rejection is undefined")
    return {"psrr_db": 20 * math.log10(abs(supply) / abs(out)), **figures}


# LOOP GAIN

def loop_gain(voltage_run, current_run):
    """Loop gain by Middlebrook's double injection from the two AC runs at the same frequencies.

    The voltage run gives Tv = -V(FB) / V(COL); in the current run a unit current enters COL and i(vinj) of it
    goes on into FB, so Ti = i(vinj) / (1 - i(vinj)). T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    frequency, voltages = voltage_run
    current_frequency, currents = current_run
    if len(frequency) != len(current_frequency) or any(
            abs(a - b) > FREQUENCY_TOLERANCE * a for a, b in zip(frequency, current_frequency)):
        raise MeasureError("the voltage and current injection runs are at different frequencies")
    gains = []
    for col, fb, into_fb in zip(voltages["v(col)"], voltages["v(fb)"], currents["i(vinj)"]):
        if col == 0 or into_fb == 1:
            raise MeasureError("an injection run has no signal on its forward side")
        tv = -fb / col
        ti = into_fb / (1 - into_fb)
        if tv + ti + 2 == 0:
            raise MeasureError("the loop gain is undefined at a frequency of the sweep")
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return frequency, gains


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point, whose phase lies in (-180, 180]."""
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def phase_margin(frequency, gains):
    """Phase margin in degrees and crossover frequency of a loop gain with exactly one unity crossing."""
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] < 1:
        raise MeasureError(f"the loop gain is {magnitudes[0]:.3g} at {frequency[0]:g} Hz, below one")
    if gains[0].real <= 0:
        raise MeasureError(f"the loop gain at {frequency[0]:g} Hz has phase {math.degrees(cmath.phase(gains[0])):.1f} "
                           f"degrees, so the loop is not negative feedback there")
    crossings = [index for index in range(1, len(gains))
                 if (magnitudes[index - 1] >= 1) != (magnitudes[index] >= 1)]
    if not crossings:
        raise MeasureError(f"the loop gain does not cross unity up to {frequency[-1]:g} Hz")
    if len(crossings) > 1:
        listed = ", ".join(f"{frequency[index]:.4g} Hz" for index in crossings)
        raise MeasureError(f"the loop gain crosses unity {len(crossings)} times, near {listed}")
    index = crossings[0]
    phases = unwrapped_phase(gains)
    low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
    db_low, db_high = 20 * math.log10(magnitudes[index - 1]), 20 * math.log10(magnitudes[index])
    share = db_low / (db_low - db_high)
    crossover = 10 ** (low + share * (high - low))
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
    return 180 + phase, crossover


def loop_figures(settings, folder):
    folder = Path(folder)
    figures, lines = {}, []
    margins = {}
    for case in settings["cases"]:
        name = case["name"]
        held = held_level(settings, folder / case["dc_file"], case["level_ns"])
        voltage_run = read_complex(folder / case["voltage_file"], ["v(col)", "v(fb)"])
        current_run = read_complex(folder / case["current_file"], ["i(vinj)"])
        try:
            margin, crossover = phase_margin(*loop_gain(voltage_run, current_run))
        except MeasureError as error:
            raise MeasureError(f"{case['label']}: {error}") from None
        margins[name] = margin
        figures[f"{name}_phase_margin_deg"] = margin
        figures[f"{name}_crossover_hz"] = crossover
        for key, value in held.items():
            figures[f"{name}_{key}"] = value
        lines.append(f"{case['label']}: phase margin {margin:.2f} degrees at {crossover:.4g} Hz")
    if not margins:
        raise MeasureError("the loop bench has no case")
    return {"phase_margin_deg": min(margins.values()), **figures}, lines


# CLOSED-LOOP STEP
# Overshoot and phase margin of a loop of one integrator and one pole, whose closed loop is second order.
SETTLED_SHARE = 0.1             # of the run, before the step and at its end, over which the levels are taken
SETTLED_TOLERANCE = 0.01        # of the step: largest spread of the response over the level's span
STILL = 1e-9                    # a change below this share of the level is rounding, not a response


def before_step(times, values, delay, stop):
    """Values over the span before the step from which its level is taken.

    The first instants of a transient carry the solver's start, so the span ends at the step and is at most half
    the delay.
    """
    span = min(SETTLED_SHARE * (stop - delay), delay / 2)
    return [value for time, value in zip(times, values) if delay - span <= time < delay]


def overshoot_pct(times, values, delay, stop):
    """Overshoot of a step response in per cent of its final change, taken between delay and stop."""
    span = SETTLED_SHARE * (stop - delay)
    before = before_step(times, values, delay, stop)
    after = [value for time, value in zip(times, values) if time > delay]
    final = [value for time, value in zip(times, values) if time >= stop - span]
    if len(before) < 2 or len(final) < 2 or not after:
        raise MeasureError("the step response has too few points before the step or at its end")
    start, end = sum(before) / len(before), sum(final) / len(final)
    change = end - start
    if abs(change) <= STILL * max(abs(start), abs(end)):
        raise MeasureError("the response does not move with the step")
    for level, name in ((before, "before the step"), (final, "at the end")):
        if (max(level) - min(level)) > SETTLED_TOLERANCE * abs(change):
            raise MeasureError(f"the response is not settled {name}: it moves by {max(level) - min(level):.3g} "
                               f"against a step of {abs(change):.3g}")
    peak = max(after) if change > 0 else min(after)
    return max(0.0, 100 * (peak - end) / change)


def damping_from_overshoot(overshoot):
    if overshoot <= 0:
        return 1.0
    logarithm = math.log(overshoot / 100)
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def margin_from_damping(damping):
    """Phase margin in degrees of an integrator and one pole whose closed loop has this damping."""
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def overshoot_from_margin(margin):
    """Overshoot in per cent of the second-order closed loop of an integrator and one pole with this margin."""
    if not 0 < margin < 90:
        raise MeasureError(f"a phase margin of {margin:.3g} degrees has no second-order overshoot")
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if margin_from_damping(middle) < margin else (low, middle)
    damping = (low + high) / 2
    if damping >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def closed_loop_step(frequency, gains, window, top):
    """Unit step response of T / (1 + T) from the loop gain's sweep, by an inverse FFT over frequencies up to top
    in steps of 1 / window. Returns the instants and the response.

    Magnitude and phase are interpolated linearly on log f, and below the sweep the response takes its first point.
    """
    frequency, gains = numpy.asarray(frequency, dtype=float), numpy.asarray(gains, dtype=complex)
    if top > frequency[-1]:
        raise MeasureError(f"the sweep ends at {frequency[-1]:g} Hz, below the step's bandwidth of {top:g} Hz")
    closed = gains / (1 + gains)
    points = int(round(window * top))
    grid = numpy.arange(points + 1) / window
    logs = numpy.log10(numpy.clip(grid, frequency[0], None))
    magnitude = numpy.interp(logs, numpy.log10(frequency), numpy.log(numpy.abs(closed)))
    phase = numpy.interp(logs, numpy.log10(frequency), numpy.unwrap(numpy.angle(closed)))
    response = numpy.exp(magnitude + 1j * phase)
    response[0] = response[0].real
    samples = 2 * points
    step = numpy.cumsum(numpy.fft.irfft(response, samples))
    times = numpy.arange(samples) * window / samples
    return times, step


def predicted_overshoot_pct(frequency, gains, window, top):
    """Overshoot of the closed loop's step response computed from its loop gain, over the first half of window."""
    times, step = closed_loop_step(frequency, gains, window, top)
    half = step[: len(step) // 2]
    final = numpy.mean(half[int(0.8 * len(half)):])
    if final <= 0:
        raise MeasureError("the closed loop computed from the loop gain does not follow its input")
    return max(0.0, 100 * (numpy.max(half) - final) / final)


def _change(wave, name, delay, stop, path):
    """A waveform less its level before the step."""
    times, values = wave["time"], wave[name]
    before = before_step(times, values, delay, stop)
    if len(before) < 2:
        raise MeasureError(f"{path}: too few points before the step")
    level = sum(before) / len(before)
    return [value - level for value in values]


def break_step(settings, folder, case):
    """Step response of T / (1 + T) from the steps of vinj and iinj at the loop's break: 1 less the COL side's
    share of each, which are the steps of 1 / (1 + Tv) and 1 / (1 + Ti)."""
    folder = Path(folder)
    delay, edge, stop = settings["delay"], settings["edge"], settings["stop"]
    runs = {}
    for key, name in (("voltage_file", "v(col)"), ("current_file", "i(vsense)")):
        path = folder / case[key]
        wave = read_wrdata(path, [name])
        require_end(wave["time"], stop, path)
        runs[key] = (wave["time"], _change(wave, name, delay, stop, path))
    times, voltage = runs["voltage_file"]
    current_times, current = runs["current_file"]
    response = []
    for time, column in zip(times, voltage):
        applied = min(1.0, max(0.0, (time - delay) / edge))
        into_col = interpolate(current_times, current, time)
        response.append(applied - column / settings["voltage_step"] - into_col / settings["current_step"])
    return times, response


def step_figures(settings, folder):
    figures = {}
    for case in settings["cases"]:
        times, response = break_step(settings, folder, case)
        figures[f"{case['name']}_break_overshoot_pct"] = overshoot_pct(times, response, settings["delay"],
                                                                       settings["stop"])
        path = Path(folder) / case["file"]
        wave = read_wrdata(path, ["v(col)"])
        require_end(wave["time"], settings["stop"], path)
        figures[f"{case['name']}_vref_overshoot_pct"] = overshoot_pct(wave["time"], wave["v(col)"],
                                                                      settings["delay"], settings["stop"])
    return figures
