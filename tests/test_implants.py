import klayout.db as kdb
import pytest

from limber import implants
from limber.layouts import template

WIDTH = 460
NSDM = implants.LAYERS["nsdm"]
PSDM = implants.LAYERS["psdm"]


def write_gds(path, boxes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def region(path, layer):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("demo")
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def test_bands_added(tmp_path):
    path = write_gds(tmp_path / "demo.gds", [(NSDM, (0, 0, WIDTH, 900))])
    bands = template.implant_bands("logic")
    implants.add_bands(path, "demo", WIDTH, bands)
    for name, layer in implants.LAYERS.items():
        expected = kdb.Region([kdb.Box(0, y0, WIDTH, y1) for kind, y0, y1 in bands if kind == name])
        assert (region(path, layer) ^ expected).is_empty()


def test_nsdm_outside_band(tmp_path):
    path = write_gds(tmp_path / "demo.gds", [(NSDM, (0, 1500, WIDTH, 1600))])
    with pytest.raises(implants.ImplantError, match="nsdm .* outside its bands"):
        implants.add_bands(path, "demo", WIDTH, template.implant_bands("logic"))


def test_psdm_in_nsdm_band(tmp_path):
    path = write_gds(tmp_path / "demo.gds", [(PSDM, (0, 0, WIDTH, 900))])
    with pytest.raises(implants.ImplantError, match="psdm"):
        implants.add_bands(path, "demo", WIDTH, template.implant_bands("logic"))


def test_missing_cell(tmp_path):
    path = write_gds(tmp_path / "demo.gds", [(NSDM, (0, 0, WIDTH, 900))])
    with pytest.raises(implants.ImplantError, match="no cell absent"):
        implants.add_bands(path, "absent", WIDTH, template.implant_bands("logic"))


def test_unknown_implant(tmp_path):
    path = write_gds(tmp_path / "demo.gds", [])
    with pytest.raises(implants.ImplantError, match="unknown implant"):
        implants.add_bands(path, "demo", WIDTH, [("lvtn", 0, 900)])
