import pytest

from assmeris.cells import memristor
from assmeris.layout.geometry import bbox, ring_closed
from assmeris.layout.primitives import PADS
from assmeris.layout.rules import rule, rule_nm


@pytest.fixture(scope="module")
def cell():
    return memristor.layout()


def p_tap_rings(cell):
    """The p-tap sides on the cell's outer edge, and the rest."""
    taps = cell.rects("psubdiff")
    edge = bbox(taps)
    outer = [t for t in taps if t.x1 == edge.x1 or t.x2 == edge.x2 or t.y1 == edge.y1 or t.y2 == edge.y2]
    return outer, [t for t in taps if t not in outer]


def test_every_pmos_has_a_closed_n_tap_ring_in_the_well(cell):
    (well,) = cell.rects("nwell")
    diffusions = cell.rects("pdiff")
    assert len(diffusions) == 3
    for diffusion in diffusions:
        assert ring_closed(cell.rects("nsubdiff"), diffusion)
        assert well.contains(diffusion)
    assert all(well.contains(tap) for tap in cell.rects("nsubdiff"))


def test_the_outer_p_tap_ring_closes_around_the_well_and_m4(cell):
    (well,) = cell.rects("nwell")
    (m4,) = cell.rects("ndiff")
    outer, _ = p_tap_rings(cell)
    assert len(outer) == 4
    assert ring_closed(outer, bbox([well, m4]))


def test_m4_has_a_p_tap_ring_of_its_own_that_encloses_no_well(cell):
    (well,) = cell.rects("nwell")
    (m4,) = cell.rects("ndiff")
    _, inner = p_tap_rings(cell)
    assert len(inner) == 4
    assert ring_closed(inner, m4)
    assert not ring_closed(inner, well)
    assert not well.overlaps(bbox(inner))


def test_each_ring_is_open_without_any_one_side(cell):
    outer, inner = p_tap_rings(cell)
    (m4,) = cell.rects("ndiff")
    (well,) = cell.rects("nwell")
    for taps, inside in ((outer, bbox([well, m4])), (inner, m4)):
        for index in range(len(taps)):
            assert not ring_closed(taps[:index] + taps[index + 1:], inside)


def test_ports_in_order_and_inner_nets_labelled_on_metal(cell):
    names = {text: (layer, port) for text, layer, _, port in cell.labels}
    assert set(names) == {"PLUS", "MINUS", "DECAY", "VNW", "VSS", "VC", "X"}
    assert all(layer.startswith("metal") for layer, _ in names.values())
    assert [text for text, *_, port in cell.labels if port] == memristor.PORTS
    assert names["VC"] == ("metal4", False)
    assert names["X"] == ("metal1", False)


def test_capacitor_units_cover_every_device(cell):
    units = cell.rects("mimcap")
    assert len(units) == 4
    array = bbox(units)
    for diffusion in cell.rects("pdiff") + cell.rects("ndiff"):
        assert array.contains(diffusion)


def test_one_row_of_capacitor_units_is_refused():
    with pytest.raises(ValueError, match="two rows"):
        memristor.layout(memristor.Params(cap_rows=1))


def test_vc_island_clears_the_capacitor_by_capm_11_and_meets_the_area_rule(cell):
    (vc,) = [rect for text, _, rect, _ in cell.labels if text == "VC"]
    island = [rect for rect in cell.rects("metal3") if rect.contains(vc)]
    assert island and all(rect.width == rect.height == PADS["metal3"] for rect in island)
    units = bbox(cell.rects("mimcap"))
    assert island[0].x1 - units.x2 == rule_nm("capm.11") + memristor.ISLAND_SPACE
    assert island[0].width * island[0].height >= rule("met3.6") * 1e6
    assert vc.width == vc.height == PADS["metal4"]
