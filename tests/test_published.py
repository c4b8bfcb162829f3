import math
import tomllib

import pytest

from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError

import runners
import wrdata

published = runners.load("published")

FREQUENCY = 1500.0
CYCLES = 6


def sine_with_state(path, state, cycles=CYCLES, frequency=FREQUENCY, points=400):
    """The bench's sine on PLUS with VC given as a function of time."""
    stop = (cycles + 0.25) / frequency
    times = [stop * k / (cycles * points) for k in range(cycles * points + 1)]
    return wrdata.write(path, {
        "time": times, "v(plus)": [0.9 + 0.6 * math.sin(2 * math.pi * frequency * t) for t in times],
        "v(minus)": [0.9] * len(times), "v(xdut.vc)": [state(t) for t in times],
    }), stop


# STATE TRACE

def test_state_at_cycle_ends_and_range_of_a_rising_state(tmp_path):
    path, stop = sine_with_state(tmp_path / "w.txt", lambda t: 0.1 + 20 * t)
    trace = published.state_trace(path, FREQUENCY, CYCLES, stop)
    assert trace["first"] == pytest.approx(0.1)
    assert trace["ends"] == pytest.approx([0.1 + 20 * n / FREQUENCY for n in range(1, CYCLES + 1)], abs=1e-6)
    assert trace["low"] == pytest.approx(0.1)
    assert trace["high"] == pytest.approx(0.1 + 20 * stop, abs=1e-9)


def test_range_of_a_falling_state(tmp_path):
    path, stop = sine_with_state(tmp_path / "w.txt", lambda t: 1.8 - 20 * t)
    trace = published.state_trace(path, FREQUENCY, CYCLES, stop)
    assert trace["high"] == pytest.approx(1.8)
    assert trace["low"] == pytest.approx(1.8 - 20 * stop, abs=1e-9)
    assert trace["ends"][-1] < trace["ends"][-2]


def test_wrong_cycle_count_fails(tmp_path):
    path, stop = sine_with_state(tmp_path / "w.txt", lambda t: 0.3)
    with pytest.raises(MeasureError, match="rising zero crossings"):
        published.state_trace(path, FREQUENCY, CYCLES + 1, stop)


def test_wrong_frequency_fails(tmp_path):
    path, stop = sine_with_state(tmp_path / "w.txt", lambda t: 0.3, frequency=1.02 * FREQUENCY)
    with pytest.raises(MeasureError, match="does not fit"):
        published.state_trace(path, FREQUENCY, CYCLES, stop)


def test_cut_short_run_fails(tmp_path):
    path, stop = sine_with_state(tmp_path / "w.txt", lambda t: 0.3)
    with pytest.raises(MeasureError, match="before the bench's end"):
        published.state_trace(path, FREQUENCY, CYCLES, 1.01 * stop)


def test_missing_state_column_fails(tmp_path):
    path = wrdata.write(tmp_path / "w.txt", {"time": [0, 1e-3], "v(plus)": [0.9, 1.0], "v(minus)": [0.9, 0.9]})
    with pytest.raises(MeasureError, match="no column for v\\(xdut.vc\\)"):
        published.state_trace(path, FREQUENCY, CYCLES, 1e-3)


def test_garbled_state_file_fails(tmp_path):
    path, stop = sine_with_state(tmp_path / "w.txt", lambda t: 0.3)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="unreadable"):
        published.state_trace(path, FREQUENCY, CYCLES, stop)


def test_missing_state_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        published.state_trace(tmp_path / "none.txt", FREQUENCY, CYCLES, 1e-3)


# WINDOWED MEAN

def grid(stop=1e-3, step=1e-6):
    return [k * step for k in range(round(stop / step) + 1)]


def test_constant_current_gives_its_value():
    times = grid()
    mean, _ = published.window_mean_peak(times, [-0.5e-9] * len(times), 10e-6)
    assert mean == pytest.approx(0.5e-9)


def test_narrow_spike_does_not_move_the_mean():
    times = sorted(grid() + [0.5e-3 - 20e-12, 0.5e-3 + 20e-12])
    amps = [1e-6 if abs(t - 0.5e-3) < 1e-15 else 10e-12 for t in times]
    mean, _ = published.window_mean_peak(times, amps, 10e-6)
    assert mean < 20e-12


def test_current_just_past_the_idle_limit_over_one_window():
    times = grid()
    amps = [1.01e-9 if 195e-6 <= t <= 215e-6 else 0.1e-9 for t in times]
    mean, at = published.window_mean_peak(times, amps, 10e-6)
    assert mean > 1e-9 and at == pytest.approx(200e-6)


@pytest.mark.parametrize("first, second", [(-2e-9, 1e-9), (1e-9, -2e-9)])
def test_largest_magnitude_in_either_order_and_sign(first, second):
    times = grid()
    amps = [first if t <= 100e-6 else second if t >= 900e-6 else 0.0 for t in times]
    mean, at = published.window_mean_peak(times, amps, 10e-6)
    assert mean == pytest.approx(2e-9, rel=1e-6)
    assert at < 100e-6 if abs(first) > abs(second) else at >= 900e-6


