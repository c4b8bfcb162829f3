import math

import pytest

from assmeris import corners

import runners

devices = runners.load("devices")
FitError = devices.FitError

KP = 3e-6
VT = 0.7
N = 1.35


def sweep(start=-0.2, stop=2.0, step=0.005):
    count = round((stop - start) / step)
    return [start + step * k for k in range(count + 1)]


def square(vsg, kp=KP, vt=VT, curvature=0.0):
    """Square law above vt joined to a steep exponential below it, so that every point is positive."""
    return [kp * (v - vt) ** 2 * (1 + curvature * (v - vt)) if v > vt + 0.01 else kp * 1e-4 * math.exp((v - vt - 0.01) / 0.01)
            for v in vsg]


def exponential(vsg, n=N, temperature=27.0, i0=1e-15):
    ut = devices.thermal_voltage(temperature)
    return [i0 * math.exp(v / (n * ut)) for v in vsg]


# SQUARE LAW

def test_square_law_recovers_kp_and_vt():
    kp, vt = devices.square_law(sweep(), square(sweep()))
    assert kp == pytest.approx(KP, rel=1e-6)
    assert vt == pytest.approx(VT, abs=1e-6)


def test_square_law_of_an_nfet_sized_curve():
    kp, vt = devices.square_law(sweep(), square(sweep(), kp=1e-5, vt=0.45))
    assert kp == pytest.approx(1e-5, rel=1e-6)
    assert vt == pytest.approx(0.45, abs=1e-6)


def test_square_law_with_too_few_points_fails():
    with pytest.raises(FitError, match="at least 5"):
        devices.square_law([0.8, 0.9, 1.0, 1.1], [1e-8, 2e-8, 3e-8, 4e-8])


def test_square_law_window_off_the_sweep_fails():
    vsg = sweep(stop=1.0)
    with pytest.raises(FitError, match="runs off the sweep"):
        devices.square_law(vsg, square(vsg))


def test_square_law_window_just_inside_the_sweep():
    vsg = sweep(stop=VT + devices.STRONG[1] + 0.01)
    assert devices.square_law(vsg, square(vsg))[1] == pytest.approx(VT, abs=1e-6)


def test_square_law_with_no_point_in_the_window_fails():
    vsg = [0.0, 0.5, 0.9, 1.3, 1.7, 2.0]
    with pytest.raises(FitError, match="points in"):
        devices.square_law(vsg, square(vsg))


def test_square_law_non_monotonic_current_fails():
    vsg = sweep()
    current = square(vsg)
    index = vsg.index(min(vsg, key=lambda v: abs(v - (VT + 0.25))))
    current[index] = current[index - 1] * 0.9
    with pytest.raises(FitError, match="does not rise"):
        devices.square_law(vsg, current)


def test_square_law_falling_sweep_fails():
    vsg = sweep()
    with pytest.raises(FitError, match="sweep does not rise"):
        devices.square_law(vsg[::-1], square(vsg)[::-1])


def test_square_law_negative_current_in_the_window_fails():
    vsg = sweep()
    current = [-value for value in square(vsg)]
    with pytest.raises(FitError):
        devices.square_law(vsg, current)


def test_square_law_unequal_lengths_fail():
    with pytest.raises(FitError, match="abscissae"):
        devices.square_law(sweep(), square(sweep())[:-1])


def test_square_law_not_finite_fails():
    current = square(sweep())
    current[300] = math.nan
    with pytest.raises(FitError, match="not finite"):
        devices.square_law(sweep(), current)


def residual_of(curvature):
    """Relative rms residual of sqrt(Id) over the window at which the fit settles."""
    vsg = sweep()
    current = square(vsg, curvature=curvature)
    _, vt = devices.square_law(vsg, current)
    low, high = vt + devices.STRONG[0], vt + devices.STRONG[1]
    chosen = [(v, math.sqrt(i)) for v, i in zip(vsg, current) if low - 1e-9 <= v <= high + 1e-9]
    _, _, residual = devices.line_fit([v for v, _ in chosen], [r for _, r in chosen])
    return residual / (sum(r for _, r in chosen) / len(chosen)), vsg, current


