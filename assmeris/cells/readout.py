from dataclasses import dataclass, replace

from ..layout.fingers import FingerRow, finger_mos, matched_pair, transmission_gate
from ..layout.geometry import Rect, bbox, snap, turned
from ..layout.magic import Layout
from ..layout.primitives import Mos, guard_ring, mim_array, via_stack, wire
from ..layout.resistor import Resistor
from ..layout.rules import rule_nm
from ..templates import render

PORTS = ["COL", "FB", "OUT", "VREF", "PROG", "VDD", "VSS"]

# Kit model of the xhigh poly resistor at 0.35 um, the name that Magic extracts for that width
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
RESISTOR_W = 0.35
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"


@dataclass(frozen=True)
class Params:
    # BIAS
    # A long nfet_01v8 with its gate on VREF sets the reference current, so the block needs no start-up circuit.
    bias_w: float = 1.0
    bias_l: float = 24.0
    bias_p_w: float = 2.0         # pfet_01v8_lvt diode and mirror of the reference
    bias_p_l: float = 2.0
    sink_w: float = 1.0           # nfet_01v8 unit of the diode, the tail and the second stage's sink
    sink_l: float = 2.0
    tail_units: int = 12
    stage2_units: int = 150
    # FIRST STAGE
    pair_w: float = 30.0          # nfet_01v8_lvt
    pair_l: float = 1.0
    pair_fingers: int = 4         # of each device, in two-finger units ABBA
    load_w: float = 1.0           # pfet_01v8_lvt mirror
    load_l: float = 1.0
    # SECOND STAGE
    driver_units: int = 25        # pfet_01v8_lvt units of the load's size
    # COMPENSATION
    cc_w: float = 17.0            # MiM, about 0.6 pF
    cc_l: float = 17.0
    rz_l: float = 2.0             # xhigh poly, about 14.5 kOhm
    # FEEDBACK
    rf_segments: int = 8          # xhigh poly in series, about 4.17 MOhm
    rf_l: float = 70.8
    cf_w: float = 9.0             # MiM, about 0.17 pF
    cf_l: float = 9.0
    # PROGRAM SWITCH
    switch_w: float = 10.0
    switch_l: float = 0.5
    switch_fingers: int = 2
    inverter_n_w: float = 0.42
    inverter_p_w: float = 0.84
    inverter_l: float = 0.5


PARAMS = Params()



# DEVICES
# Each row is one diffusion; its fingers are listed one by one in the schematic so that LVS merges them, under the
# names that the characterisation runners probe.

# Fingers in one row of the second stage's sink, so that a row is about as wide as Rf
SINK_ROW_FINGERS = 30


@dataclass
class Row:
    device: object          # FingerRow, Resistor, or Mos for the long reference
    names: list
    body: str
    nets: dict = None       # drain, gate and source of a Mos


def _unit_names(prefix, start, count):
    return [f"{prefix}{start + index}_0_0" for index in range(count)]


def _pair_names(row, source, devices, dummy):
    """Names of a matched pair's fingers in the order drawn, each device found by its drain net."""
    names, counts = [], dict.fromkeys(devices.values(), 0)
    for index in range(len(row.gates)):
        if index in row.dummies:
            names.append(f"{dummy}{0 if index == 0 else 1}_0_0")
            continue
        (drain,) = {row.columns[index], row.columns[index + 1]} - {source}
        device = devices[drain]
        names.append(f"{device}_{counts[device]}_0")
        counts[device] += 1
    return names


