import dataclasses
import math

import pytest

from assmeris import ngspice
from assmeris.cells import memristor
from assmeris.netlist import kit_devices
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


# LARGEST OVER SAMPLES

@pytest.mark.parametrize("found, seed", [({1: 2e-10, 2: 3e-10}, 2), ({1: 3e-10, 2: 2e-10}, 1)])
def test_largest_is_picked_in_either_order(found, seed):
    assert disturb.largest(found) == (seed, found[seed])


def test_largest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no samples"):
        disturb.largest({})


@pytest.mark.parametrize("first, second, seed", [(0.2e-9, 0.3e-9, 2), (0.3e-9, 0.2e-9, 1)])
def test_idle_summary_names_the_largest_sample(first, second, seed):
    nominal = {"erased": 0.25e-9, "emulate": 0.1e-9}
    samples = {1: {"erased": first, "emulate": second}, 2: {"erased": second, "emulate": first}}
    rows = disturb.summarise_idle(nominal, samples)
    assert rows[0] == {"case": "erased", "nominal": 0.25e-9, "mean": pytest.approx(0.25e-9),
                       "largest": 0.3e-9, "seed": seed}
    assert rows[1]["seed"] == 3 - seed


# SLOPES

def test_log_slope_of_an_exponential():
    volts = [k * 1e-3 for k in range(101)]
    values = [math.exp(-5 * v) for v in volts]
    assert disturb.log_slope(volts, values, 0.05, 1e-3) == pytest.approx(-5, rel=1e-6)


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


def test_capacitance_from_the_ramp(tmp_path):
    wrdata.write(tmp_path / "cap.txt", {"time": [0, disturb.CAP_RAMP], "i(vcap)": [-2e-6, -2e-6]})
    assert disturb.read_capacitance(tmp_path / "cap.txt", disturb.CAP_RAMP) == pytest.approx(2e-12)


def test_negative_capacitance_fails(tmp_path):
    wrdata.write(tmp_path / "cap.txt", {"time": [0, disturb.CAP_RAMP], "i(vcap)": [2e-6, 2e-6]})
    with pytest.raises(MeasureError, match="not positive"):
        disturb.read_capacitance(tmp_path / "cap.txt", disturb.CAP_RAMP)


def idle_settings():
    return {"bench": "idle", "file": "idle.txt", "stop": 1e-3,
            "sources": {"vplus_erased": "erased", "vplus_emulate": "emulate"}}


@pytest.mark.parametrize("erased, emulate", [(-0.3e-9, 0.2e-9), (0.2e-9, -0.3e-9)])
def test_idle_cases_take_magnitudes(tmp_path, erased, emulate):
    wrdata.write(tmp_path / "idle.txt", {"time": [0, 1e-3], "i(vplus_erased)": [0, erased],
                                       "i(vplus_emulate)": [0, emulate]})
    assert disturb.idle_cases(idle_settings(), tmp_path) == {"erased": abs(erased), "emulate": abs(emulate)}


def test_missing_idle_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        disturb.idle_cases(idle_settings(), tmp_path)


def test_garbled_idle_waveform_fails(tmp_path):
    (tmp_path / "idle.txt").write_text("time i(vplus_erased) i(vplus_emulate)\n0 0 0\n1e-3 1e-10 x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        disturb.idle_cases(idle_settings(), tmp_path)


def test_simulator_trouble_is_reported():
    assert disturb.log_problems("Note: fine\nError: no such vector\n", 0) == ["Error: no such vector"]
    assert disturb.log_problems("", 1) == ["ngspice exited with 1"]
    assert disturb.log_problems("Note: fine\n", 0) == []


# DECKS

def extracted_text(params):
    """An extracted netlist in Magic's form for params, with diffusion sizes and a wiring capacitor."""
    lines = [".subckt memristor PLUS MINUS DECAY VNW VSS"]
    for index, (model, w, l, _) in enumerate(kit_devices(memristor.schematic(params))):
        lines.append(f"X{index} a b c d {model} ad=0.33 pd=2.66 as=0.33 ps=2.66 w={w:g} l={l:g}")
    return "\n".join(lines + ["Cw0 DECAY MINUS 1.3e-15", ".ends memristor"]) + "\n"


def test_lone_device_keeps_its_segments_apart():
    params = dataclasses.replace(memristor.PARAMS, m1_l=30.0)
    lines = disturb.device_lines("M1", "d", "d", "s", "vnw", params)
    assert len(lines) == 2
    assert all("alone_M1_0_1" in line for line in lines)
    assert lines[0].split()[3] == "s"


# A cell whose G falls 0.4 % per read window: 4 pA into 1 pF moves VC by 80 uV per window, and G goes as
# exp(-VC / 20 mV), so G has moved 1 % after ln(1 / 0.99) / 0.004 = 2.51 windows.
FAKE_CELL = """.subckt memristor PLUS MINUS DECAY VNW VSS
bread PLUS MINUS i = 1e-7 * exp(-v(vc) / 0.02) * v(PLUS, MINUS)
icharge 0 vc 4p
cstate vc MINUS 1p
.ends memristor
"""


def test_read_deck_on_a_known_cell(tmp_path):
    deck, stop = disturb.read_deck([".param vdd=1.8", FAKE_CELL], memristor.PARAMS, 0.1)
    log, status = ngspice.run(tmp_path, "deck.sp", deck, kit_init=False)
    assert disturb.log_problems(log, status) == []
    figures = disturb.disturb_figures(*disturb.read_disturb(tmp_path / "disturb.txt", stop, 0.1))
    assert figures["g_start"] == pytest.approx(1e-7 * math.exp(-0.1 / 0.02), rel=1e-6)
    assert figures["drift"][1] == pytest.approx(100 * (math.exp(-0.004) - 1), rel=1e-3)
    assert figures["crossing"] == pytest.approx(math.log(1 / 0.99) / 0.004 * WINDOW, rel=1e-3)
    assert figures["reads"] == 2
    assert figures["vc_run"] == pytest.approx(100 * 80e-6, rel=1e-6)
