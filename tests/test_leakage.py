import pytest

from assmeris import ngspice, study
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError

import runners

leakage = runners.load("leakage")

PARAMS = memristor.Params()


# PRINTED OP CURRENTS

def test_current_against_the_device_fails():
    assert leakage.device_current(-2e-12, -1, "M4") == 2e-12
    with pytest.raises(MeasureError, match="against"):
        leakage.device_current(2e-12, -1, "M4")
    with pytest.raises(MeasureError, match="against"):
        leakage.device_current(0.0, 1, "M1")


def test_ngspice_op_print_is_read(tmp_path):
    deck = "\n".join(["* op print", "vd_a a 0 1", "r1 a 0 1k", ".control", "op", "print i(vd_a)", ".endc", ".end", ""])
    log = ngspice.simulate(tmp_path, deck, kit_init=False)
    assert study.read_printed(log, ["i(vd_a)"])["i(vd_a)"] == pytest.approx(-1e-3)


# DECKS

def test_every_lone_device_is_printed_once_and_stacks_have_segments():
    deck, printed = leakage.m1_deck(["* models"], PARAMS)
    assert len(printed) == len(set(printed)) == len(leakage.m1_cases(PARAMS))
    assert all(deck.count(f"print {name}\n") == 1 for name in printed)
    stack = [line for line in deck.splitlines() if line.startswith("Xm1_pfet_01v8_hvt_2_40")]
    assert [line.split()[-6:-4] for line in stack] == [["w=2", "l=20"], ["w=2", "l=20"]]


def test_lone_devices_have_token_or_drawn_diffusions():
    deck, _ = leakage.m4_deck(["* models"], PARAMS)
    drawn = [line for line in deck.splitlines() if line.startswith("Xm4_params_drawn")]
    assert drawn == ["Xm4_params_drawn_0_0 d_m4_params_drawn 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 "
                     "ad=0.33 as=0.33 pd=2.66 ps=2.66"]
    assert deck.count("ad=1e-06 as=1e-06 pd=0 ps=0") == 7


def test_each_m1_has_its_source_and_drain_supply():
    deck, _ = leakage.m1_deck(["* models"], PARAMS)
    lines = deck.splitlines()
    assert "vs_m1_params_down0p1 s_m1_params_down0p1 0 0.8" in lines
    assert "vd_m1_params_down0p1 d_m1_params_down0p1 0 0.1" in lines
    assert lines[0] == "* leakage: M1 alone at the read bias of the highest level"
