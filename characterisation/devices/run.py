#!/usr/bin/env python3
import argparse
import ast
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, kit, study  # noqa: E402
from assmeris.cells.memristor import PARAMS  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.ngspice import SimulationError, simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "devices"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/devices/run.py"

# Each flavour is measured at the size of the cell device named beside it
DEVICES = [("pfet_01v8", "M1"), ("pfet_01v8_hvt", "M1"), ("pfet_01v8_lvt", "M2"), ("nfet_01v8", "M4")]
WORKERS = 2
GMIN = 1e-18                                  # S

# BIASES
VSD = 1.2                                     # V, drain below source (above for the nfet)
SWEEP = (-0.8, 2.0, 0.005)                    # V, Vsg from, to, step
VSB_STEPS = [round(0.05 * k, 2) for k in range(35)]  # V, source below the well, 0 to 1.7 V
BODY_FIT = (0.0, 0.9)                         # V, Vsb range of the gamma fit
STRONG = (0.15, 0.40)                         # V above |Vt|, square-law window
# The local n of pfet_01v8 and pfet_01v8_hvt is flat only from about 0.7 V to 0.4 V below |Vt| and rises towards
# threshold, so the subthreshold window stays that far down.
WEAK = (0.60, 0.40)                           # V below |Vt|, subthreshold window
LOCAL_N = (0.5, 0.3, 0.15)                    # V below |Vt|, points of the local slope factor
LOCAL_SPAN = 0.025                            # V either side of each
SLOPE_SPAN = 0.1                              # V either side of the working bias for dVt/dVsb

# FIT LIMITS
MIN_POINTS = 5
MAX_ITERATIONS = 30
VT_TOLERANCE = 1e-4                           # V
SQRT_RESIDUAL = 0.01                          # rms residual of sqrt(Id) over its window mean
LOG_RESIDUAL = 0.05                           # rms residual of ln(Id)
BODY_RESIDUAL = 0.005                         # V, rms residual of the gamma fit
OFF_LIMIT = 0.2                               # a hand value further off than this is listed

# PHYSICS
Q = 1.602176634e-19
BOLTZMANN = 1.380649e-23
EPS0 = 8.8541878128e-12
EPS_SI = 11.7 * EPS0


class FitError(Exception):
    """Data from which a figure cannot be taken."""


# FITS

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / Q


def _check_curve(x, y, what):
    if len(x) != len(y):
        raise FitError(f"{what}: {len(x)} abscissae for {len(y)} values")
    if len(x) < MIN_POINTS:
        raise FitError(f"{what}: {len(x)} points, at least {MIN_POINTS} needed")
    if not all(math.isfinite(value) for value in list(x) + list(y)):
        raise FitError(f"{what}: a value that is not finite")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise FitError(f"{what}: the sweep does not rise at every point")


def line_fit(x, y):
    """Least-squares intercept, slope and rms residual of y against x."""
    count = len(x)
    if count < 2:
        raise FitError("a line needs two points")
    mean_x, mean_y = sum(x) / count, sum(y) / count
    sxx = sum((a - mean_x) ** 2 for a in x)
    if sxx == 0:
        raise FitError("every abscissa is the same")
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sxx
    intercept = mean_y - slope * mean_x
    residual = math.sqrt(sum((b - intercept - slope * a) ** 2 for a, b in zip(x, y)) / count)
    return intercept, slope, residual


def _window(x, y, low, high, what):
    chosen = [(a, b) for a, b in zip(x, y) if low - 1e-9 <= a <= high + 1e-9]
    if low < x[0] - 1e-9 or high > x[-1] + 1e-9:
        raise FitError(f"{what}: window {low:.3f} V to {high:.3f} V runs off the sweep ({x[0]:.3f} V to {x[-1]:.3f} V)")
    if len(chosen) < MIN_POINTS:
        raise FitError(f"{what}: {len(chosen)} points in {low:.3f} V to {high:.3f} V, at least {MIN_POINTS} needed")
    xs, ys = [a for a, _ in chosen], [b for _, b in chosen]
    if any(b <= a for a, b in zip(ys, ys[1:])):
        raise FitError(f"{what}: the current does not rise at every point of {low:.3f} V to {high:.3f} V")
    return xs, ys