def rows(params=PARAMS):
    """Rows of the NMOS region and of the n-well, each bottom to top.

    The pair sits at the top of the NMOS region with Rz below it, and the load mirror and the driver at the bottom
    of the n-well, so that MIRROR and STAGE1, the nodes that set the second pole, have the shortest wires.
    """
    p = params
    n_rows = []
    for start in range(0, p.stage2_units, SINK_ROW_FINGERS):
        count = min(SINK_ROW_FINGERS, p.stage2_units - start)
        n_rows.append(Row(finger_mos(f"MSINK{start}", "nfet_01v8", p.sink_w, p.sink_l, count, "OUT", "NBIAS", "VSS"),
                          _unit_names("MSINK", start, count), "VSS"))

    # The diode of the bias and the tail share one row: NBIAS, VSS, then TAIL and VSS in turn
    columns = ["NBIAS"] + ["VSS" if index % 2 == 0 else "TAIL" for index in range(p.tail_units + 1)]
    bias = FingerRow("MBIAS", "nfet_01v8", p.sink_w, p.sink_l, ["NBIAS"] * (1 + p.tail_units), columns,
                     ["TAIL", "NBIAS"], ["VSS"], ["NBIAS"], [])
    n_rows.append(Row(bias, _unit_names("MND", 0, 1) + _unit_names("MTAIL", 0, p.tail_units), "VSS"))
    n_rows.append(Row(Mos("MREF", "nfet_01v8", p.bias_w, p.bias_l), None, "VSS",
                      {"drain": "PBIAS", "gate": "VREF", "source": "VSS"}))

    switch = transmission_gate("MSW", "MINV", p.switch_w / p.switch_fingers, p.switch_l, p.switch_fingers,
                               p.inverter_n_w, p.inverter_p_w, p.inverter_l, "OUT", "FB", "PROG", "PROGB")
    n_rows.append(Row(switch["n"], [f"MSWN_{index}_0" for index in range(p.switch_fingers)], "VSS"))
    n_rows.append(Row(switch["n_inverter"], ["MINVN_0_0"], "VSS"))
    n_rows.append(Row(resistors(p)["RZ"], None, "VSS"))
    pair = matched_pair("MIN", "nfet_01v8_lvt", p.pair_w / p.pair_fingers, p.pair_l, p.pair_fingers,
                        ("MIRROR", "COL"), ("STAGE1", "VREF"), "TAIL", "VSS")
    n_rows.append(Row(pair, _pair_names(pair, "TAIL", {"MIRROR": "MINN", "STAGE1": "MINP"}, "MIND"), "VSS"))

    p_rows = []
    load = matched_pair("ML", "pfet_01v8_lvt", p.load_w, p.load_l, 1, ("MIRROR", "MIRROR"), ("STAGE1", "MIRROR"),
                        "VDD", "VDD")
    p_rows.append(Row(load, _pair_names(load, "VDD", {"MIRROR": "MLD", "STAGE1": "MLM"}, "MLDD"), "VDD"))
    driver = finger_mos("MDRV", "pfet_01v8_lvt", p.load_w, p.load_l, p.driver_units, "OUT", "STAGE1", "VDD")
    p_rows.append(Row(driver, _unit_names("MDRV", 0, p.driver_units), "VDD"))
    mirror = matched_pair("MPB", "pfet_01v8_lvt", p.bias_p_w, p.bias_p_l, 1, ("PBIAS", "PBIAS"), ("NBIAS", "PBIAS"),
                          "VDD", "VDD")
    p_rows.append(Row(mirror, _pair_names(mirror, "VDD", {"PBIAS": "MPD", "NBIAS": "MPM"}, "MPBD"), "VDD"))
    p_rows.append(Row(switch["p"], [f"MSWP_{index}_0" for index in range(p.switch_fingers)], "VDD"))
    p_rows.append(Row(switch["p_inverter"], ["MINVP_0_0"], "VDD"))
    return n_rows, p_rows


def resistors(params=PARAMS):
    p = params
    return {"RZ": Resistor("RZ", [p.rz_l], RESISTOR_W), "RF": Resistor("RF", [p.rf_l] * p.rf_segments, RESISTOR_W)}


