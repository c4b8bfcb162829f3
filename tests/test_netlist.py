import os
from pathlib import Path

import pytest

from assmeris.netlist import EXTRACTION, kit_devices, parse_subckts, read_current_extraction

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "extracted_memristor.spice").read_text()


# KIT DEVICES

def test_multiplier_is_kept_with_the_device():
    assert len(kit_devices("X1 a b sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4\n")) == 1
    assert kit_devices("X1 a b sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4\n")[0][3] == 4


@pytest.mark.parametrize("garble", [("w=1 l=10", "w=one l=10"), ("w=1 l=10", "l=10")])
def test_device_without_a_readable_width_fails(garble):
    with pytest.raises(ValueError, match="line 3"):
        kit_devices(EXTRACTED.replace(*garble))


def test_wiring_capacitors_are_refused_unless_other_elements_are_allowed():
    with pytest.raises(ValueError, match="unexpected line"):
        parse_subckts(EXTRACTED)
    (cell,) = parse_subckts(EXTRACTED, other_elements=True).values()
    assert len(cell.instances) == 8
    assert sum("fet" in instance.model for instance in cell.instances) == 4


# EXTRACTION

MAKEFILE = f"""{EXTRACTION}: cell.py
\tmkdir -p build/extracted && cp cell.py $@
"""


def project(folder, target_age=None, makefile=MAKEFILE):
    """A folder whose Makefile builds the extraction from cell.py; the target, if any, is target_age s newer."""
    (folder / "Makefile").write_text(makefile)
    (folder / "cell.py").write_text("cell\n")
    os.utime(folder / "cell.py", (1e9, 1e9))
    if target_age is not None:
        target = folder / EXTRACTION
        target.parent.mkdir(parents=True)
        target.write_text(EXTRACTED)
        os.utime(target, (1e9 + target_age, 1e9 + target_age))
    return folder


@pytest.mark.parametrize("target_age", [0, 1])
def test_current_extraction_is_read(tmp_path, target_age):
    assert read_current_extraction(project(tmp_path, target_age)) == EXTRACTED


def test_extraction_older_than_its_source_fails(tmp_path):
    with pytest.raises(ValueError, match=f"out of date; run `make {EXTRACTION}`"):
        read_current_extraction(project(tmp_path, -1))


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ValueError, match="missing or out of date"):
        read_current_extraction(project(tmp_path))


def test_options_of_a_calling_make_are_not_passed_on(tmp_path, monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", "B")
    assert read_current_extraction(project(tmp_path, 1)) == EXTRACTED


def test_make_missing_from_path_fails(tmp_path, monkeypatch):
    folder = project(tmp_path, 1)
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ValueError, match="make is not on PATH"):
        read_current_extraction(folder)


@pytest.mark.parametrize("makefile, target_age, message", [
    (MAKEFILE.replace("\t", ""), 1, "missing separator"),
    (MAKEFILE.replace("cell.py\n", "layout.py\n", 1), 1, "No rule to make target 'layout.py'"),
    ("all:\n\ttrue\n", None, f"No rule to make target '{EXTRACTION}'"),
])
def test_makefile_error_fails(tmp_path, makefile, target_age, message):
    with pytest.raises(ValueError, match=f"exited with 2: .*{message}"):
        read_current_extraction(project(tmp_path, target_age, makefile))


def test_rule_that_writes_nothing_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        read_current_extraction(project(tmp_path, makefile=f"{EXTRACTION}:\n"))


def test_missing_project_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no project folder"):
        read_current_extraction(tmp_path / "absent")


@pytest.mark.xfail(strict=True, reason="listed miss: make -q takes a file with no rule as up to date")
def test_extraction_without_a_rule_fails(tmp_path):
    with pytest.raises(ValueError):
        read_current_extraction(project(tmp_path, 1, makefile="all:\n\ttrue\n"))
