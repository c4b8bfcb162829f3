import math

import pytest

from assmeris import benches
from assmeris.measure.waves import MeasureError
from assmeris.templates import render

import runners
import wrdata

program = runners.load("readout_program")


def point(current, excursion=0.0, driver=1e-6):
    return {"pulse_current": current, "excursion": excursion, "driver_current": driver}


# LARGEST CURRENT WITHIN THE BOUND

@pytest.mark.parametrize("sign", [1, -1])
def test_bound_just_met_and_just_missed(sign):
    low, high = point(10e-6, sign * 4.999e-3), point(10.1e-6, sign * 5.001e-3)
    assert program.largest_within(low, high) == pytest.approx(10.05e-6)


def test_bound_met_exactly_at_the_lower_point():
    assert program.largest_within(point(10e-6, 5e-3), point(10.1e-6, 6e-3)) == pytest.approx(10e-6)


@pytest.mark.parametrize("low, high", [(5.001e-3, 6e-3), (-5.001e-3, 6e-3)])
def test_bound_missed_at_the_lower_point_fails(low, high):
    with pytest.raises(MeasureError, match="lower point"):
        program.largest_within(point(10e-6, low), point(10.1e-6, high))


@pytest.mark.parametrize("high", [4.999e-3, -4.999e-3])
def test_bound_met_at_the_top_fails(high):
    with pytest.raises(MeasureError, match="top of the bisection"):
        program.largest_within(point(10e-6, 1e-3), point(10.1e-6, high))


def test_bisection_points_out_of_order_fail():
    with pytest.raises(MeasureError, match="order"):
        program.largest_within(point(10.1e-6, 1e-3), point(10e-6, 6e-3))


# SINK

def test_sink_runs_out_between_just_above_and_just_below_the_cutoff():
    start = 20e-6
    low = point(19e-6, driver=program.CUTOFF * start * 1.001)
    high = point(19.2e-6, driver=program.CUTOFF * start * 0.999)
    assert program.sink_limit(low, high, start) == pytest.approx(19.1e-6)


def test_sink_not_run_out_at_the_top_fails():
    start = 20e-6
    with pytest.raises(MeasureError, match="top of the bisection"):
        program.sink_limit(point(19e-6, driver=0.5 * start), point(19.2e-6, driver=0.02 * start), start)


def test_sink_hand_value_counts_the_units():
    assert program.sink_hand(0.5e-6) == pytest.approx(program.readout.PARAMS.stage2_units * 0.5e-6)


# EXCURSIONS

@pytest.mark.parametrize("values, expected", [([0.903, 0.896], -4e-3), ([0.896, 0.903], -4e-3),
                                              ([0.904, 0.897], 4e-3), ([0.897, 0.904], 4e-3)])
def test_largest_excursion_keeps_its_sign_in_either_order(values, expected):
    times = [0.0, 1.0, 2.0, 3.0]
    found = program.largest_excursion(times, [0.9] + values + [0.95], 0.9, 0.5, 2.5)
    assert found == pytest.approx(expected)


def test_excursion_of_an_empty_window_fails():
    with pytest.raises(MeasureError, match="fewer than two"):
        program.largest_excursion([0.0, 1.0, 2.0], [0.9, 0.9, 0.9], 0.9, 1.2, 1.8)


# SETTLING

def decay(band_share, tail=1.0):
    """A step that falls to band_share of the band at 1 us after its start and stays there."""
    times = [index * 0.1e-6 for index in range(101)]
    values = [0.0 if time < 2e-6 else (10.0 if time < 3e-6 else band_share * 0.5e-3) for time in times]
    return times, values


def test_settling_just_inside_the_band():
    times, values = decay(0.99)
    assert program.settling_time(times, values, 2e-6, 0.0, 0.5e-3, 1e-6) == pytest.approx(1e-6)


def test_settling_just_outside_the_band_runs_to_the_end():
    times, values = decay(1.01)
    with pytest.raises(MeasureError, match="within"):
        program.settling_time(times, values, 2e-6, 0.0, 0.5e-3, 1e-6)


def test_settling_of_a_waveform_that_never_leaves_the_band_is_zero():
    times = [index * 1e-7 for index in range(50)]
    assert program.settling_time(times, [0.4e-3] * 50, 1e-6, 0.0, 0.5e-3, 1e-6) == 0.0


def test_settling_crossing_is_interpolated():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 3.0, 1.0, 0.0, 0.0, 0.0]
    assert program.settling_time(times, values, 0.5, 0.0, 2.0, 1.0) == pytest.approx(1.0)


def test_final_value_that_still_moves_fails():
    times = [index * 0.1e-6 for index in range(30)]
    values = [index * 1e-4 for index in range(30)]
    with pytest.raises(MeasureError, match="not settled"):
        program.final_value(times, values, 1e-6, 0.5e-3)


# WAVEFORM OF THE PULSE RUN

