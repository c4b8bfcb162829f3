from dataclasses import dataclass

from ..layout.geometry import Rect, bbox
from ..layout.magic import Layout
from ..layout.primitives import PADS, Mos, guard_ring, mim_array, via_stack, wire
from ..layout.rules import GRID_NM, nm, rule_nm
from ..templates import render

PORTS = ["PLUS", "MINUS", "DECAY", "VNW", "VSS"]
DEVICES = ["M1", "M2", "M3", "M4"]


@dataclass(frozen=True)
class Params:
    # Sizes and operating point from the sizing study (doc/sizing.rst). M1 is hvt so that a read or an idle
    # input leaks little into VC; its W does not lower that leakage, because of the narrow-width effect.
    m1_flavour: str = "pfet_01v8_hvt"
    m1_w: float = 2.0
    m1_l: float = 20.0
    m2_flavour: str = "pfet_01v8_lvt"
    m2_w: float = 0.84
    m2_l: float = 8.0
    m3_flavour: str = "pfet_01v8_lvt"
    m3_w: float = 0.84
    m3_l: float = 8.0
    m4_flavour: str = "nfet_01v8"
    m4_w: float = 1.0
    m4_l: float = 10.0
    # state capacitor, 2 x 2 units of 15.5 um, about 2 pF
    cap_columns: int = 2
    cap_rows: int = 2
    cap_w: float = 15.5
    cap_l: float = 15.5
    # operating point
    design_frequency: float = 1500.0      # Hz
    decay_current: float = 0.5e-9         # A, I_D
    read_voltage: float = 0.1             # V above VREF
    # weight levels, conductance targets at the read voltage, the same at every corner (nS)
    weight_levels_ns: tuple = (400.0, 150.0, 55.0, 20.0)
    # VC of each stored level (V), stand-ins for the memristor benches until the crossbar's weight table; erased
    # is VC at VSS
    levels: tuple = (0.1, 0.2, 0.3, 0.4, 0.5)


PARAMS = Params()


def device(params, name, x0=0, y0=0):
    prefix = name.lower()
    return Mos(name, getattr(params, f"{prefix}_flavour"), getattr(params, f"{prefix}_w"),
               getattr(params, f"{prefix}_l"), x0=x0, y0=y0)


def schematic(params=PARAMS):
    m1, m2, m3, m4 = (device(params, name) for name in DEVICES)
    transistors = (m1.devices(drain="VC", gate="VC", source="PLUS", body="VNW")
                   + m2.devices(drain="X", gate="VC", source="PLUS", body="VNW")
                   + m3.devices(drain="MINUS", gate="VC", source="X", body="VNW")
                   + m4.devices(drain="VC", gate="DECAY", source="VSS", body="VSS"))
    caps = [{"name": f"C{index}", "top": "VC", "bottom": "MINUS", "w": params.cap_w, "l": params.cap_l}
            for index in range(params.cap_columns * params.cap_rows)]
    return render("memristor.spice.j2", ports=PORTS, transistors=transistors, caps=caps)


# LAYOUT

WIRE = 400           # trunks, buses and straps
MARGIN = 600         # device or trunk to ring, and between rows
RING_SPACE = 400     # p-tap ring to n-well, and between p-tap rings
WELL_MARGIN = 20     # n-well beyond diff/tap.10 around the n-tap ring, as the cell of the sizing study was drawn
ISLAND_SPACE = 100   # capacitor units to the VC island, past capm.11
LINK_OVERLAP = 500   # met4 link from the VC island into the top-plate strap
SUPPLY_LABEL = 1000  # length of the VNW and VSS labels on their ring straps


