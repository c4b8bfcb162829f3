import math

import numpy
import pytest

from assmeris import benches
from assmeris.cells import memristor, readout
from assmeris.measure import readout as measures
from assmeris.measure.waves import MeasureError

import runners
import wrdata

noise = runners.load("readout_noise")

LEVEL_A = noise.level_current(noise.lowest_ns())
DECADES = round(math.log10(noise.STOP / noise.START))


def sweep(points=noise.POINTS):
    return noise.START * 10 ** (numpy.arange(DECADES * points + 1) / points)


# WINDOW WEIGHTS

def test_weights_at_zero_frequency():
    assert noise.phase_weight([0.0], 40e-6)[0] == 1
    assert noise.two_point_weight([0.0], 40e-6)[0] == 0


def test_weights_at_the_window_frequencies():
    window = 20e-6
    assert noise.phase_weight([1 / window], window)[0] == pytest.approx(0, abs=1e-30)
    assert noise.two_point_weight([1 / (2 * window)], window)[0] == pytest.approx(16 / math.pi ** 2)


# INTEGRATION AGAINST CLOSED FORMS

@pytest.mark.parametrize("window", noise.WINDOWS)
def test_flat_spectrum(window):
    frequency = sweep()
    density = numpy.full(len(frequency), 63e-15)
    phase, _ = noise.phase_sigma(frequency, density, window)
    assert phase ** 2 == pytest.approx(63e-15 ** 2 / (2 * window), rel=0.01)
    assert noise.two_point_sigma(frequency, density, window) ** 2 == pytest.approx(63e-15 ** 2 / window, rel=0.01)


@pytest.mark.parametrize("window", noise.WINDOWS)
def test_one_over_f_spectrum(window):
    coefficient = 1e-23
    frequency = sweep()
    density = numpy.sqrt(coefficient / frequency)
    assert noise.two_point_sigma(frequency, density, window) ** 2 == pytest.approx(
        4 * coefficient * math.log(2), rel=0.01)
    phase, shares = noise.phase_sigma(frequency, density, window)
    closed = coefficient * (math.log(1 / (math.pi * noise.START * window)) + 1.5 - numpy.euler_gamma - math.log(2))
    assert phase ** 2 == pytest.approx(closed, rel=0.01)
    assert shares["lowest"] > noise.END_SHARE


@pytest.mark.parametrize("window", [5e-6, 80e-6])
def test_hand_sigmas_match_the_integration(window):
    white, coefficient = 150e-15, 3e-23
    frequency = sweep()
    density = numpy.sqrt(white ** 2 + coefficient / frequency)
    phase, two_point = noise.hand_sigmas(white, coefficient, window)
    assert noise.phase_sigma(frequency, density, window)[0] == pytest.approx(phase, rel=0.01)
    assert noise.two_point_sigma(frequency, density, window) == pytest.approx(two_point, rel=0.01)


# ENDS OF THE SWEEP
# On 1, 10, 100, 1000 and 10000 Hz with a flat weight the pieces are 4.5 x, 45, 450 and 4500 y for squared
# densities of x, 0, 1, 0 and y.

FIVE = numpy.array([1.0, 10.0, 100.0, 1e3, 1e4])


def ends(lowest, highest):
    x = lowest * 495 / (1 - lowest) / 4.5 if lowest else 0.0
    y = highest * 495 / (1 - highest) / 4500 if highest else 0.0
    return numpy.sqrt([x, 0, 1, 0, y])


@pytest.mark.parametrize("lowest, highest", [(noise.END_SHARE * 0.99, 0), (0, noise.END_SHARE * 0.99)])
def test_ends_just_inside_the_bound(lowest, highest):
    _, shares = noise.sigma(FIVE, ends(lowest, highest), numpy.ones(5))
    assert shares["lowest"] == pytest.approx(lowest, abs=1e-12)
    assert shares["highest"] == pytest.approx(highest, abs=1e-12)


