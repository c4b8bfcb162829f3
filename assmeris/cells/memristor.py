from dataclasses import dataclass

from ..layout.geometry import Rect, bbox
from ..layout.magic import Layout
from ..layout.primitives import Mos, guard_ring, mim_array, via_stack, wire
from ..layout.rules import nm, rule_nm
from ..templates import render

PORTS = ["PLUS", "MINUS", "VDD", "VSS"]


@dataclass(frozen=True)
class Params:
    # Table 1 of the emulator paper, provisional until the sizing study
    m1_flavour: str = "pfet_01v8"
    m1_w: float = 11.0
    m1_l: float = 27.0
    m2_flavour: str = "pfet_01v8_lvt"
    m2_w: float = 60.0
    m2_l: float = 4.5
    m2_fingers: int = 6
    m3_flavour: str = "pfet_01v8_lvt"
    m3_w: float = 10.5
    m3_l: float = 28.0
    # state capacitor, 2 x 2 units of 15.5 um, about 2 pF
    cap_columns: int = 2
    cap_rows: int = 2
    cap_w: float = 15.5
    cap_l: float = 15.5


PARAMS = Params()


def devices(params):
    """The three PMOS of the cell, placed at the origin; build() moves them."""
    m1 = Mos("M1", params.m1_flavour, params.m1_w, params.m1_l)
    m2 = Mos("M2", params.m2_flavour, params.m2_w, params.m2_l, params.m2_fingers)
    m3 = Mos("M3", params.m3_flavour, params.m3_w, params.m3_l)
    return m1, m2, m3


def schematic(params=PARAMS):
    m1, m2, m3 = devices(params)
    transistors = (m1.devices(drain="VC", gate="VC", source="PLUS", body="VDD")
                   + m2.devices(drain="X", gate="VC", source="PLUS", body="VDD")
                   + m3.devices(drain="X", gate="VC", source="MINUS", body="VDD"))
    caps = [{"name": f"C{index}", "top": "VC", "bottom": "MINUS", "w": params.cap_w, "l": params.cap_l}
            for index in range(params.cap_columns * params.cap_rows)]
    return render("memristor.spice.j2", ports=PORTS, transistors=transistors, caps=caps)


# LAYOUT

WIRE = 400           # trunks, buses and straps
ROW_SPACE = 600      # device extent to rung, either side


