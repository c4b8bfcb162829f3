import dataclasses
import math
from pathlib import Path

import pytest

from assmeris import benches, corners, ngspice, study
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError
from assmeris.netlist import EXTRACTION

import runners

CASES = Path(__file__).resolve().parent / "cases" / "benches"

sweeps = runners.load("sweeps")
plot = sweeps.plot


# FREQUENCY GRID

def test_grid_holds_the_design_frequency_and_spans_the_range():
    grid = sweeps.frequencies(1500.0)
    assert 1500.0 in grid
    assert grid[0] == pytest.approx(100, rel=0.25) and grid[-1] == pytest.approx(20e3, rel=0.25)
    steps = [math.log10(b / a) for a, b in zip(grid, grid[1:])]
    assert all(step == pytest.approx(1 / sweeps.PER_DECADE, abs=0.01) for step in steps)


def test_design_frequency_is_kept_exactly():
    assert 1234.5678 in sweeps.frequencies(1234.5678)


def test_three_points_a_decade_are_allowed_and_two_are_not():
    assert len(sweeps.frequencies(1000.0, 100.0, 10e3, 3)) == 7
    with pytest.raises(ValueError):
        sweeps.frequencies(1000.0, 100.0, 10e3, 2)


@pytest.mark.parametrize("design", [50.0, 30e3, 0.0])
def test_design_frequency_outside_the_range_fails(design):
    with pytest.raises(ValueError):
        sweeps.frequencies(design)


# NETLIST AND CAPACITOR

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "extracted_memristor.spice").read_text()
PROVISIONAL = memristor.Params(m1_flavour="pfet_01v8_hvt")


@pytest.mark.parametrize("makefile", [f"{EXTRACTION}: cell.py\n\ttrue\n", ""])
def test_runner_stops_unless_make_holds_the_extraction_current(tmp_path, monkeypatch, makefile):
    (tmp_path / "Makefile").write_text(makefile)
    (tmp_path / "cell.py").write_text("")
    monkeypatch.setattr(sweeps, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match=f"make.* {EXTRACTION}"):
        sweeps.main([])


PARAMETERS = """* parameters
.param sw_fox_cap = {1.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0.0475,1)
.param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""


def test_mim_parameters_are_read_with_the_corner_term(tmp_path):
    (tmp_path / "cap.spice").write_text(PARAMETERS)
    area, offset = sweeps.mim_parameters(tmp_path / "cap.spice")
    assert area == pytest.approx(2.23e-15) and offset == pytest.approx(0.245)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".param sw_cap_mim_dw", "* .param sw_cap_mim_dw"),
    lambda text: text.replace("{2e-15+corner_factor", "{2e-15x+corner_factor"),
])
def test_missing_or_garbled_mim_parameter_fails(tmp_path, garble):
    (tmp_path / "cap.spice").write_text(garble(PARAMETERS))
    with pytest.raises(ValueError, match="no readable"):
        sweeps.mim_parameters(tmp_path / "cap.spice")


def test_capacitance_of_four_units_follows_the_model():
    assert sweeps.mim_capacitance(EXTRACTED, 2e-15, 0.15) == pytest.approx(4 * 2e-15 * 15.65 ** 2)


def test_multiplier_counts():
    text = "X1 vc MINUS sky130_fd_pr__cap_mim_m3_1 l=10 w=10 m=3\n"
    assert sweeps.mim_capacitance(text, 2e-15, 0.0) == pytest.approx(3 * 200e-15)


def test_netlist_without_mim_fails():
    with pytest.raises(ValueError, match="no sky130_fd_pr__cap_mim_m3_1"):
        sweeps.mim_capacitance("X0 vc DECAY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10\n", 2e-15, 0.15)


def test_kit_capacitance_is_highest_at_ss_cold_and_lowest_at_ff_hot():
    found = {corner["name"]: sweeps.mim_capacitance(EXTRACTED, *sweeps.kit_mim_parameters(corner))
             for corner in corners.corners()}
    assert found["tt"] == pytest.approx(4 * 2e-15 * 15.65 ** 2)
    assert found["ss_cold"] > found["tt"] > found["ff_hot"]


# RIPPLE OF VC

def write_wave(path, vc, frequency=1000.0, cycles=3, points=400,
               columns=("v(plus)", "v(minus)", "i(vplus)", "v(xdut.vc)"), conductance=1e-6):
    """A wrdata file with a sine input of the bench's timing into a resistor, and VC from vc(t)."""
    period = 1 / frequency
    lines = ["time " + " ".join(columns)]
    for index in range(int((cycles + 0.25) * points) + 1):
        t = index * period / points
        volts = 0.6 * math.sin(2 * math.pi * frequency * t)
        values = {"v(plus)": 0.9 + volts, "v(minus)": 0.9, "i(vplus)": -conductance * volts, "v(xdut.vc)": vc(t)}
        lines.append(f"{t:.9e} " + " ".join(f"{values[name]:.9e}" for name in columns))
    path.write_text("\n".join(lines) + "\n")
    return path