def square_law(vsg, current, window=STRONG):
    """Kp (A/V^2) and |Vt| (V) from sqrt(Id) = sqrt(Kp) (Vsg - |Vt|) over Vsg from |Vt| + window[0] to |Vt| + window[1].

    The window follows the threshold it gives, from the extrapolation at the steepest point of sqrt(Id).
    """
    _check_curve(vsg, current, "square law")
    # below threshold the source junction's leakage can make the current negative, which only the window may not be
    roots = [math.sqrt(max(value, 0.0)) for value in current]
    steepest = max(range(1, len(vsg) - 1), key=lambda k: (roots[k + 1] - roots[k - 1]) / (vsg[k + 1] - vsg[k - 1]))
    slope = (roots[steepest + 1] - roots[steepest - 1]) / (vsg[steepest + 1] - vsg[steepest - 1])
    if slope <= 0:
        raise FitError("square law: sqrt(Id) never rises")
    vt = vsg[steepest] - roots[steepest] / slope
    for _ in range(MAX_ITERATIONS):
        xs, ys = _window(vsg, current, vt + window[0], vt + window[1], "square law")
        if min(ys) <= 0:
            raise FitError("square law: a current that is not positive in the window")
        intercept, slope, residual = line_fit(xs, [math.sqrt(value) for value in ys])
        if slope <= 0:
            raise FitError("square law: sqrt(Id) falls over the window")
        found = -intercept / slope
        if abs(found - vt) < VT_TOLERANCE:
            mean = sum(math.sqrt(value) for value in ys) / len(ys)
            if residual > SQRT_RESIDUAL * mean:
                raise FitError(f"square law: rms residual {residual / mean:.2%} of sqrt(Id), above {SQRT_RESIDUAL:.0%}")
            return slope ** 2, found
        vt = found
    raise FitError(f"square law: the threshold did not settle within {MAX_ITERATIONS} windows")


def slope_factor(vsg, current, vt, temperature_c, window=WEAK):
    """Subthreshold slope factor n from ln(Id) = a + Vsg / (n UT) over Vsg from vt - window[0] to vt - window[1]."""
    _check_curve(vsg, current, "subthreshold")
    xs, ys = _window(vsg, current, vt - window[0], vt - window[1], "subthreshold")
    if min(ys) <= 0:
        raise FitError("subthreshold: a current that is not positive")
    _, slope, residual = line_fit(xs, [math.log(value) for value in ys])
    if residual > LOG_RESIDUAL:
        raise FitError(f"subthreshold: rms residual {residual:.3f} of ln(Id), above {LOG_RESIDUAL}")
    return 1 / (slope * thermal_voltage(temperature_c))


def body_effect(vsb, vt, phi2, window=BODY_FIT):
    """Vt0 and gamma from Vt = Vt0 + gamma (sqrt(2 phiF + Vsb) - sqrt(2 phiF)), phi2 = 2 phiF, over vsb in window."""
    _check_curve(vsb, vt, "body effect")
    if phi2 <= 0:
        raise FitError(f"body effect: 2 phiF must be positive, not {phi2}")
    chosen = [(a, b) for a, b in zip(vsb, vt) if window[0] - 1e-9 <= a <= window[1] + 1e-9]
    if len(chosen) < MIN_POINTS:
        raise FitError(f"body effect: {len(chosen)} points in {window[0]} V to {window[1]} V, "
                       f"at least {MIN_POINTS} needed")
    if any(b <= a for (_, a), (_, b) in zip(chosen, chosen[1:])):
        raise FitError("body effect: |Vt| does not rise with the reverse bias at every point")
    x = [math.sqrt(phi2 + a) - math.sqrt(phi2) for a, _ in chosen]
    vt0, gamma, residual = line_fit(x, [b for _, b in chosen])
    if residual > BODY_RESIDUAL:
        raise FitError(f"body effect: rms residual {residual * 1e3:.1f} mV, above {BODY_RESIDUAL * 1e3:.0f} mV")
    return vt0, gamma


