import math
from pathlib import Path


class MeasureError(Exception):
    """A waveform or figure that cannot be trusted; the bench prints nothing."""


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from the scale (time, or the swept source of a dc run) and each name in names to a list of
    floats. The scale must rise at every point.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first line is not a header starting with {scale}: {lines[0]!r}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")

    columns = {name: [] for name in header}
    for values in data_rows(path, lines, len(header)):
        for name, value in zip(header, values):
            columns[name].append(value)
    require_rising(path, columns[scale], scale)
    return {name: columns[name] for name in [scale, *names]}


def data_rows(path, lines, width):
    """The values of each line after the header, which must hold width finite numbers; blank lines are skipped."""
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} values for {width} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite in {line!r}")
        yield values


def require_rising(path, points, scale):
    if len(points) < 2:
        raise MeasureError(f"{path}: fewer than two {scale} points")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise MeasureError(f"{path}: {scale} does not rise at every point")


def interpolate(times, values, at):
    """Linear interpolation of values at one instant inside times."""
    if not times[0] <= at <= times[-1]:
        raise MeasureError(f"instant {at:g} s lies outside the waveform ({times[0]:g} s to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def crossings(times, values, rising):
    """Instants at which values pass through zero upwards (rising) or downwards."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            fraction = -before / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def require_end(times, stop, path=""):
    """A run that stopped early (a failed or cut transient) must not be measured."""
    if times[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{path} ends at {times[-1]:g} s, before the bench's end at {stop:g} s")
