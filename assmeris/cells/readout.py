from dataclasses import dataclass

from ..layout.primitives import Mos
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
    pair_fingers: int = 2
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
    inverter_n_w: float = 0.42
    inverter_p_w: float = 0.84
    inverter_l: float = 0.5


PARAMS = Params()


def _units(name, flavour, w, l, count, drain, gate, source, body):
    """count devices of one size in parallel, listed one by one so that LVS merges them."""
    rows = []
    for index in range(count):
        rows += Mos(f"{name}{index}", flavour, w, l).devices(drain=drain, gate=gate, source=source, body=body)
    return rows


def schematic(params=PARAMS):
    p = params
    transistors = []

    # BIAS
    transistors += Mos("MREF", "nfet_01v8", p.bias_w, p.bias_l).devices(
        drain="PBIAS", gate="VREF", source="VSS", body="VSS")
    transistors += Mos("MPD", "pfet_01v8_lvt", p.bias_p_w, p.bias_p_l).devices(
        drain="PBIAS", gate="PBIAS", source="VDD", body="VDD")
    transistors += Mos("MPM", "pfet_01v8_lvt", p.bias_p_w, p.bias_p_l).devices(
        drain="NBIAS", gate="PBIAS", source="VDD", body="VDD")
    transistors += _units("MND", "nfet_01v8", p.sink_w, p.sink_l, 1, "NBIAS", "NBIAS", "VSS", "VSS")
    transistors += _units("MTAIL", "nfet_01v8", p.sink_w, p.sink_l, p.tail_units, "TAIL", "NBIAS", "VSS", "VSS")

    # FIRST STAGE
    # The inverting input is COL, so the output of the first stage sits on the side of the VREF input.
    transistors += Mos("MINN", "nfet_01v8_lvt", p.pair_w, p.pair_l, fingers=p.pair_fingers).devices(
        drain="MIRROR", gate="COL", source="TAIL", body="VSS")
    transistors += Mos("MINP", "nfet_01v8_lvt", p.pair_w, p.pair_l, fingers=p.pair_fingers).devices(
        drain="STAGE1", gate="VREF", source="TAIL", body="VSS")
    transistors += Mos("MLD", "pfet_01v8_lvt", p.load_w, p.load_l).devices(
        drain="MIRROR", gate="MIRROR", source="VDD", body="VDD")
    transistors += Mos("MLM", "pfet_01v8_lvt", p.load_w, p.load_l).devices(
        drain="STAGE1", gate="MIRROR", source="VDD", body="VDD")

    # SECOND STAGE
    transistors += _units("MDRV", "pfet_01v8_lvt", p.load_w, p.load_l, p.driver_units, "OUT", "STAGE1", "VDD", "VDD")
    transistors += _units("MSINK", "nfet_01v8", p.sink_w, p.sink_l, p.stage2_units, "OUT", "NBIAS", "VSS", "VSS")

    # PROGRAM SWITCH
    transistors += Mos("MINVN", "nfet_01v8", p.inverter_n_w, p.inverter_l).devices(
        drain="PROGB", gate="PROG", source="VSS", body="VSS")
    transistors += Mos("MINVP", "pfet_01v8", p.inverter_p_w, p.inverter_l).devices(
        drain="PROGB", gate="PROG", source="VDD", body="VDD")
    transistors += Mos("MSWN", "nfet_01v8_lvt", p.switch_w, p.switch_l).devices(
        drain="FB", gate="PROG", source="OUT", body="VSS")
    transistors += Mos("MSWP", "pfet_01v8_lvt", p.switch_w, p.switch_l).devices(
        drain="FB", gate="PROGB", source="OUT", body="VDD")

    resistors = [{"name": "RZ", "a": "STAGE1", "b": "ZERO", "body": "VSS", "l": p.rz_l}]
    nodes = ["OUT"] + [f"RF{index}" for index in range(1, p.rf_segments)] + ["FB"]
    resistors += [{"name": f"RF{index}", "a": a, "b": b, "body": "VSS", "l": p.rf_l}
                  for index, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    caps = [{"name": "CC", "top": "ZERO", "bottom": "OUT", "w": p.cc_w, "l": p.cc_l},
            {"name": "CF", "top": "FB", "bottom": "OUT", "w": p.cf_w, "l": p.cf_l}]
    return render("readout.spice.j2", ports=PORTS, transistors=transistors, resistors=resistors, caps=caps,
                  resistor=RESISTOR, resistor_w=RESISTOR_W, capacitor=CAPACITOR)
