import dataclasses
import math

import pytest

from assmeris import ngspice, study
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError

import runners
import wrdata

disturb = runners.load("disturb")

WINDOW = disturb.READ_WINDOW


def falling(rate_pct, windows=100, points=20):
    """G falling by rate_pct of its start per read window."""
    times = [WINDOW * k / points for k in range(windows * points + 1)]
    return times, [1e-7 * (1 - rate_pct / 100 * t / WINDOW) for t in times]


# DRIFT

def test_drift_is_signed():
    assert disturb.drift_pct(100.0, 99.0) == pytest.approx(-1.0)
    assert disturb.drift_pct(100.0, 101.0) == pytest.approx(1.0)


def test_drift_from_no_conductance_fails():
    with pytest.raises(MeasureError, match="not positive"):
        disturb.drift_pct(0.0, 1.0)


@pytest.mark.parametrize("end", [98.99, 101.01])
def test_drift_just_past_the_limit_is_found(end):
    crossing = disturb.first_crossing([0.0, 1.0, 2.0], [100.0, 99.9 if end < 100 else 100.1, end], 1.0)
    assert crossing == pytest.approx(1 + 0.9 / 0.91, rel=1e-6)


@pytest.mark.parametrize("end", [99.01, 100.99])
def test_drift_just_inside_the_limit_is_not_found(end):
    assert disturb.first_crossing([0.0, 1.0, 2.0], [100.0, 99.5 if end < 100 else 100.5, end], 1.0) is None


# READS ALLOWED

@pytest.mark.parametrize("windows, reads", [(2.5, 2), (3.0, 3), (2.999, 2)])
def test_reads_allowed_are_whole_windows(windows, reads):
    assert disturb.reads_allowed(windows * WINDOW, WINDOW) == reads


def test_reads_allowed_without_a_crossing_fail():
    with pytest.raises(MeasureError, match="never reached"):
        disturb.reads_allowed(None, WINDOW)


def test_reads_and_longest_read_from_a_falling_conductance():
    times, conductances = falling(0.4)
    figures = disturb.disturb_figures(times, conductances, [0.1] * len(times))
    assert figures["drift"][1] == pytest.approx(-0.4)
    assert figures["drift"][100] == pytest.approx(-40)
    assert figures["crossing"] == pytest.approx(2.5 * WINDOW)
    assert figures["reads"] == 2


def test_drift_inside_the_limit_is_extrapolated():
    times, conductances = falling(0.005)
    figures = disturb.disturb_figures(times, conductances, [0.1] * len(times))
    assert figures["reads"] is None
    assert figures["extrapolated"] == 200


def test_extrapolation_past_the_limit_fails():
    with pytest.raises(MeasureError, match="past the limit"):
        disturb.extrapolated_reads(-1.01, 100, 1.0)


def test_no_drift_extrapolates_to_no_limit():
    assert disturb.extrapolated_reads(0.0, 100, 1.0) == math.inf


# SLOPES

def test_steepest_slope_skips_currents_under_the_floor():
    volts = [k * 1e-2 for k in range(101)]
    # Subthreshold at 25/V, strong inversion at 3/V below 0.5 V, and a noisy floor above 0.9 V
    currents = [1e-9 * math.exp(-3 * v) if v < 0.5 else 1e-9 * math.exp(-1.5) * math.exp(-25 * (v - 0.5))
                for v in volts]
    currents = [c if v < 0.9 else 1e-20 * (1 + (k % 2)) for k, (v, c) in enumerate(zip(volts, currents))]
    slope, at = disturb.steepest_log_slope(volts, currents, 1e-18)
    assert slope == pytest.approx(-25)
    assert 0.5 <= at <= 0.9


def test_stack_under_the_floor_fails():
    with pytest.raises(MeasureError, match="no current above"):
        disturb.steepest_log_slope([0.0, 0.1], [1e-13, 1e-14], 1e-12)


# WAVEFORM FILES

def disturb_wave(path, stop=2e-3, start=0.0, points=11):
    times = [start + (stop - start) * k / (points - 1) for k in range(points)]
    return wrdata.write(path, {"time": times, "i(vplus)": [-1e-8] * points, "v(xdut.vc)": [0.1] * points})


def test_read_disturb_gives_conductance(tmp_path):
    times, conductances, vc = disturb.read_disturb(disturb_wave(tmp_path / "w.txt"), 2e-3, 0.1)
    assert conductances[0] == pytest.approx(1e-7)
    assert vc[-1] == 0.1


def test_missing_disturb_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        disturb.read_disturb(tmp_path / "none.txt", 2e-3, 0.1)


@pytest.mark.parametrize("line", ["1e-3 -1e-8", "1e-3 -1e-8 abc", "1e-3 -1e-8 nan"])
def test_garbled_disturb_waveform_fails(tmp_path, line):
    (tmp_path / "w.txt").write_text(f"time i(vplus) v(xdut.vc)\n0 -1e-8 0.1\n{line}\n2e-3 -1e-8 0.1\n")
    with pytest.raises(MeasureError):
        disturb.read_disturb(tmp_path / "w.txt", 2e-3, 0.1)


def test_disturb_waveform_cut_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the bench's end"):
        disturb.read_disturb(disturb_wave(tmp_path / "w.txt", stop=1e-3), 2e-3, 0.1)


def test_disturb_waveform_without_the_preset_start_fails(tmp_path):
    with pytest.raises(MeasureError, match="not at the preset VC"):
        disturb.read_disturb(disturb_wave(tmp_path / "w.txt", start=1e-6), 2e-3, 0.1)


