import json
import math

import pytest

from assmeris.measure import memristor as measures
from assmeris.measure.__main__ import main
from assmeris.measure.waves import MeasureError, read_wrdata, require_end

import wrdata

FREQUENCY = 300.0
CYCLES = 6


def sine_wave(path, conductance=lambda t: 1e-6, cycles=CYCLES, frequency=FREQUENCY, points=600):
    """A resistor of the given conductance under the bench's sine, as wrdata would write it."""
    stop = (cycles + 0.25) / frequency
    times = [stop * k / (cycles * points) for k in range(cycles * points + 1)]
    plus = [0.9 + 0.6 * math.sin(2 * math.pi * frequency * t) for t in times]
    return wrdata.write(path, {
        "time": times, "v(plus)": plus, "v(minus)": [0.9] * len(times),
        "i(vplus)": [-conductance(t) * (v - 0.9) for t, v in zip(times, plus)],
        "v(vnw)": [1.8] * len(times), "v(xdut.vc)": [0.4] * len(times), "v(xdut.x)": [0.9] * len(times),
    }), stop


def cycle(**values):
    base = dict(peak_current=100e-9, rise_current=1e-9, fall_current=1e-9, peak_power=50e-9,
                area=5e-9, peak_voltage=0.6)
    return measures.Cycle(**dict(base, **values))


# WAVEFORM FILES

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        read_wrdata(tmp_path / "none.txt", ["v(plus)"])


