import argparse
from pathlib import Path

from . import benches, kit
from .cells import memristor, readout

CELLS = {"memristor": memristor, "readout": readout}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m assmeris")
    parser.add_argument("command", choices=["build", "benches"])
    parser.add_argument("names", nargs="+", help="cells to build, or benches to render")
    parser.add_argument("--build", default="build", type=Path)
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args()

    if args.command == "benches":
        for name in args.names:
            if name not in benches.BENCHES:
                parser.error(f"unknown bench {name!r}; benches are {', '.join(benches.BENCHES)}")
            benches.write(args.build / "benches", name)
        return

    kit.kit_path(args.kit)
    for name in args.names:
        if name not in CELLS:
            parser.error(f"unknown cell {name!r}; cells are {', '.join(sorted(CELLS))}")
        module = CELLS[name]
        for folder in ("spice", "tcl", "mag", "gds"):
            (args.build / folder).mkdir(parents=True, exist_ok=True)
        (args.build / "spice" / f"{name}.spice").write_text(module.schematic())
        if not hasattr(module, "layout"):
            continue
        cell = module.layout()
        tcl = cell.tcl(mag_dir="mag", gds_path=f"gds/{name}.gds")
        (args.build / "tcl" / f"{name}.tcl").write_text(tcl)


if __name__ == "__main__":
    main()
