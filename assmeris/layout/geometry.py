from dataclasses import dataclass

from .rules import GRID_NM


@dataclass(frozen=True)
class Rect:
    """Axis-aligned box in integer nm."""
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for value in (self.x1, self.y1, self.x2, self.y2):
            if not isinstance(value, int) or value % GRID_NM:
                raise ValueError(f"coordinate {value} is off the {GRID_NM} nm grid")
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def contains(self, other):
        return (self.x1 <= other.x1 and self.y1 <= other.y1
                and self.x2 >= other.x2 and self.y2 >= other.y2)

    def overlaps(self, other):
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)


def bbox(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("bounding box of nothing")
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                max(r.x2 for r in rects), max(r.y2 for r in rects))


def snap(value):
    """value in nm rounded down to the grid."""
    return value - value % GRID_NM


def centred(cx, cy, width, height):
    x1 = snap(cx - width // 2)
    y1 = snap(cy - height // 2)
    return Rect(x1, y1, x1 + width, y1 + height)


def ring_closed(rects, inner):
    """True when the union of rects separates inner from everything far outside it.

    A flood fill on the grid of rectangle edges starts inside inner and may not
    enter any rect; the ring is closed when the fill never reaches the border.
    """
    rects = list(rects)
    if any(r.overlaps(inner) for r in rects):
        return False
    xs = sorted({v for r in rects for v in (r.x1, r.x2)} | {inner.x1, inner.x2})
    ys = sorted({v for r in rects for v in (r.y1, r.y2)} | {inner.y1, inner.y2})
    xs = [xs[0] - GRID_NM] + xs + [xs[-1] + GRID_NM]
    ys = [ys[0] - GRID_NM] + ys + [ys[-1] + GRID_NM]
    columns, rows = len(xs) - 1, len(ys) - 1

    def blocked(i, j):
        cell = (xs[i], ys[j], xs[i + 1], ys[j + 1])
        return any(r.x1 <= cell[0] and r.x2 >= cell[2] and r.y1 <= cell[1] and r.y2 >= cell[3]
                   for r in rects)

    start = (xs.index(inner.x1), ys.index(inner.y1))
    seen = {start}
    stack = [start]
    while stack:
        i, j = stack.pop()
        if i in (0, columns - 1) or j in (0, rows - 1):
            return False
        for ni, nj in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
            if (ni, nj) not in seen and not blocked(ni, nj):
                seen.add((ni, nj))
                stack.append((ni, nj))
    return True


def turned(rect, dx, dy):
    """rect turned a quarter counter-clockwise about the origin, (x, y) to (-y, x), then moved by (dx, dy)."""
    return Rect(dx - rect.y2, dy + rect.x1, dx - rect.y1, dy + rect.x2)
