import dataclasses
import json
import math
from pathlib import Path

import pytest

from assmeris import benches, ngspice
from assmeris.cells import memristor
from assmeris.measure import memristor as measures
from assmeris.measure.__main__ import main, measure

CASES = Path(__file__).resolve().parent / "cases" / "benches"
# The known circuits were sized for the bench at 300 Hz and 0.3 nA, so the decks keep that operating point
# whatever the cell's own.
PARAMS = dataclasses.replace(memristor.PARAMS, design_frequency=300.0, decay_current=0.3e-9)
FREQUENCY = PARAMS.design_frequency
OMEGA = 2 * math.pi * FREQUENCY
AMPLITUDE = benches.AMPLITUDE


def simulate(folder, bench, circuit):
    """Render the bench with a known circuit in place of the cell, run it and keep its settings."""
    preamble = [f".include {CASES / 'mirror_stub.spice'}", f".include {CASES / circuit}.spice", ".param vdd=1.8"]
    deck, settings = benches.bench(bench, PARAMS, preamble=preamble)
    (folder / f"{bench}.json").write_text(json.dumps(settings))
    ngspice.simulate(folder, deck, name=f"{bench}.sp", kit_init=False)
    return settings


def figures(folder, bench, circuit):
    settings = simulate(folder, bench, circuit)
    found, _ = measure(bench, settings, folder)
    return found


def sine_runs(folder, circuit):
    return measures.sine_runs(simulate(folder, "sine", circuit), folder)


def printed(folder, bench, capsys):
    """Exit status, the name = number lines and the errors of the measurement's command line."""
    status = main([bench, "--run", str(folder), "--settings", str(folder / f"{bench}.json")])
    out, err = capsys.readouterr()
    return status, [line for line in out.splitlines() if " = " in line], err


# HAND VALUES

def test_capacitor_loop_area_is_pi_c_w_a_squared(tmp_path):
    runs = sine_runs(tmp_path, "capacitor")
    for run in runs:
        omega = 2 * math.pi * run.frequency
        assert run.last.area == pytest.approx(math.pi * 100e-12 * omega * AMPLITUDE ** 2, rel=0.01)
    assert runs[0].last.zero_cross_share > 99


def test_resistor_has_no_loop_and_a_squared_over_r_peak_power(tmp_path):
    runs = sine_runs(tmp_path, "resistor")
    design = runs[0].last
    assert design.zero_cross_share < 0.01
    assert design.area < 1e-3 * AMPLITUDE * design.peak_current
    assert design.peak_power == pytest.approx(AMPLITUDE ** 2 / 1e6, rel=0.01)


def test_parallel_rc_share_is_w_c_over_admittance(tmp_path):
    found = figures(tmp_path, "sine", "parallel_rc")
    conductance, susceptance = 1 / 1e6, OMEGA * 530.516e-12
    expected = 100 * susceptance / math.hypot(conductance, susceptance)
    assert found["zero_cross_pct"] == pytest.approx(expected, rel=0.02)


# JUST PAST EACH LIMIT

def test_zero_crossing_share_just_past_the_limit(tmp_path):
    share = figures(tmp_path, "sine", "pinch_past_limit")["zero_cross_pct"]
    assert 2.0 < share == pytest.approx(2.1, abs=0.03)


def test_lobe_ratio_just_past_the_limit(tmp_path):
    ratio = figures(tmp_path, "lobe", "lobe_past_limit")["ratio_pct"]
    assert 30.0 < ratio == pytest.approx(31.0, abs=0.3)


def test_junction_bias_just_past_the_limit(tmp_path):
    bias = figures(tmp_path, "sine", "junction_past_limit")["junction_forward_v"]
    assert 0.3 < bias == pytest.approx(0.31, abs=1e-3)


def test_idle_current_just_past_the_limit(tmp_path):
    current = figures(tmp_path, "idle", "idle_past_limit")["current_na"]
    assert 1.0 < current == pytest.approx(1.1, abs=1e-3)


def test_retention_drift_just_past_the_limit(tmp_path):
    drift = figures(tmp_path, "retention", "retention_past_limit")["drift_pct"]
    assert 1.0 < drift == pytest.approx(1.1, abs=0.01)


# WORST OF TWO, IN BOTH ORDERS

def test_rising_crossing_worse(tmp_path):
    runs = sine_runs(tmp_path, "rising_crossing_worse")
    cycle = runs[0].last
    assert cycle.rise_share > 3 * cycle.fall_share
    assert measures.sine_figures(runs)["zero_cross_pct"] == cycle.rise_share


def test_falling_crossing_worse(tmp_path):
    runs = sine_runs(tmp_path, "falling_crossing_worse")
    cycle = runs[0].last
    assert cycle.fall_share > 3 * cycle.rise_share
    assert measures.sine_figures(runs)["zero_cross_pct"] == cycle.fall_share


def test_junction_worse_at_ten_times_the_design_frequency(tmp_path):
    runs = sine_runs(tmp_path, "junction_worse_fast")
    assert runs[1].junction_bias > runs[0].junction_bias + 0.2
    assert measures.sine_figures(runs)["junction_forward_v"] == pytest.approx(0.31, abs=0.005)


def test_junction_worse_at_the_design_frequency(tmp_path):
    runs = sine_runs(tmp_path, "junction_worse_slow")
    assert runs[0].junction_bias > runs[1].junction_bias + 0.05
    assert measures.sine_figures(runs)["junction_forward_v"] == pytest.approx(0.31, abs=0.005)


def test_idle_worst_at_the_highest_level(tmp_path):
    assert figures(tmp_path, "idle", "idle_rising")["current_na"] == pytest.approx(
        1.0 * max(PARAMS.levels), rel=1e-3)


def test_idle_worst_at_the_erased_level(tmp_path):
    assert figures(tmp_path, "idle", "idle_falling")["current_na"] == pytest.approx(1.0, rel=1e-3)


def test_small_negative_idle_current_prints_a_small_positive_figure(tmp_path):
    assert figures(tmp_path, "idle", "idle_negative")["current_na"] == pytest.approx(0.05, rel=1e-3)


# RUNS THAT MUST NOT PRINT A FIGURE

def test_deck_that_ngspice_cannot_run_prints_nothing(tmp_path, capsys):
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        simulate(tmp_path, "sine", "broken")
    status, lines, err = printed(tmp_path, "sine", capsys)
    assert (status, lines) == (1, [])
    assert "no waveform file" in err


def test_failed_measure_prints_nothing(tmp_path, capsys):
    simulate(tmp_path, "lobe", "open")
    status, lines, err = printed(tmp_path, "lobe", capsys)
    assert (status, lines) == (1, [])
    assert "no current" in err


def test_unsettled_sine_prints_nothing(tmp_path, capsys):
    simulate(tmp_path, "sine", "growing")
    status, lines, err = printed(tmp_path, "sine", capsys)
    assert (status, lines) == (1, [])
    assert "not settled" in err


def test_settled_run_prints_every_sine_figure(tmp_path, capsys):
    simulate(tmp_path, "sine", "parallel_rc")
    status, lines, _ = printed(tmp_path, "sine", capsys)
    assert status == 0
    assert [line.split(" = ")[0] for line in lines] == ["zero_cross_pct", "peak_power_uw", "junction_forward_v"]