def test_bias_sweep_without_a_column_fails(tmp_path):
    wrdata.write(tmp_path / "bias.txt", {"time": [0, 1.0], "i(vplus)": [0, 1], "i(vhold)": [0, 1]})
    with pytest.raises(MeasureError, match="no column"):
        disturb.read_bias(tmp_path / "bias.txt", 1.0)


def test_bias_sweep_gives_the_currents_into_vc(tmp_path):
    wrdata.write(tmp_path / "bias.txt", {"time": [0, 1.0], "i(vhold)": [1e-12, 2e-12], "i(vm1)": [3e-12, 4e-12],
                                         "i(vm4)": [-5e-12, -6e-12], "i(vstack)": [-7e-12, -8e-12]})
    assert disturb.read_bias(tmp_path / "bias.txt", 1.0) == {
        "vc": [0, 1.0], "net": [1e-12, 2e-12], "m1": [3e-12, 4e-12], "m4": [5e-12, 6e-12], "stack": [7e-12, 8e-12]}


def test_capacitance_from_the_ramp(tmp_path):
    wrdata.write(tmp_path / "cap.txt", {"time": [0, disturb.CAP_RAMP], "i(vcap)": [-2e-6, -2e-6]})
    assert disturb.read_capacitance(tmp_path / "cap.txt", disturb.CAP_RAMP) == pytest.approx(2e-12)


def test_negative_capacitance_fails(tmp_path):
    wrdata.write(tmp_path / "cap.txt", {"time": [0, disturb.CAP_RAMP], "i(vcap)": [2e-6, 2e-6]})
    with pytest.raises(MeasureError, match="not positive"):
        disturb.read_capacitance(tmp_path / "cap.txt", disturb.CAP_RAMP)


# DECKS

def test_lone_device_keeps_its_segments_apart():
    params = dataclasses.replace(memristor.PARAMS, m1_l=30.0)
    deck, _ = disturb.bias_deck([".param vdd=1.8"], "cell.spice", params)
    lines = [line for line in deck.splitlines() if line.startswith("Xalone_M1_")]
    assert len(lines) == 2
    assert all("alone_M1_0_1" in line for line in lines)
    assert lines[0].split()[3] == "m1_source"


def test_bias_deck_holds_vc_and_writes_the_currents_into_it():
    deck, read = disturb.bias_deck([".param vdd=1.8"], "cell.spice", memristor.PARAMS)
    assert read == pytest.approx(1.0)
    assert ".include cell.spice\n" in deck and "vplus plus 0 1\n" in deck
    assert "vhold xprobe.vc 0 0\n" in deck and "dc vhold 0 1 0.001\n" in deck
    assert "wrdata bias.txt i(vhold) i(vm1) i(vm4) i(vstack)\n" in deck
    assert deck.count("sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5") == 4
    assert ["Xalone_M4_0_0 m4_drain 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10"] == [
        line for line in deck.splitlines() if line.startswith("Xalone_M4")]


# A cell whose G falls 0.4 % per read window: 4 pA into 1 pF moves VC by 80 uV per window, and G goes as
# exp(-VC / 20 mV), so G has moved 1 % after ln(1 / 0.99) / 0.004 = 2.51 windows.
FAKE_CELL = """.subckt memristor PLUS MINUS DECAY VNW VSS
bread PLUS MINUS i = 1e-7 * exp(-v(vc) / 0.02) * v(PLUS, MINUS)
icharge 0 vc 4p
cstate vc MINUS 1p
.ends memristor
"""


def test_read_deck_on_a_known_cell(tmp_path):
    (tmp_path / "cell.spice").write_text(FAKE_CELL)
    deck, stop = disturb.read_deck([".param vdd=1.8"], tmp_path / "cell.spice", memristor.PARAMS, 0.1)
    assert ".option reltol=1e-06 abstol=1e-16 vntol=1e-09\n" in deck
    ngspice.simulate(tmp_path / "run", deck, kit_init=False)
    figures = disturb.disturb_figures(*disturb.read_disturb(tmp_path / "run" / "disturb.txt", stop, 0.1))
    assert figures["g_start"] == pytest.approx(1e-7 * math.exp(-0.1 / 0.02), rel=1e-6)
    assert figures["drift"][1] == pytest.approx(100 * (math.exp(-0.004) - 1), rel=1e-3)
    assert figures["crossing"] == pytest.approx(math.log(1 / 0.99) / 0.004 * WINDOW, rel=1e-3)
    assert figures["reads"] == 2
    assert figures["vc_run"] == pytest.approx(100 * 80e-6, rel=1e-6)


# CONDUCTANCE TABLE

def test_slope_comes_from_the_conductance_table_at_the_read_above_vref(tmp_path):
    read = 0.9 + memristor.PARAMS.read_voltage
    rows = [{"corner": "tt", "plus_v": read, "vc_v": 0.1, "g_s": 6.65e-7, "slope_per_v": -5.19},
            {"corner": "tt", "plus_v": 0.8, "vc_v": 0.1, "g_s": 3.09e-7, "slope_per_v": -9.0}]
    study.write_conductance(tmp_path / "g.json", rows, "netlist", disturb.COMMAND)
    table = study.read_conductance("netlist", tmp_path / "g.json")
    assert study.conductance_at(table, "tt", read, 0.1) == (6.65e-7, -5.19)
    with pytest.raises(MeasureError, match="no row for ff_hot"):
        study.conductance_at(table, "ff_hot", read, 0.1)
    with pytest.raises(MeasureError, match="another extraction"):
        study.read_conductance("another netlist", tmp_path / "g.json")
