import math
import re
import shutil
import subprocess

import pytest

from assmeris import kit
from assmeris.layout.geometry import Rect, ring_closed
from assmeris.layout.magic import Layout
from assmeris.layout.primitives import guard_ring
from assmeris.layout.resistor import Resistor, model_name, poly_resistor
from assmeris.layout.rules import rule_nm


def feedback():
    cell = Layout("rf")
    resistor, rects = poly_resistor(cell, 1000, 2000, [70.8] * 8, name="RF")
    return cell, resistor, rects


# GOOD CASE

def test_feedback_is_eight_straight_bodies_side_by_side():
    cell, resistor, _ = feedback()
    bodies = cell.rects("uhrpoly")
    assert bodies == resistor.bodies and len(bodies) == 8
    assert all(body.width == 350 and body.height == 70800 - 160 for body in bodies)
    assert len({body.y1 for body in bodies}) == 1
    gaps = [right.x1 - left.x2 for left, right in zip(bodies, bodies[1:])]
    assert gaps == [Resistor.GAP] * 7
    assert Resistor.GAP == rule_nm("licon.2c") - 2 * rule_nm("li.5") == 350
    assert Resistor.GAP >= rule_nm("poly.2")
    assert not cell.rects("poly")


def test_each_body_ends_in_a_contact_that_holds_one_licon_slot():
    cell, resistor, _ = feedback()
    assert len(cell.rects("xpc")) == 16
    for body, (bottom, top) in zip(resistor.bodies, resistor.contacts):
        assert bottom.y2 == body.y1 and top.y1 == body.y2
        for contact in (bottom, top):
            assert (contact.x1, contact.x2) == (body.x1, body.x2)
            assert contact.height == rule_nm("licon.1c") + 2 * rule_nm("li.5") == 2160
            assert contact.width == rule_nm("licon.1b") + 2 * rule_nm("li.5")


def test_segments_join_on_li_at_alternate_ends():
    cell, resistor, _ = feedback()
    for index, join in enumerate(resistor.joins):
        end = 1 if index % 2 == 0 else 0
        left, right = resistor.contacts[index][end], resistor.contacts[index + 1][end]
        assert join == Rect(left.x1, left.y1, right.x2, left.y2)
        others = [pair[1 - end] for pair in resistor.contacts]
        assert not any(join.overlaps(other) for other in others)
    # Joins at one end are kept apart by the gap of a whole segment
    tops = resistor.joins[0::2]
    assert all(right.x1 - left.x2 >= rule_nm("li.3") for left, right in zip(tops, tops[1:]))
    assert all(join in cell.rects("locali") for join in resistor.joins)


def test_even_count_ends_both_terminals_at_the_bottom():
    cell, resistor, rects = feedback()
    assert rects["a"] == resistor.contacts[0][0]
    assert rects["b"] == resistor.contacts[7][0]
    assert cell.rects("metal1") == [rects["a"], rects["b"]]
    assert not any(rects[name].overlaps(join) for name in "ab" for join in resistor.joins)


def test_odd_count_ends_at_the_top_of_the_last_segment():
    resistor = Resistor.series("R", 3, 5.0)
    assert resistor.ends == (resistor.contacts[0][0], resistor.contacts[2][1])
    assert len(resistor.joins) == 2


def test_terminal_mcons_sit_inside_li_and_met1_by_the_enclosure_rules():
    cell, _, rects = feedback()
    mcons = cell.rects("mcon")
    assert len(mcons) == 12
    for cut in mcons:
        assert cut.width == cut.height == rule_nm("mcon.1")
        pad = rects["a"] if rects["a"].contains(cut) else rects["b"]
        assert pad.contains(cut)
        assert min(cut.x1 - pad.x1, pad.x2 - cut.x2) >= rule_nm("met1.5")
        assert min(cut.y1 - pad.y1, pad.y2 - cut.y2) >= rule_nm("met1.5")
    column = sorted(cut.y1 for cut in mcons if rects["a"].contains(cut))
    assert {upper - lower for lower, upper in zip(column, column[1:])} == {rule_nm("mcon.1") + rule_nm("mcon.2")}


def test_p_tap_ring_at_poly_9_closes_around_the_resistor():
    cell, resistor, rects = feedback()
    assert rects["extent"] == Rect(1000, 2000, 1000 + 8 * 350 + 7 * 350, 2000 + 70800 - 160 + 2 * 2160)
    assert rects["ring_inner"] == rects["extent"].grow(rule_nm("poly.9"))
    guard_ring(cell, rects["ring_inner"], "p")
    taps = cell.rects("psubdiff")
    assert ring_closed(taps, rects["extent"])
    shapes = cell.rects("uhrpoly") + cell.rects("xpc")
    for tap in taps:
        for shape in shapes:
            clear_x = max(tap.x1 - shape.x2, shape.x1 - tap.x2)
            clear_y = max(tap.y1 - shape.y2, shape.y1 - tap.y2)
            assert max(clear_x, clear_y) >= rule_nm("poly.9")


@pytest.mark.parametrize("w, suffix", [(0.35, "0p35"), (0.69, "0p69"), (1.41, "1p41"), (2.85, "2p85"),
                                       (5.73, "5p73")])
def test_every_kit_width_is_drawn_and_named(w, suffix):
    resistor = Resistor.series("R", 2, 5.0, w=w)
    assert resistor.model == model_name(w) == f"sky130_fd_pr__res_xhigh_po_{suffix}"
    assert all(body.width == round(w * 1000) for body in resistor.bodies)


