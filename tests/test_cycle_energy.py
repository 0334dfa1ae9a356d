import json
from pathlib import Path

import pytest

from limber import datasheet, libparse
from limber.char import engine

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "doc/datasheet/figures.json"
CELL = "limber_dff_1"
TOLERANCE = 0.15        # two benches, one cycle against single edges; a factor of 2 lies far outside


def entry(table, slew, load=None):
    values = libparse.numbers(table.get("values")[0])
    slews = libparse.numbers(table.get("index_1")[0])[0]
    i = slews.index(slew)
    if load is None:
        return values[0][i]
    loads = libparse.numbers(table.get("index_2")[0])[0]
    j = min(range(len(loads)), key=lambda k: abs(loads[k] - load))
    assert abs(loads[j] - load) <= 1e-6, f"load {load} pF is not on the index {loads}"
    return values[i][j]


def hand_sums(corner, load):
    """Energies in fJ from the Liberty at the datasheet's slews and load.

    D still: one CLK rise and one CLK fall with Q quiet. D toggling: one CLK
    rise that switches Q (the Q arc's energy, the mean of its two edges), one
    D edge while CLK is high, and one CLK fall that opens the master to the new
    D. That last is taken as a quiet CLK fall plus a D edge while CLK is low,
    which flips the open master. Each D edge is the mean of its two edges.
    """
    cell = libparse.read(ROOT / f"lib/limber_{corner}.lib").one("cell", CELL)
    slew = datasheet.CLOCK_SLEW
    clock = cell.one("pin", "CLK").one("internal_power")
    clock_rise, clock_fall = (entry(clock.one(f"{e}_power"), slew) for e in ("rise", "fall"))
    q = cell.one("pin", "Q").one("internal_power")
    q_mean = (entry(q.one("rise_power"), slew, load) + entry(q.one("fall_power"), slew, load)) / 2
    data_mean = {}
    for when in ("CLK", "!CLK"):
        found = [p for p in cell.one("pin", "D").all("internal_power") if p.get("when") == when]
        assert len(found) == 1, f"the D pin has no internal power when {when}"
        data_mean[when] = (entry(found[0].one("rise_power"), slew) + entry(found[0].one("fall_power"), slew)) / 2
    toggle = q_mean + data_mean["CLK"] + clock_fall + data_mean["!CLK"]
    return {"still": (clock_rise + clock_fall) * 1e3, "toggle": toggle * 1e3}


def figures():
    if not FIGURES.is_file():
        pytest.fail(f"{FIGURES.relative_to(ROOT)} is missing; run make datasheet")
    return json.loads(FIGURES.read_text())


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_n40C_1v62"])
def test_cycle_energy_matches_the_hand_sum(corner):
    data = figures()
    load = data["loads_pf"][CELL]
    assert load == pytest.approx(engine.load_index(0.1)[datasheet.LOAD_INDEX])
    point = data["cells"][CELL][corner]
    sums = hand_sums(corner, load)
    for kind in ("still", "toggle"):
        measured = point[f"energy_{kind}_fj"]
        assert abs(measured - sums[kind]) <= TOLERANCE * sums[kind], \
            f"{corner} D {kind}: {measured:.2f} fJ a cycle, hand sum {sums[kind]:.2f} fJ"


def test_toggling_costs_more_than_still():
    point = figures()["cells"][CELL]["tt_025C_1v80"]
    assert point["energy_toggle_fj"] > 1.5 * point["energy_still_fj"]
