import math
from dataclasses import dataclass, field

from .geometry import Rect, bbox, centred, snap
from .rules import GRID_NM, MAX_SEGMENT_UM, nm, rule, rule_nm

# Gate layer and diffusion polarity of each device flavour
FLAVOURS = {"pfet_01v8": ("pmos", "p"), "pfet_01v8_lvt": ("pmoslvt", "p"), "pfet_01v8_hvt": ("pmoshvt", "p"),
            "nfet_01v8": ("nmos", "n"), "nfet_01v8_lvt": ("nmoslvt", "n")}
DIFFUSIONS = {"p": ("pdiff", "pdc"), "n": ("ndiff", "ndc")}
METALS = ["locali", "metal1", "metal2", "metal3", "metal4"]
CUTS = {("locali", "metal1"): "mcon", ("metal1", "metal2"): "via1",
        ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3"}

# Width and minimum-area rules of each metal, and the enclosure that it must give a cut above or below it. The
# cut's own size is its rule; li may end at an mcon's edge (ct.4).
METAL_RULES = {"locali": ("li.1", "li.6"), "metal1": ("met1.1", "met1.6"), "metal2": ("met2.1", "met2.6"),
               "metal3": ("met3.1", "met3.6"), "metal4": ("met4.1", "met4.4a")}
CUT_RULES = {"mcon": "mcon.1", "via1": "via.1a", "via2": "via2.1a", "via3": "via3.1"}
ENCLOSURE_RULES = {
    ("mcon", "metal1"): "met1.5",
    ("via1", "metal1"): "via.5a", ("via1", "metal2"): "met2.5",
    ("via2", "metal2"): "via2.4a", ("via2", "metal3"): "met3.4",
    ("via3", "metal3"): "via3.5", ("via3", "metal4"): "met4.3",
}


def split_length(total_um, max_um=MAX_SEGMENT_UM):
    """Fewest segments of at most max_um that add up to total_um, as integer nm."""
    if total_um <= 0:
        raise ValueError(f"gate length must be positive, got {total_um} um")
    total = nm(total_um)
    if abs(total - total_um * 1000) > 1e-6:
        raise ValueError(f"gate length {total_um} um is off the {GRID_NM} nm grid")
    count = math.ceil(total / nm(max_um))
    steps = total // GRID_NM
    base, extra = divmod(steps, count)
    return [(base + (1 if index < extra else 0)) * GRID_NM for index in range(count)]


def check_segments(segments):
    for length in segments:
        if length > nm(MAX_SEGMENT_UM):
            raise ValueError(f"segment of {length / 1000} um is longer than the models' "
                             f"{MAX_SEGMENT_UM} um bin")


# CONTACTS AND VIAS

def pad_side(metal):
    """Side in nm of the smallest square of metal on the grid that meets its width and area rules and encloses
    every cut above or below it."""
    width_rule, area_rule = METAL_RULES[metal]
    area = round(rule(area_rule) * 1e6)
    side = math.isqrt(area)
    if side * side < area:
        side += 1
    side = max(side, rule_nm(width_rule))
    for (cut, cut_metal), enclosure_rule in ENCLOSURE_RULES.items():
        if cut_metal == metal:
            side = max(side, rule_nm(CUT_RULES[cut]) + 2 * rule_nm(enclosure_rule))
    return -(-side // GRID_NM) * GRID_NM


PADS = {metal: pad_side(metal) for metal in METALS}


def via_stack(layout, cx, cy, lower, upper):
    """Pads and cuts from metal lower up to metal upper, centred on (cx, cy)."""
    first, last = METALS.index(lower), METALS.index(upper)
    if first >= last:
        raise ValueError(f"via stack from {lower} to {upper} goes nowhere")
    cut_size = {
        "mcon": rule_nm("mcon.1"),
        "via1": rule_nm("via.1a") + 2 * rule_nm("via.4a"),
        "via2": rule_nm("via2.1a") + 2 * rule_nm("via2.4"),
        "via3": rule_nm("via3.1") + 2 * rule_nm("via3.4"),
    }
    pads = {}
    for metal in METALS[first:last + 1]:
        pads[metal] = layout.paint(metal, centred(cx, cy, PADS[metal], PADS[metal]))
    for lower_metal, upper_metal in zip(METALS[first:last], METALS[first + 1:last + 1]):
        size = cut_size[CUTS[(lower_metal, upper_metal)]]
        layout.paint(CUTS[(lower_metal, upper_metal)], centred(cx, cy, size, size))
    return pads


def wire(layout, layer, x1, y1, x2, y2, width):
    """Straight wire between two points on one axis, ends extended by half the width."""
    half = width // 2
    if x1 == x2:
        return layout.paint(layer, Rect(x1 - half, min(y1, y2) - half, x1 - half + width, max(y1, y2) + half))
    if y1 == y2:
        return layout.paint(layer, Rect(min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 - half + width))
    raise ValueError("wires run along x or along y")


# LONG-L MOS
# The devices are drawn with these margins over their rules. They stay as drawn because the extracted views and the
# leakage study were made with them, and a change moves every device and its junctions.
CONTACT_CLEARANCE = 80      # diffusion contact to gate and to the diffusion's end (licon.11, licon.5c)
CONTACT_END = 100           # diffusion beyond each end of a column's contact (licon.5c)
STRAP_GAP = 450             # diffusion edge to gate strap (licon.14, licon.9, poly.4)
STRAP_ENCLOSURE = 90        # poly beside the strap's contact (licon.8a)
STRAP_END = 100             # poly beyond each end of the strap's contact (licon.8a)
# Each drawn margin and the rules that it must meet
MARGINS = {
    "CONTACT_CLEARANCE": (CONTACT_CLEARANCE, ("licon.11", "licon.5c")),
    "CONTACT_END": (CONTACT_END, ("licon.5c",)),
    "contacted diffusion": (rule_nm("licon.1") + 2 * CONTACT_CLEARANCE, ("poly.7",)),
    "STRAP_GAP": (STRAP_GAP, ("licon.14", "licon.9", "poly.4")),
    "STRAP_ENCLOSURE": (STRAP_ENCLOSURE, ("licon.8a",)),
    "STRAP_END": (STRAP_END, ("licon.8a",)),
}


def check_margins(margins=MARGINS):
    for name, (value, rules) in margins.items():
        for rule_name in rules:
            if value < rule_nm(rule_name):
                raise ValueError(f"{name} of {value} nm is below {rule_name} ({rule_nm(rule_name)} nm)")


check_margins()


@dataclass
class Mos:
    """A PMOS or NMOS drawn as fingers on one diffusion, each finger a series stack of gate segments.

    Gates run along y; current flows along x. Column i is the contacted diffusion
    left of finger i; there are fingers + 1 columns.
    """
    name: str
    flavour: str
    w: float
    l: float
    fingers: int = 1
    x0: int = 0
    y0: int = 0
    segments: list = field(init=False)

    SD = rule_nm("licon.1") + 2 * CONTACT_CLEARANCE       # contacted diffusion
    GAP = rule_nm("poly.2")                                 # uncontacted diffusion between stacked gates
    ENDCAP = rule_nm("poly.8")
    BAR_GAP = STRAP_GAP
    BAR = rule_nm("licon.1") + 2 * STRAP_ENCLOSURE        # gate strap height

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise ValueError(f"unknown device flavour {self.flavour!r}")
        if self.w <= 0:
            raise ValueError(f"{self.name}: width must be positive, got {self.w} um")
        if abs(nm(self.w) - self.w * 1000) > 1e-6:
            raise ValueError(f"{self.name}: width {self.w} um is off the {GRID_NM} nm grid")
        if self.fingers < 1:
            raise ValueError(f"{self.name}: needs at least one finger")
        self.segments = split_length(self.l)
        check_segments(self.segments)
        self.finger_w = nm(self.w / self.fingers)
        if self.finger_w * self.fingers != nm(self.w):
            raise ValueError(f"{self.name}: {self.w} um does not split into {self.fingers} "
                             f"fingers on the grid")
        if self.finger_w < rule_nm("diff/tap.2"):
            raise ValueError(f"{self.name}: finger width below diff/tap.2")
        self.columns = []
        self.gates = []
        x = self.x0
        for finger in range(self.fingers + 1):
            self.columns.append(Rect(x, self.y0, x + self.SD, self.y0 + self.finger_w))
            x += self.SD
            if finger == self.fingers:
                break
            for index, length in enumerate(self.segments):
                self.gates.append(Rect(x, self.y0, x + length, self.y0 + self.finger_w))
                x += length
                if index < len(self.segments) - 1:
                    x += self.GAP
        self.diffusion = Rect(self.x0, self.y0, x, self.y0 + self.finger_w)
        top = self.diffusion.y2
        self.bar = Rect(self.gates[0].x1, top + self.BAR_GAP, self.gates[-1].x2,
                        top + self.BAR_GAP + self.BAR)
        inset = (self.BAR - rule_nm("licon.1")) // 2
        self.bar_contact = Rect(self.bar.x1 + STRAP_END, self.bar.y1 + inset, self.bar.x2 - STRAP_END,
                                self.bar.y2 - inset)
        self.gate_m1 = self.bar_contact.grow(rule_nm("met1.5"))
        margin = (self.SD - rule_nm("licon.1")) // 2
        self.column_contacts = [Rect(c.x1 + margin, c.y1 + CONTACT_END, c.x2 - margin, c.y2 - CONTACT_END)
                                for c in self.columns]
        self.column_m1 = [contact.grow(rule_nm("met1.5")) for contact in self.column_contacts]

    @property
    def extent(self):
        return bbox([self.diffusion, self.bar, self.gate_m1] + self.gates).grow(0, self.ENDCAP)

    def draw(self, layout):
        gate_layer, polarity = FLAVOURS[self.flavour]
        diffusion_layer, contact_layer = DIFFUSIONS[polarity]
        layout.paint(diffusion_layer, self.diffusion)
        for gate in self.gates:
            layout.paint("poly", Rect(gate.x1, gate.y1 - self.ENDCAP, gate.x2, gate.y1))
            layout.paint("poly", Rect(gate.x1, gate.y2, gate.x2, self.bar.y1))
            layout.paint(gate_layer, gate)
        layout.paint("poly", self.bar)
        layout.paint("pc", self.bar_contact)
        layout.paint("locali", self.bar_contact.grow(rule_nm("li.5"), 0))
        layout.paint("mcon", self.bar_contact)
        layout.paint("metal1", self.gate_m1)

        for contact in self.column_contacts:
            layout.paint(contact_layer, contact)
            layout.paint("locali", contact.grow(0, rule_nm("li.5")))
            layout.paint("mcon", contact)
        for strip in self.column_m1:
            layout.paint("metal1", strip)

    def devices(self, drain, gate, source, body):
        """Schematic devices, one for each segment of each finger, from source to drain."""
        rows = []
        for finger in range(self.fingers):
            left, right = (source, drain) if finger % 2 == 0 else (drain, source)
            nodes = [left] + [f"{self.name}_{finger}_{index}" for index in range(1, len(self.segments))] + [right]
            for index, length in enumerate(self.segments):
                rows.append({
                    "name": f"{self.name}_{finger}_{index}",
                    "d": nodes[index + 1], "g": gate, "s": nodes[index], "b": body,
                    "model": f"sky130_fd_pr__{self.flavour}",
                    "w": self.finger_w / 1000, "l": length / 1000,
                })
        return rows


# GUARD RING

def guard_ring(layout, inner, kind, rungs=(), strap=True):
    """Closed tap ring around inner (its inner edge), with licon, li and a met1 strap.

    straps are the met1 bands in the order bottom, top, left, right.

    rungs are y centres of extra tap strips across the ring, tied to it through li;
    they carry no met1, so met1 can cross them.
    """
    tap, contact = {"n": ("nsubdiff", "nsubdiffcont"), "p": ("psubdiff", "psubdiffcont")}[kind]
    width = rule_nm("licon.1") + 2 * rule_nm("licon.7")
    edge = rule_nm("licon.7")
    li_width = rule_nm("licon.1") + 2 * rule_nm("li.5")
    m1_width = rule_nm("mcon.1") + 2 * rule_nm("met1.5")
    outer = inner.grow(width)
    sides = [
        Rect(outer.x1, outer.y1, outer.x2, inner.y1),
        Rect(outer.x1, inner.y2, outer.x2, outer.y2),
        Rect(outer.x1, inner.y1, inner.x1, inner.y2),
        Rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
    contacts = [
        Rect(outer.x1 + edge, outer.y1 + edge, outer.x2 - edge, inner.y1 - edge),
        Rect(outer.x1 + edge, inner.y2 + edge, outer.x2 - edge, outer.y2 - edge),
        Rect(outer.x1 + edge, inner.y1 + edge, inner.x1 - edge, inner.y2 - edge),
        Rect(inner.x2 + edge, inner.y1 + edge, outer.x2 - edge, inner.y2 - edge),
    ]
    rung_contacts = []
    for yc in rungs:
        y1 = snap(yc - width // 2)
        rung = Rect(inner.x1, y1, inner.x2, y1 + width)
        if not inner.contains(rung):
            raise ValueError(f"rung at y = {yc} nm lies outside the ring")
        sides.append(rung)
        rung_contacts.append(Rect(inner.x1 + edge, y1 + edge, inner.x2 - edge, y1 + width - edge))
    for side in sides:
        layout.paint(tap, side)
    for strip in contacts + rung_contacts:
        layout.paint(contact, strip)
    straps = []
    for strip in contacts:
        layout.paint("locali", _band(strip, li_width, outer, width))
        layout.paint("mcon", strip)
        if strap:
            straps.append(layout.paint("metal1", _band(strip, m1_width, outer, width)))
    for strip in rung_contacts:
        layout.paint("locali", Rect(outer.x1 + (width - li_width) // 2, strip.cy - li_width // 2,
                                    outer.x2 - (width - li_width) // 2, strip.cy + li_width // 2))
    return {"outer": outer, "inner": inner, "taps": sides, "straps": straps}


def _band(strip, band_width, outer, ring_width):
    """A band of the ring centred on a contact strip, run out along it to the ring's corners."""
    margin = (ring_width - band_width) // 2
    half = band_width // 2
    if strip.width >= strip.height:
        return Rect(outer.x1 + margin, strip.cy - half, outer.x2 - margin, strip.cy + half)
    return Rect(strip.cx - half, outer.y1 + margin, strip.cx + half, outer.y2 - margin)


# MIM CAPACITOR ARRAY

# Top-plate contact of a unit, at most this square: Magic fills it with via3 cuts, and a larger one adds cuts but no
# capacitance
MIM_CONTACT = 2000


def mim_array(layout, x0, y0, columns, rows, w, l):
    """cap_mim_m3_1 units of w by l um, with their top plates strapped on met4.

    Returns the units, the minimal met3 bottom plate and the met4 strap.
    """
    if columns < 1 or rows < 1:
        raise ValueError("a MiM array needs at least one unit")
    unit_w, unit_l = nm(w), nm(l)
    if min(unit_w, unit_l) < rule_nm("capm.1"):
        raise ValueError(f"MiM unit {w} x {l} um is below capm.1")
    space = rule_nm("capm.2a")
    contact_margin = rule_nm("capm.4") - rule_nm("via3.4")
    contact = min(MIM_CONTACT, min(unit_w, unit_l) - 2 * contact_margin)
    units = []
    for row in range(rows):
        for column in range(columns):
            x = x0 + column * (unit_w + space)
            y = y0 + row * (unit_l + space)
            unit = layout.paint("mimcap", Rect(x, y, x + unit_w, y + unit_l))
            layout.paint("mimcc", centred(unit.cx, unit.cy, contact, contact))
            units.append(unit)
    array = bbox(units)
    plate = layout.paint("metal3", array.grow(rule_nm("capm.3")))
    strap = layout.paint("metal4", array)
    return {"units": units, "plate": plate, "strap": strap}
