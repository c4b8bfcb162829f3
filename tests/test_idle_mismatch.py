import pytest

from assmeris import benches
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError

import runners
import wrdata

idle_mismatch = runners.load("idle_mismatch")


# LARGEST OVER SAMPLES

@pytest.mark.parametrize("found, seed", [({1: 2e-10, 2: 3e-10}, 2), ({1: 3e-10, 2: 2e-10}, 1)])
def test_largest_is_picked_in_either_order(found, seed):
    assert idle_mismatch.largest(found) == (seed, found[seed])


def test_largest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no samples"):
        idle_mismatch.largest({})


@pytest.mark.parametrize("first, second, seed", [(0.2e-9, 0.3e-9, 2), (0.3e-9, 0.2e-9, 1)])
def test_idle_summary_names_the_largest_sample(first, second, seed):
    nominal = {"erased": 0.25e-9, "emulate": 0.1e-9}
    samples = {1: {"erased": first, "emulate": second}, 2: {"erased": second, "emulate": first}}
    rows = idle_mismatch.summarise_idle(nominal, samples)
    assert rows[0] == {"case": "erased", "nominal": 0.25e-9, "mean": pytest.approx(0.25e-9),
                       "largest": 0.3e-9, "seed": seed}
    assert rows[1]["seed"] == 3 - seed


# WAVEFORM FILES

def idle_settings():
    return {"bench": "idle", "file": "idle.txt", "stop": 1e-3,
            "sources": {"vplus_erased": "erased", "vplus_emulate": "emulate"}}


@pytest.mark.parametrize("erased, emulate", [(-0.3e-9, 0.2e-9), (0.2e-9, -0.3e-9)])
def test_idle_cases_take_magnitudes(tmp_path, erased, emulate):
    wrdata.write(tmp_path / "idle.txt", {"time": [0, 1e-3], "i(vplus_erased)": [0, erased],
                                       "i(vplus_emulate)": [0, emulate]})
    assert idle_mismatch.idle_cases(idle_settings(), tmp_path) == {"erased": abs(erased), "emulate": abs(emulate)}


def test_missing_idle_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        idle_mismatch.idle_cases(idle_settings(), tmp_path)


def test_garbled_idle_waveform_fails(tmp_path):
    (tmp_path / "idle.txt").write_text("time i(vplus_erased) i(vplus_emulate)\n0 0 0\n1e-3 1e-10 x\n")
    with pytest.raises(MeasureError, match="unreadable"):
        idle_mismatch.idle_cases(idle_settings(), tmp_path)


def test_every_case_of_the_idle_bench_is_labelled():
    _, settings = benches.bench("idle", memristor.PARAMS, preamble=[".param vdd=1.8"])
    labels = list(settings["sources"].values())
    assert len(labels) == len(set(labels)) == len(memristor.PARAMS.levels) + 3


# SPECIFICATION

def test_idle_bound_is_read_from_the_specification():
    assert idle_mismatch.idle_limit() == 1


IDLE_ROW = '[[spec]]\nname = "idle_current"\nmax = 1\n'


@pytest.mark.parametrize("text", ['[[spec]]\nname = "pinch"\nmax = 2\n',
                                  '[[spec]]\nname = "idle_current"\nunit = "nA"\n',
                                  IDLE_ROW + IDLE_ROW])
def test_missing_or_doubled_idle_bound_fails(tmp_path, text):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(ValueError, match="no single idle_current row"):
        idle_mismatch.idle_limit(tmp_path / "limits.toml")


def test_table_prints_the_bound_and_no_verdict():
    rows = [{"case": "erased", "nominal": 0.07e-9, "mean": 0.0701e-9, "largest": 0.0732e-9, "seed": 23}]
    lines = idle_mismatch.idle_tables({"ff_hot": rows}, 1, (1, 2, 3))
    assert "The idle_current row is at most 1 nA." in lines[2]
    assert lines[-3:] == ["| corner | case | nominal (nA) | mean (nA) | largest (nA) | seed of the largest |",
                          "|---|---|---|---|---|---|", "| ff_hot | erased | 0.07 | 0.0701 | 0.0732 | 23 |"]
