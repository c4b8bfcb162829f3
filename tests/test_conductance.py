import math
from pathlib import Path

import pytest

from assmeris import benches, ngspice, study
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError, read_wrdata

import runners
import wrdata

conductance = runners.load("conductance")

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "extracted_memristor.spice").read_text()

SCHEMATIC = """.subckt memristor PLUS MINUS DECAY VNW VSS
XM1_0_0 VC VC PLUS VNW sky130_fd_pr__pfet_01v8_hvt w=2 l=20
XM2_0_0 X VC PLUS VNW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8
XM3_0_0 MINUS VC X VNW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8
XM4_0_0 VC DECAY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=10
XC0 VC MINUS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends memristor
"""

# A cell whose conductance falls one e-fold per 50 mV of VC, with no models to load.
STAND_IN = """.subckt memristor PLUS MINUS DECAY VNW VSS
bstack PLUS MINUS i = 1e-6 * exp(-20 * v(vc)) * v(PLUS, MINUS)
rvc vc VSS 1e9
rx x MINUS 1e3
.ends memristor
"""


# DC SWEEP FILES

def test_sweep_is_read(tmp_path):
    path = wrdata.write(tmp_path / "s.txt", {"v-sweep": [0.1, 0.2], "i(vplus)": [-2e-9, -1e-9]})
    assert read_wrdata(path, ["i(vplus)"], scale="v-sweep") == {"v-sweep": [0.1, 0.2], "i(vplus)": [-2e-9, -1e-9]}


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_wrdata(tmp_path / "none.txt", ["i(vplus)"], scale="v-sweep")


