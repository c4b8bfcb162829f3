import pytest

from assmeris.layout import rules
from assmeris.layout.geometry import Rect
from assmeris.layout.magic import Layout
from assmeris.layout.primitives import (CONTACT_CLEARANCE, CONTACT_END, PADS, STRAP_END, Mos, check_margins,
                                        check_segments, guard_ring, pad_side, split_length, via_stack)
from assmeris.layout.geometry import ring_closed
from assmeris.layout.rules import GRID_NM, rule_nm


# LONG-L SPLIT

@pytest.mark.parametrize("total, expected", [
    (20.0, [20000]),
    (20.005, [10005, 10000]),
    (27.0, [13500, 13500]),
    (40.0, [20000, 20000]),
    (40.005, [13335, 13335, 13335]),
])
def test_split_is_fewest_segments_and_keeps_length(total, expected):
    segments = split_length(total)
    assert segments == expected
    assert sum(segments) == round(total * 1000)
    assert max(segments) <= 20000


def test_segment_over_20um_is_refused():
    with pytest.raises(ValueError, match="longer than"):
        check_segments([20005])


@pytest.mark.parametrize("length", [0, -1.0, 4.5001])
def test_bad_length_is_refused(length):
    with pytest.raises(ValueError):
        split_length(length)


@pytest.mark.parametrize("width", [0, -2.0])
def test_zero_or_negative_width_is_refused(width):
    with pytest.raises(ValueError, match="width must be positive"):
        Mos("M9", "pfet_01v8_lvt", width, 4.5)


def test_unknown_flavour_is_refused():
    with pytest.raises(ValueError, match="unknown device flavour"):
        Mos("M9", "nokit_pfet", 1.0, 1.0)


def test_stack_is_drawn_as_segments_on_one_diffusion():
    mos = Mos("M1", "pfet_01v8", 11, 27, x0=0, y0=0)
    assert [gate.width for gate in mos.gates] == [13500, 13500]
    assert len(mos.columns) == 2
    assert all(mos.diffusion.contains(gate) for gate in mos.gates)


def test_30um_nmos_is_two_segments_on_n_diffusion():
    cell = Layout("n")
    mos = Mos("M4", "nfet_01v8", 1, 30)
    mos.draw(cell)
    assert [gate.width for gate in mos.gates] == [15000, 15000]
    assert cell.rects("nmos") == mos.gates
    assert cell.rects("ndiff") == [mos.diffusion]
    assert len(cell.rects("ndc")) == 2
    assert not cell.rects("pdiff") and not cell.rects("pdc") and not cell.rects("pmos")


def test_hvt_pmos_is_drawn_on_its_own_gate_layer():
    cell = Layout("p")
    mos = Mos("M1", "pfet_01v8_hvt", 2, 20)
    mos.draw(cell)
    assert cell.rects("pmoshvt") == mos.gates
    assert not cell.rects("pmos") and not cell.rects("pmoslvt")
    assert mos.devices(drain="VC", gate="VC", source="PLUS", body="VNW")[0]["model"] == "sky130_fd_pr__pfet_01v8_hvt"


def test_nmos_schematic_lists_each_segment_in_series():
    rows = Mos("M4", "nfet_01v8", 1, 30).devices(drain="VC", gate="DECAY", source="VSS", body="VSS")
    assert [row["model"] for row in rows] == ["sky130_fd_pr__nfet_01v8"] * 2
    assert [row["l"] for row in rows] == [15, 15]
    assert rows[0]["s"] == "VSS" and rows[0]["d"] == rows[1]["s"] and rows[1]["d"] == "VC"


@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("width", [1.0025, 0.8401])
def test_width_off_the_grid_is_refused(flavour, width):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Mos("M9", flavour, width, 10)


@pytest.mark.parametrize("flavour", ["nfet_01v8", "pfet_01v8_lvt"])
def test_width_below_diff_tap_2_is_refused(flavour):
    with pytest.raises(ValueError, match="diff/tap.2"):
        Mos("M9", flavour, 0.415, 10)
    assert Mos("M9", flavour, 0.42, 10).finger_w == 420


# LAYERS

def test_unknown_layer_is_refused():
    with pytest.raises(ValueError, match="unknown layer"):
        Layout("x").paint("metal9", Rect(0, 0, 100, 100))


def test_label_off_metal_is_refused():
    cell = Layout("x")
    cell.paint("metal1", Rect(0, 0, 1000, 1000))
    with pytest.raises(ValueError, match="not on drawn"):
        cell.label("A", "metal2", Rect(0, 0, 100, 100))