def layout(params=PARAMS):
    cell = Layout("memristor")
    half = WIRE // 2
    sizes = {name: device(params, name) for name in DEVICES}

    def rise(mos):
        """Height of a device's extent above its diffusion's lower edge."""
        return mos.extent.y2 - mos.y0

    def drop(mos):
        return mos.y0 - mos.extent.y1

    # Rows in the n-well: M2 and M3 side by side, M1 above them
    device_x = 0
    plus_x = device_x - 2 * WIRE
    row_a = max(drop(sizes["M2"]), drop(sizes["M3"]))
    m2 = device(params, "M2", device_x, row_a)
    m3 = device(params, "M3", m2.diffusion.x2 + 2 * WIRE, row_a)
    row_b = max(m2.extent.y2, m3.extent.y2) + MARGIN + drop(sizes["M1"])
    m1 = device(params, "M1", device_x, row_b)
    vc_x = max(m1.diffusion.x2, m3.diffusion.x2) + 2 * WIRE

    # n-well with its tap ring on VNW
    nring = guard_ring(cell, Rect(plus_x - half - MARGIN, min(m2.extent.y1, m3.extent.y1) - MARGIN,
                                  vc_x + half + MARGIN, m1.extent.y2 + MARGIN), "n")
    well = cell.paint("nwell", nring["outer"].grow(rule_nm("diff/tap.10") + WELL_MARGIN))

    # M4 below the well, in a p-tap ring of its own
    ring_width = nring["outer"].x2 - nring["inner"].x2
    m4_top = well.y1 - RING_SPACE - ring_width - MARGIN
    m4 = device(params, "M4", device_x, m4_top - rise(sizes["M4"]))
    m4_ring = guard_ring(cell, Rect(device_x - MARGIN, m4.extent.y1 - MARGIN, nring["inner"].x2, m4_top + MARGIN),
                         "p")
    outer = guard_ring(cell, bbox([well, m4_ring["outer"]]).grow(RING_SPACE), "p")
    for mos in (m1, m2, m3, m4):
        mos.draw(cell)

    # PLUS: sources of M1 and M2 on a met1 trunk, out on met2
    for mos in (m1, m2):
        wire(cell, "metal1", plus_x, mos.diffusion.cy, mos.column_m1[0].cx, mos.diffusion.cy, WIRE)
    wire(cell, "metal1", plus_x, m2.diffusion.cy, plus_x, m1.diffusion.cy, WIRE)
    via_stack(cell, plus_x, m1.diffusion.cy, "metal1", "metal2")
    plus_pin = wire(cell, "metal2", outer["outer"].x1 + half, m1.diffusion.cy, plus_x, m1.diffusion.cy, WIRE)

    # X between M2 and M3
    x_wire = wire(cell, "metal1", m2.column_m1[-1].cx, m2.diffusion.cy, m3.column_m1[0].cx, m3.diffusion.cy, WIRE)

    # VC: a met2 trunk on the right from M4's drain up past M1's gate
    taps = [
        (m4.column_m1[-1].cx, m4.diffusion.cy),
        (m2.gate_m1.x1 + half, m2.gate_m1.cy),
        (m1.column_m1[-1].cx, m1.diffusion.cy),
        (m1.gate_m1.x1 + half, m1.gate_m1.cy),
    ]
    for x, y in taps:
        wire(cell, "metal1", x, y, vc_x, y, WIRE)
        via_stack(cell, vc_x, y, "metal1", "metal2")
    wire(cell, "metal2", vc_x, taps[0][1], vc_x, taps[-1][1], WIRE)

    # M4: source to its own ring, gate out on met2 as DECAY
    wire(cell, "metal1", m4_ring["straps"][2].cx, m4.diffusion.cy, m4.column_m1[0].cx, m4.diffusion.cy, WIRE)
    wire(cell, "metal1", m4_ring["inner"].cx, m4_ring["straps"][0].cy, m4_ring["inner"].cx,
         outer["straps"][0].cy, WIRE)
    decay_x = m4.gate_m1.x1 + half
    via_stack(cell, decay_x, m4.gate_m1.cy, "metal1", "metal2")
    decay_pin = wire(cell, "metal2", outer["outer"].x1 + half, m4.gate_m1.cy, decay_x, m4.gate_m1.cy, WIRE)

    # State capacitor over the devices, with a gap between unit rows on M3's drain so that MINUS rises straight
    # to the plate, because via2 may not lie under capm
    space = rule_nm("capm.2a")
    array_width = params.cap_columns * nm(params.cap_w) + (params.cap_columns - 1) * space
    cap_x = outer["outer"].cx - array_width // 2
    cap_x -= cap_x % GRID_NM
    minus_x, minus_y = m3.column_m1[-1].cx, m3.diffusion.cy
    if params.cap_rows < 2:
        raise ValueError("the state capacitor needs two rows of units, so that MINUS can reach the plate between them")
    gap_rows = params.cap_rows // 2
    cap_y = minus_y - gap_rows * (nm(params.cap_l) + space) + space // 2
    cap_y -= cap_y % GRID_NM
    cap = mim_array(cell, cap_x, cap_y, params.cap_columns, params.cap_rows, params.cap_w, params.cap_l)
    minus = via_stack(cell, minus_x, minus_y, "metal1", "metal3")

    # VC up to the top plates through a met3 island clear of the bottom plate (capm.11)
    units = bbox(cap["units"])
    island_x = units.x2 + rule_nm("capm.11") + ISLAND_SPACE + PADS["metal3"] // 2
    island_y = taps[-1][1]
    wire(cell, "metal2", vc_x, island_y, island_x, island_y, WIRE)
    via_stack(cell, island_x, island_y, "metal2", "metal3")
    island = via_stack(cell, island_x, island_y, "metal3", "metal4")
    pad = island["metal4"]
    cell.paint("metal4", Rect(units.x2 - LINK_OVERLAP, pad.y1, pad.x2, pad.y2))

    # Ports, and VC and X for the benches
    cell.label("PLUS", "metal2", Rect(plus_pin.x1, plus_pin.y1, plus_pin.x1 + WIRE, plus_pin.y2))
    cell.label("MINUS", "metal3", minus["metal3"])
    cell.label("DECAY", "metal2", Rect(decay_pin.x1, decay_pin.y1, decay_pin.x1 + WIRE, decay_pin.y2))
    for name, ring in (("VNW", nring), ("VSS", outer)):
        top_strap = ring["straps"][1]
        cell.label(name, "metal1", Rect(top_strap.cx - SUPPLY_LABEL // 2, top_strap.y1,
                                        top_strap.cx + SUPPLY_LABEL // 2, top_strap.y2))
    cell.label("VC", "metal4", island["metal4"], port=False)
    cell.label("X", "metal1", Rect(x_wire.cx - half, x_wire.y1, x_wire.cx + half, x_wire.y2), port=False)
    return cell