def local_slope(x, y, at, span=SLOPE_SPAN):
    """Slope of y against x from a line through the points within span of at, with points on both sides."""
    _check_curve(x, y, "local slope")
    chosen = [(a, b) for a, b in zip(x, y) if abs(a - at) <= span + 1e-9]
    if not any(a < at for a, _ in chosen) or not any(a > at for a, _ in chosen):
        raise FitError(f"local slope: {at:.3f} does not lie inside the data ({x[0]:.3f} to {x[-1]:.3f})")
    if len(chosen) < 3:
        raise FitError(f"local slope: {len(chosen)} points within {span} of {at:.3f}, at least 3 needed")
    return line_fit([a for a, _ in chosen], [b for _, b in chosen])[1]


def local_factor(vsg, current, at, temperature_c, span=LOCAL_SPAN):
    """Slope factor n from the slope of ln(Id) within span of one Vsg."""
    chosen = [(a, b) for a, b in zip(vsg, current) if abs(a - at) <= span + 1e-9]
    if any(b <= 0 for _, b in chosen):
        raise FitError(f"local slope factor: a current that is not positive near {at:.3f} V")
    slope = local_slope([a for a, _ in chosen], [math.log(b) for _, b in chosen], at, span)
    if slope <= 0:
        raise FitError(f"local slope factor: ln(Id) falls near {at:.3f} V")
    return 1 / (slope * thermal_voltage(temperature_c))


def off(ratio, limit=OFF_LIMIT):
    """Whether a fitted value lies more than limit away from its hand value."""
    if not math.isfinite(ratio) or ratio <= 0:
        return True
    return abs(ratio - 1) > limit + 1e-12


# MODEL FILES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "mil": 25.4e-6}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")


