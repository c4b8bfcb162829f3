import argparse
import json
import os
import sys
from pathlib import Path

from ..benches import BENCHES
from . import memristor, readout
from .waves import MeasureError


def measure(bench, settings, folder):
    """Figures and detail lines of one bench run."""
    if settings.get("bench") != bench:
        raise MeasureError(f"settings are for bench {settings.get('bench')!r}, not {bench!r}")
    if bench in ("sine", "lobe"):
        runs = memristor.sine_runs(settings, folder)
        figures = memristor.sine_figures(runs) if bench == "sine" else memristor.lobe_figures(runs)
        return figures, memristor.describe_sine(runs)
    if bench == "psrr":
        return readout.psrr_figures(settings, folder), []
    if bench == "loop":
        return readout.loop_figures(settings, folder)
    if bench == "idle":
        return memristor.idle_figures(settings, folder)
    return memristor.retention_figures(settings, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m assmeris.measure")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--run", type=Path, help="folder of the run's waveforms (default $SIGNOFF_DIR)")
    parser.add_argument("--settings", type=Path, help="bench settings (default build/benches/BENCH.json)")
    args = parser.parse_args(argv)

    folder = args.run or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no run folder: give --run or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    settings_path = args.settings or Path("build/benches") / f"{args.bench}.json"
    try:
        settings = json.loads(Path(settings_path).read_text())
        figures, lines = measure(args.bench, settings, folder)
    except (OSError, ValueError, KeyError, TypeError, MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
