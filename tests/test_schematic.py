import pytest

from assmeris.cells import memristor
from assmeris.netlist import parse_subckts


@pytest.fixture(scope="module")
def cell():
    return parse_subckts(memristor.schematic())["memristor"]


def by_prefix(cell, prefix):
    return [instance for instance in cell.instances if instance.name.upper().startswith(prefix)]


def test_ports(cell):
    assert cell.ports == ["PLUS", "MINUS", "VDD", "VSS"]


def test_every_body_is_on_vdd(cell):
    transistors = [i for i in cell.instances if "fet" in i.model]
    assert len(transistors) == 10
    assert {i.nodes[3] for i in transistors} == {"VDD"}


def test_m1_is_a_stack_of_two_thick_segments_from_plus_to_vc(cell):
    m1 = by_prefix(cell, "XM1_")
    assert [i.model for i in m1] == ["sky130_fd_pr__pfet_01v8"] * 2
    assert [i.params["l"] for i in m1] == [13.5, 13.5]
    assert all(i.params["w"] == 11 for i in m1)
    assert m1[0].nodes[2] == "PLUS" and m1[-1].nodes[0] == "VC"
    assert m1[0].nodes[0] == m1[1].nodes[2]
    assert {i.nodes[1] for i in m1} == {"VC"}


def test_m2_fingers_add_up_to_60um_between_plus_and_x(cell):
    m2 = by_prefix(cell, "XM2_")
    assert {i.model for i in m2} == {"sky130_fd_pr__pfet_01v8_lvt"}
    assert sum(i.params["w"] for i in m2) == pytest.approx(60)
    assert {i.params["l"] for i in m2} == {4.5}
    assert all(set(i.nodes[0:3:2]) == {"PLUS", "X"} for i in m2)


def test_m3_is_a_stack_between_x_and_minus(cell):
    m3 = by_prefix(cell, "XM3_")
    assert [i.params["l"] for i in m3] == [14, 14]
    ends = {m3[0].nodes[2], m3[-1].nodes[0]}
    assert ends == {"X", "MINUS"}


def test_state_capacitor_is_about_2pf_from_vc_to_minus(cell):
    caps = by_prefix(cell, "XC")
    assert {i.model for i in caps} == {"sky130_fd_pr__cap_mim_m3_1"}
    assert all(i.nodes == ["VC", "MINUS"] for i in caps)
    # 2 fF/um2 on the drawn size plus 0.15 um, the kit's typical values
    total = sum(2e-15 * (i.params["w"] + 0.15) * (i.params["l"] + 0.15) for i in caps)
    assert 1.8e-12 < total < 2.2e-12


@pytest.mark.parametrize("text, message", [
    (".subckt a P\nX1 P\n.ends\n", "without nodes"),
    (".subckt a P\nX1 P N sky130_fd_pr__pfet_01v8 w=abc\n.ends\n", "unreadable"),
    (".subckt a P\nX1 P N model\n", "no .ends"),
    ("X1 P N model\n", "unexpected"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ValueError, match=message):
        parse_subckts(text)