def test_run_shorter_than_a_window_fails():
    with pytest.raises(MeasureError, match="no whole window"):
        published.window_mean_peak([0, 5e-6], [1e-9, 1e-9], 10e-6)


def idle_files(folder, currents):
    times = grid()
    sources = {f"vplus_{name}": name for name in currents}
    wrdata.write(folder / "idle.txt", dict({"time": times},
                                         **{f"i(vplus_{name})": [value] * len(times) for name, value in currents.items()}))
    return {"file": "idle.txt", "stop": times[-1], "sources": sources}


@pytest.mark.parametrize("currents, largest", [({"hold0": -0.2e-9, "erased": -0.7e-9}, "erased"),
                                               ({"hold0": -0.7e-9, "erased": -0.2e-9}, "hold0")])
def test_idle_mean_picks_the_largest_case(tmp_path, currents, largest):
    settings = idle_files(tmp_path, currents)
    mean, case = published.idle_mean(settings, tmp_path)
    assert mean == pytest.approx(0.7e-9) and case == largest


def test_idle_mean_without_file_fails(tmp_path):
    settings = {"file": "idle.txt", "stop": 1e-3, "sources": {"vplus_hold0": "hold0"}}
    with pytest.raises(MeasureError, match="no waveform file"):
        published.idle_mean(settings, tmp_path)


def test_idle_mean_of_a_cut_run_fails(tmp_path):
    settings = idle_files(tmp_path, {"hold0": 1e-10})
    settings["stop"] = 2e-3
    with pytest.raises(MeasureError, match="before the bench's end"):
        published.idle_mean(settings, tmp_path)


# ROWS

@pytest.mark.parametrize("bounds, text", [({"max": 2}, "at most 2 %"), ({"min": 40}, "at least 40 %"),
                                          ({"min": -1, "max": 2}, "-1 to 2 %")])
def test_limit_is_printed_as_words(bounds, text):
    assert published.limit_text(dict({"name": "pinch", "unit": "%"}, **bounds)) == text


def test_row_without_bound_fails():
    with pytest.raises(ValueError, match="no bound"):
        published.limit_text({"name": "pinch", "unit": "%"})


def test_memristor_rows_of_the_specification():
    rows = published.printed_rows()
    assert [name for name, *_ in rows] == ["idle_current", "pinch", "pinch_corners", "lobe_ratio", "peak_power",
                                           "junction_bias"]
    assert rows[1] == ("pinch", "sine.zero_cross_pct", "at most 2 %")


def test_limits_without_memristor_rows_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "psrr"\ncell = "readout"\nmin = 40\n')
    with pytest.raises(ValueError, match="no memristor rows"):
        published.printed_rows(tmp_path / "limits.toml")


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        published.printed_rows(tmp_path / "limits.toml")


# STUDY NETLISTS

def test_table_1_cell_has_three_pmos_in_segments_and_no_m4():
    cell = published.cells(memristor.PARAMS)[0]
    text = published.study_netlist(cell, memristor.PARAMS)
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert {line[5] for line in devices} == {"sky130_fd_pr__pfet_01v8"}
    lengths = {}
    for line in devices:
        lengths.setdefault(line[0][:3], []).append(float(line[7].removeprefix("l=")))
    assert lengths == {"XM1": [13.5, 13.5], "XM2": [4.5], "XM3": [14.0, 14.0]}
    assert all(float(line[7].removeprefix("l=")) <= 20 for line in devices)
    assert ".subckt memristor PLUS MINUS DECAY VNW VSS" in text
    assert "DECAY" not in text.split(".subckt memristor PLUS MINUS DECAY VNW VSS")[1]
    assert sum(line.startswith("XC") for line in text.splitlines()) == 4
    assert [line[:5] for line in devices if line[0].startswith("XM1")][0][2] == "VC"
    assert "VWRITE" not in text


def test_fixed_gate_cells_hold_m1_on_the_write_level():
    for cell in published.cells(memristor.PARAMS)[1:3]:
        text = published.study_netlist(cell, memristor.PARAMS)
        m1 = [line.split() for line in text.splitlines() if line.startswith("XM1")]
        assert all(line[2] == "WRITE" for line in m1)
        assert "VWRITE WRITE VSS 0" in text


def test_attempt_3_takes_the_revised_sizes():
    params = memristor.PARAMS
    text = published.study_netlist(published.cells(params)[2], params)
    m2 = [line.split() for line in text.splitlines() if line.startswith("XM2")]
    assert m2[0][5] == f"sky130_fd_pr__{params.m2_flavour}" and m2[0][6] == f"w={params.m2_w:g}"
    assert "nfet" not in text

