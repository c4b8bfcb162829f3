import os
import re

import pytest

from assmeris import ngspice


def fail_with(error):
    raise error


def test_jobs_keep_their_keys_and_order():
    jobs = {("b", 2): (pow, 2, 3), ("a", 1): (pow, 3, 2)}
    results, failures = ngspice.run_jobs(jobs, 2, (RuntimeError,))
    assert list(results) == [("b", 2), ("a", 1)] and results == {("b", 2): 8, ("a", 1): 9}
    assert failures == {}


def test_expected_error_is_kept_by_key():
    jobs = {"good": (abs, -1), "bad": (fail_with, RuntimeError("no figure"))}
    results, failures = ngspice.run_jobs(jobs, 2, (RuntimeError,))
    assert results == {"good": 1}
    assert list(failures) == ["bad"] and str(failures["bad"]) == "no figure"


def test_unexpected_error_propagates():
    with pytest.raises(ZeroDivisionError):
        ngspice.run_jobs({"bad": (divmod, 1, 0)}, 1, (RuntimeError,))


@pytest.mark.parametrize("line", ["Error: no such vector v(x1.vc)", "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                                  "Warning: singular matrix:  check node col", "meas ac ugf when vdb(out)=0 failed!",
                                  "Warning: IC on non-existent node xdut.vc", "unknown subckt: readout"])
def test_void_lines_are_found(line):
    assert ngspice.void_lines(f"Circuit: * psrr\n{line}\nNo. of Data Rows : 61\n") == [line]


def test_clean_log_has_no_void_line():
    assert ngspice.void_lines("Circuit: * psrr\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 61\n") == []


# CHECKED RUN

FAKE = """#!/bin/sh
cat "$FAKE_LOG"
for file in $FAKE_WRITES; do printf 'time v(a)\\n0 1\\n' > "$file"; done
exit "${FAKE_STATUS:-0}"
"""
DECK = "* fake\n.control\nwrdata wave.txt v(a)\n.endc\n.end\n"
CLEAN = "Circuit: * fake\nDoing analysis at TEMP = 27.000000\nNo. of Data Rows : 2\n"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the log it is given, writes the files named and exits with the status set."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(FAKE)
    (bin_folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_WRITES", "wave.txt")

    def give(log, status=0):
        (tmp_path / "log.txt").write_text(log)
        monkeypatch.setenv("FAKE_LOG", str(tmp_path / "log.txt"))
        monkeypatch.setenv("FAKE_STATUS", str(status))
        return tmp_path / "run"

    return give


def test_clean_run_returns_its_log(fake):
    folder = fake(CLEAN)
    assert ngspice.simulate(folder, DECK, kit_init=False) == CLEAN
    assert (folder / "wave.txt").is_file() and (folder / "deck.sp").read_text() == DECK


@pytest.mark.parametrize("line", [
    "Error: no such vector v(xdut.vc)", "Error on line 12", "meas tran peak when v(a)=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06", "Warning: singular matrix:  check node vc",
    "Warning: IC on non-existent node xdut.vc", "no such vector i(vplus)", "unknown subckt: memristor"])
def test_each_void_pattern_fails_with_its_line(fake, line):
    with pytest.raises(ngspice.SimulationError, match=re.escape(line)):
        ngspice.simulate(fake(f"{CLEAN}{line}\n"), DECK, kit_init=False)


def test_nonzero_exit_fails(fake):
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.simulate(fake(CLEAN, status=1), DECK, kit_init=False)


def test_stale_waveform_is_removed_and_fails(fake, monkeypatch):
    folder = fake(CLEAN)
    folder.mkdir()
    (folder / "wave.txt").write_text("time v(a)\n0 5\n")
    monkeypatch.setenv("FAKE_WRITES", "")
    with pytest.raises(ngspice.SimulationError, match="wave.txt was not written"):
        ngspice.simulate(folder, DECK, kit_init=False)
    assert not (folder / "wave.txt").exists()


def test_every_wrdata_and_write_file_is_an_output():
    deck = ("* d\n.control\nwrdata a.txt v(a)\n  WRDATA b.txt i(v1)\nwrdata a.txt v(b)\nwrite c.raw v(a)\nprint v(a)\n"
            ".endc\n")
    assert ngspice.outputs(deck) == ["a.txt", "b.txt", "c.raw"]


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        ngspice.simulate(tmp_path / "run", DECK, kit_init=False)


RESOLVED = CLEAN + "Warning: singular matrix:  check node vc\nNote: Dynamic gmin stepping completed\n"


def test_singular_matrix_resolved_by_gmin_stepping_passes_only_when_allowed(fake):
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.simulate(fake(RESOLVED), DECK, kit_init=False)
    log = ngspice.simulate(fake(RESOLVED), DECK, kit_init=False, gmin_stepping=True)
    assert ngspice.stepped_lines(log) == ["Warning: singular matrix:  check node vc"]


def test_singular_matrix_without_gmin_stepping_fails_even_when_allowed(fake):
    log = RESOLVED + "Warning: singular matrix:  check node x\n"
    with pytest.raises(ngspice.SimulationError, match="singular matrix"):
        ngspice.simulate(fake(log), DECK, kit_init=False, gmin_stepping=True)


def test_other_void_line_fails_beside_a_resolved_singular_matrix(fake):
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.simulate(fake(RESOLVED + "Timestep too small\n"), DECK, kit_init=False, gmin_stepping=True)
