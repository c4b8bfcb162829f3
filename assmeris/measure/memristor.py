import math
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, crossings, interpolate, read_wrdata, require_end

LOOP_COLUMNS = ["v(plus)", "v(minus)", "i(vplus)"]
JUNCTION_COLUMNS = ["v(vnw)", "v(xdut.vc)", "v(xdut.x)"]

# SETTLING
# A figure must change by less than the change tolerance over the last cycle, and the drift left after it, taken
# from the last three cycles as a geometric series, must be under the remaining tolerance. A change under the noise
# share of the figure, plus a hundredth of the area floor or of a share's remaining tolerance, is solver noise and
# counts as none.
SETTLE_RELATIVE = 0.01          # change over the last cycle: peak current, peak power and loop area
SETTLE_REMAINING = 0.001        # drift left: the same three figures
SETTLE_AREA_FLOOR = 1e-4        # loop area, as a share of peak voltage times peak current, added to both
SETTLE_SHARE_POINTS = 0.05      # change over the last cycle of each zero-crossing share, in percentage points
SETTLE_SHARE_REMAINING = 0.005  # drift left of each share, in percentage points
SETTLE_NOISE = 1e-5


@dataclass
class Cycle:
    peak_current: float         # A, largest magnitude over the cycle
    rise_current: float         # A, at the rising zero crossing of V(PLUS, MINUS)
    fall_current: float         # A, at the falling zero crossing
    peak_power: float           # W, largest V(PLUS, MINUS) x I
    area: float                 # V A, sum of abs(integral of I dV) over the two half cycles
    peak_voltage: float         # V, largest magnitude of V(PLUS, MINUS)

    @property
    def rise_share(self):
        return 100 * abs(self.rise_current) / self.peak_current

    @property
    def fall_share(self):
        return 100 * abs(self.fall_current) / self.peak_current

    @property
    def zero_cross_share(self):
        return max(self.rise_share, self.fall_share)


@dataclass
class SineRun:
    label: str
    frequency: float
    cycles: list                # the last three whole cycles, earliest first
    junction_bias: float        # V, largest forward bias over the whole run, negative when every junction is reversed;
                                # None where the run did not record the inner nodes

    @property
    def last(self):
        return self.cycles[-1]


def _half_area(times, volts, amps, start, end):
    """Integral of I dV from start to end, with the end points interpolated."""
    inside = [index for index, t in enumerate(times) if start < t < end]
    v = [interpolate(times, volts, start)] + [volts[i] for i in inside] + [interpolate(times, volts, end)]
    i = [interpolate(times, amps, start)] + [amps[k] for k in inside] + [interpolate(times, amps, end)]
    return sum((i[k] + i[k + 1]) / 2 * (v[k + 1] - v[k]) for k in range(len(v) - 1))


def cycle_figures(times, volts, amps, rise, fall, next_rise):
    if not rise < fall < next_rise:
        raise MeasureError(f"crossings out of order: rise {rise:g} s, fall {fall:g} s, next rise {next_rise:g} s")
    inside = [index for index, t in enumerate(times) if rise <= t <= next_rise]
    rise_current = interpolate(times, amps, rise)
    fall_current = interpolate(times, amps, fall)
    peak_current = max([abs(amps[index]) for index in inside] + [abs(rise_current), abs(fall_current)])
    if peak_current <= 0:
        raise MeasureError(f"no current in the cycle from {rise:g} s")
    peak_power = max(volts[index] * amps[index] for index in inside)
    area = abs(_half_area(times, volts, amps, rise, fall)) + abs(_half_area(times, volts, amps, fall, next_rise))
    peak_voltage = max(abs(volts[index]) for index in inside)
    return Cycle(peak_current, rise_current, fall_current, peak_power, area, peak_voltage)


def junction_bias(wave):
    """Largest forward bias of the cell's junctions, not floored; VSS is the bench's ground.

    p+ on PLUS, X, VC and MINUS against VNW; VC's n+ drain and the n-well against VSS.
    """
    worst = float("-inf")
    for index in range(len(wave["time"])):
        vnw = wave["v(vnw)"][index]
        vc = wave["v(xdut.vc)"][index]
        pplus = [wave[name][index] for name in ("v(plus)", "v(xdut.x)", "v(minus)")] + [vc]
        worst = max(worst, *(node - vnw for node in pplus), -vc, -vnw)
    return worst


def analyse_sine(path, label, frequency, cycles, stop, junctions=True):
    wave = read_wrdata(path, LOOP_COLUMNS + (JUNCTION_COLUMNS if junctions else []))
    times = wave["time"]
    require_end(times, stop, path)
    volts = [plus - minus for plus, minus in zip(wave["v(plus)"], wave["v(minus)"])]
    amps = [-current for current in wave["i(vplus)"]]

    rises = crossings(times, volts, rising=True)
    falls = crossings(times, volts, rising=False)
    if len(rises) != cycles:
        raise MeasureError(f"{path}: {len(rises)} rising zero crossings of the input where {cycles} are expected")
    if cycles < 4:
        raise MeasureError(f"{path}: three whole cycles need at least four rising crossings")
    # The input starts at phase zero, so a crossing away from its instant means another run's waveform.
    for count, instant in enumerate(rises, start=1):
        if abs(instant * frequency - count) > 0.01:
            raise MeasureError(f"{path}: rising crossing {count} at {instant:g} s does not fit {frequency:g} Hz")

    measured = []
    for rise, next_rise in zip(rises[-4:-1], rises[-3:]):
        between = [t for t in falls if rise < t < next_rise]
        if len(between) != 1:
            raise MeasureError(f"{path}: {len(between)} falling crossings between {rise:g} s and {next_rise:g} s")
        measured.append(cycle_figures(times, volts, amps, rise, between[0], next_rise))
    return SineRun(label, frequency, measured, junction_bias(wave) if junctions else None)


