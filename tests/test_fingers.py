import dataclasses

import pytest

from assmeris.layout.fingers import (CONTACTED, LANE_PITCH, TRACK_PITCH, FingerRow, finger_mos, matched_pair,
                                     transmission_gate)
from assmeris.layout.magic import Layout
from assmeris.layout.rules import rule_nm


def draw(row):
    cell = Layout("row")
    row.draw(cell)
    return cell


# FINGER MOS

@pytest.mark.parametrize("flavour, gate_layer, diffusion", [
    ("nfet_01v8", "nmos", "ndiff"), ("nfet_01v8_lvt", "nmoslvt", "ndiff"),
    ("pfet_01v8", "pmos", "pdiff"), ("pfet_01v8_lvt", "pmoslvt", "pdiff"),
])
def test_fingers_share_one_diffusion_in_every_flavour(flavour, gate_layer, diffusion):
    row = finger_mos("M1", flavour, 1.0, 2.0, 5, "D", "G", "S")
    cell = draw(row)
    assert cell.rects(diffusion) == [row.diffusion]
    assert cell.rects(gate_layer) == row.gate_rects
    assert len(row.column_rects) == 6
    # Each inner column is shared by the fingers on either side of it
    for left, column, right in zip(row.gate_rects, row.column_rects[1:], row.gate_rects[1:]):
        assert left.x2 == column.x1 and column.x2 == right.x1
        assert column.width == CONTACTED


def test_finger_mos_alternates_source_and_drain_columns_on_their_tracks():
    row = finger_mos("M1", "nfet_01v8", 1.0, 2.0, 4, "OUT", "NBIAS", "VSS")
    assert row.columns == ["VSS", "OUT", "VSS", "OUT", "VSS"]
    assert row.tracks["OUT"][0] == "top" and row.tracks["VSS"][0] == "bottom"
    assert row.tracks["OUT"][1].y1 > row.diffusion.y2 and row.tracks["VSS"][1].y2 < row.diffusion.y1


def test_finger_mos_schematic_is_one_device_a_finger_with_the_source_on_the_bottom_track():
    rows = finger_mos("M1", "nfet_01v8", 1.0, 2.0, 3, "OUT", "NBIAS", "VSS").devices("VSS", ["A", "B", "C"])
    assert [row["name"] for row in rows] == ["A", "B", "C"]
    assert all(row["d"] == "OUT" and row["s"] == "VSS" and row["g"] == "NBIAS" for row in rows)
    assert all(row["w"] == 1.0 and row["l"] == 2.0 for row in rows)


def test_names_must_match_the_fingers():
    with pytest.raises(ValueError, match="2 names for 3 fingers"):
        finger_mos("M1", "nfet_01v8", 1.0, 2.0, 3, "D", "G", "S").devices("VSS", ["A", "B"])


def test_gate_pad_lies_right_of_the_last_strip_by_met1_2():
    row = finger_mos("M1", "pfet_01v8_lvt", 1.0, 1.0, 2, "D", "G", "S")
    cell = draw(row)
    (x, _), = row.gate_pads.values()
    pad = [rect for rect in cell.rects("metal1") if rect.cx == x][0]
    strip = max((rect for rect in cell.rects("metal1") if rect is not pad and rect.x2 <= pad.x1),
                key=lambda rect: rect.x2)
    assert pad.x1 - strip.x2 >= rule_nm("met1.2")


def test_lanes_and_tracks_keep_their_spacing():
    row = matched_pair("MIN", "nfet_01v8_lvt", 7.5, 1.0, 4, ("MIRROR", "COL"), ("STAGE1", "VREF"), "TAIL", "VSS")
    bottom = sorted((bar for side, bar in row.bars.values() if side == "bottom"), key=lambda bar: -bar.y1)
    assert bottom[0].y1 - bottom[1].y1 == LANE_PITCH
    assert bottom[0].y1 - bottom[1].y2 >= rule_nm("poly.2")
    top = sorted((track for side, track in row.tracks.values() if side == "top"), key=lambda track: track.y1)
    assert top[1].y1 - top[0].y1 == TRACK_PITCH
    assert top[1].y1 - top[0].y2 >= rule_nm("met2.2")


# RULES AND REFUSALS