def logical_lines(text):
    """SPICE lines with their continuations joined, lower case, without comment lines or ; comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FitError("a continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pairs(text):
    return {key: value.strip("{}").strip() for key, value in PAIR.findall(text)}


def parse_models(text):
    """Subcircuits (parameters and the model that their transistor names) and the bins of each model."""
    subckts, models, current = {}, {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = {"name": words[1], "params": {}, "model": None, "instance": {}}
            subckts[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif words[0] == ".param" and current is not None:
            current["params"].update(pairs(line))
        elif words[0].startswith("m") and current is not None and len(words) > 5:
            current["model"] = words[5]
            current["instance"] = pairs(" ".join(words[6:]))
        elif words[0] == ".model" and len(words) > 2:
            base, _, number = words[1].rpartition(".")
            if base and number.isdigit():
                models.setdefault(base, []).append(dict(pairs(" ".join(words[3:])), bin=int(number), type=words[2]))
    return subckts, models


def parse_params(text):
    """Names and expressions of every .param line."""
    found = {}
    for line in logical_lines(text):
        if line.startswith(".param"):
            found.update(pairs(line[len(".param"):]))
    return found


def number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise FitError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs, "log": math.log,
             # statistical draws at their centre; every one is multiplied by a switch that is off here
             "agauss": lambda mean, *rest: mean, "gauss": lambda mean, *rest: mean}


def evaluate(expression, names, seen=()):
    """Value of a SPICE parameter expression; names maps each name to a number or an expression."""
    try:
        return number(expression)
    except FitError:
        pass
    try:
        tree = ast.parse(expression.strip().lower().replace("^", "**"), mode="eval")
    except SyntaxError:
        raise FitError(f"unreadable expression {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right, ast.Mult: lambda: left * right,
                          ast.Div: lambda: left / right, ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Name):
            if node.id in seen:
                raise FitError(f"parameter {node.id} is defined through itself")
            if node.id not in names:
                raise FitError(f"unknown parameter {node.id} in {expression!r}")
            value = names[node.id]
            return value if isinstance(value, float) else evaluate(value, names, seen + (node.id,))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
            return FUNCTIONS[node.func.id](*[walk(argument) for argument in node.args])
        raise FitError(f"unreadable expression {expression!r}")

    return walk(tree)


def find_bin(bins, length, width):
    """The bin whose lmin <= L < lmax and wmin <= W < wmax (metres), as ngspice picks it."""
    found = []
    for entry in bins:
        lmin, lmax, wmin, wmax = (number(entry[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
        if lmin * (1 - 1e-9) <= length < lmax * (1 - 1e-9) and wmin * (1 - 1e-9) <= width < wmax * (1 - 1e-9):
            found.append(entry)
    if len(found) != 1:
        raise FitError(f"{len(found)} bins hold L = {length:g} m, W = {width:g} m")
    return found[0]


def binned(entry, name, names, leff, weff):
    """A BSIM4 parameter with its length, width and area terms at Leff and Weff (metres)."""
    scale = 1e-6 if number(entry.get("binunit", "1")) == 1 else 1.0
    value = evaluate(entry[name], names)
    for prefix, factor in (("l", scale / leff), ("w", scale / weff), ("p", scale ** 2 / (leff * weff))):
        if prefix + name in entry:
            value += evaluate(entry[prefix + name], names) * factor
    return value


def effective_size(entry, names, length, width):
    """BSIM4's Leff and Weff (metres) for a drawn L and W, without the bias terms."""
    def get(key, default="0"):
        return evaluate(entry.get(key, default), names)
    lnew, wnew = length + get("xl"), width + get("xw")
    dl = (get("lint") + get("ll") / lnew ** get("lln", "1") + get("lw") / wnew ** get("lwn", "1")
          + get("lwl") / (lnew ** get("lln", "1") * wnew ** get("lwn", "1")))
    dw = (get("wint") + get("wl") / lnew ** get("wln", "1") + get("ww") / wnew ** get("wwn", "1")
          + get("wwl") / (lnew ** get("wln", "1") * wnew ** get("wwn", "1")))
    return lnew - 2 * dl, wnew - 2 * dw


def surface_potential(ndep_cm3, tnom_c):
    """2 phiF as BSIM4 takes it: 0.4 V + UT ln(Ndep / ni) at tnom."""
    tnom = tnom_c + 273.15
    vtm = BOLTZMANN * tnom / Q
    gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    ni = 1.45e10 * (tnom / 300.15) * math.sqrt(tnom / 300.15) * math.exp(21.5565981 - gap / (2 * vtm))
    return 0.4 + vtm * math.log(ndep_cm3 / ni)


_KIT = {}


def kit_files(process):
    """Subcircuits, models and global parameters of the kit at one process corner (read once)."""
    if process not in _KIT:
        combined = kit.kit_path("sky130") / "libs.tech" / "combined" / "continuous"
        subckts, models = parse_models((combined / "models_fet.spice").read_text())
        names = parse_params((combined / "models_global.spice").read_text())
        names.update(parse_params((combined / f"parameters_fet_{process}.spice").read_text()))
        # the header's switches, which these runs leave at their defaults
        names.update({"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0, "process_mc_factor": 1.0,
                      "mismatch_factor": 1.0})
        _KIT[process] = (subckts, models, names)
    return _KIT[process]


