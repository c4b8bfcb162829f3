import dataclasses
import math
import os

import pytest

from assmeris import corners
from assmeris.cells import readout
from assmeris.measure.waves import MeasureError

import runners
import wrdata

study = runners.load("readout")


# LIMITS

def test_limits_read_each_rows_bound(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "psrr"\nmin = 40\n\n[[spec]]\nname = "mac"\nmax = 5\n')
    assert study.limits(["psrr", "mac"], path) == {"psrr": ("min", 40), "mac": ("max", 5)}


@pytest.mark.parametrize("text", ['[[spec]]\nname = "other"\nmin = 1\n',
                                  '[[spec]]\nname = "psrr"\nmin = 40\nmax = 50\n',
                                  '[[spec]]\nname = "psrr"\nmin = 40\n[[spec]]\nname = "psrr"\nmin = 41\n'])
def test_limits_without_one_bound_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match="no single psrr row"):
        study.limits(["psrr"], path)


def test_the_specification_holds_both_read_out_rows():
    assert study.limits(["psrr", "stability"], corners.LIMITS) == {"psrr": ("min", 40), "stability": ("min", 60)}


# OPEN-LOOP GAIN

def one_pole(gain, pole, frequency):
    return [gain / complex(1, f / pole) for f in frequency]


def decades(start=1.0, stop=1e9, per_decade=20):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def test_open_loop_gives_gain_and_unity_frequency_of_one_pole():
    frequency = decades()
    gain, unity = study.open_loop(frequency, one_pole(2000.0, 1e4, frequency))
    assert gain == pytest.approx(2000.0, rel=1e-6)
    assert unity == pytest.approx(2e7, rel=0.01)


def test_open_loop_that_starts_turned_fails():
    frequency = decades(start=1e4)
    with pytest.raises(MeasureError, match="phase"):
        study.open_loop(frequency, one_pole(2000.0, 1e4, frequency))


def test_open_loop_that_inverts_fails():
    frequency = decades()
    with pytest.raises(MeasureError, match="phase"):
        study.open_loop(frequency, [-value for value in one_pole(2000.0, 1e4, frequency)])


def test_open_loop_that_never_falls_below_one_fails():
    frequency = decades(stop=1e6)
    with pytest.raises(MeasureError, match="does not fall below one"):
        study.open_loop(frequency, one_pole(2000.0, 1e4, frequency))


def test_open_loop_below_one_from_the_start_fails():
    frequency = decades()
    with pytest.raises(MeasureError, match="not above one"):
        study.open_loop(frequency, one_pole(0.9, 1e4, frequency))


# HALF GAIN

def test_half_gain_is_interpolated_along_out():
    assert study.half_gain_out([0.9, 0.5, 0.1], [100.0, 80.0, 40.0]) == pytest.approx(0.5 - 0.4 * 30 / 40)


def test_half_gain_met_exactly_at_a_point():
    assert study.half_gain_out([0.9, 0.5, 0.1], [100.0, 50.0, 10.0]) == pytest.approx(0.5)


def test_gain_just_above_half_at_the_end_fails():
    with pytest.raises(MeasureError, match="does not fall to half"):
        study.half_gain_out([0.9, 0.5, 0.1], [100.0, 80.0, 50.01])


def test_half_gain_of_unequal_lists_fails():
    with pytest.raises(MeasureError, match="at least two points"):
        study.half_gain_out([0.9, 0.5], [100.0])


# GAIN SWEEP FILES

PROBES = {"reference": "@m.xdut.xmref_0_0.msky130_fd_pr__nfet_01v8[id]"}


def write_point(folder, index, current, out, gain):
    frequency = decades(stop=1e8, per_decade=5)
    values = one_pole(gain, 1e4, frequency)
    (folder / f"op_{index}.txt").write_text(f"v(out) = {out}\nv(col) = 0.9001\ni(vdd) = -2e-05\n"
                                            f"{PROBES['reference']} = 5e-07\n")
    wrdata.write(folder / f"ac_{index}.txt", {"frequency": frequency, "v(out)": [v.real for v in values],
                                              "v(out) ": [v.imag for v in values],
                                              "v(vref_in)": [1.0] * len(values),
                                              "v(vref_in) ": [0.0] * len(values)})
    return {"current": current, "op_file": f"op_{index}.txt", "ac_file": f"ac_{index}.txt"}


