from dataclasses import dataclass

from .geometry import Rect, bbox, snap
from .primitives import CONTACT_END, DIFFUSIONS, FLAVOURS, PADS, Mos, via_stack
from .rules import GRID_NM, MAX_SEGMENT_UM, nm, rule_nm

# Contacted diffusion, gate end cap and gate strap as the long-L MOS draws them
CONTACTED = Mos.SD
BAR = Mos.BAR
BAR_GAP = Mos.BAR_GAP
ENDCAP = Mos.ENDCAP
# Each further gate strap lies one strap and one poly space further out
LANE_PITCH = Mos.BAR + rule_nm("poly.2")
STRIP = rule_nm("mcon.1") + 2 * rule_nm("met1.5")
# Source and drain tracks are wider than the via pad, for their resistance along a long row, and two tracks keep
# twice met2.2 apart, because the drains of a pair run side by side along them and along their stubs to the channel
TRACK = 400
TRACK_PITCH = TRACK + 2 * rule_nm("met2.2")
# A gate pad is brought up to met2 by the cell that routes it
GATE_PAD = max(PADS[metal] for metal in ("locali", "metal1", "metal2"))


@dataclass
class FingerRow:
    """Gates of one length side by side on one diffusion, each contacted column shared by the fingers beside it.

    gates gives the net of each finger and columns the net of each contacted column (one more than the gates).
    Each gate net is strapped in poly on a lane above (lanes_top) or below (lanes_bottom) the diffusion, the
    innermost first, and brought out on li to a pad right of the row. Each column net runs on a met2 track above
    (top) or below (bottom), the innermost first, reached by a met1 strip up or down from the column.
    """
    name: str
    flavour: str
    w: float
    l: float
    gates: list
    columns: list
    top: list
    bottom: list
    lanes_top: list
    lanes_bottom: list
    dummies: tuple = ()
    x0: int = 0
    y0: int = 0

    def __post_init__(self):
        if self.flavour not in FLAVOURS:
            raise ValueError(f"{self.name}: unknown device flavour {self.flavour!r}")
        self.finger_w, self.length = nm(self.w), nm(self.l)
        for label, value, um in (("width", self.finger_w, self.w), ("length", self.length, self.l)):
            if um <= 0:
                raise ValueError(f"{self.name}: {label} must be positive, got {um} um")
            if abs(value - um * 1000) > 1e-6:
                raise ValueError(f"{self.name}: {label} {um} um is off the {GRID_NM} nm grid")
        if self.finger_w < rule_nm("diff/tap.2"):
            raise ValueError(f"{self.name}: finger width {self.w} um is below diff/tap.2")
        if self.length < rule_nm("poly.1a"):
            raise ValueError(f"{self.name}: gate length {self.l} um is below poly.1a")
        if self.length > nm(MAX_SEGMENT_UM):
            raise ValueError(f"{self.name}: gate length {self.l} um is longer than the models' "
                             f"{MAX_SEGMENT_UM} um bin; draw it as a long-L MOS")
        if self.length < rule_nm("licon.1") + 2 * rule_nm("licon.8a"):
            raise ValueError(f"{self.name}: gate length {self.l} um is too short for its strap contact "
                             f"(licon.1 and licon.8a)")
        if not self.gates:
            raise ValueError(f"{self.name}: needs at least one finger")
        if len(self.columns) != len(self.gates) + 1:
            raise ValueError(f"{self.name}: {len(self.gates)} fingers need {len(self.gates) + 1} column nets, "
                             f"got {len(self.columns)}")
        lanes = list(self.lanes_top) + list(self.lanes_bottom)
        if sorted(set(self.gates)) != sorted(lanes) or len(set(lanes)) != len(lanes):
            raise ValueError(f"{self.name}: every gate net needs exactly one lane, got gates {sorted(set(self.gates))} "
                             f"and lanes {lanes}")
        tracks = list(self.top) + list(self.bottom)
        if sorted(set(self.columns)) != sorted(tracks) or len(set(tracks)) != len(tracks):
            raise ValueError(f"{self.name}: every column net needs exactly one track, got columns "
                             f"{sorted(set(self.columns))} and tracks {tracks}")
        for index in self.dummies:
            if self.columns[index] != self.columns[index + 1]:
                raise ValueError(f"{self.name}: dummy finger {index} must have the same net on both sides")
        self._place()

    def _place(self):
        self.column_rects, self.gate_rects = [], []
        x = self.x0
        for index in range(len(self.gates) + 1):
            self.column_rects.append(Rect(x, self.y0, x + CONTACTED, self.y0 + self.finger_w))
            x += CONTACTED
            if index < len(self.gates):
                self.gate_rects.append(Rect(x, self.y0, x + self.length, self.y0 + self.finger_w))
                x += self.length
        self.diffusion = Rect(self.x0, self.y0, x, self.y0 + self.finger_w)

        # Gate straps, and the check that a gate reaching an outer lane passes no inner strap
        self.bars = {}
        for side, lanes in (("top", self.lanes_top), ("bottom", self.lanes_bottom)):
            spans = []
            for depth, net in enumerate(lanes):
                fingers = [i for i, gate in enumerate(self.gates) if gate == net]
                for index in fingers:
                    gate = self.gate_rects[index]
                    for inner in spans:
                        if inner.x1 - rule_nm("poly.2") < gate.x2 and gate.x1 < inner.x2 + rule_nm("poly.2"):
                            raise ValueError(f"{self.name}: gate {index} on {net} would cross an inner "
                                             f"strap on the {side}")
                bar = self._band(side, BAR_GAP + depth * LANE_PITCH, BAR, self.gate_rects[fingers[0]].x1,
                                 self.gate_rects[fingers[-1]].x2)
                self.bars[net] = (side, bar)
                spans.append(bar)

        # Tracks beyond the straps
        self.tracks = {}
        for side, nets, lanes in (("top", self.top, self.lanes_top), ("bottom", self.bottom, self.lanes_bottom)):
            clear = BAR_GAP + len(lanes) * LANE_PITCH if lanes else ENDCAP + rule_nm("met1.2")
            for depth, net in enumerate(nets):
                offset = clear + rule_nm("met1.2") + depth * TRACK_PITCH
                self.tracks[net] = (side, self._band(side, offset, TRACK, self.diffusion.x1, self.diffusion.x2))

        # Gate pads right of the row, clear of the last column's strip
        pad_x = self.diffusion.x2 - (CONTACTED - STRIP) // 2 + rule_nm("met1.2") + GATE_PAD // 2 + rule_nm("met1.2")
        pad_x += -pad_x % GRID_NM
        self.gate_pads = {net: (pad_x, snap(bar.cy)) for net, (_, bar) in self.bars.items()}

    def _band(self, side, offset, height, x1, x2):
        """A band of height from x1 to x2, offset beyond the diffusion's top or bottom edge."""
        if side == "top":
            return Rect(x1, self.diffusion.y2 + offset, x2, self.diffusion.y2 + offset + height)
        return Rect(x1, self.diffusion.y1 - offset - height, x2, self.diffusion.y1 - offset)

    @property
    def extent(self):
        pads = [Rect(x - GATE_PAD // 2 - GRID_NM, y - GATE_PAD // 2 - GRID_NM, x + GATE_PAD // 2 + GRID_NM,
                     y + GATE_PAD // 2 + GRID_NM) for x, y in self.gate_pads.values()]
        return bbox([self.diffusion.grow(0, ENDCAP)] + [bar for _, bar in self.bars.values()]
                    + [track for _, track in self.tracks.values()] + pads)

    def draw(self, layout):
        gate_layer, polarity = FLAVOURS[self.flavour]
        diffusion_layer, contact_layer = DIFFUSIONS[polarity]
        layout.paint(diffusion_layer, self.diffusion)

        # GATES AND THEIR STRAPS
        for index, gate in enumerate(self.gate_rects):
            side, bar = self.bars[self.gates[index]]
            if side == "top":
                layout.paint("poly", Rect(gate.x1, gate.y1 - ENDCAP, gate.x2, gate.y1))
                layout.paint("poly", Rect(gate.x1, gate.y2, gate.x2, bar.y2))
            else:
                layout.paint("poly", Rect(gate.x1, bar.y1, gate.x2, gate.y1))
                layout.paint("poly", Rect(gate.x1, gate.y2, gate.x2, gate.y2 + ENDCAP))
            layout.paint(gate_layer, gate)
        inset_y = (BAR - rule_nm("licon.1")) // 2
        inset_x = rule_nm("licon.8a")
        for net, (_, bar) in self.bars.items():
            layout.paint("poly", bar)
            contact = Rect(bar.x1 + inset_x, bar.y1 + inset_y, bar.x2 - inset_x, bar.y2 - inset_y)
            layout.paint("pc", contact)
            pad_x, pad_y = self.gate_pads[net]
            layout.paint("locali", Rect(contact.x1 - rule_nm("li.5"), contact.y1, pad_x, contact.y2))
            via_stack(layout, pad_x, pad_y, "locali", "metal1")

        # COLUMNS, STRIPS AND TRACKS
        half = rule_nm("licon.1") // 2
        inset = CONTACT_END
        for column, net in zip(self.column_rects, self.columns):
            contact = Rect(column.cx - half, column.y1 + inset, column.cx - half + rule_nm("licon.1"),
                           column.y2 - inset)
            layout.paint(contact_layer, contact)
            layout.paint("locali", contact.grow(0, rule_nm("li.5")))
            layout.paint("mcon", contact)
            side, track = self.tracks[net]
            strip_x1 = column.cx - STRIP // 2
            if side == "top":
                strip = Rect(strip_x1, contact.y1 - rule_nm("met1.5"), strip_x1 + STRIP, track.cy)
            else:
                strip = Rect(strip_x1, track.cy, strip_x1 + STRIP, contact.y2 + rule_nm("met1.5"))
            layout.paint("metal1", strip)
            via_stack(layout, column.cx, track.cy, "metal1", "metal2")
        for _, track in self.tracks.values():
            layout.paint("metal2", track)

    def devices(self, body, names=None):
        """Schematic devices, one for each finger, dummies included, named by names where given."""
        names = names or [f"{self.name}_{index}" for index in range(len(self.gates))]
        if len(names) != len(self.gates):
            raise ValueError(f"{self.name}: {len(names)} names for {len(self.gates)} fingers")
        rows = []
        for index, gate in enumerate(self.gates):
            left, right = self.columns[index], self.columns[index + 1]
            # The source is the side on a track below, where rows keep their sources
            if (left in self.bottom) != (right in self.bottom):
                source, drain = (left, right) if left in self.bottom else (right, left)
            else:
                source, drain = (left, right) if index % 2 == 0 else (right, left)
            rows.append({"name": names[index], "d": drain, "g": gate, "s": source, "b": body,
                         "model": f"sky130_fd_pr__{self.flavour}", "w": self.finger_w / 1000,
                         "l": self.length / 1000})
        return rows


# DEVICES

def finger_mos(name, flavour, w, l, fingers, drain, gate, source, x0=0, y0=0):
    """fingers of w by l in parallel, drains on a track above, sources below, the gate strapped above."""
    columns = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    top = [drain]
    bottom = [source]
    return FingerRow(name, flavour, w, l, [gate] * fingers, columns, top, bottom, [gate], [], x0=x0, y0=y0)


def matched_pair(name, flavour, w, l, fingers, first, second, source, dummy_gate, x0=0, y0=0):
    """Two devices of fingers each, a dummy finger at each end, interdigitated about the centre.

    first and second are (drain, gate) pairs. The first gate is strapped on the source side, away from the drain
    tracks, so that it couples least to the drains. With one finger each the order is dummy A B dummy around a
    shared source, with two it is ABBA, and with a multiple of four it is ABBA in units of two fingers that share a
    drain, so that every outer column is a source and the dummies load no drain. The dummies' columns take the net
    beside them, so each dummy has its drain and source on one net and its gate on dummy_gate.
    """
    (drain_a, gate_a), (drain_b, gate_b) = first, second
    drains = {"A": drain_a, "B": drain_b}
    gates = {"A": gate_a, "B": gate_b}
    if fingers % 4 == 0:
        columns, order = [source], []
        for unit in ["A", "B", "B", "A"] * (fingers // 4):
            order += [unit, unit]
            columns += [drains[unit], source]
    elif fingers in (1, 2):
        order = ["A", "B"] if fingers == 1 else ["A", "B", "B", "A"]
        # Columns alternate drain and source, starting with a drain
        columns = []
        for index in range(len(order) + 1):
            if index % 2 == 1:
                columns.append(source)
            else:
                neighbours = {order[i] for i in (index - 1, index) if 0 <= i < len(order)}
                columns.append(drains[neighbours.pop()])
    else:
        raise ValueError(f"{name}: a matched pair takes one or two fingers each or a multiple of four, got {fingers}")
    gate_nets = [gates[device] for device in order]
    columns = [columns[0]] + columns + [columns[-1]]
    gate_nets = [dummy_gate] + gate_nets + [dummy_gate]
    dummies = (0, len(gate_nets) - 1)

    lanes_top = [gate_b] if gate_b != gate_a else []
    lanes_bottom = [gate_a, dummy_gate]
    return FingerRow(name, flavour, w, l, gate_nets, columns, list(dict.fromkeys([drain_a, drain_b])), [source],
                     lanes_top, lanes_bottom, dummies=dummies, x0=x0, y0=y0)


def transmission_gate(switch, inverter, w, l, fingers, inverter_n_w, inverter_p_w, inverter_l, a, b, control,
                      control_bar, n_flavour="nfet_01v8_lvt", p_flavour="pfet_01v8_lvt"):
    """An NMOS and a PMOS switch of fingers each between a and b, and the inverter that makes control_bar.

    Returns the rows by role; the NMOS rows go into a p-tap ring and the PMOS rows into an n-well, whose rails are
    VSS and VDD.
    """
    return {
        "n": finger_mos(f"{switch}N", n_flavour, w, l, fingers, b, control, a),
        "p": finger_mos(f"{switch}P", p_flavour, w, l, fingers, b, control_bar, a),
        "n_inverter": finger_mos(f"{inverter}N", "nfet_01v8", inverter_n_w, inverter_l, 1, control_bar, control, "VSS"),
        "p_inverter": finger_mos(f"{inverter}P", "pfet_01v8", inverter_p_w, inverter_l, 1, control_bar, control, "VDD"),
    }