def schematic(params=PARAMS):
    p = params
    n_rows, p_rows = rows(p)
    transistors = []
    for row in n_rows + p_rows:
        if isinstance(row.device, Mos):
            transistors += row.device.devices(body=row.body, **row.nets)
        elif isinstance(row.device, FingerRow):
            transistors += row.device.devices(row.body, row.names)
    parts = resistors(p)
    resistor_rows = parts["RZ"].devices("STAGE1", "ZERO", "VSS") + parts["RF"].devices("OUT", "FB", "VSS")
    caps = [{"name": "CC", "top": "ZERO", "bottom": "OUT", "w": p.cc_w, "l": p.cc_l},
            {"name": "CF", "top": "FB", "bottom": "OUT", "w": p.cf_w, "l": p.cf_l}]
    return render("readout.spice.j2", ports=PORTS, transistors=transistors, resistors=resistor_rows, caps=caps,
                  resistor=RESISTOR, resistor_w=RESISTOR_W, capacitor=CAPACITOR)


# LAYOUT
# Rf lies at the bottom in a p-tap ring of its own, the NMOS rows and Rz in a p-tap ring above it, and the PMOS rows
# in an n-well with its n-tap ring on top, all inside an outer p-tap ring. The rows are stacked right-aligned, and
# each brings its tracks and gate pads out to the right on met2 to one met3 trunk per net in a channel beside them,
# so no two nets cross on one layer and no signal runs far beside another. Cc and Cf sit over the lower NMOS rows,
# which use no metal above met2.

MARGIN = 600            # row or resistor to its ring
ROW_SPACE = 1200        # between the extents of two rows, room for a tap rung across the ring
RING_SPACE = 400        # p-tap ring to n-well, and between rings
STUB = 400              # met2 from a row to its trunk
TRUNK = 500             # met3 trunk, wide enough for the via2 and via3 pads
TRUNK_SPACE = 400       # wider than met3.2, for less coupling between trunks that run the cell's height
CAP_SPACE = 1000        # between the MiM units, wider than capm.2a so that one plate holds both
# Channel order, inside first: OUT next to the rows, because the MiM plate reaches it on met3 past no other trunk,
# and then nets that swing little between the virtual ground and the nodes that follow VDD, and between MIRROR and
# STAGE1, because wiring capacitance from those into FB and COL was the largest loss of PSRR and phase margin
TRUNKS = ["OUT", "FB", "COL", "VREF", "TAIL", "MIRROR", "NBIAS", "STAGE1", "ZERO", "PROG", "PBIAS", "PROGB", "VDD"]
PORT_TRUNKS = ["COL", "FB", "OUT", "VREF", "PROG", "VDD"]


def _extent(device):
    """What a row keeps clear: a resistor keeps poly.9 from every diffusion and poly."""
    return device.ring_inner if isinstance(device, Resistor) else device.extent


def _stack(items, right, y0):
    """Place each row with its extent's right edge on right and ROW_SPACE above the last one, so that every row
    reaches the channel with short stubs; returns the placed rows."""
    placed = []
    cursor = y0
    for row in items:
        extent = _extent(row.device)
        device = replace(row.device, x0=right - extent.x2 + row.device.x0, y0=cursor - extent.y1 + row.device.y0)
        placed.append(replace(row, device=device))
        cursor = _extent(device).y2 + ROW_SPACE
    return placed