def test_garbled_sweep_line_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("v-sweep i(vplus)\n0.1 -2e-9\n0.2 -1e-9x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_wrdata(path, ["i(vplus)"], scale="v-sweep")


def test_short_sweep_line_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("v-sweep i(vplus)\n0.1 -2e-9\n0.2\n")
    with pytest.raises(MeasureError, match="1 values for 2 columns"):
        read_wrdata(path, ["i(vplus)"], scale="v-sweep")


def test_sweep_without_the_column_fails(tmp_path):
    path = wrdata.write(tmp_path / "s.txt", {"v-sweep": [0.1, 0.2], "i(vminus)": [1e-9, 2e-9]})
    with pytest.raises(MeasureError, match="no column for i\\(vplus\\)"):
        read_wrdata(path, ["i(vplus)"], scale="v-sweep")


def test_transient_file_is_not_a_sweep(tmp_path):
    path = wrdata.write(tmp_path / "s.txt", {"time": [0, 1e-6], "i(vplus)": [-1e-9, -1e-9]})
    with pytest.raises(MeasureError, match="not a header starting with v-sweep"):
        read_wrdata(path, ["i(vplus)"], scale="v-sweep")


def test_sweep_that_does_not_rise_fails(tmp_path):
    path = wrdata.write(tmp_path / "s.txt", {"v-sweep": [0.1, 0.1], "i(vplus)": [-1e-9, -1e-9]})
    with pytest.raises(MeasureError, match="does not rise"):
        read_wrdata(path, ["i(vplus)"], scale="v-sweep")


def test_sweep_with_nan_fails(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("v-sweep i(vplus)\n0.1 nan\n0.2 -1e-9\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_wrdata(path, ["i(vplus)"], scale="v-sweep")


# CONDUCTANCE AND SLOPE

def test_conductance_takes_the_source_current_as_negative():
    assert conductance.conductances([-1e-8], 0.1) == pytest.approx([1e-7])


def test_conductance_for_a_read_below_vref():
    assert conductance.conductances([1e-8], 0.8 - 0.9) == pytest.approx([1e-7])


def test_conductance_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        conductance.conductances([1e-12], 0.1)
    with pytest.raises(MeasureError, match="not positive"):
        conductance.conductances([0.0], 0.1)


@pytest.mark.parametrize("current, read", [(1e-8, 0.1), (-1e-8, -0.1), (0.0, -0.1)])
def test_current_against_the_read_fails(current, read):
    with pytest.raises(MeasureError, match="not positive"):
        conductance.conductances([current], read)


def test_zero_read_voltage_fails():
    with pytest.raises(MeasureError, match="read voltage"):
        conductance.conductances([-1e-9], 0)


def test_garbled_current_fails():
    with pytest.raises(MeasureError, match="not a finite number"):
        conductance.conductances(["-1e-9"], 0.1)


def test_level_is_interpolated_in_the_logarithm():
    assert conductance.at_level([0.1, 0.2], [1.0, 4.0], 0.15) == pytest.approx(2.0)
    assert conductance.at_level([0.1, 0.2], [1.0, 4.0], 0.2) == pytest.approx(4.0)


def test_level_outside_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        conductance.at_level([0.1, 0.2], [1.0, 4.0], 0.2001)


def test_level_of_a_value_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        conductance.at_level([0.1, 0.2], [1.0, 0.0], 0.15)


def test_sweep_point_is_picked():
    sweep = [-0.004 + k * 0.0005 for k in range(1017)]
    values = [10 * v for v in sweep]
    assert conductance.sweep_point(sweep, values, 0.0) == pytest.approx(0.0, abs=1e-12)
    assert conductance.sweep_point(sweep, values, 0.3) == pytest.approx(3.0)


def test_sweep_that_stops_short_fails():
    sweep = [k * 0.005 for k in range(81)]
    with pytest.raises(MeasureError, match="0 sweep points within .* of 0.5 V"):
        conductance.sweep_point(sweep, sweep, 0.5)


def test_point_between_sweep_points_fails():
    with pytest.raises(MeasureError):
        conductance.sweep_point([0.0, 0.01, 0.02], [1, 2, 3], 0.015)


def test_slope_of_an_exponential():
    vc = [0.25 + 0.0005 * k for k in range(201)]
    g = [3e-8 * math.exp(-20 * v) for v in vc]
    assert conductance.slope(vc, g, 0.3, step=0.002) == pytest.approx(-20, rel=1e-9)


def test_slope_without_a_step_fails():
    with pytest.raises(MeasureError, match="not positive"):
        conductance.slope([0.1, 0.2], [1.0, 2.0], 0.15, step=0)


def test_slope_past_the_end_of_the_sweep_fails():
    with pytest.raises(MeasureError, match="outside"):
        conductance.slope([0.1, 0.2], [1.0, 2.0], 0.199, step=0.002)


# WIDTH SENSITIVITY

def test_series_formula_at_equal_sizes():
    assert conductance.series_ratio(8 / 0.84, 8 / 0.84) == pytest.approx(2 / 3)


def test_series_formula_at_the_papers_sizes():
    assert conductance.series_ratio(0.075, 2.67) == pytest.approx(0.973, abs=5e-4)
    assert conductance.series_ratio(2.67, 0.075) == pytest.approx(0.507, abs=5e-4)


def test_series_formula_with_a_length_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="positive"):
        conductance.series_ratio(0, 1)
    with pytest.raises(MeasureError, match="not a finite number"):
        conductance.series_ratio(None, 1)


def test_ratio_to_nominal():
    assert conductance.ratio(2.0, 4.0) == 0.5


def test_ratio_to_a_nominal_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        conductance.ratio(1.0, 0.0)
    with pytest.raises(MeasureError, match="not a finite number"):
        conductance.ratio(float("nan"), 1.0)


def test_dominant_device_in_both_orders():
    assert conductance.dominant([{"m2_ratio": 0.65, "m3_ratio": 0.66}]) == ["M2"]
    assert conductance.dominant([{"m2_ratio": 0.66, "m3_ratio": 0.65}]) == ["M3"]


def test_dominance_that_changes_between_levels_names_both():
    rows = [{"m2_ratio": 0.65, "m3_ratio": 0.66}, {"m2_ratio": 0.67, "m3_ratio": 0.66}]
    assert conductance.dominant(rows) == ["M2", "M3"]


def test_equal_ratios_name_both():
    assert conductance.dominant([{"m2_ratio": 0.66, "m3_ratio": 0.66}]) == ["M2", "M3"]


def test_dominance_without_levels_or_with_a_garbled_ratio_fails():
    with pytest.raises(MeasureError, match="no levels"):
        conductance.dominant([])
    with pytest.raises(MeasureError, match="not a finite number"):
        conductance.dominant([{"m2_ratio": "0.6", "m3_ratio": 0.66}])


# SPREAD

def test_spread_of_three_samples():
    mean, sigma, percent = conductance.spread([1.0, 2.0, 3.0])
    assert (mean, sigma, percent) == pytest.approx((2.0, 1.0, 50.0))


def test_spread_of_the_fewest_samples_passes():
    assert conductance.spread([1.0, 3.0])[1] == pytest.approx(math.sqrt(2))


def test_spread_of_too_few_samples_fails():
    with pytest.raises(MeasureError, match="1 samples"):
        conductance.spread([1.0])
    with pytest.raises(MeasureError, match="0 samples"):
        conductance.spread([])


def test_spread_of_a_garbled_sample_fails():
    for bad in (None, "1.0", float("inf")):
        with pytest.raises(MeasureError, match="not a finite number"):
            conductance.spread([1.0, bad, 2.0])


def test_worst_sample_in_both_orders():
    assert conductance.worst({1: 0.95, 2: 1.07}, 1.0) == (2, 1.07, pytest.approx(7.0))
    assert conductance.worst({1: 1.07, 2: 0.95}, 1.0) == (1, 1.07, pytest.approx(7.0))


def test_worst_sample_below_nominal_in_both_orders():
    assert conductance.worst({1: 1.05, 2: 0.93}, 1.0) == (2, 0.93, pytest.approx(-7.0))
    assert conductance.worst({1: 0.93, 2: 1.05}, 1.0) == (1, 0.93, pytest.approx(-7.0))


def test_worst_without_samples_fails():
    with pytest.raises(MeasureError, match="no samples"):
        conductance.worst({}, 1.0)


def test_worst_with_a_garbled_sample_or_nominal_fails():
    with pytest.raises(MeasureError, match="sample 2"):
        conductance.worst({1: 1.0, 2: None}, 1.0)
    with pytest.raises(MeasureError, match="not positive"):
        conductance.worst({1: 1.0}, 0.0)


def test_rms_without_values_fails():
    with pytest.raises(MeasureError, match="no values"):
        conductance.rms([])


# THRESHOLD SIGMA

def exponential_stack(shift=0.0):
    gate = [0.25 + 0.0005 * k for k in range(201)]
    return gate, [1e-8 * math.exp(-20 * (v - 0.3 - shift)) for v in gate]


@pytest.mark.parametrize("shift", [0.004, -0.004])
def test_restoring_shift_in_both_directions(shift):
    gate, currents = exponential_stack(shift)
    assert conductance.restoring_shift(gate, currents, 1e-8, 0.3) == pytest.approx(shift, abs=1e-9)


def test_target_outside_the_gate_sweep_fails():
    gate, currents = exponential_stack()
    with pytest.raises(MeasureError, match="outside"):
        conductance.restoring_shift(gate, currents, currents[0] * 1.001, 0.3)


def test_current_that_does_not_fall_fails():
    gate, currents = exponential_stack()
    currents[100] = currents[99]
    with pytest.raises(MeasureError, match="does not fall"):
        conductance.restoring_shift(gate, currents, 1e-8, 0.3)


def test_current_that_is_not_positive_fails():
    gate, currents = exponential_stack()
    currents[-1] = 0.0
    with pytest.raises(MeasureError, match="not positive"):
        conductance.restoring_shift(gate, currents, 1e-8, 0.3)


def test_kit_coefficient_is_read():
    text = ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n"
            "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    assert conductance.pelgrom(text, "pfet_01v8_lvt") == 1.089e-02
    assert conductance.pelgrom(text, "pfet_01v8") == 5.856e-03


def test_missing_or_garbled_kit_coefficient_fails():
    with pytest.raises(MeasureError, match="pfet_01v8_hvt"):
        conductance.pelgrom("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02\n", "pfet_01v8_hvt")
    with pytest.raises(MeasureError, match="pfet_01v8_lvt"):
        conductance.pelgrom("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0x89e-02\n", "pfet_01v8_lvt")


def test_printed_thresholds_are_read():
    log = "@m.xm2[delvto] = -3.79210e-03\nNote: done\n@m.xm3[delvto] = 2.0e-03\n"
    assert study.read_printed(log, ["@m.xm2[delvto]", "@m.xm3[delvto]"]) == {
        "@m.xm2[delvto]": -3.7921e-03, "@m.xm3[delvto]": 2e-3}


def test_missing_or_garbled_printed_threshold_fails():
    with pytest.raises(MeasureError, match="not printed: @m.xm3"):
        study.read_printed("@m.xm2[delvto] = 1e-3\n", ["@m.xm2[delvto]", "@m.xm3[delvto]"])
    with pytest.raises(MeasureError, match="unreadable value"):
        study.read_printed("@m.xm2[delvto] = 1e-3\n@m.xm3[delvto] = nan\n", ["@m.xm2[delvto]", "@m.xm3[delvto]"])


def test_threshold_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        study.read_printed("a = 1\na = 2\n", ["a"])


# NETLISTS

def test_stack_is_found_whatever_the_drain_and_source_order():
    expected = {"M2": [("x4", "sky130_fd_pr__pfet_01v8_lvt")], "M3": [("x2", "sky130_fd_pr__pfet_01v8_lvt")]}
    assert conductance.stack_devices(EXTRACTED) == expected
    swapped = EXTRACTED.replace("X2 MINUS vc x", "X2 x vc MINUS").replace("X4 x vc PLUS", "X4 PLUS vc x")
    assert conductance.stack_devices(swapped) == expected


def test_stack_of_segments_is_walked():
    netlist = ("XM2_0_0 M2_0_1 VC PLUS VNW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=15\n"
               "XM2_0_1 X VC M2_0_1 VNW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=15\n"
               "XM3_0_0 M3_0_1 VC X VNW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=15\n"
               "XM3_0_1 MINUS VC M3_0_1 VNW sky130_fd_pr__pfet_01v8_lvt w=0.84 l=15\n")
    found = conductance.stack_devices(netlist)
    assert [name for name, _ in found["M2"]] == ["xm2_0_0", "xm2_0_1"]
    assert [name for name, _ in found["M3"]] == ["xm3_0_0", "xm3_0_1"]


def test_stack_without_m3_fails():
    netlist = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X2 "))
    with pytest.raises(MeasureError, match="0 transistors gated by VC continue M3"):
        conductance.stack_devices(netlist)


# DECKS

PARAMS = memristor.PARAMS


def test_read_sweep_holds_zero_and_every_level_on_its_grid():
    start, stop = conductance.read_sweep(PARAMS)
    assert (start, stop) == pytest.approx((-2 * conductance.STEP, max(PARAMS.levels) + 2 * conductance.STEP))
    for vc in (0.0, *PARAMS.levels):
        steps = (vc - start) / conductance.GRID
        assert steps == pytest.approx(round(steps), abs=1e-6)
    deck = conductance.cell_deck("read", [".param vdd=1.8"], "cell.spice", 0.8, (start, stop))
    assert "dc vstate -0.004 0.504 0.0005\n" in deck
    assert "vplus plus 0 0.8\n" in deck and "vminus minus 0 0.9\n" in deck
    assert ".include cell.spice\n" in deck


def test_cell_deck_prints_each_threshold_once():
    names = ["@m.xcell.x4.msky130_fd_pr__pfet_01v8_lvt[delvto]", "@m.xcell.x2.msky130_fd_pr__pfet_01v8_lvt[delvto]"]
    deck = conductance.cell_deck("t", [], "cell.spice", 1.0, conductance.state_sweep(PARAMS), names)
    assert "dc vstate 0.096 0.504 0.0005\n" in deck
    assert all(deck.count(f"print {name}\n") == 1 for name in names)


def test_stack_deck_raises_one_device_in_each_weighed_stack():
    deck = conductance.stack_deck("t", [], PARAMS, {"both": None, "m2": "M2", "m3": "M3"})
    assert "XM2_both_0_0 x_both gate plus_both vnw sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8\n" in deck
    assert "XM3_both_0_0 minus gate x_both vnw sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8\n" in deck
    m2 = "@m.xm2_m2_0_0.msky130_fd_pr__pfet_01v8_lvt[delvto]"
    m3 = "@m.xm3_m3_0_0.msky130_fd_pr__pfet_01v8_lvt[delvto]"
    assert f"let base_m2_0 = {m2}\nalter {m2} = base_m2_0 + 0.001\n" in deck
    assert f"let base_m3_0 = {m3}\nalter {m3} = base_m3_0 + 0.001\n" in deck
    assert deck.count("alter ") == 2
    assert "dc vgate 0.05 0.55 0.0005\nwrdata stack.txt i(vplus_both) i(vplus_m2) i(vplus_m3)\n" in deck
    assert [line for line in deck.splitlines() if line.startswith("print ")] == [
        f"print {name}" for group in conductance.stack_probes(PARAMS).values() for name in group]


@pytest.mark.parametrize("plus", [1.0, 0.8])
def test_cell_deck_measures_a_known_conductance(tmp_path, plus):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    deck = conductance.cell_deck("stand-in", [".param vdd=1.8"], netlist, plus, conductance.read_sweep(PARAMS))
    ngspice.simulate(tmp_path / "run", deck, kit_init=False)
    sweep = read_wrdata(tmp_path / "run" / "cell.txt", ["i(vplus)"], scale="v-sweep")
    g = conductance.conductances(sweep["i(vplus)"], plus - benches.VREF)
    # ngspice reports the stand-in's current linearised from the previous sweep point, 5e-5 low at 0.5 mV steps.
    for level in (0.0, *PARAMS.levels):
        assert conductance.sweep_point(sweep["v-sweep"], g, level) == pytest.approx(1e-6 * math.exp(-20 * level),
                                                                                    rel=1e-4)
        assert conductance.at_level(sweep["v-sweep"], g, level) == pytest.approx(1e-6 * math.exp(-20 * level), rel=1e-4)
        assert conductance.slope(sweep["v-sweep"], g, level) == pytest.approx(-20, rel=1e-4)


def test_deck_that_ngspice_cannot_run_fails(tmp_path):
    deck = conductance.cell_deck("missing netlist", [".param vdd=1.8"], tmp_path / "none.spice", 1.0,
                                 conductance.state_sweep(PARAMS))
    with pytest.raises(ngspice.SimulationError):
        ngspice.simulate(tmp_path / "run", deck, kit_init=False)


# CONDUCTANCE TABLE

def fake_reads(names):
    """Results of the read runs with G = 1 uS exp(-10 VC) above VREF and half of it below."""
    found = {}
    for name in names:
        for plus in conductance.reads(PARAMS):
            scale = 1.0 if plus > benches.VREF else 0.5
            found[("read", (name, plus))] = {vc: (scale * 1e-6 * math.exp(-10 * vc), -10.0)
                                             for vc in (0.0, *PARAMS.levels)}
    return found


def test_table_rows_are_found_by_the_disturb_runners_key(tmp_path):
    names = ["tt", "ss_cold"]
    rows = conductance.read_rows(fake_reads(names), names, PARAMS)
    assert len(rows) == len(names) * 2 * (1 + len(PARAMS.levels))
    study.write_conductance(tmp_path / "g.json", rows, "netlist", "command")
    table = study.read_conductance("netlist", tmp_path / "g.json")
    g, slope = study.conductance_at(table, "ss_cold", benches.VREF + PARAMS.read_voltage, PARAMS.levels[0])
    assert (g, slope) == (pytest.approx(1e-6 * math.exp(-10 * PARAMS.levels[0])), -10.0)
    below = study.conductance_at(table, "tt", benches.VREF - PARAMS.read_voltage, 0.0)
    assert below == (pytest.approx(0.5e-6), -10.0)


def test_read_table_has_a_ratio_row_for_each_corner():
    names = ["tt", "ff_hot"]
    lines = conductance.read_table(fake_reads(names), names, "cell.spice", PARAMS)
    assert "| corner | PLUS (V) | VC = 0 V | VC = 0.1 V | VC = 0.2 V | VC = 0.3 V | VC = 0.4 V | VC = 0.5 V |" in lines
    assert "| tt | 1 | 1000 | 367.9 | 135.3 | 49.79 | 18.32 | 6.738 |" in lines
    assert "| ff_hot | ratio | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 | 0.5 |" in lines
