import json

import pytest

from limber import liberty

CORNER = "tt_025C_1v80"
SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]


def write_result(folder, cell, slews, loads):
    result = {
        "cell": cell,
        "corner": {"name": CORNER, "process": "tt", "vdd": 1.8, "temp": 25},
        "thresholds": {"input": 0.5, "output": 0.5, "slew_low": 0.2, "slew_high": 0.8, "settle": 0.05},
        "index": {"slew_ns": slews, "load_pf": loads},
        "inputs": {}, "outputs": {}, "arcs": [], "leakage": [],
    }
    path = folder / cell / f"{CORNER}.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(result))


def test_equal_slew_index_is_accepted_with_own_loads(tmp_path):
    write_result(tmp_path, "limber_dff_1", SLEWS, [0.0005, 0.002, 0.007, 0.03, 0.1])
    write_result(tmp_path, "limber_inv_1", list(SLEWS), [0.0005, 0.003, 0.015, 0.06, 0.2])
    results = liberty.load(CORNER, char=tmp_path)
    assert [result["cell"] for result in results] == ["limber_dff_1", "limber_inv_1"]


@pytest.mark.parametrize("odd", ["limber_dff_1", "limber_inv_1"])
def test_unequal_slew_index_is_refused(tmp_path, odd):
    for cell in ("limber_dff_1", "limber_inv_1"):
        slews = SLEWS[:-1] + [1.6] if cell == odd else SLEWS
        write_result(tmp_path, cell, slews, [0.0005, 0.002, 0.007, 0.03, 0.1])
    with pytest.raises(liberty.LibertyError, match="differ in index"):
        liberty.load(CORNER, char=tmp_path)
