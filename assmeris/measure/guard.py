import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..netlist import parse_subckts

# GDS layers of the sky130 kit, as Magic writes them
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}
ALWAYS_NEEDED = ("diff", "tap", "poly", "licon", "nsdm", "psdm")
TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


class GuardError(Exception):
    pass


@dataclass
class Device:
    kind: str           # "PMOS" or "NMOS"
    box: db.Box
    problem: str        # empty when the device is ringed

    def where(self, dbu):
        return f"{self.kind} gate at ({self.box.left * dbu:.3f}, {self.box.bottom * dbu:.3f}) um"


# SCHEMATIC

def schematic_transistors(path, cell):
    """Count of kit MOS lines in a cell's schematic, through every subcircuit that the cell places."""
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"no schematic at {path}")
    try:
        subckts = parse_subckts(path.read_text())
    except ValueError as error:
        raise GuardError(f"{path}: {error}") from None
    if cell not in subckts:
        raise GuardError(f"{path} has no subcircuit {cell}")

    def count(name, depth):
        if depth > len(subckts):
            raise GuardError(f"{path}: subcircuit {name} places itself")
        total = 0
        for instance in subckts[name].instances:
            if TRANSISTOR.match(instance.model):
                total += 1
            elif instance.model in subckts:
                total += count(instance.model, depth + 1)
        return total

    return count(cell, 0)


def netlist_transistors(path):
    """Count of kit MOS lines in each subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"no extracted netlist at {path}")
    try:
        subckts = parse_subckts(path.read_text(), other_elements=True)
    except ValueError as error:
        raise GuardError(f"{path}: {error}") from None
    return {name: sum(bool(TRANSISTOR.match(i.model)) for i in subckt.instances) for name, subckt in subckts.items()}


# LAYOUT

def read_layers(path, cell):
    """Merged regions of each layer of LAYERS in a cell, flattened, and the layout's database unit."""
    path = Path(path)
    if not path.is_file():
        raise GuardError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardError(f"{path} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        names = ", ".join(c.name for c in layout.each_cell()) or "none"
        raise GuardError(f"{path} has no cell {cell} (cells: {names})")
    if top.bbox().empty():
        raise GuardError(f"cell {cell} in {path} is empty")
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(number, datatype))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    absent = [name for name in ALWAYS_NEEDED if regions[name].is_empty()]
    if absent:
        raise GuardError(f"cell {cell} in {path} has nothing on {', '.join(absent)}")
    return regions, layout.dbu


def rings(taps, contacts):
    """Each closed and contacted ring of a tap region, as (ring, [holes]).

    Taps that touch only at a corner are kept apart, so that such a point does not close a ring.
    """
    found = []
    for polygon in taps.merged(True, 0).each():
        ring = db.Region(polygon)
        holes = [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]
        if holes and not (ring & contacts).is_empty():
            found.append((ring, holes))
    return found


def covers(outer, inner):
    return (inner - outer).is_empty()


def find_devices(regions):
    """Every gate segment (diffusion under poly) with its kind and why it is unringed, if it is."""
    wells = [db.Region(polygon) for polygon in regions["nwell"].each()]
    n_rings = rings(regions["tap"] & regions["nsdm"], regions["licon"])
    p_rings = rings(regions["tap"] & regions["psdm"], regions["licon"])
    devices = []
    for polygon in (regions["diff"] & regions["poly"]).merged().each():
        gate = db.Region(polygon)
        box = polygon.bbox()
        p_area = (gate & regions["psdm"]).area()
        n_area = (gate & regions["nsdm"]).area()
        if (p_area > 0) == (n_area > 0):
            raise GuardError(f"gate at {box} lies under {'both implants' if p_area else 'neither implant'}")
        if p_area:
            devices.append(Device("PMOS", box, pmos_problem(gate, wells, n_rings, p_rings)))
        else:
            devices.append(Device("NMOS", box, nmos_problem(gate, regions["nwell"], p_rings)))
    return devices


def pmos_problem(gate, wells, n_rings, p_rings):
    """A PMOS needs a closed n-tap ring in its own n-well, and that n-well inside a closed p-tap ring."""
    well = next((well for well in wells if covers(well, gate)), None)
    if well is None:
        return "not inside one n-well"
    if not any(covers(well, ring) and any(covers(hole, gate) for hole in holes) for ring, holes in n_rings):
        return "no closed n-tap ring in its n-well"
    if not any(covers(hole, well) for _, holes in p_rings for hole in holes):
        return "its n-well lies inside no closed p-tap ring"
    return ""


def nmos_problem(gate, nwell, p_rings):
    """An NMOS needs a closed p-tap ring that encloses no n-well, so an outer ring cannot stand in for its own."""
    if not (gate & nwell).is_empty():
        return "lies in an n-well"
    if not any(covers(hole, gate) and (hole & nwell).is_empty() for _, holes in p_rings for hole in holes):
        return "no closed p-tap ring that encloses no n-well"
    return ""


def check_cell(cell, gds, spice):
    """Devices of one cell, after the count of gate segments is held to the schematic's transistor lines."""
    expected = schematic_transistors(spice, cell)
    regions, dbu = read_layers(gds, cell)
    devices = find_devices(regions)
    if any(device.kind == "PMOS" for device in devices) and regions["nwell"].is_empty():
        raise GuardError(f"cell {cell} in {gds} has PMOS gates and nothing on nwell")
    if len(devices) != expected:
        raise GuardError(f"cell {cell}: {len(devices)} gate segments in {gds}, "
                         f"{expected} transistor lines in {spice}")
    return devices, dbu


def check_extraction(path, found):
    """Each checked cell that the extracted netlist holds must have as many transistors there as in its GDS,
    so that a stale or foreign GDS is not judged in place of the one that was extracted."""
    counts = netlist_transistors(path)
    shared = [cell for cell in found if cell in counts]
    if not shared:
        raise GuardError(f"{path} holds none of the cells {', '.join(found)}")
    for cell in shared:
        if counts[cell] != found[cell]:
            raise GuardError(f"cell {cell}: {found[cell]} gate segments in its GDS, "
                             f"{counts[cell]} transistors in {path}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m assmeris.measure.guard")
    parser.add_argument("cells", nargs="+", help="cells whose built layouts are checked")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds (default build/gds)")
    parser.add_argument("--spice", default="build/spice", help="folder of CELL.spice (default build/spice)")
    parser.add_argument("--extracted", type=Path, help="netlist extracted from the same GDS ($SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    results = []
    try:
        for cell in args.cells:
            devices, dbu = check_cell(cell, Path(args.gds) / f"{cell}.gds", Path(args.spice) / f"{cell}.spice")
            results.append((cell, devices, dbu))
        if args.extracted is not None:
            check_extraction(args.extracted, {cell: len(devices) for cell, devices, _ in results})
    except GuardError as error:
        print(f"guard: {error}", file=sys.stderr)
        return 1

    total = 0
    for cell, devices, dbu in results:
        unringed = [device for device in devices if device.problem]
        total += len(unringed)
        print(f"{cell}: {len(devices)} transistors, {len(unringed)} unringed")
        for device in unringed:
            print(f"{cell}: {device.where(dbu)}: {device.problem}")
    for cell, devices, _ in results:
        print(f"transistors_{cell} = {len(devices)}")
    print(f"unringed_devices = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