def pulse_wave(path, timing, edge):
    times = [index * edge for index in range(int(round(timing["stop"] / edge)) + 1)]
    col, out = [], []
    for time in times:
        kick = time >= timing["prog_fall"] and time < timing["prog_fall"] + 0.2e-6
        col.append(benches.VREF + (0.02 if timing["row_rise"] + edge <= time < timing["row_fall"] else 0)
                   - (0.01 if kick else 0))
        out.append(benches.VREF + (0.03 if kick else 0))
    columns = {"time": times, "v(col)": col, "v(out)": out, "i(vsense_row1)": [1e-6] * len(times)}
    return wrdata.write(path, columns)


def test_pulse_figures_of_a_known_waveform(tmp_path):
    edge = 10e-9
    timing = program.pulse_timing(edge)
    figures = program.pulse_figures(pulse_wave(tmp_path / "pulse.txt", timing, edge), timing, edge, "row1")
    assert figures["during"] == pytest.approx(0.02)
    assert figures["middle"] == pytest.approx(0.02)
    assert figures["closing"] == pytest.approx(0.0)
    assert figures["after"] == pytest.approx(-0.01)
    assert figures["out_kick"] == pytest.approx(0.03)
    assert figures["col_settle"] == pytest.approx(0.2e-6, abs=2 * edge)
    assert figures["out_settle"] == pytest.approx(0.2e-6, abs=2 * edge)
    assert figures["cell_current"] == pytest.approx(1e-6)


def test_missing_pulse_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        program.pulse_figures(tmp_path / "pulse.txt", program.pulse_timing(10e-9), 10e-9, "row1")


def test_garbled_pulse_waveform_fails(tmp_path):
    edge = 10e-9
    timing = program.pulse_timing(edge)
    path = pulse_wave(tmp_path / "pulse.txt", timing, edge)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        program.pulse_figures(path, timing, edge, "row1")


def test_pulse_waveform_cut_short_fails(tmp_path):
    edge = 10e-9
    timing = program.pulse_timing(edge)
    path = pulse_wave(tmp_path / "pulse.txt", dict(timing, stop=timing["stop"] / 2), edge)
    with pytest.raises(MeasureError, match="before the bench's end"):
        program.pulse_figures(path, timing, edge, "row1")


# PRINTED FILES

def held_text(vc=0.2, meter=40e-9):
    lines = ["v(col) = 0.9001", "v(vref) = 0.9", "v(out) = 0.899", f"i(vmeter_plus) = {-meter}"]
    for row in benches.ROWS:
        lines += [f"v(x{row}.vc) = {vc}", f"v(hold_{row}) = 0.2", "i(v{}) = -4e-08".format(row)]
    return "\n".join(lines) + "\n"


SETTINGS = {"rows": benches.ROWS, "read_voltage": 0.1}