@pytest.mark.parametrize("lowest, highest, end", [(noise.END_SHARE * 1.01, 0, "lowest"),
                                                  (0, noise.END_SHARE * 1.01, "highest")])
def test_ends_just_past_the_bound_fail(lowest, highest, end):
    with pytest.raises(MeasureError, match=f"the {end} decade"):
        noise.sigma(FIVE, ends(lowest, highest), numpy.ones(5))


def test_a_phase_is_not_held_to_the_lowest_decade():
    _, shares = noise.sigma(FIVE, ends(0.5, 0), numpy.ones(5), ends=("highest",))
    assert shares["lowest"] == pytest.approx(0.5)


def test_spectrum_rising_to_the_top_of_the_sweep_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="highest decade"):
        noise.two_point_sigma(frequency, 1e-20 * frequency, 40e-6)


def test_spectrum_steep_at_the_bottom_of_the_sweep_fails():
    frequency = sweep()
    with pytest.raises(MeasureError, match="lowest decade"):
        noise.two_point_sigma(frequency, 1e-12 / frequency ** 2, 40e-6)


def test_empty_weight_fails():
    with pytest.raises(MeasureError, match="integrates to nothing"):
        noise.integrate(FIVE, numpy.ones(5), numpy.zeros(5))


# SHORTEST WINDOW

def white(amplitude):
    return lambda window: amplitude / math.sqrt(window)


@pytest.mark.parametrize("place", [0.05, 0.5, 0.999])
def test_shortest_window_of_a_white_spectrum(place):
    shortest, longest, _ = noise.SEARCH
    target = shortest * (longest / shortest) ** place
    bound = 10e-12
    found = noise.shortest_window(white(bound * math.sqrt(target)), bound)
    assert found == pytest.approx(target, rel=1e-6)


def test_bound_just_missed_at_the_longest_window():
    _, longest, _ = noise.SEARCH
    bound = 10e-12
    assert noise.shortest_window(white(bound * math.sqrt(longest * 1.001)), bound) is None


def test_bound_met_at_the_shortest_window_fails():
    shortest, _, _ = noise.SEARCH
    bound = 10e-12
    with pytest.raises(MeasureError, match="shortest window searched"):
        noise.shortest_window(white(bound * math.sqrt(shortest * 0.999)), bound)


def test_shortest_of_two_crossings_is_picked():
    # a / sqrt(T) + c T falls to a least value and rises again, crossing the bound twice
    a, c, bound = 1e-14, 2e-8, 2.5e-12
    found = noise.shortest_window(lambda window: a / math.sqrt(window) + c * window, bound)
    assert a / math.sqrt(found) + c * found == pytest.approx(bound, rel=1e-6)
    assert found < (a / (2 * c)) ** (2 / 3)


@pytest.mark.parametrize("rising", [False, True])
def test_least_sigma_in_either_direction(rising):
    shortest, longest, _ = noise.SEARCH
    window, least = noise.least_sigma(lambda t: t if rising else 1 / t)
    assert window == pytest.approx(shortest if rising else longest)
    assert least == pytest.approx(window if rising else 1 / window)


# SPECTRUM FILES

def write_spectrum(path, frequency, density):
    return wrdata.write(path, {"frequency": list(frequency), "onoise_spectrum": list(density),
                               "inoise_spectrum": list(density)})


def test_spectrum_is_read(tmp_path):
    frequency = sweep(noise.LEAST_POINTS)
    path = write_spectrum(tmp_path / "read.txt", frequency, 1e-7 / numpy.sqrt(frequency))
    found, density = noise.read_spectrum(path, "onoise_spectrum")
    assert found == pytest.approx(frequency) and density[0] == pytest.approx(1e-7 / math.sqrt(noise.START))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        noise.read_spectrum(tmp_path / "read.txt", "onoise_spectrum")