def _rungs(placed):
    """Tap rungs halfway between rows, so that no diffusion lies farther than LU.2 from a tap."""
    return [snap((_extent(below.device).y2 + _extent(above.device).y1) // 2) for below, above in zip(placed, placed[1:])]


def layout(params=PARAMS):
    p = params
    cell = Layout("readout")
    n_rows, p_rows = rows(p)
    parts = resistors(p)
    half = STUB // 2
    links = {net: [] for net in TRUNKS}

    # RF
    # Drawn along y by its primitive and turned a quarter, so that it lies along x with both ends on the right
    rf = parts["RF"]
    scratch = Layout("RF")
    rf_rects = rf.draw(scratch)
    rf_dx = rf_rects["ring_inner"].y2
    rf_dy = -rf_rects["ring_inner"].x1
    cell.place(scratch, lambda rect: turned(rect, rf_dx, rf_dy))
    resistor_ring = guard_ring(cell, turned(rf_rects["ring_inner"], rf_dx, rf_dy).grow(MARGIN), "p")
    for net, end in (("OUT", rf_rects["a"]), ("FB", rf_rects["b"])):
        end = turned(end, rf_dx, rf_dy)
        x, y = snap(end.cx), snap(end.cy)
        via_stack(cell, x, y, "metal1", "metal2")
        links[net].append((x, y))

    # NMOS ROWS
    right = resistor_ring["inner"].x2 - MARGIN
    ring_width = resistor_ring["outer"].x2 - resistor_ring["inner"].x2
    n_placed = _stack(n_rows, right, resistor_ring["outer"].y2 + RING_SPACE + ring_width + MARGIN)
    n_extent = bbox([_extent(row.device) for row in n_placed] + [resistor_ring["inner"].grow(-MARGIN)])
    n_ring = guard_ring(cell, Rect(n_extent.x1 - MARGIN, _extent(n_placed[0].device).y1 - MARGIN,
                                   n_extent.x2 + MARGIN, _extent(n_placed[-1].device).y2 + MARGIN), "p",
                        rungs=_rungs(n_placed))

    # PMOS ROWS
    p_placed = _stack(p_rows, right, n_ring["outer"].y2 + RING_SPACE + rule_nm("diff/tap.10") + ring_width + MARGIN)
    p_extent = bbox(_extent(row.device) for row in p_placed)
    well_ring = guard_ring(cell, Rect(p_extent.x1 - MARGIN, p_extent.y1 - MARGIN, n_ring["inner"].x2,
                                      p_extent.y2 + MARGIN), "n", rungs=_rungs(p_placed))
    well = cell.paint("nwell", well_ring["outer"].grow(rule_nm("diff/tap.10")))

    # ROW WIRING
    # Rails go to the right side of their own ring: VSS tracks and dummy gates of the NMOS rows to the p-tap ring,
    # VDD ones of the PMOS rows to the n-tap ring.
    for placed, ring, rail in ((n_placed, n_ring, "VSS"), (p_placed, well_ring, "VDD")):
        strap = ring["straps"][3]
        strap_x = snap(strap.cx)
        for row in placed:
            device = row.device
            drawn = device.draw(cell)
            if isinstance(device, Resistor):
                ends = drawn
                for net, end in (("STAGE1", ends["a"]), ("ZERO", ends["b"])):
                    x, y = snap(end.cx), snap(end.cy)
                    via_stack(cell, x, y, "metal1", "metal2")
                    links[net].append((x, y))
                continue
            if isinstance(device, Mos):
                gate_x, gate_y = snap(device.gate_m1.x2 - half), snap(device.gate_m1.cy)
                via_stack(cell, gate_x, gate_y, "metal1", "metal2")
                links[row.nets["gate"]].append((gate_x, gate_y))
                drain, middle = device.column_m1[-1], snap(device.diffusion.cy)
                via_stack(cell, snap(drain.cx), middle, "metal1", "metal2")
                links[row.nets["drain"]].append((snap(drain.cx), middle))
                if row.nets["source"] != rail:
                    raise ValueError(f"{device.name}: its source {row.nets['source']} must be the ring's {rail}")
                source = device.column_m1[0]
                wire(cell, "metal1", snap(ring["straps"][2].cx), middle, snap(source.cx), middle, STUB)
                continue
            for net, (_, track) in device.tracks.items():
                if net == rail:
                    cell.paint("metal2", Rect(track.x2 - half, track.y1, strap_x, track.y2))
                    via_stack(cell, strap_x, snap(track.cy), "metal1", "metal2")
                else:
                    links[net].append((track.x2 - half, snap(track.cy)))
            for net, (x, y) in device.gate_pads.items():
                if net == rail:
                    wire(cell, "metal1", x, y, strap_x, y, STUB)
                else:
                    via_stack(cell, x, y, "metal1", "metal2")
                    links[net].append((x, y))

    # MIM CAPACITORS OVER THE LOWER NMOS ROWS
    cap_x = n_ring["inner"].x1 + MARGIN
    cap_y = n_ring["inner"].y1 + MARGIN
    cc = mim_array(cell, cap_x, cap_y, 1, 1, p.cc_w, p.cc_l)
    cf = mim_array(cell, cap_x, cc["strap"].y2 + CAP_SPACE, 1, 1, p.cf_w, p.cf_l)
    plate = cell.paint("metal3", bbox([cc["plate"], cf["plate"]]))

    # CHANNEL
    channel_x = max(n_ring["outer"].x2, well.x2, resistor_ring["outer"].x2) + RING_SPACE + TRUNK
    trunk_x = {net: channel_x + index * (TRUNK + TRUNK_SPACE) + TRUNK // 2 for index, net in enumerate(TRUNKS)}
    inside = bbox([resistor_ring["outer"], n_ring["outer"], well])
    outer = guard_ring(cell, Rect(inside.x1 - RING_SPACE, inside.y1 - RING_SPACE,
                                  trunk_x[TRUNKS[-1]] + TRUNK // 2 + RING_SPACE, inside.y2 + RING_SPACE), "p")
    for net, points in links.items():
        for x, y in points:
            cell.paint("metal2", Rect(x - half, y - half, trunk_x[net], y + half))
            via_stack(cell, trunk_x[net], y, "metal2", "metal3")
    for strap, net in ((cc["strap"], "ZERO"), (cf["strap"], "FB")):
        y = snap(strap.cy)
        cell.paint("metal4", Rect(strap.x2 - TRUNK, y - half, trunk_x[net], y + half))
        via_stack(cell, trunk_x[net], y, "metal3", "metal4")
        links[net].append((trunk_x[net], y))
    y = snap(plate.cy)
    cell.paint("metal3", Rect(plate.x2 - TRUNK, y - TRUNK // 2, trunk_x["OUT"], y + TRUNK // 2))
    links["OUT"].append((trunk_x["OUT"], y))
    # VDD from its trunk to the n-tap ring, and the p-tap rings to the outer one on the left
    vdd_y = well_ring["straps"][3].y2 - STUB
    vdd_x = snap(well_ring["straps"][3].cx)
    via_stack(cell, vdd_x, vdd_y, "metal1", "metal2")
    cell.paint("metal2", Rect(vdd_x, vdd_y - half, trunk_x["VDD"], vdd_y + half))
    via_stack(cell, trunk_x["VDD"], vdd_y, "metal2", "metal3")
    links["VDD"].append((trunk_x["VDD"], vdd_y))
    for ring in (resistor_ring, n_ring):
        left = ring["straps"][2]
        y = snap(left.cy)
        wire(cell, "metal1", snap(outer["straps"][2].cx), y, snap(left.cx), y, STUB)

    trunks = {}
    for net, points in links.items():
        y1 = min(y for _, y in points) - TRUNK // 2
        y2 = outer["outer"].y2 if net in PORT_TRUNKS else max(y for _, y in points) + TRUNK // 2
        trunks[net] = cell.paint("metal3", Rect(trunk_x[net] - TRUNK // 2, y1, trunk_x[net] + TRUNK // 2, y2))

    # PORTS
    for net in PORTS:
        if net == "VSS":
            strap = outer["straps"][1]
            x = snap(strap.cx)
            cell.label(net, "metal1", Rect(x - TRUNK, strap.y1, x + TRUNK, strap.y2))
            continue
        trunk = trunks[net]
        cell.label(net, "metal3", Rect(trunk.x1, trunk.y2 - TRUNK, trunk.x2, trunk.y2))
    return cell
