#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from assmeris import benches, corners, study  # noqa: E402
from assmeris.cells import memristor  # noqa: E402
from assmeris.layout.primitives import Mos  # noqa: E402
from assmeris.measure import memristor as measures  # noqa: E402
from assmeris.measure.waves import interpolate, read_wrdata, require_end  # noqa: E402
from assmeris.netlist import read_current_extraction  # noqa: E402
from assmeris.ngspice import simulate  # noqa: E402
from assmeris.templates import render  # noqa: E402

RUNS = study.RUNS / "hold"
RESULTS = Path(__file__).resolve().parent / "results.md"
COMMAND = "python3 characterisation/hold/run.py"
WORKERS = 2

M4_LENGTHS = (20.0, 40.0)               # um, at M4's own width
M4_MODEL = "sky130_fd_pr__nfet_01v8"


# NETLISTS

def subcircuit(tag):
    """Name of a variant's subcircuit, so that several variants can share a deck."""
    return f"memristor_{tag}"


def cell_variant(text, m4_length=None, keep_m4=True, keep_rest=True, name="memristor"):
    """The extracted cell as subcircuit name, with M4 redrawn at another length, left out, or alone.

    The extraction's own lines are kept as they are. A longer M4 is a stack of segments as Mos lists them, and each
    segment takes the diffusions that Magic extracted for M4, so that M4's drain junction on VC stays as drawn.
    """
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("the extracted netlist has continuation lines, which this runner does not read")
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "memristor"]]
    ends = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".ends"]]
    if len(starts) != 1 or len(ends) != 1 or starts[0] > ends[0]:
        raise ValueError("the extracted netlist does not hold exactly one memristor subcircuit")
    start, end = starts[0], ends[0]

    m4 = [index for index, line in enumerate(lines) if M4_MODEL in line.split()]
    if len(m4) != 1:
        raise ValueError(f"{len(m4)} nfet_01v8 instances in the extracted netlist where M4 alone is expected")
    m4 = m4[0]
    if not start < m4 < end:
        raise ValueError("M4 lies outside the memristor subcircuit of the extracted netlist")
    words = lines[m4].split()
    drain, gate, source, body = words[1:5]
    values = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    try:
        width = float(values["w"])
        junctions = {key: values[key] for key in ("ad", "as", "pd", "ps")}
    except (KeyError, ValueError):
        raise ValueError(f"M4's line gives no readable w, ad, as, pd and ps: {lines[m4]!r}") from None

    def kept(part):
        return [line for line in part if keep_rest or not (line.strip() and line[0].isalpha())]

    segments = []
    if keep_m4 and m4_length is not None:
        segments = Mos("M4", "nfet_01v8", width, m4_length).devices(drain=drain, gate=gate, source=source, body=body)
    return render("characterisation/hold_cell.spice.j2", cell=name, head=lines[:start],
                  ports=lines[start].split()[2:], before=kept(lines[start + 1:m4]),
                  m4_line=lines[m4] if keep_m4 and m4_length is None else None, m4=segments, junctions=junctions,
                  after=kept(lines[m4 + 1:end]), tail=lines[end + 1:])


def balance_variants(params):
    """Cells whose hold current out of VC is printed: (tag, title, M4 length, keep M4, keep the rest)."""
    own = f"{params.m4_w:g}/{params.m4_l:g}"
    variants = [("cell", f"cell, M4 {own}", None, True, True), ("no_m4", "cell without M4", None, False, True),
                ("m4", f"M4 {own} alone", None, True, False)]
    for length in M4_LENGTHS:
        size = f"{params.m4_w:g}/{length:g}"
        tag = f"{length:g}".replace(".", "p")
        variants += [(f"cell_m4_{tag}", f"cell, M4 {size}", length, True, True),
                     (f"m4_{tag}", f"M4 {size} alone", length, True, False)]
    return variants


def retention_label(length):
    return "extracted" if length is None else f"m4_{length:g}".replace(".", "p")


def write_variants(extracted, params):
    """Netlists of the hold table, by tag, and of the retention runs, by M4 length, written once for every corner."""
    folder = RUNS / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    balance, retention = {}, {}
    for tag, _, length, keep_m4, keep_rest in balance_variants(params):
        balance[tag] = folder / f"balance_{tag}.spice"
        balance[tag].write_text(cell_variant(extracted, length, keep_m4, keep_rest, name=subcircuit(tag)))
    for length in (None, *M4_LENGTHS):
        retention[length] = folder / f"retention_{retention_label(length)}.spice"
        retention[length].write_text(cell_variant(extracted, length))
    return balance, retention


# DECKS