def test_garbled_spectrum_fails(tmp_path):
    path = write_spectrum(tmp_path / "read.txt", sweep(), numpy.ones(len(sweep())))
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        noise.read_spectrum(path, "onoise_spectrum")


def test_spectrum_without_its_column_fails(tmp_path):
    path = wrdata.write(tmp_path / "read.txt", {"frequency": list(sweep()), "v(out)": [1.0] * len(sweep())})
    with pytest.raises(MeasureError, match="no column for onoise_spectrum"):
        noise.read_spectrum(path, "onoise_spectrum")


def test_sparse_sweep_fails(tmp_path):
    frequency = sweep(noise.LEAST_POINTS - 1)
    path = write_spectrum(tmp_path / "read.txt", frequency, numpy.ones(len(frequency)))
    with pytest.raises(MeasureError, match="per decade or more"):
        noise.read_spectrum(path, "onoise_spectrum")


def test_short_sweep_fails(tmp_path):
    frequency = sweep()[:-1]
    path = write_spectrum(tmp_path / "read.txt", frequency, numpy.ones(len(frequency)))
    with pytest.raises(MeasureError, match="per decade or more"):
        noise.read_spectrum(path, "onoise_spectrum")


def test_zero_density_fails(tmp_path):
    density = numpy.ones(len(sweep()))
    density[3] = 0
    path = write_spectrum(tmp_path / "read.txt", sweep(), density)
    with pytest.raises(MeasureError, match="not positive"):
        noise.read_spectrum(path, "onoise_spectrum")


# OPERATING POINT

VC_LOW = 0.42


def op_values(**changes):
    values = {"v(col)": 0.90004, "v(vref)": 0.9, "v(out)": 0.89204, "i(vmeter_plus)": -LEVEL_A,
              "i(vcopy)": 1.9e-9, "i(vcolumn)": 1.93e-9,
              "v(xrow1.vc)": VC_LOW, "v(hold_row1)": VC_LOW, "i(vrow1)": -LEVEL_A, "i(vhold_row1)": 0.0,
              "v(xrow2.vc)": 0.0, "v(hold_row2)": 0.0, "i(vrow2)": 3e-11, "i(vhold_row2)": 2e-12,
              "v(xrow3.vc)": 0.0, "v(hold_row3)": 0.0, "i(vrow3)": 3e-11, "i(vhold_row3)": -3e-12}
    values.update(changes)
    return values


