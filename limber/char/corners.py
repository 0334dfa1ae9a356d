"""Corners of the characterisation and the kit's model files for each."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import rules

LIMITS = Path("signoff/limber.limits.toml")
COMBINED_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def ci_pair(limits=LIMITS):
    """The corners of the locked limits file, in its order."""
    path = Path(limits)
    if not path.is_file():
        raise CornerError(f"no limits file {path}")
    table = tomllib.loads(path.read_text())
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except KeyError as missing:
            raise CornerError(f"{path}: a corner has no {missing}") from None
    if not corners:
        raise CornerError(f"{path} names no corner")
    for corner in corners:
        if corner.process not in PROCESSES:
            raise CornerError(f"{corner.name}: unknown process '{corner.process}'")
    return corners


def find(name, limits=LIMITS):
    for corner in ci_pair(limits):
        if corner.name == name:
            return corner
    raise CornerError(f"no corner {name} in {limits}")


def model_includes(process, combined=None):
    """The files of the combined library's section for a process, as .include lines.

    Listing them is several times faster for ngspice than `.lib FILE SECTION`,
    which reads every section of the library file.
    """
    path = Path(combined) if combined else rules.pdk_root() / COMBINED_LIB
    if not path.is_file():
        raise CornerError(f"kit model library not found: {path}")
    text = path.read_text()
    found = re.search(rf"^\.lib {re.escape(process)}\s*$(.*?)^\.endl {re.escape(process)}\s*$", text, re.M | re.S)
    if not found:
        raise CornerError(f"{path} has no section '{process}'")
    lines = []
    for line in found.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".include"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            lines.append(f".include {path.parent / target}")
        elif line.lower().startswith(".param"):
            lines.append(line)
    if not any(line.startswith(".include") for line in lines):
        raise CornerError(f"{path}: section '{process}' includes no model file")
    return lines


def header(corner, combined=None):
    return [f"* {corner.name}", *model_includes(corner.process, combined),
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