def test_square_law_residual_just_inside_the_limit(monkeypatch):
    residual, vsg, current = residual_of(2.0)
    monkeypatch.setattr(devices, "SQRT_RESIDUAL", residual * 1.01)
    devices.square_law(vsg, current)


def test_square_law_residual_just_past_the_limit(monkeypatch):
    residual, vsg, current = residual_of(2.0)
    monkeypatch.setattr(devices, "SQRT_RESIDUAL", residual * 0.99)
    with pytest.raises(FitError, match="rms residual"):
        devices.square_law(vsg, current)


def test_square_law_that_does_not_settle_fails(monkeypatch):
    monkeypatch.setattr(devices, "MAX_ITERATIONS", 1)
    with pytest.raises(FitError, match="did not settle"):
        devices.square_law(sweep(), square(sweep(), curvature=2.0))


# SUBTHRESHOLD

@pytest.mark.parametrize("temperature", [-40.0, 27.0, 100.0])
def test_slope_factor_recovers_n(temperature):
    vsg = sweep()
    assert devices.slope_factor(vsg, exponential(vsg, temperature=temperature), 1.0, temperature) == \
        pytest.approx(N, rel=1e-9)


def test_slope_factor_window_off_the_sweep_fails():
    vsg = sweep(start=0.5)
    with pytest.raises(FitError, match="runs off the sweep"):
        devices.slope_factor(vsg, exponential(vsg), 1.0, 27.0)


def test_slope_factor_with_four_points_in_the_window_fails():
    vsg = [0.40, 0.45, 0.50, 0.55, 0.65, 2.0]
    with pytest.raises(FitError, match="4 points"):
        devices.slope_factor(vsg, exponential(vsg), 1.0, 27.0)


def test_slope_factor_with_five_points_in_the_window():
    vsg = [0.40, 0.45, 0.50, 0.55, 0.60, 2.0]
    assert devices.slope_factor(vsg, exponential(vsg), 1.0, 27.0) == pytest.approx(N, rel=1e-9)


def test_slope_factor_non_monotonic_fails():
    vsg = sweep()
    current = exponential(vsg)
    index = vsg.index(min(vsg, key=lambda v: abs(v - 0.5)))
    current[index] = current[index + 1] * 1.01
    with pytest.raises(FitError, match="does not rise"):
        devices.slope_factor(vsg, current, 1.0, 27.0)


def kinked(vsg):
    """Exponential with n = 1.35 below 0.5 V and 1.6 above, continuous at the kink."""
    ut = devices.thermal_voltage(27.0)
    return [1e-15 * math.exp(v / (1.35 * ut)) if v < 0.5 else
            1e-15 * math.exp(0.5 / (1.35 * ut) + (v - 0.5) / (1.6 * ut)) for v in vsg]


def test_slope_factor_residual_limit(monkeypatch):
    vsg = sweep()
    low, high = 1.0 - devices.WEAK[0], 1.0 - devices.WEAK[1]
    chosen = [(v, math.log(i)) for v, i in zip(vsg, kinked(vsg)) if low - 1e-9 <= v <= high + 1e-9]
    residual = devices.line_fit([v for v, _ in chosen], [y for _, y in chosen])[2]
    monkeypatch.setattr(devices, "LOG_RESIDUAL", residual * 1.01)
    devices.slope_factor(vsg, kinked(vsg), 1.0, 27.0)
    monkeypatch.setattr(devices, "LOG_RESIDUAL", residual * 0.99)
    with pytest.raises(FitError, match="rms residual"):
        devices.slope_factor(vsg, kinked(vsg), 1.0, 27.0)


def test_local_factor_recovers_n():
    vsg = sweep()
    assert devices.local_factor(vsg, exponential(vsg), 0.6, 27.0) == pytest.approx(N, rel=1e-9)


def test_local_factor_negative_current_fails():
    vsg = sweep()
    current = [-value for value in exponential(vsg)]
    with pytest.raises(FitError, match="not positive"):
        devices.local_factor(vsg, current, 0.6, 27.0)


