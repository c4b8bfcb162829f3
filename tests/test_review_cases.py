import re

import pytest

from assmeris import study
from assmeris.measure.waves import MeasureError
from assmeris.templates import render

import runners

review_cases = runners.load("review_cases")


# FIGURES

def test_figures_are_read():
    found = study.read_printed("g_180_ns = 1.231e+02\ndg_pct = -15.6\n", ["g_180_ns", "dg_pct"])
    assert found == {"g_180_ns": 123.1, "dg_pct": -15.6}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="not printed: dg_pct"):
        study.read_printed("g_180_ns = 123.1\n", ["g_180_ns", "dg_pct"])


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="unreadable value .dg_pct = nan."):
        study.read_printed("dg_pct = nan\n", ["dg_pct"])


# READ CURRENT

def test_read_current_inside_the_range_passes():
    assert review_cases.read_current_problems(1.0) == []
    assert review_cases.read_current_problems(60.0) == []


def test_read_current_just_outside_the_range_fails():
    assert review_cases.read_current_problems(0.99) != []
    assert review_cases.read_current_problems(60.01) != []


def test_no_read_current_fails():
    assert review_cases.read_current_problems(None) == ["case1_supply: no read current"]


# TEMPLATES

@pytest.mark.parametrize("case", review_cases.CASES, ids=lambda case: case["runs"][0][0])
def test_every_figure_is_printed_once_by_its_deck(case):
    cell = {"pdk_root": "/pdk", "netlist": "/build/memristor.spice", "m1_model": "sky130_fd_pr__pfet_01v8_hvt",
            "m4_model": "sky130_fd_pr__nfet_01v8"}
    for _, template, values, _ in case["runs"]:
        deck = render(f"characterisation/review_cases/{template}", **values, **cell)
        printed = [word for line in re.findall(r"^print (.*)$", deck, re.MULTILINE) for word in line.split()]
        assert sorted(printed) == sorted(case["figures"]), template
