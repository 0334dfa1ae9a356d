import importlib.util
from pathlib import Path

import klayout.db as kdb
import pytest

from limber import rules
from limber.layouts import fill_1

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("fill_bench", ROOT / "benches/fill.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_gds(path, cell_name, boxes):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, box in boxes:
        cell.shapes(layout.layer(*load_bench().LAYERS[layer])).insert(kdb.Box(*box))
    layout.write(str(path))
    return path


def good_boxes(width=460):
    return [(layer, box) for layer, box in load_bench().required_boxes(width)]


# LAYOUT FIGURE
def test_whole_filler_leaves_nothing_uncovered(tmp_path):
    gds = write_gds(tmp_path / "f.gds", "limber_fill_1", good_boxes())
    assert load_bench().uncovered_um2(gds, 460) == 0


def test_well_short_of_one_edge_is_counted(tmp_path):
    boxes = good_boxes()
    layer, (x0, y0, x1, y1) = boxes[0]
    boxes[0] = (layer, (x0 + 10, y0, x1, y1))
    gds = write_gds(tmp_path / "f.gds", "limber_fill_1", boxes)
    expected = 0.010 * (rules.CELL_HEIGHT - rules.WELL_EDGE) / 1000
    assert load_bench().uncovered_um2(gds, 460) == pytest.approx(expected, rel=1e-6)


def test_rail_gap_is_counted(tmp_path):
    boxes = good_boxes()
    layer, (x0, y0, x1, y1) = boxes[1]
    boxes[1:2] = [(layer, (x0, y0, 200, y1)), (layer, (205, y0, x1, y1))]
    gds = write_gds(tmp_path / "f.gds", "limber_fill_1", boxes)
    assert load_bench().uncovered_um2(gds, 460) == pytest.approx(0.005 * rules.RAIL_WIDTH / 1000, rel=1e-6)


def test_generated_filler_draws_every_required_box():
    cell = fill_1.build()
    for layer, box in load_bench().required_boxes(cell.width):
        magic = {"nwell": "nwell", "met1": "metal1"}[layer]
        assert any(b[0] <= box[0] and b[1] <= box[1] and b[2] >= box[2] and b[3] >= box[3]
                   for b in cell.rects[magic]), f"{layer} {box}"


def test_rails_cut_short_of_the_site_are_counted(tmp_path):
    boxes = [(layer, (x0, y0, min(x1, 400), y1)) for layer, (x0, y0, x1, y1) in good_boxes()]
    gds = write_gds(tmp_path / "f.gds", "limber_fill_1", boxes)
    expected = 0.060 * ((rules.CELL_HEIGHT - rules.WELL_EDGE) + 2 * rules.RAIL_WIDTH) / 1000
    assert load_bench().uncovered_um2(gds, 460) == pytest.approx(expected, rel=1e-6)


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "f.gds", "other", good_boxes())
    with pytest.raises(ValueError, match="no cell"):
        load_bench().uncovered_um2(gds, 460)


# SUPPLY CURRENT
def test_current_sums_magnitudes():
    assert load_bench().parse("supply_amps = -4e-13 7e-13\n") == pytest.approx(1.1e-12)


@pytest.mark.parametrize("text", ["", "supply_amps = 1e-13\n", "supply_amps = x 1e-13\n",
                                  "supply_amps = 0 0\nsupply_amps = 0 0\n"])
def test_garbled_output_fails(text):
    with pytest.raises(ValueError):
        load_bench().parse(text)