def test_finger_width_at_diff_tap_2_passes_and_just_below_fails():
    finger_mos("M1", "nfet_01v8", 0.42, 0.5, 1, "D", "G", "S")
    with pytest.raises(ValueError, match="diff/tap.2"):
        finger_mos("M1", "nfet_01v8", 0.415, 0.5, 1, "D", "G", "S")


def test_gate_length_at_the_strap_contact_passes_and_just_below_fails():
    shortest = (rule_nm("licon.1") + 2 * rule_nm("licon.8a")) / 1000
    finger_mos("M1", "nfet_01v8", 1.0, shortest, 1, "D", "G", "S")
    with pytest.raises(ValueError, match="licon.1 and licon.8a"):
        finger_mos("M1", "nfet_01v8", 1.0, round(shortest - 0.005, 3), 1, "D", "G", "S")


def test_gate_length_below_poly_1a_is_refused_by_its_rule():
    with pytest.raises(ValueError, match="poly.1a"):
        finger_mos("M1", "nfet_01v8", 1.0, 0.145, 1, "D", "G", "S")


def test_gate_length_at_the_model_bin_passes_and_just_past_fails():
    finger_mos("M1", "nfet_01v8", 1.0, 20.0, 1, "D", "G", "S")
    with pytest.raises(ValueError, match="long-L MOS"):
        finger_mos("M1", "nfet_01v8", 1.0, 20.005, 1, "D", "G", "S")


@pytest.mark.parametrize("w, l, match", [(0, 1.0, "positive"), (-1.0, 1.0, "positive"), (1.0, 0, "positive"),
                                         (1.0021, 1.0, "grid"), (1.0, 1.0001, "grid")])
def test_bad_sizes_are_refused(w, l, match):
    with pytest.raises(ValueError, match=match):
        finger_mos("M1", "nfet_01v8", w, l, 1, "D", "G", "S")


def test_unknown_flavour_is_refused():
    with pytest.raises(ValueError, match="unknown device flavour"):
        finger_mos("M1", "nokit_nfet", 1.0, 1.0, 1, "D", "G", "S")


def test_columns_must_be_one_more_than_fingers():
    with pytest.raises(ValueError, match="need 3 column nets"):
        FingerRow("M1", "nfet_01v8", 1.0, 1.0, ["G", "G"], ["S", "D"], ["D"], ["S"], ["G"], [])


def test_every_gate_and_column_net_needs_its_lane_and_track():
    with pytest.raises(ValueError, match="exactly one lane"):
        FingerRow("M1", "nfet_01v8", 1.0, 1.0, ["G", "H"], ["S", "D", "S"], ["D"], ["S"], ["G"], [])
    with pytest.raises(ValueError, match="exactly one track"):
        FingerRow("M1", "nfet_01v8", 1.0, 1.0, ["G", "G"], ["S", "D", "S"], ["D"], [], ["G"], [])
    with pytest.raises(ValueError, match="exactly one lane"):
        FingerRow("M1", "nfet_01v8", 1.0, 1.0, ["G"], ["S", "D"], ["D"], ["S"], ["G"], ["G"])


def test_a_gate_on_an_outer_lane_may_not_cross_an_inner_strap():
    with pytest.raises(ValueError, match="cross an inner strap"):
        FingerRow("M1", "nfet_01v8", 1.0, 1.0, ["A", "B", "A"], ["S", "D", "S", "D"], ["D"], ["S"], ["A", "B"], [])


def test_a_dummy_needs_one_net_on_both_sides():
    with pytest.raises(ValueError, match="dummy finger 0"):
        FingerRow("M1", "nfet_01v8", 1.0, 1.0, ["X", "G"], ["S", "D", "S"], ["D"], ["S"], ["G"], ["X"],
                  dummies=(0,))


def test_moving_a_row_moves_every_shape():
    row = finger_mos("M1", "nfet_01v8", 1.0, 2.0, 3, "D", "G", "S")
    moved = dataclasses.replace(row, x0=row.x0 + 1000, y0=row.y0 - 500)
    assert moved.extent.x1 == row.extent.x1 + 1000 and moved.extent.y1 == row.extent.y1 - 500
    assert [(x - 1000, y + 500) for x, y in moved.gate_pads.values()] == list(row.gate_pads.values())


# MATCHED PAIR

