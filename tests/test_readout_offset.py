import math

import pytest

from assmeris import benches, study
from assmeris.cells import memristor, readout
from assmeris.measure.waves import MeasureError

import runners

offset = runners.load("readout_offset")

READ = memristor.PARAMS.read_voltage
LEVEL = min(memristor.PARAMS.weight_levels_ns)
LEVEL_CURRENT = LEVEL * 1e-9 * READ


# LARGEST AND STATISTICS

@pytest.mark.parametrize("offsets, seed", [({1: 2e-3, 2: -3e-3}, 2), ({1: -3e-3, 2: 2e-3}, 1)])
def test_largest_magnitude_is_picked_in_either_order(offsets, seed):
    assert offset.largest(offsets) == (seed, offsets[seed])


def test_largest_tie_goes_to_the_earlier_seed():
    assert offset.largest({4: -2e-3, 7: 2e-3}) == (4, -2e-3)


def test_largest_of_nothing_fails():
    with pytest.raises(MeasureError, match="no samples"):
        offset.largest({})


def test_statistics_of_the_samples():
    figures = offset.offset_statistics({1: 1e-3, 2: -3e-3, 3: 5e-3})
    assert figures["mean"] == pytest.approx(1e-3)
    assert figures["sigma"] == pytest.approx(4e-3)
    assert (figures["seed"], figures["largest"], figures["count"]) == (3, 5e-3, 3)


def test_one_sample_has_no_standard_deviation():
    with pytest.raises(MeasureError, match="no standard deviation"):
        offset.offset_statistics({1: 1e-3})


# PRINTED VALUES

def found_instances():
    return {"MINN": [{"name": "MINN_0_0", "model": "nfet_01v8_lvt", "w": 15.0, "l": 1.0}],
            "MLD": [{"name": "MLD_0_0", "model": "pfet_01v8_lvt", "w": 8.0, "l": 1.0}]}


def sample_log(found, skip=None, garble=None, repeat=None):
    values = {"v(col)": 0.9031, "v(vref)": 0.9, "v(out)": 0.9031}
    for rows in found.values():
        for index, instance in enumerate(rows):
            for number, parameter in enumerate(offset.PARAMETERS):
                values[offset.probe(instance, parameter)] = 1e-6 * (index + number + 1)
    lines = []
    for name, value in values.items():
        if name == skip:
            continue
        lines.append(f"{name} = {'1.0e-0x' if name == garble else f'{value:.12e}'}")
        if name == repeat:
            lines.append(lines[-1])
    return "Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n"


def test_sample_values_are_read():
    found = found_instances()
    sample = offset.read_sample(sample_log(found), found)
    assert sample["offset"] == pytest.approx(3.1e-3)
    assert sample["devices"]["MLD"][0]["gm"] == pytest.approx(1e-6)
    assert sample["devices"]["MLD"][0]["delvto"] == pytest.approx(4e-6)


@pytest.mark.parametrize("fault", ["skip", "garble", "repeat"])
@pytest.mark.parametrize("name", ["v(col)", "@m.xdut.xmld_0_0.msky130_fd_pr__pfet_01v8_lvt[delvto]"])
def test_missing_garbled_or_repeated_value_fails(fault, name):
    found = found_instances()
    with pytest.raises(MeasureError):
        offset.read_sample(sample_log(found, **{fault: name}), found)


def test_instances_of_the_schematic():
    found = offset.instances(readout.schematic(readout.PARAMS))
    pair = found[offset.COL_INPUT]
    assert len(pair) == readout.PARAMS.pair_fingers
    assert sum(instance["w"] for instance in pair) == pytest.approx(readout.PARAMS.pair_w)
    assert len(found[offset.DRIVER]) == readout.PARAMS.driver_units
    assert found[offset.MIRROR][0]["model"] == "pfet_01v8_lvt"
    assert offset.probe(pair[0], "gm") == "@m.xdut.xminn_0_0.msky130_fd_pr__nfet_01v8_lvt[gm]"