def write_op(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    return path


def test_operating_point_figures(tmp_path):
    point = noise.operating_point(write_op(tmp_path / "op.txt", op_values()))
    assert point["r_t"] == pytest.approx((0.9 - 0.89204) / 1.93e-9)
    assert point["rf"] == pytest.approx(0.008 / 1.9e-9)
    assert point["column_a"] == pytest.approx(1.93e-9)
    assert point["rows_a"] == pytest.approx(LEVEL_A - 6e-11)
    assert point["hold_a"] == pytest.approx(3e-12)
    assert point["offset_v"] == pytest.approx(40e-6)


@pytest.mark.parametrize("factor, fails", [(1 + 0.99 * measures.METER_TOLERANCE, False),
                                           (1 + 1.01 * measures.METER_TOLERANCE, True),
                                           (1 - 1.01 * measures.METER_TOLERANCE, True)])
def test_meter_search_bound(tmp_path, factor, fails):
    path = write_op(tmp_path / "op.txt", op_values(**{"i(vmeter_plus)": -LEVEL_A * factor}))
    if fails:
        with pytest.raises(MeasureError, match="meter's search"):
            noise.operating_point(path)
    else:
        noise.operating_point(path)


@pytest.mark.parametrize("name, value, fails", [
    ("v(xrow1.vc)", VC_LOW * (1 + 0.99 * measures.LEVEL_TOLERANCE), False),
    ("v(xrow1.vc)", VC_LOW * (1 + 1.01 * measures.LEVEL_TOLERANCE), True),
    ("v(xrow2.vc)", VC_LOW * 1.01 * measures.LEVEL_TOLERANCE, True),
    ("v(xrow3.vc)", -VC_LOW * 1.01 * measures.LEVEL_TOLERANCE, True),
    ("i(vrow1)", -LEVEL_A * (1 - 0.99 * measures.LEVEL_TOLERANCE), False),
    ("i(vrow1)", -LEVEL_A * (1 - 1.01 * measures.LEVEL_TOLERANCE), True),
])
def test_held_level_bounds(tmp_path, name, value, fails):
    path = write_op(tmp_path / "op.txt", op_values(**{name: value}))
    if fails:
        with pytest.raises(MeasureError, match="not held"):
            noise.operating_point(path)
    else:
        noise.operating_point(path)


@pytest.mark.parametrize("name, value", [("i(vcolumn)", -1e-9), ("v(out)", 0.9001), ("i(vcopy)", 0.0)])
def test_wrong_sign_of_the_read_fails(tmp_path, name, value):
    with pytest.raises(MeasureError, match="must all be positive"):
        noise.operating_point(write_op(tmp_path / "op.txt", op_values(**{name: value})))


def test_missing_operating_point_value_fails(tmp_path):
    values = op_values()
    del values["i(vcolumn)"]
    with pytest.raises(MeasureError, match="no value for i\\(vcolumn\\)"):
        noise.operating_point(write_op(tmp_path / "op.txt", values))


def test_missing_operating_point_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no operating-point file"):
        noise.operating_point(tmp_path / "op.txt")


# NEIGHBOURS

def write_neighbour(folder, case, read_a, plus_a, minus_a):
    files = noise.case_files(case)
    for name, current in ((files["level_file"], read_a), (files["probes"][0]["file"], plus_a),
                          (files["probes"][1]["file"], minus_a)):
        (folder / name).write_text(f"i(vmeter_plus) = {-current:.12e}\n")


def test_erased_neighbour_at_zero_bias(tmp_path):
    erased = noise.CASES[0]
    write_neighbour(tmp_path, erased, 1e-7, 0.9e-9, -0.7e-9)
    found = noise.neighbour(tmp_path, erased)
    assert found["zero_bias_s"] == pytest.approx(1.6e-9 / (2 * noise.PROBE))
    assert found["read_s"] == pytest.approx(1e-7 / memristor.PARAMS.read_voltage)


@pytest.mark.parametrize("factor, fails", [(1 + 0.99 * measures.METER_TOLERANCE, False),
                                           (1 - 1.01 * measures.METER_TOLERANCE, True)])
def test_neighbour_at_the_highest_level_bound(tmp_path, factor, fails):
    highest = noise.CASES[1]
    write_neighbour(tmp_path, highest, noise.level_current(max(memristor.PARAMS.weight_levels_ns)) * factor,
                    2e-10, -2e-10)
    if fails:
        with pytest.raises(MeasureError, match="the neighbours read"):
            noise.neighbour(tmp_path, highest)
    else:
        noise.neighbour(tmp_path, highest)


def test_neighbour_without_conductance_fails(tmp_path):
    erased = noise.CASES[0]
    write_neighbour(tmp_path, erased, 1e-7, -1e-12, 1e-12)
    with pytest.raises(MeasureError, match="not positive"):
        noise.neighbour(tmp_path, erased)


def test_missing_probe_fails(tmp_path):
    erased = noise.CASES[0]
    write_neighbour(tmp_path, erased, 1e-7, 1e-9, -1e-9)
    (tmp_path / noise.case_files(erased)["probes"][1]["file"]).unlink()
    with pytest.raises(MeasureError, match="no operating-point file"):
        noise.neighbour(tmp_path, erased)


# HAND VALUES

def test_thermal_noise_of_rf():
    assert noise.thermal(27, 1 / 4.2e6) == pytest.approx(63e-15, rel=0.01)


def test_hand_densities():
    rf, en = 4e6, 40e-9
    figures = noise.hand_densities(27, rf, 20e-9, [1e-6, 1e-6], en, LEVEL_A)
    assert figures["amplifier"] == pytest.approx(en * (1 / rf + 20e-9 + 2e-6))
    cells = 4 * noise.BOLTZMANN * (27 + noise.KELVIN) * 2e-6 + 2 * noise.CHARGE * LEVEL_A
    assert figures["cells"] ** 2 == pytest.approx(cells)
    assert figures["total"] ** 2 == pytest.approx(figures["rf"] ** 2 + figures["amplifier"] ** 2 + cells)


def test_flicker_coefficient():
    assert noise.flicker_coefficient(100e-9, 40e-9, 2e-6) == pytest.approx(
        noise.FLICKER * (100e-9 ** 2 - 40e-9 ** 2) * 4e-12)


@pytest.mark.parametrize("en_flicker", [40e-9, 39e-9])
def test_flicker_not_above_the_flat_band_fails(en_flicker):
    with pytest.raises(MeasureError, match="no 1/f part"):
        noise.flicker_coefficient(en_flicker, 40e-9, 2e-6)


# ANALYSIS OF A CORNER

def found_corner(white_a, bare_a):
    frequency = sweep()
    en = numpy.sqrt(40e-9 ** 2 + 1e-12 / frequency)
    point = {"vc_v": VC_LOW, "neighbour_vc_v": 0.0, "out_v": 0.892, "offset_v": 0.0, "column_a": 2e-9,
             "rows_a": 2e-9, "hold_a": 0.0, "r_t": 4e6, "rf": 4e6}
    return {"corner": {"name": "tt", "temp": 27}, "case": noise.CASES[0], "point": point,
            "neighbour": {"read_s": 1e-6, "zero_bias_s": 0.8e-6}, "frequency": frequency,
            "current": numpy.full(len(frequency), white_a), "bare": numpy.full(len(frequency), bare_a), "en": en}


def test_white_corner_picks_its_window():
    white_a = 150e-15
    row = noise.analyse(found_corner(white_a, 100e-15))
    bound = noise.SHARE * LEVEL_A
    assert row["pick"]["shortest"] == pytest.approx((white_a / bound) ** 2, rel=0.02)
    assert row["densities"]["rf"] == pytest.approx(math.sqrt(150e-15 ** 2 - 100e-15 ** 2))
    assert [window["window"] for window in row["windows"]] == list(noise.WINDOWS)


def test_restored_rf_noise_that_adds_nothing_fails():
    with pytest.raises(MeasureError, match="did not raise"):
        noise.analyse(found_corner(150e-15, 150e-15))


# DECK

def test_rendered_deck():
    text = noise.deck([".param vdd=1.8"])
    assert f"noise v(out) vref dec {noise.POINTS} {noise.START:.9g} {noise.STOP:.9g}" in text
    assert text.count("wrdata ") == 5 and "wrdata follower.txt onoise_spectrum inoise_spectrum" in text
    for row in ("row1", "row2", "row3"):
        assert f"l{row} x{row}.vc hold_{row} {noise.INDUCTANCE:.9g}" in text
    assert "alter vhold_row1 dc = const.vc_low" in text
    assert text.count("alter vhold_row2 dc = 0") == 1 and "alter vhold_row2 dc = const.vc_high" in text
    assert f"vrow1 row1 0 {benches.VREF + memristor.PARAMS.read_voltage:.9g}" in text
    assert f"vrow2 row2 0 {benches.VREF:.9g}" in text
    assert "fnoise out input vnoise 1" in text and "alter rnoise = const.rf" in text
    assert text.count(f"{readout.RESISTOR} w=") == readout.PARAMS.rf_segments
    # the program-mode run must not leave PROG high for the next case's operating point
    assert text.count("alter vprog dc = 0\nop\n") == len(noise.CASES)
    assert text.count("alter vprog dc = const.supply") == 1
