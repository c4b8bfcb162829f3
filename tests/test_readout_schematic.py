import pytest

from assmeris import corners, ngspice
from assmeris.cells import memristor, readout
from assmeris.netlist import parse_subckts


@pytest.fixture(scope="module")
def cell():
    return parse_subckts(readout.schematic())["readout"]


def named(cell, prefix):
    return [instance for instance in cell.instances if instance.name.upper().startswith(prefix)]


def transistors(cell):
    return [instance for instance in cell.instances if "fet" in instance.model]


def test_ports(cell):
    assert cell.ports == ["COL", "FB", "OUT", "VREF", "PROG", "VDD", "VSS"]


def test_only_kit_devices_and_no_multiplier(cell):
    text = readout.schematic()
    assert " m=" not in text.lower()
    assert {instance.model for instance in cell.instances} == {
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__res_xhigh_po_0p35", "sky130_fd_pr__cap_mim_m3_1"}
    assert len({instance.name for instance in cell.instances}) == len(cell.instances)


def test_bodies(cell):
    for instance in transistors(cell):
        assert instance.nodes[3] == ("VDD" if "pfet" in instance.model else "VSS"), instance.name


def test_input_pair_is_nmos_lvt_with_col_on_the_mirror_side(cell):
    inverting, reference = named(cell, "XMINN_"), named(cell, "XMINP_")
    for devices, gate, drain in ((inverting, "COL", "MIRROR"), (reference, "VREF", "STAGE1")):
        assert {device.model for device in devices} == {"sky130_fd_pr__nfet_01v8_lvt"}
        assert {device.nodes[1] for device in devices} == {gate}
        assert {frozenset((device.nodes[0], device.nodes[2])) for device in devices} == {frozenset((drain, "TAIL"))}
        assert sum(device.params["w"] for device in devices) == pytest.approx(readout.PARAMS.pair_w)


def test_bias_is_a_long_nfet_on_vref(cell):
    segments = named(cell, "XMREF_")
    assert {device.model for device in segments} == {"sky130_fd_pr__nfet_01v8"}
    assert {device.nodes[1] for device in segments} == {"VREF"}
    assert sum(device.params["l"] for device in segments) == pytest.approx(readout.PARAMS.bias_l)
    assert max(device.params["l"] for device in segments) <= 20


def test_second_stage_current_matches_the_load_ratio(cell):
    # zero systematic offset: stage-2 sink units over tail units equals driver units over two loads
    p = readout.PARAMS
    assert len(named(cell, "XMSINK")) == p.stage2_units and len(named(cell, "XMTAIL")) == p.tail_units
    assert p.stage2_units / p.tail_units == pytest.approx(p.driver_units / 2)


def test_feedback_resistor_from_out_to_fb_near_4_2_megohm(cell):
    segments = named(cell, "XRF")
    assert segments[0].nodes[0] == "OUT" and segments[-1].nodes[1] == "FB"
    assert all(a.nodes[1] == b.nodes[0] for a, b in zip(segments, segments[1:]))
    # the kit's xhigh poly at 0.35 um: 2 kOhm/sq on (l - 0.0592) / 0.2712 um and 112 Ohm at each head
    total = sum(2000 * (s.params["l"] - 0.0592) / 0.2712 + 2 * 188.2 / (0.2712 + 1.41) for s in segments)
    assert 4.0e6 < total < 4.4e6


def test_capacitors_top_plate_first(cell):
    (cc,) = named(cell, "XCC")
    (cf,) = named(cell, "XCF")
    assert cc.nodes == ["ZERO", "OUT"] and cf.nodes == ["FB", "OUT"]
    assert 150e-15 < 2e-15 * cf.params["w"] * cf.params["l"] < 175e-15


def test_program_switch_closes_out_to_fb_on_prog(cell):
    nswitch, pswitch = named(cell, "XMSWN_"), named(cell, "XMSWP_")
    assert len(nswitch) == len(pswitch) == readout.PARAMS.switch_fingers
    for devices, gate in ((nswitch, "PROG"), (pswitch, "PROGB")):
        assert {frozenset((device.nodes[0], device.nodes[2])) for device in devices} == {frozenset(("OUT", "FB"))}
        assert {device.nodes[1] for device in devices} == {gate}
        assert sum(device.params["w"] for device in devices) == pytest.approx(readout.PARAMS.switch_w)
    inverter = named(cell, "XMINVN") + named(cell, "XMINVP")
    assert {device.nodes[1] for device in inverter} == {"PROG"} and {device.nodes[0] for device in inverter} == {"PROGB"}


def test_weight_levels_are_conductance_targets():
    assert memristor.PARAMS.weight_levels_ns == (400.0, 150.0, 55.0, 20.0)
    assert memristor.PARAMS.read_voltage == 0.1


def test_ngspice_holds_the_xhigh_body_at_one_value_over_temperature(tmp_path):
    # Stands in for signoff's simulation, which carries Rf at its 25 C value at ss_cold and ff_hot (a 'tool:' row
    # on signoff/pending). When this fails, ngspice has started to apply the coefficient and the row can go.
    corner = corners.corners()[0]
    resistance = {}
    for temperature in (-40, 27, 100):
        deck = "\n".join([f"* xhigh poly segment at {temperature} C"] + corners.header({**corner, "temp": temperature})
                         + [f"xr a 0 0 {readout.RESISTOR} w={readout.RESISTOR_W} l={readout.PARAMS.rf_l}",
                            "va a 0 0.1", ".control", "op", "print -0.1 / i(va)", ".endc", ".end"])
        log = ngspice.simulate(tmp_path / str(temperature), deck, name="r.sp")
        (line,) = [line for line in log.splitlines() if line.startswith("-0.1 / i(va) =")]
        resistance[temperature] = float(line.split("=")[1])
    assert 515e3 < resistance[27] < 530e3
    assert resistance[-40] == pytest.approx(resistance[27], rel=1e-3)
    assert resistance[100] == pytest.approx(resistance[27], rel=1e-3)