def test_off_grid_coordinate_is_refused():
    with pytest.raises(ValueError, match="grid"):
        Rect(0, 0, 103, 100)


# GUARD RING

def drawn_ring():
    cell = Layout("ring")
    mos = Mos("M2", "pfet_01v8_lvt", 10, 4.5, x0=1000, y0=1000)
    mos.draw(cell)
    inner = mos.extent.grow(600)
    ring = guard_ring(cell, inner, "n", rungs=[])
    return cell, mos, ring


def test_guard_ring_is_closed_around_its_device():
    cell, mos, ring = drawn_ring()
    taps = cell.rects("nsubdiff")
    assert ring_closed(taps, mos.extent)
    assert all(not tap.overlaps(mos.extent) for tap in taps)


def test_ring_with_one_side_removed_is_not_closed():
    cell, mos, ring = drawn_ring()
    taps = cell.rects("nsubdiff")
    for index in range(len(taps)):
        assert not ring_closed(taps[:index] + taps[index + 1:], mos.extent)


def test_ring_with_a_one_grid_gap_is_not_closed():
    inner = Rect(0, 0, 1000, 1000)
    left = Rect(-400, -400, 0, 1400)
    right = Rect(1000, -400, 1400, 1400)
    bottom = Rect(0, -400, 1000, 0)
    top_pieces = [Rect(0, 1000, 495, 1400), Rect(500, 1000, 1000, 1400)]
    assert not ring_closed([left, right, bottom] + top_pieces, inner)
    assert ring_closed([left, right, bottom, Rect(0, 1000, 1000, 1400)], inner)


def test_nothing_is_no_ring():
    assert not ring_closed([], Rect(0, 0, 1000, 1000))


def test_ring_over_its_device_is_refused():
    inner = Rect(0, 0, 1000, 1000)
    assert not ring_closed([Rect(-400, -400, 1400, 1400)], inner)


def test_p_tap_ring_in_the_substrate_closes_around_an_nmos():
    cell = Layout("ring")
    mos = Mos("M4", "nfet_01v8", 1, 10, x0=1000, y0=1000)
    mos.draw(cell)
    guard_ring(cell, mos.extent.grow(600), "p")
    taps = cell.rects("psubdiff")
    assert ring_closed(taps, mos.diffusion)
    assert all(not tap.overlaps(mos.extent) for tap in taps)
    assert not cell.rects("nwell") and not cell.rects("nsubdiff")
    for index in range(len(taps)):
        assert not ring_closed(taps[:index] + taps[index + 1:], mos.diffusion)


def test_rung_outside_ring_is_refused():
    with pytest.raises(ValueError, match="outside"):
        guard_ring(Layout("x"), Rect(0, 0, 10000, 10000), "n", rungs=[20000])


def test_poly_ends_a_gate_by_the_endcap_rule_below_the_diffusion():
    cell = Layout("n")
    mos = Mos("M4", "nfet_01v8", 1, 10)
    mos.draw(cell)
    (gate,) = mos.gates
    below = [rect for rect in cell.rects("poly") if rect.y2 == gate.y1 and rect.x1 == gate.x1]
    assert [gate.y1 - rect.y1 for rect in below] == [130]


# DRAWN FROM THE RULES

def test_contacted_diffusion_is_licon_1_plus_its_clearance_either_side():
    assert Mos.SD == rule_nm("licon.1") + 2 * CONTACT_CLEARANCE == 330
    assert CONTACT_CLEARANCE >= max(rule_nm("licon.11"), rule_nm("licon.5c"))
    assert Mos.SD >= rule_nm("poly.7")


def test_column_contacts_clear_the_gates_and_the_diffusion_ends():
    mos = Mos("M2", "pfet_01v8_lvt", 0.84, 8)
    (gate,) = mos.gates
    left, right = mos.column_contacts
    assert left.width == right.width == rule_nm("licon.1")
    assert gate.x1 - left.x2 == right.x1 - gate.x2 == CONTACT_CLEARANCE
    assert left.x1 - mos.diffusion.x1 == mos.diffusion.x2 - right.x2 == CONTACT_CLEARANCE
    assert left.y1 - mos.diffusion.y1 == mos.diffusion.y2 - left.y2 == CONTACT_END >= rule_nm("licon.5c")
    for contact, strip in zip(mos.column_contacts, mos.column_m1):
        assert strip == contact.grow(rule_nm("met1.5"))
        assert strip.width == rule_nm("mcon.1") + 2 * rule_nm("met1.5")


