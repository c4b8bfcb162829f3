import pytest

from assmeris.cells import readout
from assmeris.measure.waves import MeasureError

import runners

sizing = runners.load("readout_sizing")


def runs(first, second):
    return {("tt", False): {"psrr": first, "lowest": 90.0, "highest": 95.0, "program": 80.0},
            ("ss_cold", False): {"psrr": second, "lowest": 92.0, "highest": 97.0, "program": 70.0},
            ("ss_cold", True): {"psrr": 45.0, "lowest": 85.0, "highest": 99.0, "program": 65.0}}


@pytest.mark.parametrize("first, second", [(50.0, 48.0), (48.0, 50.0)])
def test_summary_takes_the_least_over_the_runs(first, second):
    found = sizing.summarise(runs(first, second))
    assert found["psrr"] == 48.0 and found["psrr_coefficient"] == 45.0
    assert found["margin"] == 70.0 and found["margin_coefficient"] == 65.0
    assert found["lowest"] == 85.0 and found["program"] == 65.0


def test_summary_without_a_run_with_the_coefficient_fails():
    found = {key: value for key, value in runs(50.0, 48.0).items() if not key[1]}
    with pytest.raises(MeasureError, match="no run with the coefficient"):
        sizing.summarise(found)


def test_previous_design_is_spelled_out_in_full():
    params = sizing.variant_params(sizing.PREVIOUS)
    assert (params.tail_units, params.stage2_units, params.load_w, params.driver_units) == (8, 40, 8.0, 10)
    assert params.stage2_units / params.tail_units == pytest.approx(params.driver_units / 2)


def test_every_variant_keeps_the_second_stage_balanced():
    for label, _, changes in sizing.VARIANTS:
        params = sizing.variant_params(changes)
        assert params.stage2_units / params.tail_units == pytest.approx(params.driver_units / 2), label


def test_one_variant_is_the_design():
    assert sum(sizing.variant_params(changes) == readout.PARAMS for _, _, changes in sizing.VARIANTS) == 1