def test_held_level_under_a_pulse_reads_the_column(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(held_text())
    held = program.held_vc(SETTINGS, path, 400)
    assert held["col_offset"] == pytest.approx(1e-4)
    assert held["column_current"] == pytest.approx(120e-9)


@pytest.mark.parametrize("vc, meter", [(0.2 * 1.011, 40e-9), (0.2, 40e-9 * 1.002)])
def test_level_just_off_under_a_pulse_fails(tmp_path, vc, meter):
    path = tmp_path / "dc.txt"
    path.write_text(held_text(vc, meter))
    with pytest.raises(MeasureError):
        program.held_vc(SETTINGS, path, 400)


def test_missing_or_garbled_printed_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no operating-point file"):
        program.held_vc(SETTINGS, tmp_path / "dc.txt", 400)
    path = tmp_path / "dc.txt"
    path.write_text(held_text().replace("v(out) = 0.899", "v(out) = nan?"))
    with pytest.raises(MeasureError, match="unreadable"):
        program.held_vc(SETTINGS, path, 400)


def ac_file(path, impedance):
    frequencies = [1e7, 1e8, 1e9]
    path.write_text("frequency v(col) v(col)\n" + "".join(
        f"{f:.12e} {impedance(f).real:.12e} {impedance(f).imag:.12e}\n" for f in frequencies))
    return path


def test_column_capacitance_of_a_capacitor(tmp_path):
    path = ac_file(tmp_path / "ac.txt", lambda f: 1 / (2j * math.pi * f * 0.5e-12))
    assert program.column_capacitance(path, 1e8) == pytest.approx(0.5e-12)


def test_column_that_is_not_a_capacitance_fails(tmp_path):
    path = ac_file(tmp_path / "ac.txt", lambda f: 1e3 + 1 / (2j * math.pi * f * 0.5e-12))
    with pytest.raises(MeasureError, match="not a capacitance"):
        program.column_capacitance(path, 1e8)


# HAND VALUES

def test_follower_error_is_current_over_gm_and_gain():
    operating = {"driver_gm": 1e-3, "input_gm": 50e-6, "input_gds": 0.3e-6, "load_gds": 0.2e-6}
    assert program.follower_error(1e-6, operating) == pytest.approx(1e-6 / (1e-3 * 100))


def test_margin_hand_without_current_is_the_margin():
    assert program.margin_hand(70.0, 0.0, 10e-6) == pytest.approx(70.0)
    assert program.margin_hand(70.0, 5e-6, 10e-6) < 70.0
    with pytest.raises(MeasureError):
        program.margin_hand(95.0, 1e-6, 10e-6)


def test_switch_charge_of_one_device_alone():
    cox, area = 8e-3, 5e-12
    nfet = program.switch_charge(1.8, 0.9, 0.5, 2.0, cox, 0.0, area, 2e-15, 0.0)
    assert nfet == pytest.approx(-0.5 * area * cox * 0.4 - 2e-15 * 1.4)
    pfet = program.switch_charge(1.8, 0.9, 2.0, 0.5, 0.0, cox, area, 0.0, 2e-15)
    assert pfet == pytest.approx(0.5 * area * cox * 0.4 + 2e-15 * 1.4)


MODELS = """\
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l = {l} w = {w}
.model nlowvt_model.1 nmos
+ lmin = 1.5E-7 lmax = 5E-7 wmin = 1E-6 wmax = 1E-4
+ epsrox = 3.9 toxe = 4.0E-9
.model nlowvt_model.2 nmos
+ lmin = 5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-4
+ epsrox = 3.9 toxe = 8.0E-9 cgdo = {2E-10/ratio}
.ends sky130_fd_pr__nfet_01v8_lvt
"""


def test_oxide_capacitance_takes_the_bin_of_the_size(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(MODELS)
    assert program.oxide_capacitance("nfet_01v8_lvt", 10, 0.5, path) == pytest.approx(
        3.9 * program.EPSILON0 / 8e-9)
    assert program.oxide_capacitance("nfet_01v8_lvt", 10, 0.4, path) == pytest.approx(
        3.9 * program.EPSILON0 / 4e-9)


def test_oxide_capacitance_outside_every_bin_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(MODELS)
    with pytest.raises(ValueError, match="0 bins"):
        program.oxide_capacitance("nfet_01v8_lvt", 10, 2.0, path)
    with pytest.raises(ValueError, match="no subcircuit"):
        program.oxide_capacitance("pfet_01v8_lvt", 10, 0.5, path)


# SCHEMATIC

def test_units_refuse_a_stacked_device():
    found = {"MSINK0_0_0": "a", "MSINK1_0_0": "b", "MREF_0_1": "c"}
    assert program.units(found, "MSINK") == ["a", "b"]
    with pytest.raises(ValueError, match="stacked"):
        program.units({"MSINK0_0_0": "a", "MSINK0_0_1": "b"}, "MSINK")
    with pytest.raises(ValueError, match="no device"):
        program.units(found, "MDRV")


def test_switch_overlap_is_summed_over_every_finger_of_the_read_out():
    found = program.transistors(program.readout.schematic())
    sums, probes = program.operating_items(found)
    overlaps = {item["name"]: item["devices"] for item in sums if item["parameter"] == "cgdo"}
    fingers = program.readout.PARAMS.switch_fingers
    assert fingers > 1
    assert {name: len(devices) for name, devices in overlaps.items()} == {"switch_n_overlap": fingers,
                                                                          "switch_p_overlap": fingers}
    assert not [probe for probe in probes if probe["parameter"] == "cgdo"]


# DECK

def test_pulse_deck_presets_vc_and_pulses_the_rows():
    edge = 1e-9
    timing = program.pulse_timing(edge)
    cells = [{"row": "row1", "high": 1.8, "vc": 0.0}, {"row": "row2", "high": 0.9, "vc": 0.18},
             {"row": "row3", "high": 0.9, "vc": 0.18}]
    deck = render("characterisation/readout_program_pulse.sp.j2", preamble=[".param vdd=1.8"], gmin=benches.GMIN,
                  vref=0.9, supply=1.8, amplitude=1.8, edge=edge, period=2 * timing["stop"],
                  prog_delay=timing["prog_rise"], prog_width=timing["prog_width"], row_delay=timing["row_rise"],
                  row_width=program.PULSE_WIDTH, load=1e-12, cells=cells, step=edge / 10, stop=timing["stop"],
                  file="pulse.txt")
    lines = deck.lower().splitlines()
    assert "vrow1 row1 0 pulse(0.9 1.8 1.501e-06 1e-09 1e-09 1e-06 2.6006e-05)" in lines
    assert "vrow2 row2 0 pulse(0.9 0.9 1.501e-06 1e-09 1e-09 1e-06 2.6006e-05)" in lines
    assert "vprog prog 0 pulse(0 1.8 1e-06 1e-09 1e-09 2.002e-06 2.6006e-05)" in lines
    assert ".ic v(xrow1.vc)=0 v(xrow2.vc)=0.18 v(xrow3.vc)=0.18" in lines
    assert not any(line.startswith("v") and ".vc" in line.split()[1] for line in lines if len(line.split()) > 1)
    assert "uic" not in deck.lower()
    assert "tran 1e-10 1.3003e-05 0 1e-10" in lines