def sawtooth(high, low, peak_first):
    """VC over the last cycle (2 ms to 3 ms); the cycle before swings further, and must not count."""
    def vc(t):
        if t < 2e-3:
            return 0.3 + 0.5 * math.sin(2 * math.pi * 1000 * t)
        share = (t - 2e-3) / 1e-3
        return high - (high - low) * share if peak_first else low + (high - low) * share
    return vc


@pytest.mark.parametrize("peak_first", [True, False])
def test_ripple_is_taken_over_the_last_cycle_only(tmp_path, peak_first):
    path = write_wave(tmp_path / "wave.txt", sawtooth(0.40, 0.35, peak_first))
    state = sweeps.last_cycle(path, 3)
    assert state["low"] == pytest.approx(0.35, abs=1e-6) and state["high"] == pytest.approx(0.40, abs=1e-6)
    # the crest of the last cycle is a quarter of the way through it
    assert state["crest_vc"] == pytest.approx(0.3875 if peak_first else 0.3625, abs=1e-6)


def test_ripple_just_inside_the_cycle_counts(tmp_path):
    def vc(t):
        return 0.5 if 2.9e-3 < t < 2.95e-3 else 0.3
    state = sweeps.last_cycle(write_wave(tmp_path / "wave.txt", vc), 3)
    assert (state["low"], state["high"]) == (0.3, 0.5)


@pytest.mark.parametrize("conductance", [1e-6, 2e-6])
def test_current_at_the_crest_is_that_of_the_last_cycle(tmp_path, conductance):
    state = sweeps.last_cycle(write_wave(tmp_path / "wave.txt", lambda t: 0.3, conductance=conductance), 3)
    assert state["crest_current"] == pytest.approx(0.6 * conductance, rel=1e-4)


def test_missing_current_column_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", lambda t: 0.3, columns=("v(plus)", "v(minus)", "v(xdut.vc)"))
    with pytest.raises(MeasureError, match="no column for i\\(vplus\\)"):
        sweeps.last_cycle(path, 3)


def test_wrong_number_of_cycles_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", lambda t: 0.3)
    with pytest.raises(MeasureError, match="3 rising zero crossings of the input where 4"):
        sweeps.last_cycle(path, 4)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        sweeps.last_cycle(tmp_path / "absent.txt", 3)


def test_missing_vc_column_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", lambda t: 0.3, columns=("v(plus)", "v(minus)", "i(vplus)"))
    with pytest.raises(MeasureError, match="no column for v\\(xdut.vc\\)"):
        sweeps.last_cycle(path, 3)


def test_garbled_wave_fails(tmp_path):
    path = write_wave(tmp_path / "wave.txt", lambda t: 0.3)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable line"):
        sweeps.last_cycle(path, 3)


# ONE POINT ON A KNOWN CIRCUIT

STAND_IN = """* 100 pF from PLUS to MINUS, with VC following the input at a tenth of its swing
.subckt memristor plus minus decay vnw vss
cload plus minus 100p
bvc vc vss v = 0.3 + 0.1 * v(plus, minus)
rx x vss 1meg
.ends
"""
GROWING = (CASES / "growing.spice").read_text().replace("rvc vc vss 1meg", "bvc vc vss v = 0.3")


def stand_in_point(folder, circuit, frequency):
    (folder / "cell.spice").write_text(circuit)
    preamble = [f".include {CASES / 'mirror_stub.spice'}", f".include {folder / 'cell.spice'}", ".param vdd=1.8"]
    params = dataclasses.replace(memristor.PARAMS, design_frequency=frequency)
    deck, settings = benches.bench("sine", params, preamble=preamble, gmin=benches.GMIN)
    ngspice.simulate(folder, deck, kit_init=False)
    return sweeps.point(settings, folder, 0.5e-9, 2e-12)


