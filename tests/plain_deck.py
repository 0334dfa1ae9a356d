import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from limber import libparse

DECK_MODELS = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


def results(text, names):
    """The numbers a deck echoes as "name = value", each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*?)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"ngspice printed {len(found)} lines for {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[0]} is not finite")
        values[name] = value
    return values


def run(deck, deck_netlist, netlist, folder, timeout=900):
    """ngspice on a committed deck, with the models and netlist it names moved to this machine's paths."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not Path(netlist).is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.exists():
        pytest.fail(f"device models {models} are missing")
    text = deck.read_text()
    for original in (DECK_MODELS, deck_netlist):
        if text.count(f'"{original}"') != 1:
            pytest.fail(f"{deck.name} should name {original} exactly once")
    text = text.replace(f'"{DECK_MODELS}"', f'"{models}"').replace(f'"{deck_netlist}"', f'"{netlist}"')
    (folder / deck.name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    log = folder / f"{deck.stem}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        pytest.fail(f"ngspice exited with {done.returncode}; see {log}")
    return done.stdout, log


def liberty_hold(cell, when, edge="rise", i=0, j=0):
    """The hold of D in ps at grid point (CLK slew i, D slew j) of the group whose when is when (None: no when)."""
    found = [timing for timing in cell.one("pin", "D").all("timing")
             if timing.attributes.get("timing_type") == "hold_rising" and timing.attributes.get("when") == when]
    if len(found) != 1:
        raise ValueError(f"{len(found)} hold_rising groups with when = {when!r}")
    table = found[0].one(f"{edge}_constraint")
    return libparse.numbers(table.get("values")[0])[i][j] * 1e3


def with_hold(deck, placeholder, hold_ps, tolerance_ps, folder):
    """A copy of a committed deck in folder with its placeholder line set to the hold and tolerance in ps."""
    text = Path(deck).read_text()
    if text.count(placeholder) != 1:
        pytest.fail(f"{Path(deck).name} should hold '{placeholder}' once")
    folder.mkdir()
    path = folder / Path(deck).name
    path.write_text(text.replace(placeholder, f".param hold_at={hold_ps:.4f}p tolerance={tolerance_ps:.4f}p"))
    return path
