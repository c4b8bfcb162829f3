import math
from dataclasses import dataclass, field
from numbers import Real

from .geometry import Rect, bbox, snap
from .rules import GRID_NM, nm, rule_nm

# Kit widths of sky130_fd_pr__res_xhigh_po, named after the DRM's precision resistor widths
WIDTH_RULES = ["rpm.1b", "rpm.1c", "rpm.1d", "rpm.1e", "rpm.1f"]
MODEL = "sky130_fd_pr__res_xhigh_po"


def model_name(w):
    return f"{MODEL}_{w:.2f}".replace(".", "p")


def _length_nm(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise ValueError(f"{what} must be a length in um, got {value!r}")
    length = nm(value)
    if abs(length - value * 1000) > 1e-6:
        raise ValueError(f"{what} {value} um is off the {GRID_NM} nm grid (x.1b)")
    return length


@dataclass
class Resistor:
    """An xhigh poly resistor drawn as straight segments side by side, joined on li at alternate ends.

    lengths are the schematic l of each segment in um. Segment 0 sits at x0 and current enters it at its
    bottom contact. Bodies run along y because Magic writes the slot of a contact narrower than 2 um along y.
    """
    name: str
    lengths: list
    w: float = 0.35
    x0: int = 0
    y0: int = 0
    bodies: list = field(init=False)

    # The xpc contact holds one licon.1c slot, with li.5 of poly and li around it
    CONTACT = rule_nm("licon.1c") + 2 * rule_nm("li.5")
    # Magic extracts l from slot edge to slot edge, so l reaches li.5 into each contact beyond the drawn body
    END = rule_nm("li.5")
    # Facing slots of neighbouring segments keep licon.2c, and the li over them li.3
    GAP = max(rule_nm("poly.2"), rule_nm("li.3"), rule_nm("licon.2c") - 2 * rule_nm("li.5"))
    # The narrowest kit width still holds the slot's width with li.5 either side
    SLOT_WIDTH = rule_nm("licon.1b") + 2 * rule_nm("li.5")
    # Magic's width check on uhrpoly also applies along the body
    MIN_BODY = rule_nm("rpm.1b")
    MCON_PITCH = rule_nm("mcon.1") + rule_nm("mcon.2")

    @classmethod
    def series(cls, name, count, l, w=0.35, x0=0, y0=0):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{name}: needs a whole number of segments, at least one, got {count!r}")
        return cls(name, [l] * count, w, x0, y0)

    def __post_init__(self):
        widths = {rule_nm(rule): rule for rule in WIDTH_RULES}
        self.width = _length_nm(self.w, f"{self.name}: width")
        if self.width not in widths:
            kit = ", ".join(f"{rule_nm(rule) / 1000:g}" for rule in WIDTH_RULES)
            raise ValueError(f"{self.name}: width {self.w} um is not a kit width ({kit} um, "
                             f"{WIDTH_RULES[0]} to {WIDTH_RULES[-1]})")
        if self.width < self.SLOT_WIDTH:
            raise ValueError(f"{self.name}: width {self.w} um cannot hold the contact slot (licon.1b and li.5)")
        if isinstance(self.lengths, (str, bytes)) or not hasattr(self.lengths, "__len__"):
            raise ValueError(f"{self.name}: segment lengths must be a list, got {self.lengths!r}")
        if not self.lengths:
            raise ValueError(f"{self.name}: needs at least one segment")
        self.models = []
        for index, value in enumerate(self.lengths):
            length = _length_nm(value, f"{self.name}: segment {index} length")
            if length - 2 * self.END < self.MIN_BODY:
                raise ValueError(f"{self.name}: segment {index} of {value} um leaves a body below "
                                 f"rpm.1b ({(self.MIN_BODY + 2 * self.END) / 1000:g} um at least)")
            self.models.append(length)

        self.bodies = []
        self.contacts = []
        x = self.x0
        for length in self.models:
            bottom = Rect(x, self.y0, x + self.width, self.y0 + self.CONTACT)
            body = Rect(x, bottom.y2, x + self.width, bottom.y2 + length - 2 * self.END)
            top = Rect(x, body.y2, x + self.width, body.y2 + self.CONTACT)
            self.bodies.append(body)
            self.contacts.append((bottom, top))
            x += self.width + self.GAP

        # Segment i carries current upward when i is even, so its top joins i + 1 when i is even
        self.joins = []
        for index in range(len(self.models) - 1):
            end = 1 if index % 2 == 0 else 0
            left, right = self.contacts[index][end], self.contacts[index + 1][end]
            self.joins.append(Rect(left.x1, min(left.y1, right.y1), right.x2, max(left.y2, right.y2)))
        last = len(self.models) - 1
        self.ends = (self.contacts[0][0], self.contacts[last][1 if last % 2 == 0 else 0])
        self.extent = bbox(contact for pair in self.contacts for contact in pair)
        self.ring_inner = self.extent.grow(rule_nm("poly.9"))

    @property
    def model(self):
        return model_name(self.width / 1000)

    def _mcons(self, pad):
        size = rule_nm("mcon.1")
        count = (pad.height - 2 * rule_nm("met1.5") + rule_nm("mcon.2")) // self.MCON_PITCH
        used = count * self.MCON_PITCH - rule_nm("mcon.2")
        y = snap(pad.y1 + (pad.height - used) // 2)
        x = snap(pad.cx - size // 2)
        return [Rect(x, y + index * self.MCON_PITCH, x + size, y + index * self.MCON_PITCH + size)
                for index in range(count)]

    def draw(self, layout):
        """Paint the resistor; returns its met1 terminals a and b, its extent and the ring's inner edge."""
        for body, pair in zip(self.bodies, self.contacts):
            layout.paint("uhrpoly", body)
            for contact in pair:
                layout.paint("xpc", contact)
        for join in self.joins:
            layout.paint("locali", join)
        terminals = []
        for end in self.ends:
            layout.paint("locali", end)
            for cut in self._mcons(end):
                layout.paint("mcon", cut)
            terminals.append(layout.paint("metal1", end))
        return {"a": terminals[0], "b": terminals[1], "extent": self.extent, "ring_inner": self.ring_inner}

    def devices(self, a, b, body):
        """Schematic rows from a to b, one for each segment, as l in um between the slot edges."""
        if len(self.models) == 1:
            names = [self.name]
        else:
            names = [f"{self.name}{index}" for index in range(len(self.models))]
        nodes = [a] + names[1:] + [b]
        return [{"name": names[index], "a": nodes[index], "b": nodes[index + 1], "body": body,
                 "model": self.model, "w": self.width / 1000, "l": length / 1000}
                for index, length in enumerate(self.models)]


def poly_resistor(layout, x0, y0, lengths, name="R", w=0.35):
    """Draw a Resistor of the given segment lengths at (x0, y0); returns it with its rects."""
    resistor = Resistor(name, lengths, w, x0, y0)
    return resistor, resistor.draw(layout)
