import math
from pathlib import Path

import pytest

from assmeris import benches, ngspice
from assmeris.cells import memristor
from assmeris.measure.waves import MeasureError

import runners
import wrdata

choices = runners.load("choices")

PARAMS = memristor.Params()


# PRINTED OP CURRENTS

def test_printed_currents_are_read():
    log = "Doing analysis at TEMP = 27.000000\ni(vd_a) = -1.00000e-13\ni(vd_b) = 4.684729e-12\n"
    assert choices.read_printed(log, ["i(vd_a)", "i(vd_b)"]) == {"i(vd_a)": -1e-13, "i(vd_b)": 4.684729e-12}


def test_missing_current_fails():
    with pytest.raises(MeasureError, match="not printed: i\\(vd_b\\)"):
        choices.read_printed("i(vd_a) = -1.0e-13\n", ["i(vd_a)", "i(vd_b)"])


def test_empty_log_fails():
    with pytest.raises(MeasureError, match="not printed"):
        choices.read_printed("", ["i(vd_a)"])


@pytest.mark.parametrize("line", ["i(vd_a) = -1.0e-13 A", "i(vd_a) = 1.2.3", "i(vd_a) = nan", "i(vd_a) -1e-13",
                                  "i(vd_a) = inf"])
def test_unparsed_current_line_fails(line):
    with pytest.raises(MeasureError):
        choices.read_printed(line + "\n", ["i(vd_a)"])


def test_current_printed_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        choices.read_printed("i(vd_a) = 1e-13\ni(vd_a) = 2e-13\n", ["i(vd_a)"])


def test_current_against_the_device_fails():
    assert choices.device_current(-2e-12, -1, "M4") == 2e-12
    with pytest.raises(MeasureError, match="against"):
        choices.device_current(2e-12, -1, "M4")
    with pytest.raises(MeasureError, match="against"):
        choices.device_current(0.0, 1, "M1")


def test_ngspice_op_print_is_read(tmp_path):
    deck = "\n".join(["* op print", "vd_a a 0 1", "r1 a 0 1k", ".control", "op", "print i(vd_a)", ".endc", ".end", ""])
    log, status = ngspice.run(tmp_path, "deck.sp", deck, kit_init=False)
    assert status == 0
    assert choices.read_printed(log, ["i(vd_a)"])["i(vd_a)"] == pytest.approx(-1e-3)


# SWEEPS

def test_sweep_point_is_picked():
    sweep = [k * 0.005 for k in range(102)]
    values = [10 * v for v in sweep]
    assert choices.sweep_point(sweep, values, 0.3) == pytest.approx(3.0)


def test_sweep_that_stops_short_fails():
    sweep = [k * 0.005 for k in range(81)]
    with pytest.raises(MeasureError, match="0 sweep points within .* of 0.5 V"):
        choices.sweep_point(sweep, sweep, 0.5)


def test_point_between_sweep_points_fails():
    with pytest.raises(MeasureError):
        choices.sweep_point([0.0, 0.01, 0.02], [1, 2, 3], 0.015)


# CONDUCTANCE

@pytest.mark.parametrize("current, plus", [(-1e-8, 1.0), (1e-8, 0.8)])
def test_conductance_for_a_read_either_side_of_vref(current, plus):
    assert choices.conductance(current, plus, 0.9) == pytest.approx(1e-7)


@pytest.mark.parametrize("current, plus", [(1e-8, 1.0), (-1e-8, 0.8), (0.0, 1.0)])
def test_current_against_the_read_fails(current, plus):
    with pytest.raises(MeasureError, match="no positive conductance"):
        choices.conductance(current, plus, 0.9)


# DECKS

def test_every_lone_device_is_printed_once_and_stacks_have_segments():
    deck, printed = choices.m1_deck(["* models"], PARAMS)
    assert len(printed) == len(set(printed)) == len(choices.m1_cases(PARAMS))
    assert all(deck.count(f"print {name}\n") == 1 for name in printed)
    stack = [line for line in deck.splitlines() if line.startswith("Xm1_pfet_01v8_hvt_2_40")]
    assert [line.split()[-6:-4] for line in stack] == [["w=2", "l=20"], ["w=2", "l=20"]]


def test_lone_devices_have_token_or_drawn_diffusions():
    deck, _ = choices.m4_deck(["* models"], PARAMS)
    drawn = [line for line in deck.splitlines() if line.startswith("Xm4_params_drawn")]
    assert drawn == ["Xm4_params_drawn_0_0 d_m4_params_drawn 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 "
                     "ad=0.33 as=0.33 pd=2.66 ps=2.66"]
    assert deck.count("ad=1e-06 as=1e-06 pd=0 ps=0") == 7


def test_cell_sweep_passes_the_highest_point():
    deck = choices.cell_deck(["* models"], Path("cell.spice"), 0.8, PARAMS)
    assert "dc vstate 0 0.505 0.005" in deck
    assert "vplus plus 0 0.8" in deck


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
    point = choices.sine_point(settings, tmp_path)
    assert point["settled_f"] and point["settled_10f"] and point["problems"] == []
    assert point["figures"]["ratio_pct"] == pytest.approx(1000, rel=0.02)


def test_unsettled_sine_point_is_kept_with_its_problems(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings, growth=(0.0, 0.5))
    point = choices.sine_point(settings, tmp_path)
    assert point["settled_f"] and not point["settled_10f"]
    assert point["problems"] and all(problem.startswith("10 f_d") for problem in point["problems"])
    assert point["figures"]["ratio_pct"] > 0