def test_schematic_without_a_group_fails():
    text = "\n".join(line for line in readout.schematic(readout.PARAMS).splitlines() if not line.startswith("XMLD"))
    with pytest.raises(MeasureError, match="MLD"):
        offset.instances(text)


# KIT MISMATCH

GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.0e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.0e-02 ;  Pmos LowVt VT
"""

FETS = """.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1 nrd = {0.14/w}
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w}
* + mulu0  = sw_u0_sky130_fd_pr__pfet_01v8_lvt*AGAUSS(0,1.0,1)
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8_lvt)*(0.005*8/l+0.995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model plowvt_model.1 pmos
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.035*7/w+0.965)}
.model nshort_model.1 nmos
"""


def test_matching_coefficients_are_read():
    assert offset.matching_coefficients(GLOBAL) == {"nfet_01v8": 3.0e-3, "pfet_01v8_lvt": 1.0e-2}


def test_no_matching_coefficient_fails():
    with pytest.raises(MeasureError, match="no threshold matching"):
        offset.matching_coefficients(".param\n+ sw_mm_cmim = 4.7e-03\n")


def test_threshold_sigma_of_a_direct_draw():
    block = offset.model_block(FETS, "pfet_01v8_lvt")
    sigma = offset.threshold_sigma(block, "pfet_01v8_lvt", 8.0, 1.0, offset.matching_coefficients(GLOBAL))
    assert sigma == pytest.approx(1.0e-2 / math.sqrt(8.0))


def test_threshold_sigma_through_the_geometry_factor():
    block = offset.model_block(FETS, "nfet_01v8")
    sigma = offset.threshold_sigma(block, "nfet_01v8", 1.0, 2.0, offset.matching_coefficients(GLOBAL))
    assert sigma == pytest.approx(3.0e-3 / math.sqrt(2.0) * (0.035 * 7 + 0.965))


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("+ delvto", "+ delvth"), "sets no delvto"),
    (lambda text: text.replace("* + mulu0", "+ mulu0 = {1+0.01*AGAUSS(0,1.0,1)}\n+ other"), "also draws"),
    (lambda text: text.replace("(0.005*8/l", "(nokit_factor*8/l"), "nokit_factor"),
    (lambda text: text.replace("*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}", "*0}"), "no threshold mismatch"),
])
def test_unreadable_model_fails(edit, message):
    block = offset.model_block(edit(FETS), "pfet_01v8_lvt")
    with pytest.raises(MeasureError, match=message):
        offset.threshold_sigma(block, "pfet_01v8_lvt", 8.0, 1.0, offset.matching_coefficients(GLOBAL))


def test_model_not_in_the_kit_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        offset.model_block(FETS, "nokit_nfet")


def test_kit_draws_the_coefficient_over_the_root_area():
    coefficients = offset.matching_coefficients(offset.kit_file(offset.GLOBAL_MODELS).read_text())
    block = offset.model_block(offset.kit_file(offset.FET_MODELS).read_text(), "pfet_01v8_lvt")
    sigma = offset.threshold_sigma(block, "pfet_01v8_lvt", 8.0, 1.0, coefficients)
    assert sigma == pytest.approx(coefficients["pfet_01v8_lvt"] / math.sqrt(8.0))


# HAND VALUE OF THE OFFSET

def devices(delvto=None):
    """Groups of one instance each, the pair at twice the load's gm and the first stage's gain at 50."""
    delvto = delvto or {}
    gm = {"MINN": 40e-6, "MINP": 40e-6, "MLD": 20e-6, "MLM": 20e-6, "MDRV": 200e-6, "MSINK": 200e-6,
          "MTAIL": 40e-6, "MND": 5e-6}
    current = {"MINN": 1e-6, "MINP": 1e-6, "MLD": 1e-6, "MLM": 1e-6, "MDRV": 10e-6, "MSINK": 10e-6,
               "MTAIL": 2e-6, "MND": 0.5e-6}
    gds = {"MINP": 0.4e-6, "MLM": 0.4e-6}
    found = {}
    for group in offset.GROUPS:
        model = "pfet_01v8_lvt" if group in ("MLD", "MLM", "MDRV") else "nfet_01v8_lvt"
        found[group] = [{"name": f"{group}_0_0", "model": model, "w": 1.0, "l": 1.0, "gm": gm[group],
                         "gds": gds.get(group, 0.1e-6), "id": current[group], "delvto": delvto.get(group, 0.0)}]
    return found


def test_weights_of_the_pair_and_the_load():
    weights = offset.weights(offset.group_figures(devices()))
    assert (weights["MINN"], weights["MINP"]) == (1.0, -1.0)
    assert weights["MLM"] == pytest.approx(0.5)
    assert weights["MLD"] == pytest.approx(-0.5 + 1 / 50)
    assert weights["MDRV"] == pytest.approx(-1 / 50)


@pytest.mark.parametrize("group, delvto, expected", [
    ("MINN", 1e-3, 1e-3),       # COL side slower, so COL must rise
    ("MINP", 1e-3, -1e-3),
    ("MLM", 1e-3, -0.5e-3),     # a PMOS delvto up is a threshold fall, so the mirror passes more
    ("MLM", -1e-3, 0.5e-3),
])
def test_predicted_offset_of_one_drawn_threshold(group, delvto, expected):
    nominal = {"offset": 0.0, "devices": devices()}
    predicted = offset.predicted_offsets(nominal, {1: {"devices": devices({group: delvto})}})
    assert predicted[1] == pytest.approx(expected)


def test_group_without_current_fails():
    found = devices()
    found["MTAIL"][0]["id"] = 0.0
    with pytest.raises(MeasureError, match="MTAIL"):
        offset.group_figures(found)


def test_group_sigma_of_equal_units_falls_with_their_root_count():
    rows = [{"gm": 1e-6}] * 4
    assert offset.group_sigma(rows, [2e-3] * 4) == pytest.approx(1e-3)


def test_agreement_of_a_scaled_prediction():
    predicted = {1: 1e-3, 2: -2e-3, 3: 4e-3}
    fit = offset.agreement(predicted, {seed: 0.9 * value for seed, value in predicted.items()})
    assert fit["slope"] == pytest.approx(0.9)
    assert fit["correlation"] == pytest.approx(1.0)


@pytest.mark.parametrize("predicted, simulated", [({1: 1e-3, 2: 2e-3}, {1: 1e-3, 3: 2e-3}),
                                                  ({1: 1e-3, 2: 1e-3}, {1: 1e-3, 2: 2e-3})])
def test_agreement_of_other_or_constant_samples_fails(predicted, simulated):
    with pytest.raises(MeasureError):
        offset.agreement(predicted, simulated)


# VERIFY READ

def settings(offset_value=3e-3):
    return {"level_ns": LEVEL, "read_voltage": READ, "rows": list(benches.ROWS),
            "cases": offset.cases(offset_value, 2 * offset_value), "phases": ["phase1", "phase2"],
            "meter": ["meter_level_above", "meter_level_below", "meter_erased_above", "meter_erased_below"]}


def column(offset_value, phase, erased=1e-6, resistance=4e6, vref=0.9):
    """Reads of a linear column: a tested cell of the level's conductance at the read in phase 1, two erased
    neighbours, and OUT = COL less R I."""
    col = vref + offset_value
    tested = LEVEL * 1e-9 * ((vref + READ if phase == "phase1" else vref) - col)
    current = tested - 2 * erased * offset_value
    return {"rows": current, "column": current, "tested": tested, "col": col, "out": col - resistance * current,
            "vref": vref}


def reads(sigma):
    found = {}
    for case in offset.cases(sigma, 2 * sigma):
        for phase in ("phase1", "phase2"):
            found[(case["name"], phase)] = column(case["offset"], phase)
    return found


@pytest.mark.parametrize("sigma", [3e-3, -3e-3])
def test_errors_of_a_linear_column_on_each_side_of_zero(sigma):
    errors, transresistance = offset.verify_errors(settings(sigma), reads(sigma))
    moved = {row["name"]: row for row in errors}
    one = -sigma * (LEVEL * 1e-9 + 2e-6)
    assert transresistance == pytest.approx(4e6)
    assert moved["plus_sigma"]["one_rows"] == pytest.approx(100 * one / LEVEL_CURRENT)
    assert moved["plus_sigma"]["one_out"] == pytest.approx(100 * (one - sigma / 4e6) / LEVEL_CURRENT)
    assert moved["minus_sigma"]["one_rows"] == pytest.approx(-100 * one / LEVEL_CURRENT)
    assert math.copysign(1, moved["plus_sigma"]["one_rows"]) == -math.copysign(1, sigma)
    for row in errors:
        assert row["two_rows"] == pytest.approx(0, abs=1e-9)
        assert row["two_out"] == pytest.approx(0, abs=1e-9)
    assert moved["zero"]["one_rows"] == 0


def test_two_point_error_of_a_cell_that_depends_on_the_phase():
    found = reads(3e-3)
    found[("plus_sigma", "phase1")]["rows"] += 0.02e-9
    errors, _ = offset.verify_errors(settings(3e-3), found)
    moved = {row["name"]: row for row in errors}
    assert moved["plus_sigma"]["two_rows"] == pytest.approx(1.0)


def test_transresistance_from_the_column_current():
    found = reads(3e-3)
    for key in found:
        found[key]["rows"] += 0.1e-9
    _, transresistance = offset.verify_errors(settings(3e-3), found)
    assert transresistance == pytest.approx(4e6)


@pytest.mark.parametrize("key, value, message", [("column", -1e-12, "not positive"),
                                                 ("out", 0.95, "R_T")])
def test_offset_free_read_of_the_wrong_sign_fails(key, value, message):
    found = reads(3e-3)
    found[("zero", "phase1")][key] = value
    with pytest.raises(MeasureError, match=message):
        offset.verify_errors(settings(3e-3), found)


def printed_values(loose=0.0):
    values = {"meter_level_above": LEVEL_CURRENT, "meter_level_below": -0.1 * LEVEL_CURRENT,
              "meter_erased_above": 1e-7, "meter_erased_below": -0.8e-7}
    for case in settings()["cases"]:
        for phase in ("phase1", "phase2"):
            prefix = f"{case['name']}_{phase}"
            values.update({f"{prefix}_col": 0.9, f"{prefix}_out": 0.89, f"{prefix}_vref": 0.9})
            for row in benches.ROWS:
                values.update({f"{prefix}_i_{row}": 1e-9, f"{prefix}_minus_{row}": 1e-9,
                               f"{prefix}_vc_{row}": loose if row == benches.ROWS[-1] else 0.0})
    return values


def test_every_printed_name_is_asked_for():
    assert sorted(offset.verify_names(settings())) == sorted(printed_values())


@pytest.mark.parametrize("loose, held", [(0.99 * offset.HOLD_TOLERANCE, True),
                                         (1.01 * offset.HOLD_TOLERANCE, False),
                                         (-1.01 * offset.HOLD_TOLERANCE, False)])
def test_state_node_must_be_held(loose, held):
    if held:
        found = offset.verify_reads(settings(), printed_values(loose))
        assert found[("zero", "phase1")]["column"] == pytest.approx(3e-9)
    else:
        with pytest.raises(MeasureError, match="not held"):
            offset.verify_reads(settings(), printed_values(loose))


@pytest.mark.parametrize("share, found", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_meter_must_reach_the_level(share, found):
    values = printed_values()
    values["meter_level_above"] = LEVEL_CURRENT * (1 + share)
    if found:
        conductances = offset.cell_conductances(settings(), values)
        assert conductances["level"]["above"] == pytest.approx(LEVEL * 1e-9 * (1 + share))
        assert conductances["level"]["below"] == pytest.approx(0.1 * LEVEL * 1e-9)
    else:
        with pytest.raises(MeasureError, match="meter"):
            offset.cell_conductances(settings(), values)


def test_zero_bias_conductance_of_an_exponential_cell():
    scale, knee = 1e-9, 0.04
    above = scale * math.expm1(READ / knee) / READ
    below = scale * -math.expm1(-READ / knee) / READ
    assert offset.zero_bias_conductance(above, below) == pytest.approx(scale / knee)
    assert offset.zero_bias_conductance(1e-6, 1e-6) == 1e-6


@pytest.mark.parametrize("above, below", [(1e-9, 0.0), (0.0, 1e-9), (-1e-9, 1e-9)])
def test_zero_bias_conductance_of_a_chord_against_the_read_fails(above, below):
    with pytest.raises(MeasureError, match="do not fit"):
        offset.zero_bias_conductance(above, below)


@pytest.mark.parametrize("sigma", [3e-3, -3e-3])
def test_hand_errors_on_each_side_of_zero(sigma):
    conductances = {"level": {"zero": 5e-9}, "erased": {"zero": 1e-6}}
    hand = offset.hand_errors(sigma, conductances, 2, 4e6, LEVEL_CURRENT)
    rows = -sigma * (2e-6 + 5e-9)
    assert hand["one_rows"] == pytest.approx(100 * rows / LEVEL_CURRENT)
    assert hand["one_out"] == pytest.approx(100 * (rows - sigma / 4e6) / LEVEL_CURRENT)
    assert math.copysign(1, hand["one_out"]) == -math.copysign(1, sigma)


def test_tested_cell_seen_from_the_column():
    found = offset.tested_conductances(reads(3e-3), "plus_sigma", ["phase1", "phase2"])
    assert found["phase1"] == pytest.approx(LEVEL * 1e-9)
    assert found["phase2"] == pytest.approx(LEVEL * 1e-9)
    with pytest.raises(MeasureError, match="does not move"):
        offset.tested_conductances(reads(0.0), "plus_sigma", ["phase1"])


# DECKS

def test_sample_deck_draws_mismatch_only_with_a_seed(tmp_path):
    tt = study.corner("tt")
    found = offset.instances(readout.schematic(readout.PARAMS))
    seeded = offset.sample_deck(tt, 7, tmp_path / "readout.spice", found)
    nominal = offset.sample_deck(tt, None, tmp_path / "readout.spice", found)
    assert ".option seed=7" in seeded.splitlines()
    assert ".param MC_MM_SWITCH=1" in seeded.splitlines()
    assert not any(line.startswith(".option seed") for line in nominal.splitlines())
    assert ".param MC_MM_SWITCH=0" in nominal.splitlines()
    assert "xdut col col out vref prog vdd 0 readout" in seeded.splitlines()
    assert f"print {offset.probe(found['MLM'][0], 'delvto')}" in seeded.splitlines()


def test_verify_deck_puts_the_offset_between_vref_and_the_pin():
    deck, _ = offset.verify_deck(memristor.PARAMS, ["* corner"], offset.cases(3e-3, 7e-3))
    lines = deck.splitlines()
    assert "xdut col col out vref_pin prog vdd 0 readout" in lines
    assert "vref vref 0 0.9" in lines
    assert "voffset vref_pin vref 0" in lines
    assert "alter voffset dc = 0.003" in lines and "alter voffset dc = -0.003" in lines
    assert "alter voffset dc = 0.007" in lines
    assert "alter vrow1 dc = 1" in lines and "alter vrow2 dc = 0.9" in lines
    assert "vcol_row1 minus_row1 col 0" in lines
    assert "alter vhold_row1 dc = const.vc_level" in lines
    assert not any(line.startswith(("alter vhold_row2", "alter vhold_row3")) for line in lines)
