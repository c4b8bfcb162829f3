import pytest

from assmeris.layout.geometry import Rect
from assmeris.layout.magic import Layout
from assmeris.layout.primitives import Mos, check_segments, guard_ring, split_length
from assmeris.layout.geometry import ring_closed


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
