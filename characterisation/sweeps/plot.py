#!/usr/bin/env python3
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SWEEP = Path(__file__).resolve().parent / "sweep.csv"
LIMITS = ROOT / "signoff" / "synapse.limits.toml"
FIGURE = ROOT / "doc" / "sizing_frequency.png"
RIPPLE_FIGURE = ROOT / "doc" / "sizing_frequency_ripple.png"
COMMAND = "python3 characterisation/sweeps/plot.py"

COLUMNS = ["corner", "design_frequency_hz", "frequency_hz", "cycles_f", "cycles_10f", "settled_f", "settled_10f", "loop_area_nva",
           "lobe_ratio_pct", "zero_cross_pct", "peak_power_uw", "peak_current_na", "crest_current_na", "crest_vc_v",
           "junction_forward_v",
           "vc_low_v", "vc_high_v", "vc_ripple_mv", "vc_ripple_hand_mv", "problems"]
TEXT = {"corner", "problems"}
FLAGS = {"settled_f", "settled_10f"}

# column, axis label, row of the limits file, runs that must have settled, log axis
PANELS = [
    ("loop_area_nva", "loop area at f (nV A)", None, ("settled_f",), True),
    ("lobe_ratio_pct", "lobe ratio, area at 10 f / at f (%)", "lobe_ratio", ("settled_f", "settled_10f"), True),
    ("zero_cross_pct", "zero-crossing share at f (%)", "pinch", ("settled_f",), True),
    ("peak_power_uw", "peak power at f (uW)", "peak_power", ("settled_f",), False),
]
DPI = 100


def read_sweep(path):
    """Rows of the sweep's CSV with numbers and flags converted; a missing column or garbled value fails."""
    path = Path(path)
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise ValueError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for number, raw in enumerate(reader, start=2):
            row = {}
            for name in COLUMNS:
                value = raw[name]
                if value is None:
                    raise ValueError(f"{path}:{number}: short line")
                if name in TEXT:
                    row[name] = value
                elif name in FLAGS:
                    if value not in ("yes", "no"):
                        raise ValueError(f"{path}:{number}: {name} is {value!r}, not yes or no")
                    row[name] = value == "yes"
                else:
                    try:
                        row[name] = float(value)
                    except ValueError:
                        raise ValueError(f"{path}:{number}: {name} is not a number: {value!r}") from None
                    if not math.isfinite(row[name]):
                        raise ValueError(f"{path}:{number}: {name} is not finite")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no points")
    if len({row["design_frequency_hz"] for row in rows}) != 1:
        raise ValueError(f"{path} mixes design frequencies")
    return rows


def limits(path=LIMITS):
    """Upper limit of each row that the figure draws, from the locked specification."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text()).get("spec", [])}
    found = {}
    for _, _, name, _, _ in PANELS:
        if name is None:
            continue
        if name not in specs or "max" not in specs[name]:
            raise ValueError(f"{path} gives no upper limit for row {name}")
        found[name] = specs[name]["max"]
    return found


def series(rows, corner, column, needs):
    """Settled and unsettled points of one corner, each as (frequencies, values), in frequency order."""
    chosen = sorted((row for row in rows if row["corner"] == corner), key=lambda row: row["frequency_hz"])
    settled = [row for row in chosen if all(row[flag] for flag in needs)]
    unsettled = [row for row in chosen if not all(row[flag] for flag in needs)]
    return ([row["frequency_hz"] for row in settled], [row[column] for row in settled],
            [row["frequency_hz"] for row in unsettled], [row[column] for row in unsettled])


def longer(rows, corner, column, needs):
    """Settled points of one corner that needed more cycles than the sweep's shortest runs."""
    shortest = min(row["cycles_f"] for row in rows)
    chosen = [row for row in rows if row["corner"] == corner and row["cycles_f"] > shortest
              and all(row[flag] for flag in needs)]
    return [row["frequency_hz"] for row in chosen], [row[column] for row in chosen]