def test_gain_figures_read_each_point(tmp_path):
    points = [write_point(tmp_path, 0, 0.0, 0.9, 2000.0), write_point(tmp_path, 1, 1e-7, 0.5, 1500.0)]
    found = study.gain_figures({"points": points, "probes": PROBES}, tmp_path)
    assert [point["gain"] for point in found] == [pytest.approx(2000.0, rel=1e-6), pytest.approx(1500.0, rel=1e-6)]
    assert found[1]["out"] == 0.5 and found[0]["supply"] == pytest.approx(2e-5)
    assert found[0]["reference"] == 5e-7


def test_gain_sweep_that_does_not_start_at_zero_fails(tmp_path):
    points = [write_point(tmp_path, 0, 5e-9, 0.9, 2000.0)]
    with pytest.raises(MeasureError, match="zero column current"):
        study.gain_figures({"points": points, "probes": PROBES}, tmp_path)


def test_gain_sweep_with_a_missing_probe_fails(tmp_path):
    points = [write_point(tmp_path, 0, 0.0, 0.9, 2000.0)]
    (tmp_path / "op_0.txt").write_text("v(out) = 0.9\nv(col) = 0.9\ni(vdd) = -2e-05\n")
    with pytest.raises(MeasureError, match="no value for"):
        study.gain_figures({"points": points, "probes": PROBES}, tmp_path)


