import cmath
import json
import math
from pathlib import Path

import pytest

from assmeris import benches, ngspice
from assmeris.cells import memristor
from assmeris.measure import readout as measures
from assmeris.measure.__main__ import main
from assmeris.measure.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "readout"
PARAMS = memristor.PARAMS
READ = PARAMS.read_voltage
HIGHEST = max(PARAMS.weight_levels_ns) * 1e-9
LOWEST = min(PARAMS.weight_levels_ns) * 1e-9
RF = 1e6


def simulate(folder, bench, readout, values, edit=None):
    """Render the bench with known circuits in place of the cells and the read-out, and run it."""
    preamble = [f".include {CASES / 'memristor.spice'}", f".include {CASES / readout}.spice", ".param vdd=1.8"]
    preamble += [f".param {name}={value:.12g}" for name, value in values.items()]
    deck, settings = benches.bench(bench, PARAMS, preamble=preamble)
    if edit:
        deck = edit(deck)
    (folder / f"{bench}.json").write_text(json.dumps(settings))
    ngspice.simulate(folder, deck, name=f"{bench}.sp", kit_init=False)
    return settings


def pole(frequency, r=1e3):
    return {"r": r, "c": 1 / (2 * math.pi * r * frequency)}


def two_pole(a0, first, second):
    one, two = pole(first), pole(second)
    return {"a0": a0, "r1": one["r"], "c1": one["c"], "r2": two["r"], "c2": two["c"], "rf": RF}


def beta(conductance):
    column = 1 / (len(benches.ROWS) * conductance)
    return column / (column + RF)


def hand_margin(a0, feedback, first, second):
    """Phase margin in degrees of a0 feedback / ((1 + jf/first)(1 + jf/second))."""
    def gain(f):
        return a0 * feedback / abs((1 + 1j * f / first) * (1 + 1j * f / second))
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


# LOOP BENCH ON KNOWN LOOPS

def test_two_pole_loop_margin_matches_hand_value(tmp_path):
    values = two_pole(1e4, 100, 2e6)
    settings = simulate(tmp_path, "loop", "two_pole", values)
    figures, _ = measures.loop_figures(settings, tmp_path)
    lowest = hand_margin(1e4, beta(LOWEST), 100, 2e6)
    highest = hand_margin(1e4, beta(HIGHEST), 100, 2e6)
    assert lowest < highest - 5
    assert figures["lowest_phase_margin_deg"] == pytest.approx(lowest, abs=1)
    assert figures["highest_phase_margin_deg"] == pytest.approx(highest, abs=1)
    assert figures["program_phase_margin_deg"] == pytest.approx(highest, abs=1)
    assert figures["phase_margin_deg"] == figures["lowest_phase_margin_deg"]
    assert figures["lowest_column_current_na"] == pytest.approx(3 * LOWEST * READ * 1e9, rel=1e-3)


def test_two_pole_loop_just_below_60_degrees(tmp_path):
    second = 1.38e6
    lowest = hand_margin(1e4, beta(LOWEST), 100, second)
    assert 59 < lowest < 60
    settings = simulate(tmp_path, "loop", "two_pole", two_pole(1e4, 100, second))
    figures, _ = measures.loop_figures(settings, tmp_path)
    assert figures["phase_margin_deg"] == pytest.approx(lowest, abs=1)
    assert figures["phase_margin_deg"] < 60


def test_loop_without_unity_crossing_fails(tmp_path):
    settings = simulate(tmp_path, "loop", "two_pole", two_pole(1e4, 1e12, 1e12))
    with pytest.raises(MeasureError, match="does not cross unity"):
        measures.loop_figures(settings, tmp_path)


def test_loop_with_two_crossings_fails(tmp_path):
    # The notch lies on a point of the sweep, 100 kHz, and is narrower than one step of it.
    values = {"a0": 1e4, **{key + "1": value for key, value in pole(100).items()}, "rf": 1e4,
              "lnotch": 1, "cnotch": 1 / ((2 * math.pi * 1e5) ** 2)}
    settings = simulate(tmp_path, "loop", "notch", values)
    with pytest.raises(MeasureError, match="crosses unity [2-9] times"):
        measures.loop_figures(settings, tmp_path)