# BODY EFFECT

PHI2 = 0.82
GAMMA = 0.47


def body_curve(vsb, vt0=1.03, gamma=GAMMA, phi2=PHI2):
    return [vt0 + gamma * (math.sqrt(phi2 + v) - math.sqrt(phi2)) for v in vsb]


def test_body_effect_recovers_gamma():
    vsb = [0.05 * k for k in range(35)]
    vt0, gamma = devices.body_effect(vsb, body_curve(vsb), PHI2)
    assert vt0 == pytest.approx(1.03, abs=1e-9)
    assert gamma == pytest.approx(GAMMA, rel=1e-9)


def test_body_effect_uses_only_its_window():
    vsb = [0.05 * k for k in range(35)]
    vt = body_curve(vsb)
    vt = [value + (0.2 * (bias - 0.9) if bias > 0.9 + 1e-9 else 0) for bias, value in zip(vsb, vt)]
    assert devices.body_effect(vsb, vt, PHI2)[1] == pytest.approx(GAMMA, rel=1e-9)


def test_body_effect_with_four_points_in_the_window_fails():
    vsb = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5]
    with pytest.raises(FitError, match="4 points"):
        devices.body_effect(vsb, body_curve(vsb), PHI2)


def test_body_effect_with_five_points_in_the_window():
    vsb = [0.0, 0.2, 0.4, 0.6, 0.8, 1.2]
    assert devices.body_effect(vsb, body_curve(vsb), PHI2)[1] == pytest.approx(GAMMA, rel=1e-9)


def test_body_effect_non_monotonic_fails():
    vsb = [0.1 * k for k in range(10)]
    vt = body_curve(vsb)
    vt[5] = vt[4] - 1e-3
    with pytest.raises(FitError, match="does not rise"):
        devices.body_effect(vsb, vt, PHI2)


def test_body_effect_wrong_sign_fails():
    vsb = [0.1 * k for k in range(10)]
    with pytest.raises(FitError, match="does not rise"):
        devices.body_effect(vsb, body_curve(vsb, gamma=-GAMMA), PHI2)


def test_body_effect_needs_positive_phi():
    vsb = [0.1 * k for k in range(10)]
    with pytest.raises(FitError, match="2 phiF"):
        devices.body_effect(vsb, body_curve(vsb), 0.0)


def test_body_effect_residual_limit(monkeypatch):
    vsb = [0.1 * k for k in range(10)]
    wobbly = [value + (0.002 if k % 2 else -0.002) + 0.3 * vsb[k] for k, value in enumerate(body_curve(vsb))]
    x = [math.sqrt(PHI2 + v) - math.sqrt(PHI2) for v in vsb]
    residual = devices.line_fit(x, wobbly)[2]
    monkeypatch.setattr(devices, "BODY_RESIDUAL", residual * 1.01)
    devices.body_effect(vsb, wobbly, PHI2)
    monkeypatch.setattr(devices, "BODY_RESIDUAL", residual * 0.99)
    with pytest.raises(FitError, match="rms residual"):
        devices.body_effect(vsb, wobbly, PHI2)


def test_local_slope_of_a_line():
    x = [0.05 * k for k in range(35)]
    assert devices.local_slope(x, [0.2 * value + 1 for value in x], 0.95) == pytest.approx(0.2)


def test_local_slope_at_the_edge_fails():
    x = [0.05 * k for k in range(35)]
    with pytest.raises(FitError, match="does not lie inside"):
        devices.local_slope(x, x, x[-1])


def test_local_slope_with_two_points_fails():
    x = [0.0, 0.1, 0.3, 0.5, 0.7, 0.9]
    with pytest.raises(FitError, match="2 points"):
        devices.local_slope(x, x, 0.2, span=0.1)


# COMPARISON

@pytest.mark.parametrize("ratio, flagged", [(1.0, False), (1.2, False), (1.2001, True), (0.8, False),
                                            (0.7999, True), (0.5, True), (2.0, True), (0.0, True),
                                            (-1.0, True), (math.nan, True)])