# SCHEMATIC ROWS

def test_feedback_rows_are_the_readout_chain():
    _, resistor, _ = feedback()
    rows = resistor.devices("OUT", "FB", "VSS")
    nodes = ["OUT"] + [f"RF{index}" for index in range(1, 8)] + ["FB"]
    assert [row["name"] for row in rows] == [f"RF{index}" for index in range(8)]
    assert [(row["a"], row["b"]) for row in rows] == list(zip(nodes, nodes[1:]))
    assert all(row["body"] == "VSS" and row["l"] == 70.8 and row["w"] == 0.35 for row in rows)
    assert {row["model"] for row in rows} == {"sky130_fd_pr__res_xhigh_po_0p35"}


def test_single_segment_keeps_its_own_name():
    rows = Resistor("RZ", [2.0]).devices("STAGE1", "ZERO", "VSS")
    assert rows == [{"name": "RZ", "a": "STAGE1", "b": "ZERO", "body": "VSS",
                     "model": "sky130_fd_pr__res_xhigh_po_0p35", "w": 0.35, "l": 2.0}]


def test_mixed_lengths_keep_their_order():
    rows = Resistor("R", [2.0, 0.51, 10.0]).devices("A", "B", "VSS")
    assert [row["l"] for row in rows] == [2.0, 0.51, 10.0]


# REFUSED PARAMETERS

@pytest.mark.parametrize("w", [0.345, 0.355, 0.36, 1.0, 5.735])
def test_width_off_the_kit_list_is_refused(w):
    with pytest.raises(ValueError, match=r"not a kit width.*rpm\.1b to rpm\.1f"):
        Resistor("R", [2.0], w=w)


@pytest.mark.parametrize("w", ["0.35", None, float("nan"), True])
def test_garbled_width_is_refused(w):
    with pytest.raises(ValueError, match="must be a length"):
        Resistor("R", [2.0], w=w)


def test_shortest_segment_leaves_a_body_of_rpm_1b():
    resistor = Resistor("R", [0.51])
    assert resistor.bodies[0].height == rule_nm("rpm.1b")
    with pytest.raises(ValueError, match=r"rpm\.1b"):
        Resistor("R", [0.505])


@pytest.mark.parametrize("length", [0, -2.0])
def test_empty_or_negative_segment_is_refused(length):
    with pytest.raises(ValueError, match=r"rpm\.1b"):
        Resistor("R", [2.0, length])


@pytest.mark.parametrize("length", [2.0025, 70.8001])
def test_segment_off_the_grid_is_refused(length):
    with pytest.raises(ValueError, match=r"off the 5 nm grid \(x\.1b\)"):
        Resistor("R", [length])


def test_origin_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="grid"):
        Resistor("R", [2.0], x0=1002)


@pytest.mark.parametrize("lengths", [None, "2.0", 2.0, [None], ["2.0"], [math.inf], [math.nan], [True]])
def test_garbled_lengths_are_refused(lengths):
    with pytest.raises(ValueError):
        Resistor("R", lengths)


def test_no_segments_is_refused():
    with pytest.raises(ValueError, match="at least one segment"):
        Resistor("R", [])


@pytest.mark.parametrize("count", [0, -1, 2.5, True, "8"])
def test_bad_segment_count_is_refused(count):
    with pytest.raises(ValueError, match="whole number of segments"):
        Resistor.series("R", count, 70.8)


def test_refusal_comes_before_anything_is_drawn():
    cell = Layout("x")
    with pytest.raises(ValueError):
        poly_resistor(cell, 0, 0, [2.0, 0.3])
    assert cell.shapes == []


# MAGIC

def magic(folder, name, script):
    if shutil.which("magic") is None:
        pytest.fail("Magic is not on PATH, so the drawn resistor cannot be checked")
    path = folder / f"{name}.tcl"
    path.write_text(script)
    rc = kit.kit_path() / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(path)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def test_magic_finds_no_error_and_extracts_the_schematic_length(tmp_path):
    cell = Layout("rz")
    resistor, rects = poly_resistor(cell, 0, 0, [2.0, 0.51], name="RZ")
    ring = guard_ring(cell, rects["ring_inner"], "p")
    cell.label("A", "metal1", rects["a"])
    cell.label("B", "metal1", rects["b"])
    cell.label("VSS", "metal1", ring["straps"][0])
    magic(tmp_path, "write", cell.tcl(str(tmp_path), str(tmp_path / "rz.gds")))

    # Magic 8.3 loses its device extraction after a switch to drc(full), so each step runs on its own
    log = magic(tmp_path, "drc", "load rz\ndrc euclidean on\ndrc style drc(full)\nselect top cell\n"
                                 "drc check\ndrc catchup\ndrc count total\nquit -noprompt\n")
    assert re.search(r"Total DRC errors found: 0\b", log), log[-2000:]

    magic(tmp_path, "extract", "load rz\nextract all\next2spice lvs\next2spice\nquit -noprompt\n")
    netlist = (tmp_path / "rz.spice").read_text()
    found = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) l=(\S+)$", netlist, re.M)
    rows = resistor.devices("A", "B", "VSS")
    assert sorted((model, float(l)) for *_, model, l in found) == sorted((row["model"], row["l"]) for row in rows)
    assert {body for _, _, body, _, _ in found} == {"VSS"}
    terminals = [node for a, b, *_ in found for node in (a, b)]
    assert terminals.count("A") == terminals.count("B") == 1
