import os
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def _number(text):
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lower = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[: -len(suffix)]) * suffixes[suffix]
    return float(lower)


def parse_subckts(text, other_elements=False):
    """Subcircuits of a flat SPICE file: X instances with key=value parameters only.

    other_elements lets a subcircuit hold other elements too (the wiring capacitors of an extraction),
    which are left out.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subckts = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"bad .subckt line: {line!r}")
            current = Subckt(words[1], words[2:])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif keyword[0] == "x" and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            named = [word for word in words[1:] if "=" in word]
            if len(positional) < 2:
                raise ValueError(f"instance without nodes and model: {line!r}")
            params = {}
            for word in named:
                key, value = word.split("=", 1)
                try:
                    params[key.lower()] = _number(value)
                except ValueError:
                    raise ValueError(f"unreadable value {word!r} in {line!r}") from None
            current.instances.append(Instance(words[0], positional[:-1], positional[-1], params))
        elif other_elements and current is not None and keyword[0].isalpha():
            continue
        else:
            raise ValueError(f"unexpected line: {line!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subckts


# KIT DEVICES

def kit_devices(text):
    """(model, w, l, m) of every kit device instance of a SPICE netlist, sorted."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            found.append((models[0], float(values["w"]), float(values["l"]), float(values.get("m", 1))))
        except (KeyError, ValueError):
            raise ValueError(f"line {number}: no readable w and l in {line.strip()!r}") from None
    return sorted(found)


# EXTRACTION

EXTRACTION = "build/extracted/memristor.spice"
READOUT_EXTRACTION = "build/extracted/readout.spice"


def read_current_extraction(root, target=EXTRACTION):
    """Text of the extracted netlist target under root, once make finds it up to date."""
    root = Path(root)
    if not root.is_dir():
        raise ValueError(f"no project folder at {root}")

    # A make that starts a runner passes its own options down in MAKEFLAGS, and -B there would call every
    # target stale, so the question is asked without them.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        result = subprocess.run(["make", "-q", target], cwd=root, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ValueError(f"make is not on PATH, so {target} cannot be checked") from None
    if result.returncode == 1:
        raise ValueError(f"{target} is missing or out of date; run `make {target}` first")
    if result.returncode != 0:
        message = result.stderr.strip() or result.stdout.strip()
        raise ValueError(f"`make -q {target}` exited with {result.returncode}: {message}")
    try:
        return (root / target).read_text()
    except OSError as error:
        raise ValueError(f"make holds {target} current but it cannot be read: {error}") from None