def test_off_limit(ratio, flagged):
    assert devices.off(ratio) is flagged


def test_table_lists_every_row_off_in_either_order():
    rows = [("a", "tt", 1.0, 1.0), ("b", "tt", 2.0, 1.0), ("c", "ff_hot", 0.5, 1.0)]
    for order in (rows, rows[::-1]):
        text = "\n".join(devices.table("x", order, 3))
        assert "b at tt" in text and "c at ff_hot" in text and "a at tt" not in text


# KIT DEVICES AT TT

# u0 Cox / 2 leaves out Abulk of pfet_01v8 and hvt and the mobility that lvt carries in its negative ua, so the
# runner lists all three PMOS flavours as off in Kp at tt.
KP_BELOW_HAND = ("pfet_01v8", "pfet_01v8_hvt")
KP_ABOVE_HAND = ("pfet_01v8_lvt",)


@pytest.fixture(scope="module")
def rows_at_tt(tmp_path_factory):
    scratch = tmp_path_factory.mktemp("devices")
    (corner,) = [corner for corner in corners.corners() if corner["name"] == "tt"]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(devices, "RUNS", scratch / "runs")
        results = {(flavour, "tt"): devices.characterise(flavour, cell, corner) for flavour, cell in devices.DEVICES}
    return devices.figure_rows(results, ["tt"])


def test_fitted_threshold_is_within_the_limit_of_its_hand_value(rows_at_tt):
    assert [flavour for flavour, *_ in rows_at_tt["vt"]] == [flavour for flavour, _ in devices.DEVICES]
    for flavour, _, fitted, hand in rows_at_tt["vt"]:
        assert fitted == pytest.approx(hand, rel=devices.OFF_LIMIT), flavour
    assert devices.table("|Vt|", rows_at_tt["vt"], 4)[-2] == "More than 20% off the hand value: none."


def test_fitted_kp_is_within_the_limit_or_listed_off(rows_at_tt):
    assert [flavour for flavour, *_ in rows_at_tt["kp"]] == [flavour for flavour, _ in devices.DEVICES]
    for flavour, _, fitted, hand in rows_at_tt["kp"]:
        if flavour in KP_BELOW_HAND:
            assert fitted < hand * (1 - devices.OFF_LIMIT), flavour
        elif flavour in KP_ABOVE_HAND:
            assert fitted > hand * (1 + devices.OFF_LIMIT), flavour
        else:
            assert fitted == pytest.approx(hand, rel=devices.OFF_LIMIT), flavour
    assert devices.table("Kp", rows_at_tt["kp"], 4)[-2] == (
        "More than 20% off the hand value: pfet_01v8 at tt, pfet_01v8_hvt at tt, pfet_01v8_lvt at tt.")


# MODEL FILES

MODELS = """* a comment
.subckt sky130_fd_pr__pfet_test d g s b mult=1
.param l = 1 w = 1 nf = 1
Mtest d g s b ptest_model l = {l} w = {w}
* + mulu0 = 2
+ delvto = {sw_shift*(0.02*8/l+0.98)+sw_mm*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)}
.ends
.model ptest_model.2 pmos
+ level = 54 lmin = 8e-6 lmax = 2.02e-5 wmin = 1e-6 wmax = 3e-6 binunit = 2
+ toxe = 4.23e-9 ndep = 1.7e17 lint = {-1.0e-8-sw_polycd} wint = 5e-9
+ vth0 = -1.0 wvth0 = 4e-8 u0 = 0.014 wu0 = -8e-9 k1 = 0.4 lk1 = 1e-7
.model ptest_model.1 pmos
+ level = 54 lmin = 4e-6 lmax = 8e-6 wmin = 1e-6 wmax = 3e-6 binunit = 2
+ toxe = 4.23e-9 vth0 = -0.9
"""

PARAMS = """.param sw_polycd = {0.0+corner_factor*-5.5e-09} + process_mc_factor*mc_pr_switch*agauss(0,1.5e-09,1)
.param sw_shift = {0.0+corner_factor*-0.01} ; a comment
.param
+ sw_mm = 5e-3
+ corner_factor = 1 mc_mm_switch = 0
"""


