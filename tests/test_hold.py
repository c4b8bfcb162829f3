from pathlib import Path

import pytest

from assmeris import ngspice, study
from assmeris.measure.waves import MeasureError

import runners
import wrdata

hold = runners.load("hold")


# M4 OF ANOTHER LENGTH

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "extracted_memristor.spice").read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def test_cell_as_extracted_is_kept_line_for_line():
    assert hold.cell_variant(EXTRACTED) == EXTRACTED


def test_longer_m4_is_a_stack_with_the_extracted_diffusions():
    text = hold.cell_variant(EXTRACTED, 40.0)
    m4 = [words for words in instances(text) if "sky130_fd_pr__nfet_01v8" in words]
    assert sorted(words[1:5] for words in m4) == [["M4_0_1", "DECAY", "VSS", "VSS"], ["vc", "DECAY", "M4_0_1", "VSS"]]
    assert all({"w=1", "l=20", "ad=0.33", "as=0.33", "pd=2.66", "ps=2.66"} <= set(words) for words in m4)
    assert len(instances(text)) == len(instances(EXTRACTED)) + 1
    assert "Cw8 MINUS vc 9.28808e-14" in text


def test_cell_without_m4_and_m4_alone():
    without = hold.cell_variant(EXTRACTED, keep_m4=False)
    alone = hold.cell_variant(EXTRACTED, keep_rest=False)
    assert len(instances(without)) == 7 and not any("sky130_fd_pr__nfet_01v8" in w for w in instances(without))
    assert [words[0] for words in instances(alone)] == ["X0"] and "Cw8" not in alone
    assert alone.splitlines()[1] == ".subckt memristor PLUS MINUS DECAY VNW VSS" and ".ends memristor" in alone


@pytest.mark.parametrize("garble, message", [
    (("X0 vc DECAY VSS VSS sky130_fd_pr__nfet_01v8", "X0 vc DECAY VSS VSS sky130_fd_pr__pfet_01v8"), "0 nfet_01v8"),
    (("X1 vc MINUS sky130_fd_pr__cap_mim_m3_1", "X1 vc MINUS VSS VSS sky130_fd_pr__nfet_01v8"), "2 nfet_01v8"),
    (("ad=0.33 pd=2.66 as=0.33 ps=2.66 w=1", "pd=2.66 as=0.33 ps=2.66 w=1"), "no readable"),
    (("l=10\n", "l=10\n+ m=1\n"), "continuation"),
    ((".ends memristor", ""), "exactly one memristor subcircuit"),
])
def test_extraction_that_cannot_be_redrawn_fails(garble, message):
    with pytest.raises(ValueError, match=message):
        hold.cell_variant(EXTRACTED.replace(*garble), 40.0)


def test_m4_outside_the_subcircuit_fails():
    m4 = "X0 vc DECAY VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.66 as=0.33 ps=2.66 w=1 l=10\n"
    with pytest.raises(ValueError, match="outside"):
        hold.cell_variant(EXTRACTED.replace(m4, "") + m4, 40.0)


def test_variants_share_a_deck_under_their_own_names():
    text = hold.cell_variant(EXTRACTED, keep_m4=False, name=hold.subcircuit("no_m4"))
    assert ".subckt memristor_no_m4 PLUS" in text and ".ends memristor_no_m4" in text


# HOLD CURRENT

# A cell whose VC leaks through 1 Gohm to VSS and is fed 0.1 nA from the well: 0.2 nA leaves VC at 0.3 V.
LEAKY_CELL = """.subckt memristor_{tag} PLUS MINUS DECAY VNW VSS
rleak vc VSS 1g
ifeed VSS vc 0.1n
cstate vc MINUS 1p
.ends memristor_{tag}
"""


@pytest.mark.parametrize("vc, out", [(0.3, 0.2e-9), (0.05, -0.05e-9)])
def test_hold_current_out_of_vc_on_a_known_cell(tmp_path, vc, out):
    netlists = {}
    for tag in ("a", "b"):
        netlists[tag] = tmp_path / f"{tag}.spice"
        netlists[tag].write_text(LEAKY_CELL.format(tag=tag))
    deck, printed = hold.balance_deck([".param vdd=1.8"], netlists, vc)
    values = study.read_printed(ngspice.simulate(tmp_path, deck, kit_init=False), printed)
    assert [-values[name] for name in printed] == pytest.approx([out, out], rel=1e-6)


# RETENTION

def retention_wave(path, vc):
    times = [k * 1e-3 for k in range(1003)]
    return wrdata.write(path, {"time": times, "i(vplus)": [-1e-8] * len(times), "v(xdut.vc)": [vc(t) for t in times]})


@pytest.mark.parametrize("slope", [-0.01, 0.02])
def test_change_of_vc_between_the_reads(tmp_path, slope):
    settings = {"file": "r.txt", "stop": 1.002, "reads": [0.0005, 1.0015]}
    retention_wave(tmp_path / "r.txt", lambda t: 0.3 + slope * t)
    assert hold.vc_change(settings, tmp_path) == pytest.approx(slope * 1.001, rel=1e-6)


def test_change_of_vc_without_its_column_fails(tmp_path):
    wrdata.write(tmp_path / "r.txt", {"time": [0.0, 1.002], "i(vplus)": [-1e-8, -1e-8]})
    with pytest.raises(MeasureError, match="no column"):
        hold.vc_change({"file": "r.txt", "stop": 1.002, "reads": [0.0005, 1.0015]}, tmp_path)
