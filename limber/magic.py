"""Magic in batch mode: GDS, LEF and a quick DRC count from generated .mag files."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import rules


class MagicError(RuntimeError):
    pass


def run(script, cwd, timeout=600):
    magic = shutil.which("magic")
    if not magic:
        raise MagicError("magic is not on PATH")
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "run.tcl").write_text(script + "\nquit -noprompt\n")
    env = dict(os.environ, HOME=str(cwd))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rules.magicrc()), "run.tcl"],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (cwd / "magic.out").write_text(log)
    if proc.returncode != 0:
        raise MagicError(f"magic exited with {proc.returncode} in {cwd}; see magic.out")
    return log


def _load(cell, mag_dir):
    return f"addpath {Path(mag_dir).resolve()}\nload {cell} -silent\nselect top cell\n"


def write_views(cell, mag_dir, gds_path=None, lef_path=None, cwd=None):
    mag_dir = Path(mag_dir).resolve()
    script = [_load(cell, mag_dir)]
    if gds_path:
        gds_path = Path(gds_path).resolve()
        gds_path.parent.mkdir(parents=True, exist_ok=True)
        script.append(f"gds write {gds_path}")
    if lef_path:
        lef_path = Path(lef_path).resolve()
        lef_path.parent.mkdir(parents=True, exist_ok=True)
        script.append(f"lef write {lef_path}")
    log = run("\n".join(script), cwd or mag_dir / "run" / cell)
    for path in (gds_path, lef_path):
        if path and not path.is_file():
            raise MagicError(f"magic did not write {path}:\n{log[-2000:]}")
    return log


_COUNT = re.compile(r"^LIMBER_DRC (\d+)$", re.M)


def drc_count(cell, mag_dir, cwd=None):
    """Full-rule DRC errors of one cell, with the reasons, for use while a generator is written."""
    script = _load(cell, mag_dir) + (
        "drc style drc(full)\ndrc check\ndrc catchup\n"
        "set why [drc listall why]\n"
        "foreach {text boxes} $why { puts \"LIMBER_WHY [llength $boxes] $text\" }\n"
        "puts \"LIMBER_DRC [drc list count total]\"\n")
    log = run(script, cwd or Path(mag_dir).resolve() / "run" / f"{cell}.drc")
    found = _COUNT.search(log)
    if not found:
        raise MagicError(f"no DRC count in Magic's output for {cell}")
    reasons = [line[len("LIMBER_WHY "):] for line in log.splitlines() if line.startswith("LIMBER_WHY ")]
    return int(found.group(1)), reasons
