import pytest

from assmeris import corners


def test_corners_follow_the_specification():
    assert [corner["name"] for corner in corners.corners()] == ["tt", "ss_cold", "ff_hot"]


def test_slow_corner_loads_slow_models_and_high_resistance_and_capacitance():
    ss_cold = next(corner for corner in corners.corners() if corner["name"] == "ss_cold")
    lines = corners.header(ss_cold)
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_high.spice") for line in lines)
    assert lines[-2:] == [".temp -40", ".param vdd=1.6"]


def test_typical_corner_loads_nominal_resistance_and_capacitance():
    lines = corners.header({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})
    assert any(line.endswith("continuous/parameters_cap_nom.spice") for line in lines)
    assert any(line.endswith("rescap/res_typical__cap_typical__lin.spice") for line in lines)


def test_unknown_process_fails():
    with pytest.raises(ValueError, match="unknown process"):
        corners.header({"name": "odd", "process": "xx", "vdd": 1.8, "temp": 27})


def test_unknown_resistance_corner_fails():
    with pytest.raises(ValueError, match="res must be high or low"):
        corners.header({"name": "odd", "process": "tt", "vdd": 1.8, "temp": 27, "res": "typical"})


def test_kit_without_the_model_files_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="lacks"):
        corners.header({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27})


def test_limits_without_corners_fail(tmp_path):
    (tmp_path / "limits.toml").write_text('kind = "analog"\n')
    with pytest.raises(ValueError, match="names no corner"):
        corners.corners(tmp_path / "limits.toml")


def test_seed_switches_mismatch_on():
    tt = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    assert ".param MC_MM_SWITCH=0" in corners.header(tt)
    lines = corners.header(tt, seed=7)
    assert ".param MC_MM_SWITCH=1" in lines and ".option seed=7" in lines


@pytest.mark.parametrize("seed", [0, -3, 1.5, "7"])
def test_bad_seed_fails(seed):
    with pytest.raises(ValueError, match="positive integer"):
        corners.header({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}, seed=seed)