def test_pair_in_units_of_two_is_common_centroid_with_sources_outside():
    row = matched_pair("MIN", "nfet_01v8_lvt", 7.5, 1.0, 4, ("MIRROR", "COL"), ("STAGE1", "VREF"), "TAIL", "VSS")
    assert row.gates == ["VSS"] + ["COL", "COL", "VREF", "VREF", "VREF", "VREF", "COL", "COL"] + ["VSS"]
    assert row.columns[:2] == ["TAIL", "TAIL"] and row.columns[-2:] == ["TAIL", "TAIL"]
    assert row.dummies == (0, 9)

    def centroid(net):
        gates = [gate for gate, name in zip(row.gate_rects, row.gates) if name == net]
        return sum(gate.cx for gate in gates) / len(gates)

    assert centroid("COL") == centroid("VREF")


def test_pair_dummies_have_source_and_drain_on_one_net_and_their_gate_on_the_rail():
    row = matched_pair("MIN", "nfet_01v8_lvt", 7.5, 1.0, 4, ("MIRROR", "COL"), ("STAGE1", "VREF"), "TAIL", "VSS")
    devices = row.devices("VSS")
    for index in row.dummies:
        assert devices[index]["d"] == devices[index]["s"] == "TAIL" and devices[index]["g"] == "VSS"
    assert sum(device["w"] for device in devices if device["g"] == "COL") == pytest.approx(30.0)
    assert sum(device["w"] for device in devices if device["g"] == "VREF") == pytest.approx(30.0)


def test_pair_puts_the_first_gate_on_the_source_side_away_from_the_drains():
    row = matched_pair("MIN", "nfet_01v8_lvt", 7.5, 1.0, 4, ("MIRROR", "COL"), ("STAGE1", "VREF"), "TAIL", "VSS")
    assert row.bars["COL"][0] == "bottom" and row.tracks["TAIL"][0] == "bottom"
    assert row.tracks["MIRROR"][0] == row.tracks["STAGE1"][0] == "top"


def test_mirror_of_one_finger_each_shares_its_source_and_one_gate_net():
    row = matched_pair("ML", "pfet_01v8_lvt", 1.0, 1.0, 1, ("MIRROR", "MIRROR"), ("STAGE1", "MIRROR"), "VDD", "VDD")
    assert row.gates == ["VDD", "MIRROR", "MIRROR", "VDD"]
    assert row.columns == ["MIRROR", "MIRROR", "VDD", "STAGE1", "STAGE1"]
    assert set(row.bars) == {"MIRROR", "VDD"}


def test_pair_of_two_fingers_each_is_abba():
    row = matched_pair("MIN", "nfet_01v8", 2.0, 1.0, 2, ("A", "GA"), ("B", "GB"), "S", "VSS")
    assert row.gates == ["VSS", "GA", "GB", "GB", "GA", "VSS"]
    assert row.columns == ["A", "A", "S", "B", "S", "A", "A"]


@pytest.mark.parametrize("fingers", [3, 5, 6])
def test_pair_refuses_finger_counts_it_cannot_centre(fingers):
    with pytest.raises(ValueError, match="multiple of four"):
        matched_pair("MIN", "nfet_01v8", 2.0, 1.0, fingers, ("A", "GA"), ("B", "GB"), "S", "VSS")


# TRANSMISSION GATE

def test_transmission_gate_joins_a_and_b_through_both_switches_and_inverts_control():
    rows = transmission_gate("MSW", "MINV", 5.0, 0.5, 2, 0.42, 0.84, 0.5, "OUT", "FB", "PROG", "PROGB")
    assert set(rows) == {"n", "p", "n_inverter", "p_inverter"}
    for role, gate, flavour in (("n", "PROG", "nfet_01v8_lvt"), ("p", "PROGB", "pfet_01v8_lvt")):
        row = rows[role]
        assert row.flavour == flavour and set(row.gates) == {gate} and set(row.columns) == {"OUT", "FB"}
        assert sum(device["w"] for device in row.devices("B")) == pytest.approx(10.0)
    for role, rail in (("n_inverter", "VSS"), ("p_inverter", "VDD")):
        (device,) = rows[role].devices(rail)
        assert device["g"] == "PROG" and device["d"] == "PROGB" and device["s"] == rail
