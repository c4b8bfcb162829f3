import cmath
import math

import pytest

from assmeris.measure import readout as measures
from assmeris.measure.waves import MeasureError

ROWS = ["row1", "row2", "row3"]
READ = 0.1
LEVEL_NS = 400.0
TARGET = LEVEL_NS * 1e-9 * READ
FREQUENCIES = [10 ** (k / 20) for k in range(0, 181)]


def write_printed(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    return path


def write_complex(path, frequency, vectors):
    header = ["frequency"] + [name for name in vectors for _ in range(2)]
    rows = []
    for index, point in enumerate(frequency):
        words = [f"{point:.12e}"]
        for values in vectors.values():
            words += [f"{values[index].real:.12e}", f"{values[index].imag:.12e}"]
        rows.append(" ".join(words))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


def held(column_share=1.0, vc_share=1.0, meter_share=1.0, vc=0.2):
    values = {"v(col)": 0.9003, "v(vref)": 0.9, "v(out)": 0.4, "i(vmeter_plus)": -TARGET * meter_share}
    for row in ROWS:
        values[f"v(x{row}.vc)"] = vc * vc_share
        values[f"v(hold_{row})"] = vc
        values[f"i(v{row})"] = -TARGET * column_share
    return values


SETTINGS = {"rows": ROWS, "read_voltage": READ}


# HELD LEVEL

@pytest.mark.parametrize("share", [0.991, 1.009])
def test_column_current_inside_one_percent_is_held(tmp_path, share):
    figures = measures.held_level(SETTINGS, write_printed(tmp_path / "dc.txt", held(column_share=share)), LEVEL_NS)
    assert figures["column_current_na"] == pytest.approx(3 * TARGET * share * 1e9)
    assert figures["col_offset_mv"] == pytest.approx(0.3)


@pytest.mark.parametrize("share", [0.989, 1.011])
def test_column_current_past_one_percent_fails(tmp_path, share):
    with pytest.raises(MeasureError, match="column current"):
        measures.held_level(SETTINGS, write_printed(tmp_path / "dc.txt", held(column_share=share)), LEVEL_NS)


@pytest.mark.parametrize("share", [0.989, 1.011])
def test_state_node_past_one_percent_fails(tmp_path, share):
    with pytest.raises(MeasureError, match="VC of row1"):
        measures.held_level(SETTINGS, write_printed(tmp_path / "dc.txt", held(vc_share=share)), LEVEL_NS)


def test_state_node_inside_one_percent_is_held(tmp_path):
    measures.held_level(SETTINGS, write_printed(tmp_path / "dc.txt", held(vc_share=1.009)), LEVEL_NS)


@pytest.mark.parametrize("share", [0.9989, 1.0011])
def test_meter_off_its_level_fails(tmp_path, share):
    with pytest.raises(MeasureError, match="no VC gives"):
        measures.held_level(SETTINGS, write_printed(tmp_path / "dc.txt", held(meter_share=share)), LEVEL_NS)


def test_missing_value_fails(tmp_path):
    values = held()
    del values["i(vrow2)"]
    with pytest.raises(MeasureError, match="no value for i\\(vrow2\\)"):
        measures.held_level(SETTINGS, write_printed(tmp_path / "dc.txt", values), LEVEL_NS)


# PRINTED VALUES

def test_missing_printed_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no operating-point file"):
        measures.read_printed(tmp_path / "dc.txt", ["v(out)"])


@pytest.mark.parametrize("text", ["v(out) = 0.4\nv(col) 0.9\n", "v(out) = 0.4\nv(col) = ninety\n",
                                  "v(out) = 0.4\n = 0.9\n", "v(out) = 0.4\nv(out) = 0.5\n", "v(out) = nan\n"])
def test_garbled_printed_file_fails(tmp_path, text):
    (tmp_path / "dc.txt").write_text(text)
    with pytest.raises(MeasureError):
        measures.read_printed(tmp_path / "dc.txt", ["v(out)"])


# AC FILES

def test_complex_columns_are_read(tmp_path):
    path = write_complex(tmp_path / "ac.txt", [1e3, 1e4], {"v(vdd)": [1, 1], "v(out)": [0.01j, 0.02 - 0.01j]})
    frequency, vectors = measures.read_complex(path, ["v(vdd)", "v(out)"])
    assert frequency == [1e3, 1e4] and vectors["v(out)"][1] == pytest.approx(0.02 - 0.01j)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no AC file"):
        measures.read_complex(tmp_path / "ac.txt", ["v(out)"])


@pytest.mark.parametrize("text", [
    "", "frequency v(out)\n1e3 1 0\n2e3 1 0\n",
    "frequency v(out) v(out)\n1e3 1 0\n2e3 1\n",
    "frequency v(out) v(out)\n1e3 1 0\n2e3 1 zero\n",
    "frequency v(out) v(out)\n2e3 1 0\n1e3 1 0\n",
    "frequency v(out) v(out)\n1e3 1 0\n",
    "frequency v(out) v(out)\n1e3 1 0\n2e3 inf 0\n",
])
def test_garbled_ac_file_fails(tmp_path, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(MeasureError):
        measures.read_complex(tmp_path / "ac.txt", ["v(out)"])


def test_frequency_off_the_sweep_fails():
    with pytest.raises(MeasureError, match="not a point of the sweep"):
        measures.at_frequency([1e3, 1.2e4], [1, 2], 1e4)


# PSRR

def psrr_files(folder, out_ripple):
    write_printed(folder / "dc.txt", held())
    write_complex(folder / "ac.txt", [1e3, 1e4, 1e5], {"v(vdd)": [1, 1, 1], "v(out)": [out_ripple] * 3})
    return {**SETTINGS, "dc_file": "dc.txt", "ac_file": "ac.txt", "frequency": 1e4, "level_ns": LEVEL_NS}


@pytest.mark.parametrize("ripple, expected", [(0.01, 40.0), (0.0101j, 39.914), (-0.00999, 40.009)])
def test_psrr_is_supply_over_out_ripple(tmp_path, ripple, expected):
    assert measures.psrr_figures(psrr_files(tmp_path, ripple), tmp_path)["psrr_db"] == pytest.approx(expected, abs=1e-3)


def test_psrr_without_out_ripple_fails(tmp_path):
    with pytest.raises(MeasureError, match="no ripple on OUT"):
        measures.psrr_figures(psrr_files(tmp_path, 0), tmp_path)


# PHASE MARGIN

def two_pole(a0, first, second, frequency=FREQUENCIES):
    return [a0 / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]


def test_margin_of_a_near_integrator_with_one_pole():
    # T = 1e8 / ((1 + jf / 0.01) (1 + jf / 1e6)), close to 1e6 / (jf (1 + jf / 1e6)), which crosses unity at
    # 786 kHz with 51.8 degrees left
    gains = [1e8 / ((1 + 1j * f / 0.01) * (1 + 1j * f / 1e6)) for f in FREQUENCIES]
    margin, crossover = measures.phase_margin(FREQUENCIES, gains)
    hand = math.sqrt((math.sqrt(5) - 1) / 2) * 1e6
    assert crossover == pytest.approx(hand, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(hand / 1e6)), abs=0.2)


def test_margin_below_minus_180_is_negative():
    gains = [1e4 / (1 + 1j * f / 10) ** 3 for f in FREQUENCIES]
    margin, _ = measures.phase_margin(FREQUENCIES, gains)
    assert margin < 0


def test_loop_gain_below_one_at_the_lowest_frequency_fails():
    with pytest.raises(MeasureError, match="below one"):
        measures.phase_margin(FREQUENCIES, two_pole(0.9, 1e3, 1e6))


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measures.phase_margin(FREQUENCIES, [-gain for gain in two_pole(1e4, 1e3, 1e6)])


def test_double_injection_recovers_the_loop_gain():
    # A Thevenin return side of gain -a and impedance zo, a forward side of impedance zi: T = a zi / (zi + zo).
    a, zi, zo = 50 - 20j, 1e6 + 3e5j, 2e5 - 1e4j
    tv = a + zo / zi
    into_fb = (a + 1) * zi / (zo + (a + 1) * zi)
    voltage_run = ([1.0, 2.0], {"v(col)": [1, 1], "v(fb)": [-tv, -tv]})
    current_run = ([1.0, 2.0], {"i(vinj)": [into_fb, into_fb]})
    _, gains = measures.loop_gain(voltage_run, current_run)
    assert gains[0] == pytest.approx(a * zi / (zi + zo))


def test_injection_runs_at_different_frequencies_fail():
    with pytest.raises(MeasureError, match="different frequencies"):
        measures.loop_gain(([1.0, 2.0], {"v(col)": [1, 1], "v(fb)": [-1, -1]}),
                           ([1.0, 3.0], {"i(vinj)": [0.5, 0.5]}))


# LEAST OF THE CASES

def loop_files(folder, name, gains):
    write_printed(folder / f"{name}_dc.txt", held())
    # With i(vinj) = Ti / (1 + Ti) and Ti = Tv = T + ..., pick Tv and Ti that give T: Ti huge, so T = Tv - 1.
    ti = 1e12
    write_complex(folder / f"{name}_v.txt", FREQUENCIES,
                  {"v(col)": [1] * len(gains), "v(fb)": [-(gain + 1) for gain in gains]})
    write_complex(folder / f"{name}_i.txt", FREQUENCIES, {"i(vinj)": [ti / (1 + ti)] * len(gains)})
    return {"name": name, "label": name, "level_ns": LEVEL_NS, "dc_file": f"{name}_dc.txt",
            "voltage_file": f"{name}_v.txt", "current_file": f"{name}_i.txt"}


@pytest.mark.parametrize("order", [(1e6, 3e5), (3e5, 1e6)])
def test_least_margin_of_the_cases_in_either_order(tmp_path, order):
    cases = [loop_files(tmp_path, f"case{index}", two_pole(1e4, 100, second))
             for index, second in enumerate(order)]
    figures, _ = measures.loop_figures({**SETTINGS, "cases": cases}, tmp_path)
    margins = [figures[f"case{index}_phase_margin_deg"] for index in range(2)]
    assert margins[0] != pytest.approx(margins[1], abs=5)
    assert figures["phase_margin_deg"] == min(margins)


def test_failing_case_names_itself(tmp_path):
    cases = [loop_files(tmp_path, "good", two_pole(1e4, 100, 1e6)),
             loop_files(tmp_path, "flat", two_pole(1e4, 1e12, 1e12))]
    with pytest.raises(MeasureError, match="flat: the loop gain does not cross unity"):
        measures.loop_figures({**SETTINGS, "cases": cases}, tmp_path)


# STEP OVERSHOOT

def second_order(damping, rising=True, stop=11e-6, delay=1e-6, omega=2e7):
    times = [index * 1e-9 for index in range(int(stop / 1e-9) + 1)]
    values = []
    for time in times:
        t = time - delay
        if t <= 0:
            response = 0.0
        else:
            root = math.sqrt(1 - damping ** 2)
            response = 1 - math.exp(-damping * omega * t) * (math.cos(root * omega * t)
                                                             + damping / root * math.sin(root * omega * t))
        values.append(0.4 + (1e-3 if rising else -1e-3) * response)
    return times, values


@pytest.mark.parametrize("damping", [0.42, 0.6])
@pytest.mark.parametrize("rising", [True, False])
def test_overshoot_of_a_second_order_step(damping, rising):
    times, values = second_order(damping, rising)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measures.overshoot_pct(times, values, 1e-6, 11e-6) == pytest.approx(expected, rel=0.01)


def test_step_not_settled_at_the_end_fails():
    times, values = second_order(0.02)
    with pytest.raises(MeasureError, match="not settled at the end"):
        measures.overshoot_pct(times, values, 1e-6, 11e-6)


def test_step_that_does_not_move_the_response_fails():
    times = [index * 1e-7 for index in range(111)]
    with pytest.raises(MeasureError, match="does not move"):
        measures.overshoot_pct(times, [0.4] * len(times), 1e-6, 11e-6)


def test_margin_and_overshoot_round_trip():
    assert measures.overshoot_from_margin(45) == pytest.approx(23.3, abs=0.1)
    assert measures.overshoot_from_margin(60) == pytest.approx(8.8, abs=0.1)
    for margin in (45, 60, 70):
        overshoot = measures.overshoot_from_margin(margin)
        assert measures.margin_from_damping(measures.damping_from_overshoot(overshoot)) == pytest.approx(margin)


@pytest.mark.parametrize("margin", [0, 90, -10])
def test_margin_without_second_order_overshoot_fails(margin):
    with pytest.raises(MeasureError):
        measures.overshoot_from_margin(margin)


# STEP PREDICTED FROM THE LOOP GAIN

@pytest.mark.parametrize("margin_pole", [0.65e6, 1.4e6])
def test_step_from_a_two_pole_loop_gain(margin_pole):
    # T = 1e4 / ((1 + jf/100)(1 + jf/p2)): closed loop of natural frequency sqrt(1e4 100 p2) and damping
    # (100 + p2) / (2 sqrt(1e4 100 p2)), nearly.
    frequency = [10 ** (k / 20) for k in range(0, 181)]
    gains = two_pole(1e4, 100, margin_pole, frequency)
    natural = math.sqrt(1e4 * 100 * margin_pole)
    damping = (100 + margin_pole) / (2 * natural)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert measures.predicted_overshoot_pct(frequency, gains, 40e-6, 1e9) == pytest.approx(expected, abs=0.3)


def test_step_beyond_the_sweep_fails():
    frequency = [10 ** (k / 20) for k in range(0, 161)]
    with pytest.raises(MeasureError, match="ends at"):
        measures.predicted_overshoot_pct(frequency, two_pole(1e4, 100, 1e6, frequency), 40e-6, 1e9)


def test_break_step_without_its_current_run_fails(tmp_path):
    times = [index * 1e-9 for index in range(11001)]
    (tmp_path / "v.txt").write_text("time v(col)\n" + "".join(f"{t:.12e} 0.9\n" for t in times))
    settings = {"delay": 1e-6, "edge": 1e-9, "stop": 11e-6, "voltage_step": 1e-3, "current_step": 2e-9}
    case = {"name": "program", "voltage_file": "v.txt", "current_file": "i.txt", "file": "vref.txt"}
    with pytest.raises(MeasureError, match="no waveform file"):
        measures.break_step(settings, tmp_path, case)


def test_break_step_of_an_ideal_follower_is_the_applied_step(tmp_path):
    # T infinite: COL does not move and no current enters the COL side, so the response is the step itself
    times = [index * 1e-9 for index in range(11001)]
    (tmp_path / "v.txt").write_text("time v(col)\n" + "".join(f"{t:.12e} 0.9\n" for t in times))
    (tmp_path / "i.txt").write_text("time i(vsense)\n" + "".join(f"{t:.12e} -1.2e-07\n" for t in times))
    settings = {"delay": 1e-6, "edge": 1e-9, "stop": 11e-6, "voltage_step": 1e-3, "current_step": 2e-9}
    case = {"name": "program", "voltage_file": "v.txt", "current_file": "i.txt", "file": "vref.txt"}
    found, response = measures.break_step(settings, tmp_path, case)
    assert response[0] == pytest.approx(0, abs=1e-9) and response[-1] == pytest.approx(1)
    assert measures.overshoot_pct(found, response, 1e-6, 11e-6) == pytest.approx(0, abs=1e-9)
