import importlib.util
from pathlib import Path

spec = importlib.util.spec_from_file_location(
    "review_cases", Path(__file__).resolve().parent.parent / "characterisation" / "review_cases" / "run.py")
review_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(review_cases)


def test_figures_are_read():
    found, problems = review_cases.read_figures("g_180_ns = 1.231e+02\ndg_pct = -15.6\n", ["g_180_ns", "dg_pct"])
    assert found == {"g_180_ns": 123.1, "dg_pct": -15.6}
    assert problems == []


def test_missing_figure_fails():
    found, problems = review_cases.read_figures("g_180_ns = 123.1\n", ["g_180_ns", "dg_pct"])
    assert problems == ["missing figures: dg_pct"]


def test_garbled_figure_is_missing():
    _, problems = review_cases.read_figures("dg_pct = nan\n", ["dg_pct"])
    assert problems == ["missing figures: dg_pct"]


def test_simulator_error_fails():
    log = "Error: no such vector vc\ndg_pct = 1\n"
    _, problems = review_cases.read_figures(log, ["dg_pct"])
    assert problems == ["Error: no such vector vc"]


def test_read_current_inside_the_range_passes():
    assert review_cases.read_current_problems(1.0) == []
    assert review_cases.read_current_problems(60.0) == []


def test_read_current_just_outside_the_range_fails():
    assert review_cases.read_current_problems(0.99) != []
    assert review_cases.read_current_problems(60.01) != []


def test_no_read_current_fails():
    assert review_cases.read_current_problems(None) == ["case1_supply: no read current"]
