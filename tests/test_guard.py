import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from assmeris.measure import guard

CASES = Path(__file__).resolve().parent / "cases" / "guard"
ROOT = Path(__file__).resolve().parent.parent
RING = 0.5          # tap ring width, um
GRID = 0.005        # one grid step, um


class Drawing:
    """A small GDS in the kit's layers, drawn in um."""

    def __init__(self, cell="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*guard.LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def mos(self, kind, x, y, cell=None):
        """A 1 um wide gate of 0.4 um on 1.4 um of diffusion, lower left at (x, y)."""
        self.box("diff", x, y, x + 1.4, y + 1, cell)
        self.box("poly", x + 0.5, y - 0.2, x + 0.9, y + 1.2, cell)
        self.box("psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + 1.525, y + 1.125, cell)

    def ring(self, kind, x1, y1, x2, y2, gap=0.0, contacts=True):
        """A tap ring whose inner edge is (x1, y1, x2, y2); a gap cuts its right side."""
        implant = "nsdm" if kind == "n" else "psdm"
        sides = [(x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                 (x1 - RING, y1, x1, y2)]
        if gap:
            middle = (y1 + y2) / 2
            sides += [(x2, y1, x2 + RING, middle), (x2, middle + gap, x2 + RING, y2)]
        else:
            sides.append((x2, y1, x2 + RING, y2))
        for side in sides:
            self.tap(implant, *side, contacts=contacts)

    def tap(self, implant, x1, y1, x2, y2, contacts=True):
        """A strip of tap under its implant, with a contact strip along it unless told otherwise."""
        self.box("tap", x1, y1, x2, y2)
        self.box(implant, x1, y1, x2, y2)
        if contacts:
            self.box("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)

    def well(self, x1, y1, x2, y2):
        self.box("nwell", x1, y1, x2, y2)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def ringed_pmos(drawing, x=0.0, y=0.0, n_gap=0.0, p_gap=0.0, p_ring=True):
    """A PMOS in a closed n-tap ring in its well, inside a closed p-tap ring."""
    drawing.mos("p", x, y)
    drawing.ring("n", x - 1, y - 1, x + 2.4, y + 2, gap=n_gap)
    drawing.well(x - 1.8, y - 1.8, x + 3.2, y + 2.8)
    if p_ring:
        drawing.ring("p", x - 2.6, y - 2.6, x + 4, y + 3.6, gap=p_gap)


def ringed_nmos(drawing, x=0.0, y=0.0):
    drawing.mos("n", x, y)
    drawing.ring("p", x - 1, y - 1, x + 2.4, y + 2)


def place_schematic(tmp_path, schematic, cell="case"):
    """A case's schematic under the cell's name, in the run's spice folder."""
    text = (CASES / f"{schematic}.spice").read_text()
    text = text.replace(".subckt case ", f".subckt {cell} ").replace(".ends case", f".ends {cell}")
    (tmp_path / "spice").mkdir(exist_ok=True)
    (tmp_path / "spice" / f"{cell}.spice").write_text(text)


def command(tmp_path, capsys, cells, *extra):
    """Exit status, output and errors of the guard's command line on the run's gds and spice folders."""
    status = guard.main([*cells, "--gds", str(tmp_path / "gds"), "--spice", str(tmp_path / "spice"), *extra])
    out, err = capsys.readouterr()
    return status, out, err


def run(tmp_path, capsys, drawing, schematic, *extra, cell="case"):
    """Exit status, figures and errors of the guard's command line on one drawn case."""
    drawing.write(tmp_path / "gds" / f"{cell}.gds")
    place_schematic(tmp_path, schematic, cell)
    status, out, err = command(tmp_path, capsys, [cell], *extra)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return status, {name: int(value) for name, value in figures.items()}, err


def unringed(tmp_path, capsys, drawing, schematic):
    status, figures, err = run(tmp_path, capsys, drawing, schematic)
    assert status == 0, err
    return figures["unringed_devices"]


def refused(tmp_path, capsys, drawing, schematic, *extra, cell="case"):
    status, figures, err = run(tmp_path, capsys, drawing, schematic, *extra, cell=cell)
    assert status == 1 and figures == {}
    return err


# PMOS

def test_pmos_in_its_ring_inside_a_p_tap_ring_is_ringed(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    status, figures, _ = run(tmp_path, capsys, drawing, "pmos")
    assert status == 0
    assert figures == {"transistors_case": 1, "unringed_devices": 0}


@pytest.mark.parametrize("ring", ["n", "p"])
def test_ring_with_a_one_grid_gap_is_open(tmp_path, capsys, ring):
    drawing = Drawing()
    ringed_pmos(drawing, n_gap=GRID if ring == "n" else 0.0, p_gap=GRID if ring == "p" else 0.0)
    assert unringed(tmp_path, capsys, drawing, "pmos") == 1


def test_ring_whose_sides_touch_only_at_corners_is_open(tmp_path, capsys):
    drawing = Drawing()
    drawing.mos("n", 0, 0)
    for side in [(-1.5, -1.5, 2.4, -1.0), (2.4, -1.0, 2.9, 2.5), (-1.0, 2.0, 2.4, 2.5), (-1.5, -1.0, -1.0, 2.0)]:
        drawing.tap("psdm", *side)
    assert unringed(tmp_path, capsys, drawing, "nmos") == 1


def test_pmos_whose_ring_lies_in_another_well_is_unringed(tmp_path, capsys):
    drawing = Drawing()
    drawing.mos("p", 0, 0)
    drawing.well(-0.4, -0.4, 1.8, 1.4)
    drawing.ring("n", -1.5, -1.5, 2.9, 2.5)
    for side in [(-2.3, -2.3, 3.7, -1.2), (-2.3, 2.2, 3.7, 3.3), (-2.3, -1.2, -1.2, 2.2), (2.6, -1.2, 3.7, 2.2)]:
        drawing.well(*side)
    drawing.ring("p", -3.2, -3.2, 4.6, 4.2)
    assert unringed(tmp_path, capsys, drawing, "pmos") == 1


def test_pmos_whose_well_has_no_p_tap_ring_is_unringed(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing, p_ring=False)
    assert unringed(tmp_path, capsys, drawing, "pmos") == 1


def test_series_segments_count_one_each(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    drawing.box("poly", 1.0, -0.2, 1.2, 1.2)
    status, figures, _ = run(tmp_path, capsys, drawing, "series_pmos")
    assert status == 0
    assert figures == {"transistors_case": 2, "unringed_devices": 0}


# NMOS

def test_nmos_in_its_own_p_tap_ring_is_ringed(tmp_path, capsys):
    drawing = Drawing()
    ringed_nmos(drawing)
    assert unringed(tmp_path, capsys, drawing, "nmos") == 0


def test_nmos_beside_an_open_tap_strip_is_unringed(tmp_path, capsys):
    drawing = Drawing()
    drawing.mos("n", 0, 0)
    drawing.tap("psdm", -1.5, -0.5, -1.0, 1.5)
    assert unringed(tmp_path, capsys, drawing, "nmos") == 1


def test_ring_without_contacts_does_not_count(tmp_path, capsys):
    drawing = Drawing()
    drawing.mos("n", 0, 0)
    drawing.ring("p", -1, -1, 2.4, 2, contacts=False)
    drawing.tap("psdm", 4, -0.5, 4.5, 1.5)
    assert unringed(tmp_path, capsys, drawing, "nmos") == 1


def test_nmos_whose_only_ring_also_encloses_a_well_is_unringed(tmp_path, capsys):
    drawing = Drawing()
    drawing.mos("n", 0, 0)
    drawing.well(3, -0.5, 5, 1.5)
    drawing.ring("p", -1, -1, 6, 2)
    assert unringed(tmp_path, capsys, drawing, "nmos") == 1


@pytest.mark.parametrize("own_ring, expected", [(True, 0), (False, 1)])
def test_nmos_is_ringed_by_its_own_ring_and_never_by_the_outer_one(tmp_path, capsys, own_ring, expected):
    drawing = Drawing()
    drawing.mos("n", 0, 0)
    if own_ring:
        drawing.ring("p", -1, -1, 2.4, 2)
    drawing.well(4, -0.5, 6, 1.5)
    drawing.ring("p", -2, -2, 7, 3)
    assert unringed(tmp_path, capsys, drawing, "nmos") == expected


def test_nmos_in_a_well_is_unringed(tmp_path, capsys):
    drawing = Drawing()
    ringed_nmos(drawing)
    drawing.well(-0.2, -0.2, 1.6, 1.2)
    assert unringed(tmp_path, capsys, drawing, "nmos") == 1


# TWO DEVICES

@pytest.mark.parametrize("ringed_first", [True, False])
@pytest.mark.parametrize("ringed_left", [True, False])
def test_only_the_ringed_one_of_two_nmos_counts(tmp_path, capsys, ringed_first, ringed_left):
    drawing = Drawing()
    ringed_x, bare_x = (0.0, 10.0) if ringed_left else (10.0, 0.0)
    steps = [lambda: ringed_nmos(drawing, ringed_x), lambda: drawing.mos("n", bare_x, 0)]
    for step in steps if ringed_first else reversed(steps):
        step()
    assert unringed(tmp_path, capsys, drawing, "two_nmos") == 1


@pytest.mark.parametrize("pmos_first", [True, False])
def test_ringed_pmos_beside_a_bare_nmos(tmp_path, capsys, pmos_first):
    drawing = Drawing()
    steps = [lambda: ringed_pmos(drawing), lambda: drawing.mos("n", 10, 0)]
    for step in steps if pmos_first else reversed(steps):
        step()
    assert unringed(tmp_path, capsys, drawing, "pmos_nmos") == 1


def test_unit_placed_twice_is_counted_flat(tmp_path, capsys):
    drawing = Drawing()
    unit = drawing.layout.create_cell("unit")
    drawing.mos("n", 0, 0, cell=unit)
    for x in (0, 8):
        drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(x, 0))))
    drawing.ring("p", -1, -1, 2.4, 2)
    status, figures, _ = run(tmp_path, capsys, drawing, "placed_twice")
    assert status == 0
    assert figures == {"transistors_case": 2, "unringed_devices": 1}


def test_cells_add_up_in_either_order(tmp_path, capsys):
    good, bad = Drawing("good"), Drawing("bad")
    ringed_nmos(good)
    bad.mos("n", 0, 0)
    bad.tap("psdm", -1.5, -0.5, -1.0, 1.5)
    for drawing in (good, bad):
        drawing.write(tmp_path / "gds" / f"{drawing.top.name}.gds")
        place_schematic(tmp_path, "nmos", drawing.top.name)
    for cells in (["good", "bad"], ["bad", "good"]):
        status, out, _ = command(tmp_path, capsys, cells)
        assert status == 0
        assert "unringed_devices = 1" in out.splitlines()
        assert {"transistors_good = 1", "transistors_bad = 1"} <= set(out.splitlines())


# REFUSED INPUTS

def test_missing_gds_fails(tmp_path, capsys):
    place_schematic(tmp_path, "pmos")
    status, out, err = command(tmp_path, capsys, ["case"])
    assert status == 1 and out == "" and "no layout" in err


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8],
                         ids=["empty", "garbled"])
def test_empty_or_garbled_gds_fails(tmp_path, capsys, content):
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "case.gds").write_bytes(content)
    place_schematic(tmp_path, "pmos")
    status, out, _ = command(tmp_path, capsys, ["case"])
    assert status == 1 and out == ""


