"""Cell layout generators, one module a cell."""

from . import dff_1, dly4_1, fill_1, inv_1, sdcff_1, tap_1

_MODULES = (inv_1, tap_1, fill_1, dff_1, dly4_1, sdcff_1)
GENERATORS = {module.NAME: module.build for module in _MODULES}
SITES = {module.NAME: module.SITES for module in _MODULES}
