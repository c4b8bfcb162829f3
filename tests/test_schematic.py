import pytest

from assmeris.cells import memristor
from assmeris.netlist import parse_subckts


def parsed(params=memristor.PARAMS):
    return parse_subckts(memristor.schematic(params))["memristor"]


@pytest.fixture(scope="module")
def cell():
    return parsed()


def by_prefix(cell, prefix):
    return [instance for instance in cell.instances if instance.name.upper().startswith(prefix)]


def chain(devices):
    """Source of the first segment, drain of the last, and whether each drain feeds the next source."""
    linked = all(a.nodes[0] == b.nodes[2] for a, b in zip(devices, devices[1:]))
    return devices[0].nodes[2], devices[-1].nodes[0], linked


def test_ports(cell):
    assert cell.ports == ["PLUS", "MINUS", "DECAY", "VNW", "VSS"]


def test_pmos_bodies_on_vnw_and_nmos_body_on_vss(cell):
    transistors = [i for i in cell.instances if "fet" in i.model]
    assert len(transistors) == 4
    assert {i.nodes[3] for i in transistors if "pfet" in i.model} == {"VNW"}
    assert [i.nodes[3] for i in transistors if "nfet" in i.model] == ["VSS"]
    assert not any("VDD" in i.nodes for i in cell.instances)


def test_m1_is_diode_connected_from_plus_to_vc(cell):
    (m1,) = by_prefix(cell, "XM1_")
    assert m1.model == "sky130_fd_pr__pfet_01v8_hvt"
    assert (m1.params["w"], m1.params["l"]) == (2, 20)
    assert m1.nodes[:3] == ["VC", "VC", "PLUS"]


def test_m2_and_m3_are_in_series_from_plus_to_minus_with_gates_on_vc(cell):
    (m2,) = by_prefix(cell, "XM2_")
    (m3,) = by_prefix(cell, "XM3_")
    for mos in (m2, m3):
        assert mos.model == "sky130_fd_pr__pfet_01v8_lvt"
        assert (mos.params["w"], mos.params["l"]) == (0.84, 8)
        assert mos.nodes[1] == "VC"
    assert (m2.nodes[2], m2.nodes[0]) == ("PLUS", "X")
    assert (m3.nodes[2], m3.nodes[0]) == ("X", "MINUS")


def test_m4_discharges_vc_to_vss_from_decay(cell):
    (m4,) = by_prefix(cell, "XM4_")
    assert m4.model == "sky130_fd_pr__nfet_01v8"
    assert (m4.params["w"], m4.params["l"]) == (1, 10)
    assert m4.nodes == ["VC", "DECAY", "VSS", "VSS"]


def test_state_capacitor_is_about_2pf_from_vc_to_minus(cell):
    caps = by_prefix(cell, "XC")
    assert {i.model for i in caps} == {"sky130_fd_pr__cap_mim_m3_1"}
    assert all(i.nodes == ["VC", "MINUS"] for i in caps)
    # 2 fF/um2 on the drawn size plus 0.15 um, the kit's typical values
    total = sum(2e-15 * (i.params["w"] + 0.15) * (i.params["l"] + 0.15) for i in caps)
    assert 1.8e-12 < total < 2.2e-12


def test_devices_over_20um_are_listed_segment_by_segment():
    cell = parsed(memristor.Params(m1_l=30.0, m4_l=25.0))
    m1 = by_prefix(cell, "XM1_")
    m4 = by_prefix(cell, "XM4_")
    assert [i.params["l"] for i in m1] == [15, 15]
    assert [i.params["l"] for i in m4] == [12.5, 12.5]
    assert chain(m1) == ("PLUS", "VC", True)
    assert chain(m4) == ("VSS", "VC", True)
    assert {i.nodes[1] for i in m4} == {"DECAY"}


@pytest.mark.parametrize("text, message", [
    (".subckt a P\nX1 P\n.ends\n", "without nodes"),
    (".subckt a P\nX1 P N sky130_fd_pr__pfet_01v8 w=abc\n.ends\n", "unreadable"),
    (".subckt a P\nX1 P N model\n", "no .ends"),
    ("X1 P N model\n", "unexpected"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        parse_subckts(text)