def test_missing_sine_waveform_fails(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings)
    (tmp_path / settings["runs"][1]["file"]).unlink()
    with pytest.raises(MeasureError, match="no waveform file"):
        choices.sine_point(settings, tmp_path)


def test_cut_short_sine_waveform_fails(tmp_path):
    _, settings = benches.bench("sine", PARAMS)
    write_sine(tmp_path, settings)
    path = tmp_path / settings["runs"][0]["file"]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        choices.sine_point(settings, tmp_path)


# LOGS

def test_ngspice_error_is_a_problem():
    assert choices.log_problems("Error: no such vector i(vd_a)\n", 0)
    assert choices.log_problems("", 1) == ["ngspice exited with 1"]
    assert choices.log_problems("Note: done\n", 0) == []


# M4 OF ANOTHER LENGTH

EXTRACTED = (Path(__file__).resolve().parent / "cases" / "extracted_memristor.spice").read_text()


def instances(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X"]


def test_longer_m4_is_a_stack_with_the_extracted_diffusions():
    text = choices.cell_variant(EXTRACTED, 40.0)
    m4 = [words for words in instances(text) if "sky130_fd_pr__nfet_01v8" in words]
    assert sorted(words[1:5] for words in m4) == [["M4_0_1", "DECAY", "VSS", "VSS"], ["vc", "DECAY", "M4_0_1", "VSS"]]
    assert all({"w=1", "l=20", "ad=0.33", "as=0.33", "pd=2.66", "ps=2.66"} <= set(words) for words in m4)
    assert len(instances(text)) == len(instances(EXTRACTED)) + 1
    assert "Cw8 MINUS vc 9.28808e-14" in text


def test_cell_without_m4_and_m4_alone():
    without = choices.cell_variant(EXTRACTED, keep_m4=False)
    alone = choices.cell_variant(EXTRACTED, keep_rest=False)
    assert len(instances(without)) == 7 and not any("sky130_fd_pr__nfet_01v8" in w for w in instances(without))
    assert [words[0] for words in instances(alone)] == ["X0"] and "Cw8" not in alone
    assert alone.splitlines()[1] == ".subckt memristor PLUS MINUS DECAY VNW VSS" and ".ends memristor" in alone


@pytest.mark.parametrize("garble, message", [
    (("X0 vc DECAY VSS VSS sky130_fd_pr__nfet_01v8", "X0 vc DECAY VSS VSS sky130_fd_pr__pfet_01v8"), "0 nfet_01v8"),
    (("X1 vc MINUS sky130_fd_pr__cap_mim_m3_1", "X1 vc MINUS VSS VSS sky130_fd_pr__nfet_01v8"), "2 nfet_01v8"),
    (("ad=0.33 pd=2.66 as=0.33 ps=2.66 w=1", "pd=2.66 as=0.33 ps=2.66 w=1"), "no readable"),
    (("l=10\n", "l=10\n+ m=1\n"), "continuation"),
])
def test_extraction_that_cannot_be_redrawn_fails(garble, message):
    with pytest.raises(ValueError, match=message):
        choices.cell_variant(EXTRACTED.replace(*garble), 40.0)


def test_variants_share_a_deck_under_their_own_names():
    text = choices.renamed(choices.cell_variant(EXTRACTED, keep_m4=False), "no_m4")
    assert ".subckt memristor_no_m4 PLUS" in text and ".ends memristor_no_m4" in text


# A cell whose VC leaks through 1 Gohm to VSS and is fed 0.1 nA from the well: 0.2 nA leaves VC at 0.3 V.
LEAKY_CELL = """.subckt memristor_{tag} PLUS MINUS DECAY VNW VSS
rleak vc VSS 1g
ifeed VSS vc 0.1n
cstate vc MINUS 1p
.ends memristor_{tag}
"""


@pytest.mark.parametrize("vc, out", [(0.3, 0.2e-9), (0.05, -0.05e-9)])
def test_hold_current_out_of_vc_on_a_known_cell(tmp_path, vc, out):
    netlists = {}
    for tag in ("a", "b"):
        netlists[tag] = tmp_path / f"{tag}.spice"
        netlists[tag].write_text(LEAKY_CELL.format(tag=tag))
    deck, printed = choices.balance_deck([".param vdd=1.8"], netlists, vc)
    log, status = ngspice.run(tmp_path, "deck.sp", deck, kit_init=False)
    assert status == 0
    values = choices.read_printed(log, printed)
    assert [-values[name] for name in printed] == pytest.approx([out, out], rel=1e-6)


def retention_wave(path, vc):
    times = [k * 1e-3 for k in range(1003)]
    return wrdata.write(path, {"time": times, "i(vplus)": [-1e-8] * len(times), "v(xdut.vc)": [vc(t) for t in times]})


@pytest.mark.parametrize("slope", [-0.01, 0.02])
def test_change_of_vc_between_the_reads(tmp_path, slope):
    settings = {"file": "r.txt", "stop": 1.002, "reads": [0.0005, 1.0015]}
    retention_wave(tmp_path / "r.txt", lambda t: 0.3 + slope * t)
    assert choices.vc_change(settings, tmp_path) == pytest.approx(slope * 1.001, rel=1e-6)


def test_change_of_vc_without_its_column_fails(tmp_path):
    wrdata.write(tmp_path / "r.txt", {"time": [0.0, 1.002], "i(vplus)": [-1e-8, -1e-8]})
    with pytest.raises(MeasureError, match="no column"):
        choices.vc_change({"file": "r.txt", "stop": 1.002, "reads": [0.0005, 1.0015]}, tmp_path)
