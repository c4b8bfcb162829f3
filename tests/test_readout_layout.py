import pytest

from assmeris.cells import readout
from assmeris.layout.geometry import bbox, ring_closed
from assmeris.layout.rules import rule_nm
from assmeris.netlist import parse_subckts


@pytest.fixture(scope="module")
def cell():
    return readout.layout()


@pytest.fixture(scope="module")
def schematic():
    return parse_subckts(readout.schematic())["readout"]


GATES = {"nmos": "nfet_01v8", "nmoslvt": "nfet_01v8_lvt", "pmos": "pfet_01v8", "pmoslvt": "pfet_01v8_lvt"}


def test_each_gate_of_the_layout_is_a_transistor_line_of_the_schematic(cell, schematic):
    for layer, flavour in GATES.items():
        lines = [i for i in schematic.instances if i.model == f"sky130_fd_pr__{flavour}"]
        assert len(cell.rects(layer)) == len(lines), flavour


def test_rf_and_rz_are_drawn_as_their_segments(cell, schematic):
    resistors = [i for i in schematic.instances if "res_xhigh" in i.model]
    assert len(cell.rects("uhrpoly")) == len(resistors) == readout.PARAMS.rf_segments + 1


def test_cc_and_cf_are_one_unit_each_over_one_bottom_plate(cell):
    units = sorted(cell.rects("mimcap"), key=lambda rect: rect.width)
    p = readout.PARAMS
    assert [(unit.width, unit.height) for unit in units] == [(round(p.cf_w * 1000), round(p.cf_l * 1000)),
                                                             (round(p.cc_w * 1000), round(p.cc_l * 1000))]
    assert any(plate.contains(bbox(units)) for plate in cell.rects("metal3"))


def test_every_nmos_lies_in_a_closed_p_tap_ring_outside_the_well(cell):
    (well,) = cell.rects("nwell")
    for diffusion in cell.rects("ndiff"):
        assert not diffusion.overlaps(well)
        assert ring_closed([tap for tap in cell.rects("psubdiff") if not tap.overlaps(diffusion)], diffusion)


def test_every_pmos_lies_in_the_well_inside_a_closed_n_tap_ring(cell):
    (well,) = cell.rects("nwell")
    taps = cell.rects("nsubdiff")
    for diffusion in cell.rects("pdiff"):
        assert well.contains(diffusion)
        assert ring_closed([tap for tap in taps if not tap.overlaps(diffusion)], diffusion)
    assert all(well.contains(tap) for tap in taps)


def test_the_well_lies_inside_a_closed_p_tap_ring(cell):
    (well,) = cell.rects("nwell")
    assert ring_closed(cell.rects("psubdiff"), well)


def test_rf_has_a_p_tap_ring_of_its_own(cell):
    rf = bbox(rect for rect in cell.rects("uhrpoly") if rect.width > 50000)
    taps = [tap for tap in cell.rects("psubdiff") if not tap.overlaps(rf)]
    assert ring_closed(taps, rf)
    (well,) = cell.rects("nwell")
    assert rf.y2 < min(diffusion.y1 for diffusion in cell.rects("ndiff")) and rf.y2 < well.y1


def test_every_port_is_labelled_on_metal_at_the_cell_edge_in_order(cell):
    edge = cell.bbox()
    ports = [(text, layer, rect) for text, layer, rect, port in cell.labels if port]
    assert [text for text, _, _ in ports] == readout.PORTS
    # VSS sits on the outer ring's strap, which the tap around it holds a little inside the edge
    reach = rule_nm("licon.7")
    for text, layer, rect in ports:
        assert layer.startswith("metal"), text
        assert min(edge.y2 - rect.y2, rect.y1 - edge.y1, rect.x1 - edge.x1, edge.x2 - rect.x2) <= reach, text


def test_trunks_of_the_channel_keep_met3_spacing(cell):
    trunks = sorted((rect for rect in cell.rects("metal3") if rect.width == readout.TRUNK
                     and rect.height > readout.TRUNK), key=lambda rect: rect.x1)
    assert len(trunks) == len(readout.TRUNKS)
    for left, right in zip(trunks, trunks[1:]):
        assert right.x1 - left.x2 >= rule_nm("met3.2")
