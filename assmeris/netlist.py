from dataclasses import dataclass, field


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


def parse_subckts(text):
    """Subcircuits of a flat SPICE file: X instances with key=value parameters only."""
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
        else:
            raise ValueError(f"unexpected line: {line!r}")
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return subckts