def test_gain_sweep_with_a_garbled_ac_file_fails(tmp_path):
    points = [write_point(tmp_path, 0, 0.0, 0.9, 2000.0)]
    (tmp_path / "ac_0.txt").write_text("frequency v(out) v(out) v(vref_in) v(vref_in)\n1 x 0 1 0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        study.gain_figures({"points": points, "probes": PROBES}, tmp_path)


def test_at_current_finds_only_points_of_the_sweep():
    points = [{"current": 0.0}, {"current": 1.2e-7}]
    assert study.at_current(points, 1.2e-7) is points[1]
    with pytest.raises(MeasureError, match="not a point"):
        study.at_current(points, 1.1e-7)


# SETTLING

def exponential_step(start, stop, step_at, size, tau, points=20001, level=0.4):
    times = [start + (stop - start) * index / (points - 1) for index in range(points)]
    values = [level + (size * (1 - math.exp(-(time - step_at) / tau)) if time > step_at else 0.0) for time in times]
    return times, values


@pytest.mark.parametrize("size", [-0.5, 0.5])
def test_settling_of_an_exponential_step(size):
    times, values = exponential_step(0.0, 10e-6, 1e-6, size, 0.4e-6)
    settled, step = study.settling_time(times, values, 1e-6, 10e-6)
    assert settled == pytest.approx(0.4e-6 * math.log(1 / study.SETTLE_BAND), rel=0.01)
    assert step == pytest.approx(size, rel=1e-4)


def test_step_still_moving_at_the_end_fails():
    times, values = exponential_step(0.0, 10e-6, 1e-6, 0.5, 3e-6)
    with pytest.raises(MeasureError, match="not settled"):
        study.settling_time(times, values, 1e-6, 10e-6)


def test_no_step_fails():
    times = [index * 1e-7 for index in range(101)]
    with pytest.raises(MeasureError, match="no step"):
        study.settling_time(times, [0.4] * len(times), 1e-6, 10e-6)


def test_settle_figures_take_both_edges(tmp_path):
    times, rise = exponential_step(0.0, 21e-6, 1e-6, -0.5, 0.4e-6, points=42001, level=0.9)
    values = [value if time <= 11.01e-6 else value + 0.5 * (1 - math.exp(-(time - 11.01e-6) / 0.2e-6))
              for time, value in zip(times, rise)]
    wrdata.write(tmp_path / "settle_high.txt", {"time": times, "v(out)": values, "v(col)": [0.9] * len(times)})
    settings = {"rise": 1e-6, "edge": 10e-9, "width": 10e-6, "stop": 21e-6,
                "cases": [{"name": "highest", "file": "settle_high.txt"}]}
    found = study.settle_figures(settings, tmp_path)["highest"]
    assert found["rise"] == pytest.approx(0.4e-6 * math.log(200), rel=0.01)
    assert found["fall"] == pytest.approx(0.2e-6 * math.log(200), rel=0.02)
    assert found["step"] == pytest.approx(-0.5, rel=1e-3) and found["return"] == pytest.approx(0.5, rel=1e-3)


def test_settle_figures_of_a_cut_run_fail(tmp_path):
    times, values = exponential_step(0.0, 15e-6, 1e-6, -0.5, 0.4e-6)
    wrdata.write(tmp_path / "settle_high.txt", {"time": times, "v(out)": values, "v(col)": values})
    settings = {"rise": 1e-6, "edge": 10e-9, "width": 10e-6, "stop": 21e-6,
                "cases": [{"name": "highest", "file": "settle_high.txt"}]}
    with pytest.raises(MeasureError, match="before the bench's end"):
        study.settle_figures(settings, tmp_path)


# TEMPERATURE COEFFICIENT

MODELS = """.subckt  sky130_fd_pr__res_high_po r0 r1 sub mult=1
.model resbody r tc1 = {-1.47e-3-5e-7*sw_high_rs} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_high_po
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
.model resbody r tc1 = {-1.47e-3-5e-7*sw_xhigh_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def test_body_coefficients_come_from_the_xhigh_subcircuit():
    assert study.body_coefficients(MODELS) == ("-1.47e-3-5e-7*sw_xhigh_rs", "2.7e-6", 25.0)


def test_body_coefficients_of_the_kit():
    tc1, tc2, tnom = study.kit_body()
    assert "sw_sky130_fd_pr__res_xhigh_po_rs" in tc1 and float(tc2) > 0 and tnom == 25


@pytest.mark.parametrize("text", [MODELS.replace("sky130_fd_pr__res_xhigh_po", "nokit_res"),
                                  MODELS.replace(".model reshead r tc1 = -4.3e-4", ".model resbody r tc1 = {-4.3e-4}")])
def test_body_coefficients_other_than_one_model_fail(text):
    with pytest.raises(MeasureError, match="body models"):
        study.body_coefficients(text)


def test_temperature_factor_rises_when_cold_for_a_negative_tc1():
    assert study.temperature_factor(25, -2.5e-3, 2.7e-6, 25) == 1
    assert study.temperature_factor(-40, -2.62e-3, 2.7e-6, 25) == pytest.approx(1 + 0.1703 + 0.0114075)
    assert study.temperature_factor(100, -2.32e-3, 2.7e-6, 25) == pytest.approx(1 - 0.174 + 0.0151875)


def test_scaled_length_of_an_affine_resistor():
    def resistance(length):
        return 500.0 + 6000.0 * length

    scaled = study.scaled_length(70.0, resistance(70.0), resistance(140.0), 1.18)
    assert resistance(scaled) == pytest.approx(1.18 * resistance(70.0))


@pytest.mark.parametrize("length, snapped", [(2.3563905, 2.355), (1.6886650, 1.69), (70.8, 70.8), (2.3575, 2.36)])
def test_scaled_lengths_are_put_on_the_grid(length, snapped):
    assert study.on_grid(length) == pytest.approx(snapped, abs=1e-12)


@pytest.mark.parametrize("factor", [0.8412, 1.0, 1.1817, 1.00123])
def test_a_length_on_the_grid_misses_its_target_by_less_than_the_allowed_error(factor):
    def resistance(length):
        return 500.0 + 6000.0 * length

    target = factor * resistance(2.0)
    length = study.on_grid(study.scaled_length(2.0, resistance(2.0), resistance(4.0), factor))
    allowed = study.allowed_error(2.0, resistance(2.0), resistance(4.0), target)
    assert allowed == pytest.approx(study.LINEAR_TOLERANCE + 6000.0 * 0.0025 / target)
    assert abs(resistance(length) / target - 1) <= allowed - study.LINEAR_TOLERANCE


def test_scaled_length_of_a_resistor_that_does_not_rise_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        study.scaled_length(70.0, 4e5, 4e5, 1.18)


# MARGINS

@pytest.mark.parametrize("first, second", [(46.0, 49.0), (49.0, 46.0)])
def test_margins_take_the_least_of_a_min_row(first, second):
    found = {"tt": {"psrr_db": first}, "ss_cold": {"psrr_db": second}}
    row = study.margins(found, [("psrr", "psrr_db")], {"psrr": ("min", 40)})[0]
    assert row["worst"] == 46.0 and row["left_pct"] == pytest.approx(15.0)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_margins_take_the_greatest_of_a_max_row(first, second):
    found = {"tt": {"error": first}, "ss_cold": {"error": second}}
    row = study.margins(found, [("mac", "error")], {"mac": ("max", 5)})[0]
    assert row["worst"] == 3.0 and row["left_pct"] == pytest.approx(40.0)


# DECKS

def test_gain_deck_opens_the_loop_at_ac_only():
    from assmeris.templates import render
    deck = render("characterisation/readout_gain.sp.j2", preamble=[], gmin=1e-18, vref=0.9, load=1e-12,
                  inductance=1e9, ground=1.0, points=study.sweep_points(step=100e-9, stop=200e-9),
                  probes=list(PROBES.values()), per_decade=20, start=1.0, stop=1e9)
    assert "lbreak col fb 1e+09" in deck and "ccol col 0 1" in deck and "cfb fb 0 1" in deck
    assert "vin vref_in vref dc 0 ac 1" in deck
    assert deck.count("alter icol dc =") == 3 and "wrdata gain_ac_002.txt" in deck


# HEADROOM

@pytest.mark.parametrize("stage1, mirror", [(0.95, 1.0), (1.0, 0.95)])
def test_headroom_takes_the_worse_side_of_the_pair(stage1, mirror):
    point = {"tail": 0.5, "tail_vdsat": 0.1, "pair_vdsat": 0.05, "stage1": stage1, "mirror": mirror}
    tail, pair = study.headroom(point)
    assert tail == pytest.approx(0.4) and pair == pytest.approx(0.4)


def test_headroom_of_a_pair_in_triode_is_negative():
    point = {"tail": 0.5, "tail_vdsat": 0.1, "pair_vdsat": 0.05, "stage1": 0.52, "mirror": 1.0}
    assert study.headroom(point)[1] == pytest.approx(-0.03)


# EXTRACTED READ-OUT

EXTRACTED_READOUT = """* readout, extracted by Magic
.subckt readout COL FB OUT VREF PROG VDD VSS
X0 progb PROG VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.5 as=0.1386 ps=1.5 w=0.42 l=0.5
X1 net_1 OUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X2 zero stage1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2
X3 net_1 net_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X4 net_3 net_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X5 net_3 net_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X6 net_5 net_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X7 net_5 net_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X8 net_7 net_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
X9 net_7 FB VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8
Cw0 OUT FB 1.2e-15
.ends readout
"""
RF_LINE = "X9 net_7 FB VSS sky130_fd_pr__res_xhigh_po_0p35 l=70.8"


def scaled(rf_l=83.5, rz_l=2.36):
    return dataclasses.replace(readout.PARAMS, rf_l=rf_l, rz_l=rz_l)


def test_the_drawn_lengths_leave_the_extraction_as_it_is():
    assert study.scaled_resistors(EXTRACTED_READOUT, scaled(70.8, 2.0)) == EXTRACTED_READOUT


def test_rf_and_rz_lines_take_the_scaled_lengths():
    lines = study.scaled_resistors(EXTRACTED_READOUT, scaled()).splitlines()
    assert len(lines) == len(EXTRACTED_READOUT.splitlines())
    resistors = [line for line in lines if "res_xhigh_po_0p35" in line]
    assert sum(line.endswith(" l=83.5") for line in resistors) == 8
    assert "X2 zero stage1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.36" in lines
    assert [line for line in lines if "res_xhigh" not in line] == [line for line in EXTRACTED_READOUT.splitlines()
                                                                    if "res_xhigh" not in line]


@pytest.mark.parametrize("length, matches", [(70.8 * (1 + 0.5e-6), True), (70.8 * (1 + 2e-6), False),
                                             (70.8 * (1 - 2e-6), False)])
def test_an_rf_length_just_past_the_tolerance_fails(length, matches):
    text = EXTRACTED_READOUT.replace(RF_LINE, RF_LINE.replace("l=70.8", f"l={length!r}"))
    if matches:
        assert "l=83.5" in study.scaled_resistors(text, scaled()).splitlines()[-3]
    else:
        with pytest.raises(ValueError, match="line 12: .* is neither Rf's 70.8 nor Rz's 2"):
            study.scaled_resistors(text, scaled())


@pytest.mark.parametrize("text, message", [
    (EXTRACTED_READOUT.replace(RF_LINE + "\n", ""), "7 lines of Rf and 1 of Rz, not 8 and 1, in a total of 9"),
    (EXTRACTED_READOUT.replace(RF_LINE, RF_LINE + "\n" + RF_LINE.replace("X9", "X10")), "9 lines of Rf and 1 of Rz"),
    (EXTRACTED_READOUT.replace("zero stage1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2", "zero stage1 VSS "
                               "sky130_fd_pr__res_xhigh_po_0p35 l=70.8"), "9 lines of Rf and 0 of Rz"),
    (EXTRACTED_READOUT.replace(RF_LINE, RF_LINE.replace("l=70.8", "l=70.9")), "l = 70.9 is neither"),
    (EXTRACTED_READOUT.replace(RF_LINE, RF_LINE.replace("l=70.8", "l=seventy")), "line 12: no single readable l"),
    (EXTRACTED_READOUT.replace(RF_LINE, RF_LINE.replace(" l=70.8", "")), "line 12: no single readable l"),
    (EXTRACTED_READOUT.replace(RF_LINE, RF_LINE + " l=70.8"), "line 12: no single readable l"),
    ("", "0 lines of Rf and 0 of Rz"),
])
def test_extraction_without_the_drawn_rf_and_rz_fails(text, message):
    with pytest.raises(ValueError, match=message):
        study.scaled_resistors(text, scaled())


def test_comment_that_names_the_resistor_is_not_a_line_of_rf():
    text = EXTRACTED_READOUT.replace("* readout, extracted by Magic", "* sky130_fd_pr__res_xhigh_po_0p35 l=70.8")
    assert study.scaled_resistors(text, scaled(70.8, 2.0)) == text


def test_rf_and_rz_of_one_length_cannot_be_told_apart():
    with pytest.raises(ValueError, match="cannot be told apart"):
        study.scaled_resistors(EXTRACTED_READOUT, scaled(), drawn=scaled(2.0, 2.0))


READOUT_MAKEFILE = """build/extracted/memristor.spice build/extracted/readout.spice: cell.py
\tmkdir -p build/extracted && cp cell.py $@
"""


def readout_project(folder, readout_age, text=EXTRACTED_READOUT):
    """A project whose two extractions are built from cell.py; the read-out's is readout_age s newer than it."""
    (folder / "Makefile").write_text(READOUT_MAKEFILE)
    (folder / "cell.py").write_text("cell\n")
    os.utime(folder / "cell.py", (1e9, 1e9))
    (folder / "build" / "extracted").mkdir(parents=True)
    for name, age, content in (("memristor", 1, "memristor\n"), ("readout", readout_age, text)):
        path = folder / "build" / "extracted" / f"{name}.spice"
        path.write_text(content)
        os.utime(path, (1e9 + age, 1e9 + age))
    return folder


def test_current_extracted_read_out_is_read(tmp_path):
    assert study.read_extracted(readout_project(tmp_path, 1)) == EXTRACTED_READOUT


def test_stale_extracted_read_out_stops_the_run_before_any_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", readout_project(tmp_path, -1))
    monkeypatch.setattr(study.study, "run_all", lambda *arguments: pytest.fail("a run started"))
    with pytest.raises(SystemExit, match="build/extracted/readout.spice is missing or out of date; run `make "
                                         "build/extracted/readout.spice` first"):
        study.main(["--extracted"])


def test_missing_extracted_read_out_stops_the_run(tmp_path):
    folder = readout_project(tmp_path, 1)
    (folder / "build" / "extracted" / "readout.spice").unlink()
    with pytest.raises(SystemExit, match="missing or out of date"):
        study.read_extracted(folder)


def test_extracted_read_out_without_the_drawn_rf_stops_the_run(tmp_path):
    folder = readout_project(tmp_path, 1, EXTRACTED_READOUT.replace(RF_LINE + "\n", ""))
    with pytest.raises(SystemExit, match="build/extracted/readout.spice: 7 lines of Rf"):
        study.read_extracted(folder)


# PROBED FIGURES

def corner_result():
    """A result of one corner with no device probes, as the extracted mode gives it."""
    point = {"out": 0.9, "col": 0.9001, "supply": 9e-5, "gain": 1700.0, "unity": 3e7}
    cases = [{"name": name} for name in ("lowest", "highest", "program")]
    loop = {"phase_margin_deg": 80.0}
    for case in cases:
        loop.update({f"{case['name']}_phase_margin_deg": 85.0, f"{case['name']}_crossover_hz": 4.5e6})
    points = [{**point, "current": 0.0}, {**point, "current": 1.2e-7, "out": 0.4, "gain": 1500.0},
              {**point, "current": 2e-7, "out": 0.05, "gain": 300.0, "unity": None}]
    return {"points": points,
            "psrr": {"out_v": 0.4, "column_current_na": 120.0, "col_offset_mv": 0.17, "psrr_db": 55.0},
            "loop": loop, "loop_cases": cases, "rf": 4.17e6,
            "settle": {name: {"rise": 3e-6, "fall": 3e-6} for name in ("highest", "lowest")}}


def test_extracted_mode_leaves_the_probed_figures_out():
    found = study.figures(corner_result(), probed=False)
    assert not set(study.PROBED) & set(found)
    assert found["supply_idle_ua"] == pytest.approx(90.0) and found["out_full_v"] == 0.4


def test_schematic_mode_needs_every_probe():
    with pytest.raises(KeyError, match="reference"):
        study.figures(corner_result())


def test_extracted_report_names_the_figures_it_leaves_out():
    found = {"tt": {**study.figures(corner_result(), probed=False), "phase_margin_deg": 80.0}}
    text = study.report(found, {"psrr": ("min", 40), "stability": ("min", 60)}, "Generated.", extracted=True)
    table = [line for line in text.splitlines() if line.startswith("| ")]
    left_out = [line[2:] for line in text.splitlines() if line.startswith("- ")]
    labels = {key: label for key, label, _ in study.ROWS}
    assert left_out == [labels[key] for key in study.PROBED]
    assert not any(labels[key] in line for line in table for key in study.PROBED)
    assert "The read-out's extracted netlist (build/extracted/readout.spice, with its wiring capacitance, sky130" in text
    assert "renumbers the devices" in text and "build/characterisation/readout/extracted/`" in text


def test_schematic_report_gives_every_figure():
    result = corner_result()
    for point in result["points"]:
        point.update({"reference": 5e-7, "tail_unit": 5e-7, "sink_unit": 5e-7, "tail_vdsat": 0.1, "pair_vdsat": 0.05,
                      "tail": 0.4, "stage1": 1.0, "mirror": 1.0})
    found = {"tt": {**study.figures(result), "phase_margin_deg": 80.0}}
    text = study.report(found, {"psrr": ("min", 40), "stability": ("min", 60)}, "Generated.")
    table = [line for line in text.splitlines() if line.startswith("| ")]
    assert all(any(line.startswith(f"| {label} |") for line in table) for _, label, _ in study.ROWS)
    assert "The read-out's schematic (sky130_fd_pr__res_xhigh_po_0p35 Rf" in text
    assert "not measured" not in text and "build/characterisation/readout/`" in text


@pytest.mark.parametrize("extracted, probes", [(None, True), (EXTRACTED_READOUT, False)])
def test_gain_deck_asks_for_device_probes_on_the_schematic_only(tmp_path, monkeypatch, extracted, probes):
    decks = []

    def simulate(folder, deck, name):
        decks.append(deck)
        raise MeasureError("stopped after the deck")

    monkeypatch.setattr(study, "simulate", simulate)
    with pytest.raises(MeasureError, match="stopped"):
        study.run_gain(tmp_path, corners.corners()[0], scaled(70.8, 2.0), extracted)
    assert ("@m.xdut." in decks[0]) is probes
    assert ("X9 net_7 FB VSS" in (tmp_path / "readout.spice").read_text()) is not probes
