import math

import pytest

from assmeris import benches
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError

import runners
import wrdata

decay = runners.load("decay")

PARAMS = memristor.Params()


# SINE POINTS

def write_sine(folder, settings, growth=(0.0, 0.0), resistance=1e7, capacitance=20e-15):
    """A resistor with a capacitor across it; growth scales the current by 1 + growth t / stop in each run."""
    for run, grow in zip(settings["runs"], growth):
        frequency, stop = run["frequency"], run["stop"]
        points = int(run["cycles"] * 400) + 101
        times = [stop * k / (points - 1) for k in range(points)]
        w, amplitude = 2 * math.pi * frequency, benches.AMPLITUDE
        volts = [amplitude * math.sin(w * t) for t in times]
        amps = [(v / resistance + capacitance * amplitude * w * math.cos(w * t)) * (1 + grow * t / stop)
                for t, v in zip(times, volts)]
        wrdata.write(folder / run["file"], {
            "time": times, "v(plus)": [benches.VREF + v for v in volts], "v(minus)": [benches.VREF] * points,
            "i(vplus)": [-i for i in amps], "v(vnw)": [1.8] * points, "v(xdut.vc)": [0.3] * points,
            "v(xdut.x)": [0.95] * points})


def test_settled_sine_point_has_no_problems(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings)
    point = decay.sine_point(settings, tmp_path)
    assert point["settled_f"] and point["settled_10f"] and point["problems"] == []
    assert point["figures"]["ratio_pct"] == pytest.approx(1000, rel=0.02)


def test_unsettled_sine_point_is_kept_with_its_problems(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings, growth=(0.0, 0.5))
    point = decay.sine_point(settings, tmp_path)
    assert point["settled_f"] and not point["settled_10f"]
    assert point["problems"] and all(problem.startswith("10 f_d") for problem in point["problems"])
    assert point["figures"]["ratio_pct"] > 0


def test_missing_sine_waveform_fails(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings)
    (tmp_path / settings["runs"][1]["file"]).unlink()
    with pytest.raises(MeasureError, match="no waveform file"):
        decay.sine_point(settings, tmp_path)


def test_cut_short_sine_waveform_fails(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings)
    path = tmp_path / settings["runs"][0]["file"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        decay.sine_point(settings, tmp_path)
