import pytest

from assmeris.cells import memristor
from assmeris.layout.geometry import ring_closed


@pytest.fixture(scope="module")
def cell():
    return memristor.layout()


def test_every_device_has_a_closed_n_tap_ring(cell):
    taps = cell.rects("nsubdiff")
    diffusions = cell.rects("pdiff")
    assert len(diffusions) == 3
    for diffusion in diffusions:
        assert ring_closed(taps, diffusion)


def test_the_well_has_a_closed_p_tap_ring(cell):
    (well,) = cell.rects("nwell")
    assert ring_closed(cell.rects("psubdiff"), well)
    assert all(well.contains(d) for d in cell.rects("pdiff") + cell.rects("nsubdiff"))


def test_ports_and_vc_are_labelled_on_metal(cell):
    names = {text: (layer, port) for text, layer, _, port in cell.labels}
    assert set(names) == {"PLUS", "MINUS", "VDD", "VSS", "VC"}
    assert all(layer.startswith("metal") for layer, _ in names.values())
    assert [text for text, *_ , port in cell.labels if port] == ["PLUS", "MINUS", "VDD", "VSS"]


def test_capacitor_units_sit_over_the_devices(cell):
    units = cell.rects("mimcap")
    assert len(units) == 4
    (well,) = cell.rects("nwell")
    assert all(well.contains(unit) for unit in units)