def test_capacitor_point_gives_a_tenfold_lobe_and_the_ripple_of_vc(tmp_path):
    row = stand_in_point(tmp_path, STAND_IN, 2000.0)
    assert row["frequency_hz"] == 2000.0 and (row["cycles_f"], row["cycles_10f"]) == (benches.SINE_CYCLES, benches.FAST_CYCLES)
    assert row["settled_f"] and row["settled_10f"] and row["problems"] == ""
    assert row["lobe_ratio_pct"] == pytest.approx(1000, rel=0.01)
    assert row["loop_area_nva"] == pytest.approx(math.pi * 100e-12 * 2 * math.pi * 2000 * 0.36 * 1e9, rel=0.01)
    assert row["zero_cross_pct"] > 99
    assert row["vc_ripple_mv"] == pytest.approx(120, rel=0.001)
    assert row["vc_ripple_hand_mv"] == pytest.approx(0.5e-9 / (2e-12 * 2000) * 1e3)


def test_unsettled_point_is_kept_with_its_problems(tmp_path):
    row = stand_in_point(tmp_path, GROWING, 2000.0)
    assert not row["settled_f"] and not row["settled_10f"]
    assert "f: peak_current moved" in row["problems"] and "10 f: peak_current moved" in row["problems"]


# CROSSINGS OF THE LOBE RATIO

def test_rising_crossing_is_interpolated_on_log_frequency():
    found = sweeps.ratio_crossings([1000.0, 4000.0], [20.0, 40.0], 30.0)
    assert found == [(pytest.approx(2000.0), "rises")]


def test_ratio_just_past_the_level_crosses_and_just_short_does_not():
    assert len(sweeps.ratio_crossings([1000.0, 2000.0], [29.99, 30.01], 30.0)) == 1
    assert sweeps.ratio_crossings([1000.0, 2000.0], [29.98, 29.99], 30.0) == []


def test_point_on_the_level_counts_as_above():
    assert sweeps.ratio_crossings([1000.0, 2000.0, 4000.0], [20.0, 30.0, 40.0], 30.0) == [(pytest.approx(2000.0), "rises")]


def test_fall_and_rise_are_both_found_in_order():
    found = sweeps.ratio_crossings([100.0, 1000.0, 10e3], [60.0, 12.0, 60.0], 30.0)
    assert [direction for _, direction in found] == ["falls", "rises"]
    assert found[0][0] < 1000.0 < found[1][0]


def test_unsorted_or_uneven_input_fails():
    with pytest.raises(ValueError, match="rise"):
        sweeps.ratio_crossings([2000.0, 1000.0], [20.0, 40.0], 30.0)
    with pytest.raises(ValueError, match="as many"):
        sweeps.ratio_crossings([1000.0, 2000.0], [20.0], 30.0)


# SWEEP FILE, REPORT AND FIGURE

def row(corner="tt", frequency=1500.0, settled_f=True, settled_10f=True, ratio=16.6, cycles=6):
    return {"corner": corner, "design_frequency_hz": 1500.0, "frequency_hz": frequency, "cycles_f": cycles,
            "cycles_10f": cycles * 16 // 6, "settled_f": settled_f, "settled_10f": settled_10f,
            "loop_area_nva": 40.0 * 1500 / frequency, "lobe_ratio_pct": ratio, "zero_cross_pct": 0.013,
            "peak_power_uw": 0.25, "peak_current_na": 437.0, "crest_current_na": 402.0, "crest_vc_v": 0.43,
            "junction_forward_v": 0.0035, "vc_low_v": 0.27,
            "vc_high_v": 0.39, "vc_ripple_mv": 123.0, "vc_ripple_hand_mv": 170.0,
            "problems": "" if settled_f and settled_10f else "f: area moved from 1.39e-08 to 1.364e-08"}


ROWS = [row(frequency=700.0, ratio=12.0), row(), row(frequency=3000.0, settled_10f=False, ratio=45.0),
        row(frequency=3000.0, ratio=42.0, cycles=24), row(corner="ff_hot", ratio=16.8)]