def hand_values(flavour, segment, corner):
    """Bin, effective size and the hand values of one gate segment (w, l in um) at a corner."""
    subckts, models, names = kit_files(corner["process"])
    subckt = subckts.get(f"sky130_fd_pr__{flavour}")
    if subckt is None or subckt["model"] not in models:
        raise FitError(f"no subcircuit or model for {flavour} in the kit")
    local = {**names, **subckt["params"], "l": segment["l"], "w": segment["w"], "mult": 1.0, "nf": 1.0}
    entry = find_bin(models[subckt["model"]], segment["l"] * 1e-6, segment["w"] * 1e-6)
    leff, weff = effective_size(entry, local, segment["l"] * 1e-6, segment["w"] * 1e-6)
    delvto = evaluate(subckt["instance"].get("delvto", "0"), local)
    toxe = evaluate(entry["toxe"], local)
    cox = 3.9 * EPS0 / toxe
    u0, vth0, k1 = (binned(entry, name, local, leff, weff) for name in ("u0", "vth0", "k1"))
    ndep = evaluate(entry["ndep"], local)
    tnom = evaluate(entry.get("tnom", "27"), local)
    phi2 = surface_potential(ndep, tnom)
    vt = abs(vth0 + delvto)

    # Terms that the hand values leave out, for the notes: the threshold's temperature term, mobility at the
    # corner's temperature with its degradation at the middle of the square-law window (mobmod 0, Vsb = 0), the
    # long-channel bulk-charge factor, and n as BSIM4 forms it from nfactor.
    ua, ub, ua1, ub1, ute, a0, k2, kt1, nfactor = (binned(entry, name, local, leff, weff) for name in
                                                   ("ua", "ub", "ua1", "ub1", "ute", "a0", "k2", "kt1", "nfactor"))
    warming = (corner["temp"] + 273.15) / (tnom + 273.15) - 1
    kt1_term = (kt1 + evaluate(entry.get("kt1l", "0"), local) / leff) * warming
    field = (sum(STRONG) / 2 + 2 * (vt + kt1_term)) / toxe
    mobility = (1 + warming) ** ute / (1 + (ua + ua1 * warming) * field + (ub + ub1 * warming) * field ** 2)
    abulk = 1 + a0 * k1 / (2 * math.sqrt(phi2))
    depletion = math.sqrt(2 * EPS_SI * phi2 / (Q * ndep * 1e6))
    return {
        "model": subckt["model"], "bin": entry["bin"], "leff": leff, "weff": weff, "toxe": toxe, "cox": cox,
        "u0": u0, "u0_bin": evaluate(entry["u0"], local), "vth0": vth0, "vth0_bin": evaluate(entry["vth0"], local),
        "delvto": delvto, "k1": k1, "ndep": ndep, "tnom": tnom, "phi2": phi2,
        "kp_square": u0 * cox / 2, "vt": vt, "mobility": mobility, "abulk": abulk, "k2": k2, "kt1_term": kt1_term,
        "n_nfactor": 1 + nfactor * EPS_SI / depletion / cox,
        "gamma_doping": math.sqrt(2 * Q * EPS_SI * ndep * 1e6) / cox,
    }


# DECKS

def sizes(params, cell_device, flavour):
    """The gate segments of a flavour at the cell device's W and L, as the schematic lists them."""
    prefix = cell_device.lower()
    mos = Mos(cell_device, flavour, getattr(params, f"{prefix}_w"), getattr(params, f"{prefix}_l"))
    return mos.devices(drain="D", gate="G", source="S", body="B")


def biases(flavour):
    return VSB_STEPS if flavour.startswith("pfet") else [0.0]


def deck(flavour, segments, corner):
    """One Vsg sweep of a device at every source-to-well bias, each its own copy with an ammeter in its source."""
    pmos = flavour.startswith("pfet")
    copies = []
    for index, vsb in enumerate(biases(flavour)):
        nodes = [f"a{index}"] + [f"n{index}_{k}" for k in range(1, len(segments))] + [f"d{index}"]
        rows = [{"name": f"{index}s{k}", "d": nodes[k + 1], "g": f"g{index}", "s": nodes[k], "b": "body",
                 "model": f"sky130_fd_pr__{flavour}", "w": segment["w"], "l": segment["l"]}
                for k, segment in enumerate(segments)]
        copies.append({"vsb": vsb, "rows": rows})
    return render("characterisation/devices.sp.j2", flavour=flavour, corner=corner["name"],
                  header=corners.header(corner), gmin=GMIN, pmos=pmos, drain=-VSD if pmos else VSD, copies=copies,
                  sweep=SWEEP)