def balance_deck(preamble, netlists, vc):
    """Each variant in hold with VC held at vc by a top-level source; its current is printed."""
    cells = [{"tag": tag, "netlist": path, "subcircuit": subcircuit(tag), "source": f"vstate_{tag}"}
             for tag, path in netlists.items()]
    printed = [f"i({cell['source']})" for cell in cells]
    deck = render("characterisation/hold_balance.sp.j2", preamble=list(preamble), gmin=benches.GMIN,
                  vref=benches.VREF, vc=vc, cells=cells, printed=printed)
    return deck, printed


# MEASUREMENTS

def vc_change(settings, folder):
    """VC at the second read less VC at the first, from the retention bench's waveform."""
    path = Path(folder) / settings["file"]
    wave = read_wrdata(path, ["v(xdut.vc)"])
    require_end(wave["time"], settings["stop"], path)
    first, second = (interpolate(wave["time"], wave["v(xdut.vc)"], at) for at in settings["reads"])
    return second - first


# RUNS

def run_balance(corner, netlists, params):
    middle = params.levels[len(params.levels) // 2]
    deck, printed = balance_deck(corners.header(corner), netlists, middle)
    values = study.read_printed(simulate(RUNS / "balance" / corner["name"], deck), printed)
    # The holding source takes in what flows into VC, so the current out of VC is its current reversed.
    return {tag: -values[name] for tag, name in zip(netlists, printed)}


def run_retention(corner, path, length, params):
    deck, settings = benches.bench("retention", params, preamble=corners.header(corner) + [f".include {path}"])
    folder = RUNS / "retention" / retention_label(length) / corner["name"]
    simulate(folder, deck)
    figures, _ = measures.retention_figures(settings, folder)
    return {"drift_pct": figures["drift_pct"], "vc_change": vc_change(settings, folder)}


# RESULTS

def _number(value):
    return f"{value:.4g}"


def balance_table(found, names, params):
    middle = params.levels[len(params.levels) // 2]
    variants = balance_variants(params)
    lines = ["## Hold current out of VC at the middle level", "",
             f"The extracted cell in hold (PLUS and MINUS at VREF = {benches.VREF:g} V, DECAY at VSS, VNW at the "
             f"corner's VDD) with VC held at {middle:g} V by a source on the cell's VC, and the current that the "
             "source must supply, in fA. A positive figure leaves VC. The cell is whole, without M4, or M4 alone, "
             f"and a longer M4 is a stack of segments each with M4's extracted diffusions, at M4's width.", "",
             "| corner | " + " | ".join(title for _, title, *_ in variants) + " |",
             "|---|" + "---|" * len(variants)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(_number(found[name][tag] * 1e15) for tag, *_ in variants) + " |")
    return lines


def retention_table(found, names, params):
    middle = params.levels[len(params.levels) // 2]
    lines = ["## Retention bench with a longer M4", "",
             f"The project's retention bench (hold from VC = {middle:g} V for {benches.RETENTION_HOLD:g} s between "
             "two reads) on the extracted cell, and on the same netlist with M4 redrawn as for the table above. "
             "The drift is the bench's `drift_pct`, and the change of VC is taken between the two reads.", "",
             "| M4 (um) | " + " | ".join(f"drift {name} (%)" for name in names) + " | "
             + " | ".join(f"change of VC {name} (mV)" for name in names) + " |",
             "|---|" + "---|" * 2 * len(names)]
    for length in (None, *M4_LENGTHS):
        size = f"{params.m4_w:g}/{params.m4_l if length is None else length:g}"
        size += " (extracted)" if length is None else ""
        lines.append(f"| {size} | " + " | ".join(_number(found[(name, length)]["drift_pct"]) for name in names)
                     + " | " + " | ".join(_number(found[(name, length)]["vc_change"] * 1e3) for name in names)
                     + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)
    params = memristor.PARAMS
    try:
        balance, retention = write_variants(read_current_extraction(ROOT), params)
    except ValueError as error:
        sys.exit(str(error))
    found = corners.corners()
    names = [corner["name"] for corner in found]

    jobs = {("balance", corner["name"]): (run_balance, corner, balance, params) for corner in found}
    jobs.update({("retention", (corner["name"], length)): (run_retention, corner, path, length, params)
                 for corner in found for length, path in retention.items()})
    results = study.run_all(jobs, WORKERS)
    held = {name: results[("balance", name)] for name in names}
    retained = {key: result for (group, key), result in results.items() if group == "retention"}

    lines = [study.generated(COMMAND), "", study.run_note("hold"), ""]
    lines += balance_table(held, names, params) + [""]
    lines += retention_table(retained, names, params)
    study.write_results(RESULTS, "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