def test_sweep_file_reads_back(tmp_path):
    sweeps.write_sweep(ROWS, tmp_path / "sweep.csv")
    found = plot.read_sweep(tmp_path / "sweep.csv")
    assert [item["frequency_hz"] for item in found] == [700.0, 1500.0, 3000.0, 3000.0, 1500.0]
    assert found[2]["settled_10f"] is False and found[2]["problems"].startswith("f: area moved")
    assert found[3]["cycles_f"] == 24


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("peak_power_uw,", "", 1), "no column peak_power_uw"),
    (lambda text: text.replace("0.25,", "0.2x5,", 1), "peak_power_uw is not a number"),
    (lambda text: text.replace("0.25,", "inf,", 1), "not finite"),
    (lambda text: text.replace(",yes,", ",maybe,", 1), "not yes or no"),
    (lambda text: text.splitlines()[0] + "\n", "holds no points"),
    (lambda text: text.replace("\ntt,1500,", "\ntt,1400,", 1), "mixes design frequencies"),
])
def test_garbled_sweep_file_fails(tmp_path, garble, message):
    sweeps.write_sweep(ROWS, tmp_path / "sweep.csv")
    (tmp_path / "sweep.csv").write_text(garble((tmp_path / "sweep.csv").read_text()))
    with pytest.raises(ValueError, match=message):
        plot.read_sweep(tmp_path / "sweep.csv")


def test_short_sweep_line_fails(tmp_path):
    sweeps.write_sweep(ROWS, tmp_path / "sweep.csv")
    lines = (tmp_path / "sweep.csv").read_text().splitlines()
    lines[1] = ",".join(lines[1].split(",")[:5])
    (tmp_path / "sweep.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="short line"):
        plot.read_sweep(tmp_path / "sweep.csv")


def test_unsettled_fast_run_leaves_only_the_lobe_ratio_out():
    area = plot.series(ROWS, "tt", "loop_area_nva", ("settled_f",))
    ratio = plot.series(ROWS, "tt", "lobe_ratio_pct", ("settled_f", "settled_10f"))
    assert area[0] == [700.0, 1500.0, 3000.0, 3000.0] and area[2] == []
    assert ratio[0] == [700.0, 1500.0, 3000.0] and ratio[1] == [12.0, 16.6, 42.0] and ratio[2] == [3000.0]
    assert plot.longer(ROWS, "tt", "lobe_ratio_pct", ("settled_f", "settled_10f")) == ([3000.0], [42.0])


def test_report_shows_unsettled_figures_in_parentheses_and_lists_them():
    generated = study.generated(sweeps.COMMAND)
    text = sweeps.report(ROWS, {"tt": 1.959e-12, "ff_hot": 1.723e-12}, ["tt", "ff_hot"], "netlist.spice", generated)
    assert text.startswith(f"{generated}\n") and f"`{sweeps.COMMAND}`" in generated
    assert "| tt | 3000 | 6, 16 | 20 | (45) |" in text
    assert "| tt | 1500 (f_d) | 6, 16 | 40 | 16.6 |" in text
    assert "| tt | rises at 1.65 kHz | rises at 2.16 kHz |" in text
    assert "- tt, 3000 Hz, 6 and 16 cycles: f: area moved" in text


def test_limits_come_from_the_specification(tmp_path):
    assert plot.limits() == {"lobe_ratio": 30, "pinch": 2, "peak_power": 1}
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "pinch"\nmax = 2\n')
    with pytest.raises(ValueError, match="no upper limit for row lobe_ratio"):
        plot.limits(tmp_path / "limits.toml")


def test_figures_are_drawn_small(tmp_path):
    sweeps.write_sweep(ROWS, tmp_path / "sweep.csv")
    status = plot.main(["--sweep", str(tmp_path / "sweep.csv"), "--figure", str(tmp_path / "sweep.png"),
                        "--ripple-figure", str(tmp_path / "ripple.png")])
    assert status == 0
    assert 0 < (tmp_path / "sweep.png").stat().st_size < 150e3
    assert 0 < (tmp_path / "ripple.png").stat().st_size < 150e3


def test_plot_of_a_garbled_sweep_fails(tmp_path, capsys):
    (tmp_path / "sweep.csv").write_text("corner,frequency_hz\ntt,1500\n")
    assert plot.main(["--sweep", str(tmp_path / "sweep.csv"), "--figure", str(tmp_path / "sweep.png"),
                      "--ripple-figure", str(tmp_path / "ripple.png")]) == 1
    assert "no column" in capsys.readouterr().err
    assert not (tmp_path / "sweep.png").exists()