def read_sweep(text, count):
    """Vsg and the source current of each bias from the wrdata file of a sweep."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise FitError("the sweep file is empty")
    header = lines[0].split()
    wanted = [f"i(vm{index})" for index in range(count)]
    if not header or header[0] != "v-sweep" or header[1:] != wanted:
        raise FitError(f"sweep header {lines[0]!r} is not v-sweep and {' '.join(wanted)}")
    rows = []
    for number_, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"sweep line {number_} unreadable: {line!r}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise FitError(f"sweep line {number_} garbled: {line!r}")
        rows.append(values)
    if len(rows) < MIN_POINTS:
        raise FitError(f"the sweep has {len(rows)} points")
    return [row[0] for row in rows], [[row[index + 1] for row in rows] for index in range(count)]


def read_show(log):
    """Model bin, Leff and Weff that ngspice printed for the first copy."""
    model = re.search(r"^\s*model\s+\S+:(\S+)\.(\d+)\s*$", log, re.MULTILINE)
    leff = re.search(r"^\s*leff\s+(\S+)\s*$", log, re.MULTILINE)
    weff = re.search(r"^\s*weff\s+(\S+)\s*$", log, re.MULTILINE)
    if not (model and leff and weff):
        raise FitError("ngspice printed no model bin, leff and weff")
    return model.group(1), int(model.group(2)), float(leff.group(1)), float(weff.group(1))


# RUNS

def characterise(flavour, cell_device, corner):
    segments = sizes(PARAMS, cell_device, flavour)
    folder = RUNS / corner["name"] / flavour
    log = simulate(folder, deck(flavour, segments, corner))

    hands = [hand_values(flavour, segment, corner) for segment in segments]
    hand = hands[0]
    if any(other["bin"] != hand["bin"] for other in hands):
        raise FitError(f"{flavour}: the gate segments fall in different bins")
    model, number_, leff, weff = read_show(log)
    if (model, number_) != (hand["model"], hand["bin"]):
        raise FitError(f"{flavour}: ngspice used {model}.{number_}, the model files give {hand['model']}.{hand['bin']}")
    if abs(leff / hand["leff"] - 1) > 1e-4 or abs(weff / hand["weff"] - 1) > 1e-4:
        raise FitError(f"{flavour}: ngspice's Leff {leff:g} and Weff {weff:g} differ from the model files' "
                       f"{hand['leff']:g} and {hand['weff']:g}")

    vsg, currents = read_sweep((folder / "sweep.txt").read_text(), len(biases(flavour)))
    width = segments[0]["w"]
    length = sum(segment["l"] for segment in segments)
    squares = width / length
    fits = [square_law(vsg, current) for current in currents]
    kp, vt = fits[0]
    figures = {
        "squares": squares, "width": width, "length": length,
        "kp": kp, "kp_square": kp / squares, "vt": vt,
        "n": slope_factor(vsg, currents[0], vt, corner["temp"]),
        "local_n": [local_factor(vsg, currents[0], vt - below, corner["temp"]) for below in LOCAL_N],
    }
    if flavour.startswith("pfet"):
        vsb = biases(flavour)
        thresholds = [found for _, found in fits]
        vt0, gamma = body_effect(vsb, thresholds, hand["phi2"])
        working = corner["vdd"] - (benches.VREF + PARAMS.read_voltage)
        figures.update(vt0=vt0, gamma=gamma, working_vsb=working,
                       slope=local_slope(vsb, thresholds, working),
                       body_spread=max(abs(found - vt0 - gamma * (math.sqrt(hand["phi2"] + bias)
                                                                 - math.sqrt(hand["phi2"])))
                                       for bias, found in zip(vsb, thresholds)))
    return figures, hand


# TABLES

def figure_rows(results, names):
    """Fitted and hand value of each figure, device by device."""
    rows = {key: [] for key in ("kp", "kp_square", "vt", "gamma", "slope", "n")}
    for flavour, _ in DEVICES:
        for name in names:
            found, hand = results[(flavour, name)]
            rows["kp"].append((flavour, name, found["kp"] * 1e6, hand["kp_square"] * found["squares"] * 1e6))
            rows["kp_square"].append((flavour, name, found["kp_square"] * 1e6, hand["kp_square"] * 1e6))
            rows["vt"].append((flavour, name, found["vt"], hand["vt"]))
            rows["n"].append((flavour, name, found["n"], 1 + hand["k1"] / (2 * math.sqrt(hand["phi2"]))))
            if "gamma" in found:
                rows["gamma"].append((flavour, name, found["gamma"], hand["k1"]))
                rows["slope"].append((flavour, name, found["slope"],
                                      hand["k1"] / (2 * math.sqrt(hand["phi2"] + found["working_vsb"]))))
    return rows


def table(title, rows, digits):
    lines = [f"## {title}", "", "| device | corner | fitted | hand | ratio |", "|---|---|---|---|---|"]
    flagged = []
    for flavour, corner, fitted, hand in rows:
        ratio = fitted / hand
        lines.append(f"| {flavour} | {corner} | {fitted:.{digits}g} | {hand:.{digits}g} | {ratio:.3f} |")
        if off(ratio):
            flagged.append(f"{flavour} at {corner}")
    lines.append("")
    lines.append(f"More than {OFF_LIMIT:.0%} off the hand value: {', '.join(flagged) if flagged else 'none'}.")
    return lines + [""]


def report(results, names, generated):
    rows = figure_rows(results, names)
    sizes_text = ", ".join(f"{flavour} {results[(flavour, names[0])][0]['width']:g}/"
                           f"{results[(flavour, names[0])][0]['length']:g} um ({cell})" for flavour, cell in DEVICES)
    lines = [generated, "",
             f"Sizes from PARAMS: {sizes_text}. Drain {VSD:g} V from the source, well on the corner's VDD, "
             f"gmin {GMIN:g} S. Kp and |Vt| from sqrt(Id) against Vsg over |Vt| + {STRONG[0]:g} V to |Vt| + {STRONG[1]:g} V "
             f"at Vsb = 0, n from ln(Id) over |Vt| - {WEAK[0]:g} V to |Vt| - {WEAK[1]:g} V, gamma over Vsb = "
             f"{BODY_FIT[0]:g} V to {BODY_FIT[1]:g} V with 2 phiF from the bin's Ndep, dVt/dVsb at the read bias "
             f"(Vsb = VDD - {benches.VREF + PARAMS.read_voltage:g} V) over +-{SLOPE_SPAN:g} V. "
             "Hand values at the model's tnom: Kp' = u0 Cox / 2 with Cox = 3.9 eps0 / toxe, |Vt| = |vth0 + delvto|, "
             "gamma = k1, dVt/dVsb = k1 / (2 sqrt(2 phiF + Vsb)), n = 1 + k1 / (2 sqrt(2 phiF)), each binned "
             "parameter taken at Leff and Weff. Kp = Kp' W/L with drawn W/L.", ""]
    lines += table("Kp at the cell's size (uA/V^2)", rows["kp"], 4)
    lines += table("Kp' per square, mu Cox / 2 (uA/V^2)", rows["kp_square"], 4)
    lines += table("|Vt| (V)", rows["vt"], 4)
    lines += table("gamma (V^0.5)", rows["gamma"], 3)
    lines += table("dVt/dVsb at the read bias (V/V)", rows["slope"], 3)
    lines += table("Subthreshold slope factor n", rows["n"], 3)

    lines += ["## Local slope factor", "",
              "n from the slope of ln(Id) within " f"{LOCAL_SPAN * 1e3:g} mV of each Vsg, at Vsb = 0.", "",
              "| device | corner | " + " | ".join(f"|Vt| - {below:g} V" for below in LOCAL_N) + " |",
              "|---|---|" + "---|" * len(LOCAL_N)]
    for flavour, _ in DEVICES:
        for name in names:
            found = results[(flavour, name)][0]
            lines.append(f"| {flavour} | {name} | " + " | ".join(f"{value:.3f}" for value in found["local_n"]) + " |")

    lines += ["", "## Hand-value inputs", "",
              "Binned values are the bin's parameter with its length, width and area terms at Leff and Weff.", "",
              "| device | corner | bin | Leff (um) | Weff (um) | toxe (nm) | u0 of the bin | u0 binned | "
              "vth0 of the bin | vth0 binned | delvto (V) | k1 binned | 2 phiF (V) | gamma from Ndep |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for flavour, _ in DEVICES:
        for name in names:
            hand = results[(flavour, name)][1]
            lines.append(f"| {flavour} | {name} | {hand['model']}.{hand['bin']} | {hand['leff'] * 1e6:.4g} | "
                         f"{hand['weff'] * 1e6:.4g} | {hand['toxe'] * 1e9:.4g} | {hand['u0_bin']:.4g} | "
                         f"{hand['u0']:.4g} | {hand['vth0_bin']:.4g} | {hand['vth0']:.4g} | {hand['delvto']:.4g} | "
                         f"{hand['k1']:.4g} | {hand['phi2']:.4g} | {hand['gamma_doping']:.3g} |")

    lines += ["", "## Terms left out of the hand values", "",
              "The threshold's temperature term kt1 (T / tnom - 1), the binned k2 (which adds k2 Vsb to |Vt|), "
              "the mobility factor (T / tnom)^ute / (1 + ua E + ub E^2) with ua and ub at the corner's temperature "
              f"and E = (2 |Vt| + {sum(STRONG) / 2:g} V) / toxe, the bulk-charge factor Abulk = "
              "1 + a0 k1 / (2 sqrt(2 phiF)), Kp' estimated as u0 Cox / 2 x mobility factor / Abulk, "
              "and n = 1 + nfactor Cdep / Cox as BSIM4 forms it.", "",
              "| device | corner | kt1 term (V) | hand |Vt| with it (V) | fitted over that | k2 binned | "
              "mobility factor | Abulk | Kp' estimate (uA/V^2) | fitted over that | n from nfactor |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for flavour, _ in DEVICES:
        for name in names:
            found, hand = results[(flavour, name)]
            vt = hand["vt"] + hand["kt1_term"]
            estimate = hand["kp_square"] * hand["mobility"] / hand["abulk"]
            lines.append(f"| {flavour} | {name} | {hand['kt1_term']:.4f} | {vt:.4f} | {found['vt'] / vt:.3f} | "
                         f"{hand['k2']:.4f} | {hand['mobility']:.3f} | {hand['abulk']:.3f} | {estimate * 1e6:.4g} | "
                         f"{found['kp_square'] / estimate:.3f} | {hand['n_nfactor']:.3f} |")
    lines += ["", "## Body-effect fit", "",
              "| device | corner | Vt0 (V) | working Vsb (V) | largest miss of the fit over 0 V to "
              f"{VSB_STEPS[-1]:g} V (mV) |", "|---|---|---|---|---|"]
    for flavour, _ in DEVICES:
        for name in names:
            found = results[(flavour, name)][0]
            if "gamma" in found:
                lines.append(f"| {flavour} | {name} | {found['vt0']:.4g} | {found['working_vsb']:.3g} | "
                             f"{found['body_spread'] * 1e3:.3g} |")
    return "\n".join(lines) + "\n"


def main():
    argparse.ArgumentParser(prog=COMMAND).parse_args()
    found = corners.corners()
    jobs = {(flavour, corner["name"]): (characterise, flavour, cell, corner)
            for flavour, cell in DEVICES for corner in found}
    results = study.run_all(jobs, WORKERS, (SimulationError, FitError, OSError))
    study.write_results(RESULTS, report(results, [corner["name"] for corner in found], study.generated(COMMAND)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