@pytest.mark.xfail(strict=True, reason="listed miss: a dip below unity narrower than one step of the 20-point-a-decade "
                                        "sweep and off its points is not seen, so the loop counts one crossing")
def test_loop_with_a_notch_between_sweep_points_fails(tmp_path):
    values = {"a0": 1e4, **{key + "1": value for key, value in pole(100).items()}, "rf": 1e4,
              "lnotch": 1, "cnotch": 1 / ((2 * math.pi * 1.06e5) ** 2)}
    settings = simulate(tmp_path, "loop", "notch", values)
    with pytest.raises(MeasureError, match="crosses unity"):
        measures.loop_figures(settings, tmp_path)


def test_failed_loop_prints_no_figure(tmp_path, capsys):
    simulate(tmp_path, "loop", "two_pole", two_pole(1e4, 1e12, 1e12))
    status = main(["loop", "--run", str(tmp_path), "--settings", str(tmp_path / "loop.json")])
    out, err = capsys.readouterr()
    assert status == 1 and " = " not in out and "does not cross unity" in err


# PSRR BENCH ON KNOWN DIVIDERS

def divider_psrr(up, down, frequency=benches.PSRR_FREQUENCY):
    omega = 2 * math.pi * frequency
    share = abs(1j * omega * 1e9 * up / (1 + 1j * omega * 1e9 * (up + down)))
    noise_gain = 1 + RF * len(benches.ROWS) * HIGHEST
    return -20 * math.log10(share * noise_gain)


def test_psrr_of_a_known_divider(tmp_path):
    up, down = 0.1e-12, 99.9e-12
    hand = divider_psrr(up, down)
    assert 50 < hand < 60
    settings = simulate(tmp_path, "psrr", "divider", {"cup": up, "cdown": down, "rf": RF})
    figures = measures.psrr_figures(settings, tmp_path)
    assert figures["psrr_db"] == pytest.approx(hand, abs=0.1)
    assert figures["column_current_na"] == pytest.approx(3 * HIGHEST * READ * 1e9, rel=1e-3)


def test_psrr_just_below_40_db(tmp_path):
    up, down = 0.46e-12, 99.54e-12
    hand = divider_psrr(up, down)
    assert 39.8 < hand < 40
    settings = simulate(tmp_path, "psrr", "divider", {"cup": up, "cdown": down, "rf": RF})
    figures = measures.psrr_figures(settings, tmp_path)
    assert figures["psrr_db"] == pytest.approx(hand, abs=0.1)
    assert figures["psrr_db"] < 40


def release(deck):
    """The hold inductors replaced by 1 TOhm, as in the first plan of the bench."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("lrow"):
            name, a, b, _ = line.split()
            line = f"r{name[1:]} {a} {b} 1e12"
        lines.append(line)
    assert sum(line.startswith("rrow") for line in lines) == len(benches.ROWS)
    return "\n".join(lines) + "\n"


def test_released_state_node_fails(tmp_path, capsys):
    simulate(tmp_path, "psrr", "divider", {"cup": 0.1e-12, "cdown": 99.9e-12, "rf": RF}, edit=release)
    status = main(["psrr", "--run", str(tmp_path), "--settings", str(tmp_path / "psrr.json")])
    out, err = capsys.readouterr()
    assert status == 1 and " = " not in out and "not held" in err


# PHASE MARGIN AGAINST THE OVERSHOOT OF A CLOSED-LOOP STEP

@pytest.mark.parametrize("second", [0.65e6, 1.38e6])
def test_step_overshoot_gives_the_loop_margin(tmp_path, second):
    values = two_pole(1e4, 100, second)
    loop_settings = simulate(tmp_path, "loop", "two_pole", values)
    margins, _ = measures.loop_figures(loop_settings, tmp_path)
    step_settings = simulate(tmp_path, "step", "two_pole", values)
    overshoots = measures.step_figures(step_settings, tmp_path)
    lowest = margins["lowest_phase_margin_deg"]
    assert 44 < lowest < 61
    for case in ("lowest", "highest", "program"):
        margin = margins[f"{case}_phase_margin_deg"]
        for kind in ("break", "vref"):
            overshoot = overshoots[f"{case}_{kind}_overshoot_pct"]
            from_step = measures.margin_from_damping(measures.damping_from_overshoot(overshoot))
            assert from_step == pytest.approx(margin, abs=1)