def test_gate_strap_encloses_its_contact_and_clears_the_diffusion():
    mos = Mos("M4", "nfet_01v8", 1, 10)
    bar, contact = mos.bar, mos.bar_contact
    assert contact.height == rule_nm("licon.1")
    assert Mos.BAR == bar.height == rule_nm("licon.1") + 2 * (contact.y1 - bar.y1)
    assert contact.y1 - bar.y1 == bar.y2 - contact.y2 >= rule_nm("licon.8a")
    assert contact.x1 - bar.x1 == bar.x2 - contact.x2 == STRAP_END >= rule_nm("licon.8a")
    assert contact.y1 - mos.diffusion.y2 >= max(rule_nm("licon.14"), rule_nm("licon.9"))
    assert bar.y1 - mos.diffusion.y2 == Mos.BAR_GAP >= rule_nm("poly.4")
    assert mos.gate_m1 == contact.grow(rule_nm("met1.5"))


def test_stacked_gates_are_poly_2_apart():
    mos = Mos("M4", "nfet_01v8", 1, 30)
    first, second = mos.gates
    assert Mos.GAP == rule_nm("poly.2")
    assert second.x1 - first.x2 == rule_nm("poly.2")


# PADS

def test_pads_are_the_smallest_squares_on_the_grid_for_their_rules():
    assert PADS == {"locali": 240, "metal1": 320, "metal2": 370, "metal3": 490, "metal4": 490}
    areas = {"locali": "li.6", "metal1": "met1.6", "metal2": "met2.6", "metal3": "met3.6", "metal4": "met4.4a"}
    for metal, side in PADS.items():
        assert side % GRID_NM == 0
        assert side * side >= rules.rule(areas[metal]) * 1e6


@pytest.mark.parametrize("metal, cut, enclosure", [
    ("metal1", "via.1a", "via.5a"),
    ("metal2", "via2.1a", "via2.4a"),
])
def test_pad_one_grid_step_smaller_misses_its_cut_enclosure(metal, cut, enclosure):
    assert PADS[metal] == rule_nm(cut) + 2 * rule_nm(enclosure)
    assert (PADS[metal] - GRID_NM - rule_nm(cut)) / 2 < rule_nm(enclosure)


@pytest.mark.parametrize("metal, area", [("locali", "li.6"), ("metal3", "met3.6"), ("metal4", "met4.4a")])
def test_pad_one_grid_step_smaller_misses_its_area_rule(metal, area):
    assert (PADS[metal] - GRID_NM) ** 2 < rules.rule(area) * 1e6


def test_pad_follows_its_area_rule_up_by_a_grid_step(monkeypatch):
    monkeypatch.setitem(rules.RULES, "met3.6", 0.2402)
    assert pad_side("metal3") == 495


def test_unknown_metal_has_no_pad():
    with pytest.raises(KeyError):
        pad_side("metal9")


def test_via_stack_draws_its_pads_and_cuts():
    cell = Layout("stack")
    pads = via_stack(cell, 1000, 1000, "metal1", "metal4")
    for metal, pad in pads.items():
        assert pad.width == pad.height == PADS[metal]
    (via2,) = cell.rects("via2")
    assert via2.width == rule_nm("via2.1a") + 2 * rule_nm("via2.4")
    assert pads["metal2"].contains(via2) and pads["metal3"].contains(via2)
    assert not cell.rects("mcon") and not cell.rects("locali")


@pytest.mark.parametrize("lower, upper", [("metal2", "metal2"), ("metal3", "metal1")])
def test_via_stack_that_goes_nowhere_is_refused(lower, upper):
    with pytest.raises(ValueError, match="goes nowhere"):
        via_stack(Layout("x"), 0, 0, lower, upper)


def test_via_stack_on_an_unknown_metal_is_refused():
    with pytest.raises(ValueError):
        via_stack(Layout("x"), 0, 0, "metal1", "metal9")


def test_a_margin_just_below_its_rule_is_refused_and_at_the_rule_passes():
    check_margins({"STRAP_GAP": (rule_nm("licon.14"), ("licon.14",))})
    with pytest.raises(ValueError, match="below licon.14"):
        check_margins({"STRAP_GAP": (rule_nm("licon.14") - 5, ("licon.14",))})