def layout(params=PARAMS):
    cell = Layout("memristor")
    width = WIRE
    m1, m2, m3 = devices(params)

    # Rows from the bottom: M2, M3, M1, inside the n-tap ring starting at (0, 0)
    plus_x = 800
    x_line = 1600
    device_x = 2600
    bus_y = 1100
    y = bus_y + 1000
    placed = []
    rows = []
    for template in (m2, m3, m1):
        mos = Mos(template.name, template.flavour, template.w, template.l, template.fingers,
                  x0=device_x, y0=y)
        placed.append(mos)
        rows.append(mos.extent)
        y = mos.extent.y2 + 2 * ROW_SPACE + rule_nm("licon.1") + 2 * rule_nm("licon.7")
    m2, m3, m1 = placed
    for mos in placed:
        mos.draw(cell)
    rung_half = (rule_nm("licon.1") + 2 * rule_nm("licon.7")) // 2
    rungs = [rows[0].y2 + ROW_SPACE + rung_half, rows[1].y2 + ROW_SPACE + rung_half]

    right = max(mos.diffusion.x2 for mos in placed)
    vc_x = right + 1200
    minus_x = vc_x + 1400
    top = rows[2].y2 + 800

    # M2: sources to the PLUS bus below, drains on a met2 strap to X
    for index, column in enumerate(m2.column_m1):
        if index % 2 == 0:
            cell.paint("metal1", Rect(column.x1, bus_y - width // 2, column.x2, column.y2))
        else:
            via_stack(cell, column.cx, m2.diffusion.cy, "metal1", "metal2")
    wire(cell, "metal1", plus_x, bus_y, m2.column_m1[-1].cx, bus_y, width)
    via_stack(cell, plus_x, bus_y, "metal1", "metal2")
    wire(cell, "metal2", x_line, m2.diffusion.cy, m2.column_m1[-2].cx, m2.diffusion.cy, width)

    # M3: drain (left) to X, source (right) to MINUS
    via_stack(cell, m3.column_m1[0].cx, m3.diffusion.cy, "metal1", "metal2")
    wire(cell, "metal2", x_line, m3.diffusion.cy, m3.column_m1[0].cx, m3.diffusion.cy, width)
    wire(cell, "metal2", x_line, m2.diffusion.cy, x_line, m3.diffusion.cy, width)
    via_stack(cell, m3.column_m1[-1].cx, m3.diffusion.cy, "metal1", "metal2")
    wire(cell, "metal2", m3.column_m1[-1].cx, m3.diffusion.cy, minus_x, m3.diffusion.cy, width)

    # M1: source (left) to PLUS, drain (right) to VC
    via_stack(cell, m1.column_m1[0].cx, m1.diffusion.cy, "metal1", "metal2")
    wire(cell, "metal2", plus_x, m1.diffusion.cy, m1.column_m1[0].cx, m1.diffusion.cy, width)
    wire(cell, "metal2", plus_x, bus_y, plus_x, m1.diffusion.cy, width)
    wire(cell, "metal1", m1.column_m1[-1].cx, m1.diffusion.cy, vc_x, m1.diffusion.cy, width)

    # VC: gate straps to a met1 trunk on the right
    for mos in placed:
        wire(cell, "metal1", mos.gate_m1.x1 + width // 2, mos.gate_m1.cy, vc_x, mos.gate_m1.cy, width)
    wire(cell, "metal1", vc_x, m2.gate_m1.cy, vc_x, top, width)

    # n-well with its tap ring and rungs between the rows
    inner = Rect(0, 0, minus_x + 1000, top + 800)
    nring = guard_ring(cell, inner, "n", rungs=rungs)
    well = cell.paint("nwell", nring["outer"].grow(rule_nm("diff/tap.10") + 20))
    pring = guard_ring(cell, well.grow(400), "p")

    # State capacitor over the devices, bottom plate on MINUS
    array_width = params.cap_columns * nm(params.cap_w) + (params.cap_columns - 1) * rule_nm("capm.2a")
    cap_x = (plus_x + minus_x) // 2 - array_width // 2
    cap_x -= cap_x % 5
    cap_y = bus_y
    cap = mim_array(cell, cap_x, cap_y, params.cap_columns, params.cap_rows, params.cap_w, params.cap_l)
    units = bbox(cap["units"])
    plate = cell.paint("metal3", Rect(cap["plate"].x1, cap["plate"].y1, pring["outer"].x2,
                                      cap["plate"].y2))
    via_stack(cell, minus_x, m3.diffusion.cy, "metal2", "metal3")

    # VC up to the top plates, on an met3 island clear of capm.11
    island_y = max(units.y2 + rule_nm("capm.11") + 400, plate.y2 + rule_nm("met3.3d") + 400)
    wire(cell, "metal1", vc_x, top, vc_x, island_y, width)
    via_stack(cell, vc_x, island_y, "metal1", "metal2")
    via_stack(cell, vc_x, island_y, "metal2", "metal3")
    via_stack(cell, vc_x, island_y, "metal3", "metal4")
    cell.paint("metal4", Rect(units.x1, units.y1, vc_x + 250, island_y + 250))

    # Ports, and VC for the benches
    plus_pin = wire(cell, "metal2", pring["outer"].x1, m1.diffusion.cy, plus_x, m1.diffusion.cy, width)
    cell.label("PLUS", "metal2", Rect(plus_pin.x1, plus_pin.y1, plus_pin.x1 + width, plus_pin.y2))
    cell.label("MINUS", "metal3", Rect(plate.x2 - 500, plate.y1, plate.x2, plate.y1 + 500))
    for name, ring in (("VDD", nring), ("VSS", pring)):
        top_strap = ring["straps"][1]
        cell.label(name, "metal1", Rect(top_strap.cx - 500, top_strap.y1, top_strap.cx + 500, top_strap.y2))
    cell.label("VC", "metal4", Rect(vc_x - 250, island_y - 250, vc_x + 250, island_y + 250), port=False)
    return cell