def test_models_are_parsed():
    subckts, models = devices.parse_models(MODELS)
    subckt = subckts["sky130_fd_pr__pfet_test"]
    assert subckt["model"] == "ptest_model"
    assert "delvto" in subckt["instance"] and "mulu0" not in subckt["instance"]
    assert sorted(entry["bin"] for entry in models["ptest_model"]) == [1, 2]


def test_continuation_before_any_line_fails():
    with pytest.raises(FitError, match="continuation"):
        devices.parse_models("+ vth0 = 1\n")


def test_delvto_is_evaluated():
    subckts, _ = devices.parse_models(MODELS)
    names = dict(devices.parse_params(PARAMS), l=20.0, w=2.0, mult=1.0)
    value = devices.evaluate(subckts["sky130_fd_pr__pfet_test"]["instance"]["delvto"], names)
    assert value == pytest.approx(-0.01 * (0.02 * 8 / 20 + 0.98))


@pytest.mark.parametrize("text, value", [("4.23E-9", 4.23e-9), ("1.5u", 1.5e-6), ("2meg", 2e6), ("-3", -3.0),
                                         ("2*x+1", 7.0), ("sqrt(x+1)", 2.0), ("-x^2", -9.0),
                                         ("agauss(0,1,1)*x", 0.0), ("exp(0)", 1.0)])
def test_expressions(text, value):
    assert devices.evaluate(text, {"x": "3"}) == pytest.approx(value)


@pytest.mark.parametrize("text, message", [("y+1", "unknown parameter"), ("x", "through itself"),
                                           ("x +* ", "unreadable"), ("x.real", "unreadable"),
                                           ("open(1)", "unreadable")])
def test_bad_expressions_fail(text, message):
    with pytest.raises(FitError, match=message):
        devices.evaluate(text, {"x": "x+1"} if message == "through itself" else {"x": "3"})


def test_bin_boundaries_in_either_order():
    _, models = devices.parse_models(MODELS)
    bins = models["ptest_model"]
    for order in (bins, bins[::-1]):
        assert devices.find_bin(order, 8e-6, 2e-6)["bin"] == 2
        assert devices.find_bin(order, 8 * 1e-6, 1 * 1e-6)["bin"] == 2
        assert devices.find_bin(order, 7.99e-6, 2e-6)["bin"] == 1
        assert devices.find_bin(order, 4e-6, 2e-6)["bin"] == 1


@pytest.mark.parametrize("length, width", [(2.02e-5, 2e-6), (3.9e-6, 2e-6), (1e-5, 3e-6), (1e-5, 0.9e-6)])
def test_size_outside_every_bin_fails(length, width):
    _, models = devices.parse_models(MODELS)
    with pytest.raises(FitError, match="0 bins"):
        devices.find_bin(models["ptest_model"], length, width)


def test_overlapping_bins_fail():
    _, models = devices.parse_models(MODELS)
    twice = models["ptest_model"] + [dict(models["ptest_model"][0], bin=3)]
    with pytest.raises(FitError, match="2 bins"):
        devices.find_bin(twice, 1e-5, 2e-6)


def test_binned_parameters_and_effective_size():
    _, models = devices.parse_models(MODELS)
    entry = devices.find_bin(models["ptest_model"], 2e-5, 2e-6)
    names = devices.parse_params(PARAMS)
    leff, weff = devices.effective_size(entry, names, 2e-5, 2e-6)
    assert leff == pytest.approx(2e-5 + 2 * (1e-8 + -5.5e-9))
    assert weff == pytest.approx(2e-6 - 1e-8)
    assert devices.binned(entry, "vth0", names, leff, weff) == pytest.approx(-1.0 + 4e-8 / weff)
    assert devices.binned(entry, "k1", names, leff, weff) == pytest.approx(0.4 + 1e-7 / leff)
    micron = dict(entry, binunit="1")
    assert devices.binned(micron, "vth0", names, leff, weff) == pytest.approx(-1.0 + 4e-8 * 1e-6 / weff)