def _corners(rows):
    return list(dict.fromkeys(row["corner"] for row in rows))


def _legend(names, design, limit=True):
    """Proxy handles, so that the marker kinds show in grey and not in one corner's colour."""
    handles = [Line2D([], [], color=f"C{index}", marker="o", markersize=3.5, linewidth=1.2, label=name)
               for index, name in enumerate(names)]
    handles += [Line2D([], [], color="grey", marker="o", markerfacecolor="white", linestyle="none",
                       label="settled only with longer runs"),
                Line2D([], [], color="grey", marker="x", linestyle="none", label="not settled, left out")]
    if limit:
        handles.append(Line2D([], [], color="red", linestyle="--", linewidth=1, label="row limit"))
    handles.append(Line2D([], [], color="grey", linestyle=":", linewidth=1.2, label=f"f_d = {design:g} Hz"))
    return handles


def _points(axes, rows, name, colour, column, needs):
    settled_f, settled_v, unsettled_f, unsettled_v = series(rows, name, column, needs)
    axes.plot(settled_f, settled_v, "o-", color=colour, markersize=3.5, linewidth=1.2)
    long_f, long_v = longer(rows, name, column, needs)
    axes.plot(long_f, long_v, "o", color=colour, markersize=5, markerfacecolor="white")
    axes.plot(unsettled_f, unsettled_v, "x", color=colour, markersize=7)


def draw(rows, limit_values, path):
    design = rows[0]["design_frequency_hz"]
    names = _corners(rows)
    figure, grid = plt.subplots(2, 2, figsize=(8, 6.2), sharex=True)
    for axes, (column, label, row_name, needs, logarithmic) in zip(grid.flat, PANELS):
        for index, name in enumerate(names):
            _points(axes, rows, name, f"C{index}", column, needs)
        if row_name is not None:
            axes.axhline(limit_values[row_name], color="red", linestyle="--", linewidth=1)
        axes.axvline(design, color="grey", linestyle=":", linewidth=1.2)
        axes.set_xscale("log")
        if logarithmic:
            axes.set_yscale("log")
        else:
            axes.set_ylim(bottom=0)
        axes.set_ylabel(label)
        axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    for axes in grid[1]:
        axes.set_xlabel("input frequency f (Hz)")
    figure.legend(handles=_legend(names, design), loc="lower center", ncol=7, frameon=False, fontsize=7.5,
                  handlelength=1.8, columnspacing=1.2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def draw_ripple(rows, path):
    design = rows[0]["design_frequency_hz"]
    names = _corners(rows)
    figure, axes = plt.subplots(figsize=(6, 4.2))
    for index, name in enumerate(names):
        colour = f"C{index}"
        _points(axes, rows, name, colour, "vc_ripple_mv", ("settled_f",))
        chosen = sorted((row for row in rows if row["corner"] == name), key=lambda row: row["frequency_hz"])
        axes.plot([row["frequency_hz"] for row in chosen], [row["vc_ripple_hand_mv"] for row in chosen], "--",
                  color=colour, linewidth=1)
    axes.axvline(design, color="grey", linestyle=":", linewidth=1.2)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("input frequency f (Hz)")
    axes.set_ylabel("ripple of VC over the last cycle at f (mV)")
    axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    handles = _legend(names, design, limit=False)
    handles.insert(len(names), Line2D([], [], color="grey", linestyle="--", linewidth=1, label="I_D / (C f)"))
    axes.legend(handles=handles, fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--sweep", type=Path, default=SWEEP)
    parser.add_argument("--figure", type=Path, default=FIGURE)
    parser.add_argument("--ripple-figure", type=Path, default=RIPPLE_FIGURE)
    args = parser.parse_args(argv)
    try:
        rows = read_sweep(args.sweep)
        limit_values = limits()
    except (OSError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    draw(rows, limit_values, args.figure)
    draw_ripple(rows, args.ripple_figure)
    for path in (args.figure, args.ripple_figure):
        print(f"{path}: {path.stat().st_size / 1000:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