def drift_problem(values, change, remaining, noise):
    """Why a figure over the last three cycles (earliest first) has not settled, or None."""
    if not all(math.isfinite(value) for value in values):
        return f"is not a finite number in each cycle ({', '.join(f'{value:g}' for value in values)})"
    first, middle, last = values
    before, latest = middle - first, last - middle
    if abs(latest) > change:
        return f"moved from {middle:.4g} to {last:.4g} over the last cycle"
    if abs(latest) <= noise:
        return None
    if abs(latest) >= abs(before):
        return f"moved by {before:.3g} and then {latest:.3g} over the last two cycles, a drift that is not dying out"
    ratio = abs(latest / before)
    left = abs(latest) * ratio / (1 - ratio)
    if left > remaining:
        return f"is still drifting: about {left:.3g} is left after {last:.4g}, taken as a geometric series"
    return None


def settle_problems(run):
    """Figures of a sine run that have not settled over its last three cycles."""
    problems = []
    scale = max(cycle.peak_voltage * cycle.peak_current for cycle in run.cycles[-2:])
    for name, floor in (("peak_current", 0), ("peak_power", 0), ("area", SETTLE_AREA_FLOOR * scale)):
        values = [getattr(cycle, name) for cycle in run.cycles]
        size = max(abs(value) for value in values[-2:])
        problem = drift_problem(values, SETTLE_RELATIVE * size + floor, SETTLE_REMAINING * size + floor,
                                SETTLE_NOISE * size + floor / 100)
        if problem:
            problems.append(f"{run.label}: {name} {problem}")
    for name in ("rise_share", "fall_share"):
        values = [getattr(cycle, name) for cycle in run.cycles]
        size = max(abs(value) for value in values[-2:])
        problem = drift_problem(values, SETTLE_SHARE_POINTS, SETTLE_SHARE_REMAINING,
                                SETTLE_NOISE * size + SETTLE_SHARE_REMAINING / 100)
        if problem:
            problems.append(f"{run.label}: {name} (%) {problem}")
    return problems


def unsettled_runs(settings, folder):
    """The sine bench's two runs and the settle problems of each, which sine_runs refuses and a study records."""
    runs = [analyse_sine(Path(folder) / run["file"], run["label"], run["frequency"], run["cycles"], run["stop"],
                         settings["junctions"])
            for run in settings["runs"]]
    if len(runs) != 2 or runs[1].frequency != 10 * runs[0].frequency:
        raise MeasureError("the sine bench needs a run at the design frequency and one at ten times it")
    return runs, [settle_problems(run) for run in runs]


def sine_runs(settings, folder):
    runs, problems = unsettled_runs(settings, folder)
    found = [problem for run in problems for problem in run]
    if found:
        raise MeasureError("the cell has not settled: " + "; ".join(found))
    return runs


def sine_figures(runs):
    design = runs[0].last
    return {
        "zero_cross_pct": design.zero_cross_share,
        "peak_power_uw": design.peak_power * 1e6,
        "junction_forward_v": max(0.0, *(run.junction_bias for run in runs)),
    }


def lobe_figures(runs):
    design, fast = runs[0].last, runs[1].last
    if design.area <= 0:
        raise MeasureError("no loop area at the design frequency, so the ratio is undefined")
    return {"ratio_pct": 100 * fast.area / design.area}


def describe_sine(runs):
    lines = []
    for run in runs:
        cycle = run.last
        line = (f"{run.label} ({run.frequency:g} Hz): peak current {cycle.peak_current * 1e9:.4g} nA, "
                f"rising crossing {cycle.rise_share:.4g} %, falling crossing {cycle.fall_share:.4g} %, "
                f"peak power {cycle.peak_power * 1e6:.4g} uW, loop area {cycle.area * 1e9:.4g} nV A")
        if run.junction_bias is not None:
            line += f", largest junction bias {run.junction_bias + 0.0:.4g} V (forward positive)"
        lines.append(line)
    return lines


# IDLE

def idle_currents(settings, folder):
    """Largest magnitude of the input current of each idle case, by the name of its source."""
    path = Path(folder) / settings["file"]
    sources = settings["sources"]
    wave = read_wrdata(path, [f"i({name})" for name in sources])
    require_end(wave["time"], settings["stop"], path)
    return {name: max(abs(value) for value in wave[f"i({name})"]) for name in sources}


def idle_figures(settings, folder):
    sources = settings["sources"]
    worst = idle_currents(settings, folder)
    name = max(worst, key=worst.get)
    lines = [f"{sources[source]}: {worst[source] * 1e9:.4g} nA" for source in sources]
    lines.append(f"largest: {sources[name]}")
    return {"current_na": worst[name] * 1e9}, lines


# RETENTION

def retention_figures(settings, folder):
    path = Path(folder) / settings["file"]
    wave = read_wrdata(path, ["i(vplus)"])
    require_end(wave["time"], settings["stop"], path)
    read = settings["read_voltage"]
    first, second = (-interpolate(wave["time"], wave["i(vplus)"], at) / read for at in settings["reads"])
    if first <= 0:
        raise MeasureError(f"conductance {first:.4g} S at the first read is not positive")
    lines = [f"G at the first read {first * 1e9:.4g} nS, at the second {second * 1e9:.4g} nS"]
    return {"drift_pct": 100 * abs(second - first) / first}, lines
