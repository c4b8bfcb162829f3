import dataclasses
from pathlib import Path

import pytest

from assmeris.cells import memristor
from assmeris.netlist import device_differences, kit_devices, parse_subckts, read_extraction

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "extracted_memristor.spice").read_text()
PARAMS = memristor.Params(m1_flavour="pfet_01v8_hvt")


def test_extracted_netlist_of_the_same_sizes_matches():
    assert device_differences(EXTRACTED, memristor.schematic(PARAMS)) == []


def test_changed_width_is_found_both_ways():
    problems = device_differences(EXTRACTED, memristor.schematic(dataclasses.replace(PARAMS, m2_w=1.0)))
    assert problems == ["not in the schematic: sky130_fd_pr__pfet_01v8_lvt 0.84/8",
                        "not extracted: sky130_fd_pr__pfet_01v8_lvt 1/8"]


def test_changed_flavour_is_found():
    problems = device_differences(EXTRACTED, memristor.schematic(dataclasses.replace(PARAMS, m1_flavour="pfet_01v8")))
    assert problems == ["not in the schematic: sky130_fd_pr__pfet_01v8_hvt 2/20",
                        "not extracted: sky130_fd_pr__pfet_01v8 2/20"]


def test_lost_capacitor_unit_is_found():
    fewer = EXTRACTED.replace("X7 vc MINUS sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5\n", "")
    assert device_differences(fewer, memristor.schematic(PARAMS)) == [
        "not extracted: sky130_fd_pr__cap_mim_m3_1 15.5/15.5"]


def test_empty_extraction_lacks_every_device():
    (problem,) = device_differences("", memristor.schematic(PARAMS))
    assert problem.startswith("not extracted:") and problem.count("sky130_fd_pr__") == 8


def test_multiplier_is_kept_with_the_device():
    assert len(kit_devices("X1 a b sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4\n")) == 1
    assert kit_devices("X1 a b sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 m=4\n")[0][3] == 4


@pytest.mark.parametrize("garble", [("w=1 l=10", "w=one l=10"), ("w=1 l=10", "l=10")])
def test_device_without_a_readable_width_fails(garble):
    with pytest.raises(ValueError, match="line 3"):
        kit_devices(EXTRACTED.replace(*garble))


def test_extraction_of_the_same_devices_is_read(tmp_path):
    (tmp_path / "memristor.spice").write_text(EXTRACTED)
    assert read_extraction(tmp_path / "memristor.spice", memristor.schematic(PARAMS)) == EXTRACTED


def test_stale_or_missing_extraction_fails(tmp_path):
    (tmp_path / "memristor.spice").write_text(EXTRACTED.replace("w=0.84 l=8", "w=1 l=8"))
    with pytest.raises(ValueError, match="extract it again"):
        read_extraction(tmp_path / "memristor.spice", memristor.schematic(PARAMS))
    with pytest.raises(ValueError, match="no extracted netlist"):
        read_extraction(tmp_path / "none.spice", memristor.schematic(PARAMS))


def test_wiring_capacitors_are_refused_unless_other_elements_are_allowed():
    with pytest.raises(ValueError, match="unexpected line"):
        parse_subckts(EXTRACTED)
    (cell,) = parse_subckts(EXTRACTED, other_elements=True).values()
    assert len(cell.instances) == 8
    assert sum("fet" in instance.model for instance in cell.instances) == 4
