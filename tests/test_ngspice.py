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
