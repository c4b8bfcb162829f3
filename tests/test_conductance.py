import math
from pathlib import Path

import pytest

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


def test_conductance_that_is_not_positive_fails():
    with pytest.raises(MeasureError, match="not positive"):
        conductance.conductances([1e-12], 0.1)
    with pytest.raises(MeasureError, match="not positive"):
        conductance.conductances([0.0], 0.1)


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


def test_printed_values_are_read():
    log = "@m.xm2[delvto] = -3.79210e-03\nNote: done\n@m.xm3[delvto] = 2.0e-03\n"
    assert conductance.read_printed(log, ["@m.xm2[delvto]", "@m.xm3[delvto]"]) == {
        "@m.xm2[delvto]": -3.7921e-03, "@m.xm3[delvto]": 2e-3}


def test_missing_or_garbled_printed_value_fails():
    with pytest.raises(MeasureError, match="not printed: @m.xm3"):
        conductance.read_printed("@m.xm2[delvto] = 1e-3\n@m.xm3[delvto] = nan\n", ["@m.xm2[delvto]", "@m.xm3[delvto]"])


def test_value_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        conductance.read_printed("a = 1\na = 2\n", ["a"])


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

def test_simulator_error_fails():
    assert conductance.log_problems("Error: no such vector vc\n", 0) != []
    assert conductance.log_problems("Note: done\n", 1) == ["ngspice exited with 1"]
    assert conductance.log_problems("Note: done\n", 0) == []


def test_cell_deck_measures_a_known_conductance(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(STAND_IN)
    params = memristor.PARAMS
    deck = conductance.cell_deck("stand-in", [".param vdd=1.8"], netlist, params)
    conductance.simulate(tmp_path / "run", deck, kit_init=False)
    sweep = read_wrdata(tmp_path / "run" / "cell.txt", ["i(vplus)"], scale="v-sweep")
    g = conductance.conductances(sweep["i(vplus)"], params.read_voltage)
    # ngspice reports the stand-in's current linearised from the previous sweep point, 5e-5 low at 0.5 mV steps.
    for level in params.levels:
        assert conductance.at_level(sweep["v-sweep"], g, level) == pytest.approx(1e-6 * math.exp(-20 * level), rel=1e-4)
        assert conductance.slope(sweep["v-sweep"], g, level) == pytest.approx(-20, rel=1e-4)


def test_deck_that_ngspice_cannot_run_fails(tmp_path):
    deck = conductance.cell_deck("missing netlist", [".param vdd=1.8"], tmp_path / "none.spice", memristor.PARAMS)
    with pytest.raises(RuntimeError):
        conductance.simulate(tmp_path / "run", deck, kit_init=False)