def test_surface_potential_of_the_kit_doping():
    assert devices.surface_potential(1.7e17, 30.0) == pytest.approx(0.819, abs=0.002)


# SIMULATOR OUTPUT

def test_sweep_is_read():
    text = " v-sweep         i(vm0)          i(vm1)\n" + "".join(
        f" {0.1 * k:.8e}  {1e-9 * k:.8e}  {2e-9 * k:.8e}\n" for k in range(6))
    vsg, currents = devices.read_sweep(text, 2)
    assert vsg[-1] == pytest.approx(0.5) and currents[1][-1] == pytest.approx(1e-8)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time i(vm0)\n" + " 0 1\n" * 6, "header"),
    (" v-sweep i(vm0)\n" + " 0 1\n" * 6, "header"),
    (" v-sweep i(vm0) i(vm1)\n" + " 0 1 2\n" * 5 + " 0 1\n", "garbled"),
    (" v-sweep i(vm0) i(vm1)\n" + " 0 1 2\n" * 5 + " 0 1 nan\n", "garbled"),
    (" v-sweep i(vm0) i(vm1)\n" + " 0 1 2\n" * 5 + " 0 1 x\n", "unreadable"),
    (" v-sweep i(vm0) i(vm1)\n" + " 0 1 2\n" * 4, "4 points"),
])
def test_garbled_sweep_fails(text, message):
    with pytest.raises(FitError, match=message):
        devices.read_sweep(text, 2)


def test_show_is_read():
    log = (" BSIM4v5: Berkeley Short Channel IGFET Model-4\n     device m.x0s0.msky130_fd_pr_\n"
           "      model x0s0:phighvt_model.25\n      model             ?????????\n"
           "       leff           2.00235e-05\n       weff           1.98127e-06\n")
    assert devices.read_show(log) == ("phighvt_model", 25, 2.00235e-05, 1.98127e-06)


def test_missing_show_fails():
    with pytest.raises(FitError, match="no model bin"):
        devices.read_show("      model             ?????????\n       leff 1e-6\n")


# DECKS

def test_pfet_deck_has_a_copy_for_every_bias():
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    segments = [{"w": 2.0, "l": 15.0}, {"w": 2.0, "l": 15.0}]
    text = devices.deck("pfet_01v8_hvt", segments, corner)
    count = len(devices.VSB_STEPS)
    assert text.count("sky130_fd_pr__pfet_01v8_hvt w=2 l=15") == 2 * count
    assert "X0s0 n0_1 g0 a0 body" in text and "X0s1 d0 g0 n0_1 body" in text
    assert "eg0 g0 s0 0 sweep 1" in text and "vd0 d0 s0 -1.2" in text and "vbody body 0 {vdd}" in text
    assert f"vs{count - 1} s{count - 1} 0 {{vdd-{devices.VSB_STEPS[-1]:g}}}" in text
    assert "show m.x0s0.msky130_fd_pr__pfet_01v8_hvt : model leff weff" in text
    assert "wrdata sweep.txt " + " ".join(f"i(vm{index})" for index in range(count)) + "\n" in text


def test_nfet_deck_has_one_copy_with_the_body_on_ground():
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    text = devices.deck("nfet_01v8", [{"w": 1.0, "l": 10.0}], corner)
    assert text.count("sky130_fd_pr__nfet_01v8 w=1 l=10") == 1
    assert "vbody body 0 0" in text and "eg0 g0 s0 sweep 0 1" in text and "vm0 a0 s0 0" in text
    assert "vd0 d0 s0 1.2" in text


def test_sizes_follow_the_cell_parameters():
    from dataclasses import replace
    params = replace(devices.PARAMS, m1_w=3.0, m1_l=30.0)
    segments = devices.sizes(params, "M1", "pfet_01v8")
    assert [segment["l"] for segment in segments] == [15.0, 15.0]
    assert all(segment["w"] == 3.0 and segment["model"] == "sky130_fd_pr__pfet_01v8" for segment in segments)