def test_empty_top_cell_fails(tmp_path, capsys):
    assert "empty" in refused(tmp_path, capsys, Drawing(), "pmos")


def test_wrong_top_cell_fails(tmp_path, capsys):
    drawing = Drawing("other")
    ringed_pmos(drawing)
    assert "no cell case" in refused(tmp_path, capsys, drawing, "pmos")


def test_count_other_than_the_schematic_fails(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    assert "1 gate segments" in refused(tmp_path, capsys, drawing, "pmos_nmos")


def test_layout_without_transistors_fails_against_its_schematic(tmp_path, capsys):
    drawing = Drawing()
    drawing.ring("p", 0, 0, 2, 2)
    drawing.box("diff", 5, 0, 6, 1)
    drawing.box("nsdm", 5, 0, 6, 1)
    drawing.box("poly", 8, 0, 9, 1)
    assert "0 gate segments" in refused(tmp_path, capsys, drawing, "nmos")


def test_missing_schematic_fails(tmp_path, capsys):
    Drawing().write(tmp_path / "gds" / "case.gds")
    status, out, err = command(tmp_path, capsys, ["case"])
    assert status == 1 and out == "" and "no schematic" in err


def test_garbled_schematic_fails(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    assert "unexpected line" in refused(tmp_path, capsys, drawing, "garbled")


def test_schematic_that_places_itself_fails(tmp_path, capsys):
    drawing = Drawing()
    ringed_nmos(drawing)
    assert "places itself" in refused(tmp_path, capsys, drawing, "places_itself")


@pytest.mark.parametrize("layer", sorted(guard.LAYERS))
def test_absent_layer_fails(tmp_path, capsys, layer):
    drawing = Drawing()
    ringed_pmos(drawing)
    drawing.top.shapes(drawing.layout.layer(*guard.LAYERS[layer])).clear()
    assert f"nothing on {layer}" in refused(tmp_path, capsys, drawing, "pmos")


@pytest.mark.parametrize("implants", [("psdm", "nsdm"), ()])
def test_gate_of_undecided_polarity_fails(tmp_path, capsys, implants):
    drawing = Drawing()
    drawing.box("diff", 0, 0, 1.4, 1)
    drawing.box("poly", 0.5, -0.2, 0.9, 1.2)
    for implant in implants:
        drawing.box(implant, -0.125, -0.125, 1.525, 1.125)
    drawing.ring("p", -1, -1, 2.4, 2)
    drawing.box("nsdm", 5, 0, 6, 1)
    assert "implant" in refused(tmp_path, capsys, drawing, "nmos")


# EXTRACTED NETLIST

def test_extraction_of_the_same_count_passes(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    status, figures, _ = run(tmp_path, capsys, drawing, "pmos", "--extracted", str(CASES / "extracted_pmos.spice"))
    assert status == 0 and figures["unringed_devices"] == 0


def test_memristor_extraction_holds_its_four_transistors():
    extracted = CASES.parent / "extracted_memristor.spice"
    assert guard.netlist_transistors(extracted) == {"memristor": 4}


def test_extraction_of_another_count_fails(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    err = refused(tmp_path, capsys, drawing, "pmos", "--extracted", str(CASES / "extracted_two_pmos.spice"))
    assert "2 transistors" in err


def test_extraction_of_another_cell_fails(tmp_path, capsys):
    drawing = Drawing("unit")
    ringed_pmos(drawing)
    err = refused(tmp_path, capsys, drawing, "pmos", "--extracted", str(CASES / "extracted_pmos.spice"), cell="unit")
    assert "holds none" in err


def test_missing_extraction_fails(tmp_path, capsys):
    drawing = Drawing()
    ringed_pmos(drawing)
    assert "no extracted netlist" in refused(tmp_path, capsys, drawing, "pmos", "--extracted",
                                             str(tmp_path / "none.spice"))


def test_extraction_without_ends_fails(tmp_path, capsys):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join((CASES / "extracted_pmos.spice").read_text().splitlines()[:-1]) + "\n")
    drawing = Drawing()
    ringed_pmos(drawing)
    assert "no .ends" in refused(tmp_path, capsys, drawing, "pmos", "--extracted", str(cut))


def test_extraction_with_continued_lines_passes(tmp_path, capsys):
    continued = tmp_path / "continued.spice"
    text = (CASES / "extracted_pmos.spice").read_text()
    continued.write_text(text.replace(" sky130_fd_pr__pfet_01v8 ", "\n+ sky130_fd_pr__pfet_01v8 "))
    drawing = Drawing()
    ringed_pmos(drawing)
    status, figures, _ = run(tmp_path, capsys, drawing, "pmos", "--extracted", str(continued))
    assert status == 0 and figures["unringed_devices"] == 0


# COMMAND

def test_command_runs_under_the_kit_python(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; signoff's guard bench runs under it"
    drawing = Drawing()
    ringed_pmos(drawing)
    drawing.write(tmp_path / "gds" / "case.gds")
    place_schematic(tmp_path, "pmos")
    result = subprocess.run([python, "-m", "assmeris.measure.guard", "case", "--gds", str(tmp_path / "gds"),
                             "--spice", str(tmp_path / "spice")], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "unringed_devices = 0"


def test_command_without_klayout_fails(tmp_path):
    stub = tmp_path / "stub" / "klayout"
    stub.mkdir(parents=True)
    (stub / "__init__.py").write_text('raise ImportError("no klayout module here")\n')
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(stub.parent), str(ROOT)]))
    result = subprocess.run([sys.executable, "-m", "assmeris.measure.guard", "memristor"], cwd=tmp_path,
                            capture_output=True, text=True, env=environment, timeout=120)
    assert result.returncode != 0
    assert result.stdout == "" and "no klayout module" in result.stderr