def test_empty_waveform_fails(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(tmp_path / "w.txt", ["v(plus)"])


def test_missing_column_fails(tmp_path):
    wrdata.write(tmp_path / "w.txt", {"time": [0, 1], "v(plus)": [0, 1]})
    with pytest.raises(MeasureError, match="no column for i\\(vplus\\)"):
        read_wrdata(tmp_path / "w.txt", ["v(plus)", "i(vplus)"])


def test_header_without_time_fails(tmp_path):
    (tmp_path / "w.txt").write_text(" 0.0 1.0\n 1.0 2.0\n")
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(tmp_path / "w.txt", [])


@pytest.mark.parametrize("line, message", [
    ("1.0 2.0 3.0", "3 values for 2 columns"),
    ("1.0 abc", "unreadable"),
    ("1.0 nan", "not finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    (tmp_path / "w.txt").write_text(f"time v(plus)\n0.0 1.0\n{line}\n")
    with pytest.raises(MeasureError, match=message):
        read_wrdata(tmp_path / "w.txt", ["v(plus)"])


def test_time_that_does_not_rise_fails(tmp_path):
    wrdata.write(tmp_path / "w.txt", {"time": [0, 1, 1], "v(plus)": [0, 1, 2]})
    with pytest.raises(MeasureError, match="does not rise"):
        read_wrdata(tmp_path / "w.txt", ["v(plus)"])


def test_run_that_stops_early_fails():
    require_end([0.0, 1.0], 1.0)
    with pytest.raises(MeasureError, match="before the bench's end"):
        require_end([0.0, 0.99], 1.0)


# SINE

def test_resistor_wave_is_read(tmp_path):
    path, stop = sine_wave(tmp_path / "w.txt")
    run = measures.analyse_sine(path, "f_d", FREQUENCY, CYCLES, stop)
    assert run.last.peak_current == pytest.approx(0.6e-6, rel=1e-4)
    assert run.last.zero_cross_share < 1e-6
    assert run.junction_bias == pytest.approx(-0.3)


def test_too_few_cycles_fail(tmp_path):
    path, stop = sine_wave(tmp_path / "w.txt", cycles=CYCLES - 1)
    with pytest.raises(MeasureError, match="rising zero crossings"):
        measures.analyse_sine(path, "f_d", FREQUENCY, CYCLES, stop)


def test_waveform_of_another_frequency_fails(tmp_path):
    path, _ = sine_wave(tmp_path / "w.txt", frequency=FREQUENCY * 1.02)
    with pytest.raises(MeasureError, match="does not fit"):
        measures.analyse_sine(path, "f_d", FREQUENCY, CYCLES, (CYCLES + 0.25) / (FREQUENCY * 1.02))


def test_conductance_creeping_past_the_change_tolerance_is_unsettled(tmp_path):
    path, stop = sine_wave(tmp_path / "w.txt", conductance=lambda t: 1e-6 * (1 + 0.011 * t * FREQUENCY))
    run = measures.analyse_sine(path, "f_d", FREQUENCY, CYCLES, stop)
    assert any("peak_current moved from" in problem for problem in measures.settle_problems(run))


def test_linear_creep_inside_the_change_tolerance_is_unsettled(tmp_path):
    path, stop = sine_wave(tmp_path / "w.txt", conductance=lambda t: 1e-6 * (1 + 0.009 * t * FREQUENCY))
    run = measures.analyse_sine(path, "f_d", FREQUENCY, CYCLES, stop)
    assert any("peak_current" in problem and "not dying out" in problem
               for problem in measures.settle_problems(run))


def converging(left, ratio=0.75, sign=1):
    """A conductance that settles as ratio per cycle with about the given share still to go after the peak current
    of the last whole cycle: the positive crest at 5.25 periods while it falls, the negative at 5.75 while it rises."""
    amount = sign * left / ratio ** (5.25 if sign > 0 else 5.75)
    return lambda t: 1e-6 * (1 + amount * ratio ** (t * FREQUENCY))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("left, settled", [(0.0009, True), (0.0011, False)])
def test_slow_convergence_is_bounded_by_what_is_left(tmp_path, sign, left, settled):
    path, stop = sine_wave(tmp_path / "w.txt", conductance=converging(left, sign=sign))
    run = measures.analyse_sine(path, "f_d", FREQUENCY, CYCLES, stop)
    problems = [problem for problem in measures.settle_problems(run) if "peak_current" in problem]
    assert (problems == []) is settled
    assert all("still drifting" in problem for problem in problems)


def three(field, values):
    return measures.SineRun("f_d", FREQUENCY, [cycle(**{field: value}) for value in values], 0.0)


def area_floor(field, base):
    return measures.SETTLE_AREA_FLOOR * 0.6 * 100e-9 / base if field == "area" else 0.0


@pytest.mark.parametrize("field", ["peak_current", "peak_power", "area"])
@pytest.mark.parametrize("sign", [1, -1])
def test_change_tolerance_of_each_figure(field, sign):
    base = getattr(cycle(), field)
    floor = area_floor(field, base)
    inside = three(field, [base * (1 - sign / 2), base, base * (1 + sign * (0.0099 + floor))])
    outside = three(field, [base * (1 - sign / 2), base, base * (1 + sign * (0.0102 + floor))])
    assert not any(field in problem for problem in measures.settle_problems(inside))
    assert any(f"{field} moved from" in problem for problem in measures.settle_problems(outside))


@pytest.mark.parametrize("field", ["peak_current", "peak_power", "area"])
@pytest.mark.parametrize("sign", [1, -1])
def test_remaining_tolerance_of_each_figure(field, sign):
    base = getattr(cycle(), field)
    floor = area_floor(field, base)
    for left, settled in ((0.00099, True), (0.00101, False)):
        step = sign * (left + floor) * base
        run = three(field, [base - 3 * step, base - step, base])
        problems = [problem for problem in measures.settle_problems(run) if field in problem]
        assert (problems == []) is settled
        assert all("still drifting" in problem for problem in problems)


@pytest.mark.parametrize("field, share", [("rise_current", "rise_share"), ("fall_current", "fall_share")])
def test_change_tolerance_of_each_crossing(field, share):
    inside = three(field, [0.1e-9, 1e-9, 1.049e-9])
    outside = three(field, [0.1e-9, 1e-9, 1.051e-9])
    assert not any(share in problem for problem in measures.settle_problems(inside))
    assert any(f"{share} (%) moved from" in problem for problem in measures.settle_problems(outside))


@pytest.mark.parametrize("field, share", [("rise_current", "rise_share"), ("fall_current", "fall_share")])
@pytest.mark.parametrize("left, settled", [(0.0049, True), (0.0051, False)])
def test_remaining_tolerance_of_each_crossing(field, share, left, settled):
    step = left * 1e-9      # a share of 1 point is 1e-9 A against the 100 nA peak
    run = three(field, [1e-9 + 3 * step, 1e-9 + step, 1e-9])
    assert (not any(share in problem for problem in measures.settle_problems(run))) is settled


def noise(base):
    return measures.SETTLE_NOISE * base + measures.SETTLE_AREA_FLOOR * 0.6 * 100e-9 / 100


@pytest.mark.parametrize("before, latest", [(1e-12, 1.01e-12), (-1e-12, 1.01e-12), (0.0, 1.1), (0.0, -1.1)])
def test_drift_that_does_not_die_out_is_unsettled(before, latest):
    base = 5e-9
    if before == 0.0:
        latest *= noise(base)
    run = three("area", [base - before, base, base + latest])
    assert any("not dying out" in problem for problem in measures.settle_problems(run))


@pytest.mark.parametrize("latest", [0.9, -0.9])
def test_change_under_the_noise_floor_is_settled(latest):
    base = 5e-9
    run = three("area", [base, base, base + latest * noise(base)])
    assert measures.settle_problems(run) == []


@pytest.mark.parametrize("field, share", [("rise_current", "rise_share"), ("fall_current", "fall_share")])
@pytest.mark.parametrize("factor, settled", [(0.9, True), (1.1, False)])
def test_noise_floor_of_each_crossing(field, share, factor, settled):
    # a share of 1 point is 1e-9 A against the 100 nA peak
    latest = factor * (measures.SETTLE_NOISE + measures.SETTLE_SHARE_REMAINING / 100) * 1e-9
    run = three(field, [1e-9, 1e-9, 1e-9 + latest])
    assert (not any(share in problem for problem in measures.settle_problems(run))) is settled


@pytest.mark.parametrize("field", ["area", "rise_current"])
def test_figure_that_is_not_finite_is_unsettled(field):
    run = three(field, [1e-9, 1e-9, float("nan")])
    assert any("not a finite number" in problem for problem in measures.settle_problems(run))


@pytest.mark.xfail(strict=True, reason="listed miss: the last three cycles see only the faster of two decays")
def test_slow_second_decay_under_a_fast_one_is_unsettled():
    # Each cycle halves a fast term and keeps 99 % of a slow one, so 0.2 % of the area is still to go.
    values = [5e-9 * (1 + 0.004 * 0.5 ** k + 0.002 * 0.99 ** k) for k in (3, 4, 5)]
    run = measures.SineRun("f_d", FREQUENCY, [cycle(area=value) for value in values], 0.0)
    assert any("area" in problem for problem in measures.settle_problems(run))


def test_run_of_three_crossings_fails(tmp_path):
    path, stop = sine_wave(tmp_path / "w.txt", cycles=3)
    with pytest.raises(MeasureError, match="four rising crossings"):
        measures.analyse_sine(path, "f_d", FREQUENCY, 3, stop)


def test_zero_crossing_share_takes_the_worse_crossing_in_both_orders():
    rising = cycle(rise_current=3e-9, fall_current=-1e-9)
    falling = cycle(rise_current=1e-9, fall_current=-3e-9)
    assert rising.zero_cross_share == falling.zero_cross_share == pytest.approx(3.0)


def test_junction_figure_takes_the_worse_frequency_in_both_orders():
    for biases in ((0.1, 0.2), (0.2, 0.1)):
        runs = [measures.SineRun(label, f, [cycle(), cycle(), cycle()], bias)
                for label, f, bias in zip(("f_d", "10 f_d"), (FREQUENCY, 10 * FREQUENCY), biases)]
        assert measures.sine_figures(runs)["junction_forward_v"] == 0.2


def test_reversed_junctions_print_zero():
    runs = [measures.SineRun("f_d", FREQUENCY, [cycle(), cycle(), cycle()], -0.3),
            measures.SineRun("10 f_d", 10 * FREQUENCY, [cycle(), cycle(), cycle()], -0.25)]
    assert measures.sine_figures(runs)["junction_forward_v"] == 0.0


def test_lobe_ratio_without_area_at_the_design_frequency_fails():
    runs = [measures.SineRun("f_d", FREQUENCY, [cycle(area=0.0), cycle(area=0.0), cycle(area=0.0)], -0.3),
            measures.SineRun("10 f_d", 10 * FREQUENCY, [cycle(), cycle(), cycle()], -0.3)]
    with pytest.raises(MeasureError, match="undefined"):
        measures.lobe_figures(runs)


# IDLE AND RETENTION

def test_idle_without_a_source_column_fails(tmp_path):
    wrdata.write(tmp_path / "idle.txt", {"time": [0, 1e-3], "i(vplus_a)": [1e-10, 1e-10]})
    settings = {"file": "idle.txt", "stop": 1e-3, "sources": {"vplus_a": "a", "vplus_b": "b"}}
    with pytest.raises(MeasureError, match="no column"):
        measures.idle_figures(settings, tmp_path)


@pytest.mark.parametrize("first, second, worst", [(2e-10, -5e-10, "b"), (-5e-10, 2e-10, "a")])
def test_idle_takes_the_largest_magnitude_in_both_orders(tmp_path, first, second, worst):
    wrdata.write(tmp_path / "idle.txt", {"time": [0, 1e-3], "i(vplus_a)": [first, 0], "i(vplus_b)": [second, 0]})
    settings = {"file": "idle.txt", "stop": 1e-3, "sources": {"vplus_a": "a", "vplus_b": "b"}}
    found, lines = measures.idle_figures(settings, tmp_path)
    assert found["current_na"] == pytest.approx(0.5)
    assert lines[-1] == f"largest: {worst}"


@pytest.mark.parametrize("later", [-1.01e-8, -0.99e-8])
def test_retention_drift_is_a_magnitude_either_way(tmp_path, later):
    wrdata.write(tmp_path / "r.txt", {"time": [0, 1, 2], "i(vplus)": [-1e-8, -1e-8, later]})
    settings = {"file": "r.txt", "stop": 2, "read_voltage": 0.1, "reads": [0.5, 2]}
    found, _ = measures.retention_figures(settings, tmp_path)
    assert found["drift_pct"] == pytest.approx(1.0)


def test_retention_without_read_current_fails(tmp_path):
    wrdata.write(tmp_path / "r.txt", {"time": [0, 1, 2], "i(vplus)": [0.0, 0.0, -1e-8]})
    settings = {"file": "r.txt", "stop": 2, "read_voltage": 0.1, "reads": [0.5, 2]}
    with pytest.raises(MeasureError, match="not positive"):
        measures.retention_figures(settings, tmp_path)


# COMMAND LINE

def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["sine"]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_missing_settings_fail(tmp_path, capsys):
    assert main(["idle", "--run", str(tmp_path), "--settings", str(tmp_path / "none.json")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_settings_fail(tmp_path, capsys):
    (tmp_path / "idle.json").write_text("{bench: idle")
    assert main(["idle", "--run", str(tmp_path), "--settings", str(tmp_path / "idle.json")]) == 1
    assert capsys.readouterr().out == ""


def test_settings_of_another_bench_fail(tmp_path, capsys):
    (tmp_path / "idle.json").write_text(json.dumps({"bench": "sine", "runs": []}))
    assert main(["idle", "--run", str(tmp_path), "--settings", str(tmp_path / "idle.json")]) == 1
    assert "not 'idle'" in capsys.readouterr().err


@pytest.mark.parametrize("node, value, expected", [
    ("v(plus)", 1.9, 0.1),          # p+ above VNW
    ("v(xdut.x)", 1.85, 0.05),
    ("v(xdut.vc)", 1.87, 0.07),
    ("v(minus)", 1.83, 0.03),
    ("v(xdut.vc)", -0.04, 0.04),    # VC's n+ drain below VSS
])
def test_junction_bias_finds_each_junction(node, value, expected):
    wave = {"time": [0.0, 1.0], "v(plus)": [0.9, 0.9], "v(minus)": [0.9, 0.9], "v(vnw)": [1.8, 1.8],
            "v(xdut.vc)": [0.4, 0.4], "v(xdut.x)": [0.9, 0.9]}
    wave[node] = [wave[node][0], value]
    assert measures.junction_bias(wave) == pytest.approx(expected)


def test_junction_bias_finds_the_well_below_the_substrate():
    wave = {"time": [0.0], "v(plus)": [-0.03], "v(minus)": [-0.03], "v(vnw)": [-0.02], "v(xdut.vc)": [-0.01],
            "v(xdut.x)": [-0.03]}
    assert measures.junction_bias(wave) == pytest.approx(0.02)
