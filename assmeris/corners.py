import tomllib
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "synapse.limits.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]


def corners(limits=LIMITS):
    """The corners of the locked specification, in its order."""
    table = tomllib.loads(Path(limits).read_text())
    found = table.get("corner", [])
    if not found:
        raise ValueError(f"{limits} names no corner")
    return found


def header(corner, seed=None):
    """ngspice lines that load the kit's models at a corner of the specification, with its temperature and VDD.

    With a seed the models draw their local mismatch, as signoff's samples do.
    """
    process = corner["process"]
    if process not in PROCESSES:
        raise ValueError(f"corner {corner['name']}: unknown process {process!r}")
    for key in ("res", "cap"):
        if corner.get(key) not in RESCAP:
            raise ValueError(f"corner {corner['name']}: {key} must be high or low, not {corner.get(key)!r}")
    combined = kit.kit_path("sky130") / "libs.tech" / "combined"
    res, res_set = RESCAP[corner.get("res")]
    cap, cap_set = RESCAP[corner.get("cap")]
    files = ([f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice"]
             + [f"continuous/{name}.spice" for name in MODELS]
             + [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                f"rescap/res_{res_set}__cap_{cap_set}.spice", f"rescap/res_{res_set}__cap_{cap_set}__lin.spice"])
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise RuntimeError(f"the kit under {combined} lacks {', '.join(missing)}")
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise ValueError(f"a mismatch seed must be a positive integer, not {seed!r}")
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0 if seed is None else 1), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
              ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {combined / name}" for name in files]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner['temp']:g}", f".param vdd={corner['vdd']:g}"]
    return lines
