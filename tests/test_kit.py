import pytest

from assmeris import kit


def test_nokit_is_refused(monkeypatch):
    with pytest.raises(ValueError, match="unknown kit 'nokit'"):
        kit.kit_path("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        kit.kit_path("sky130")


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="not installed"):
        kit.kit_path("sky130")
