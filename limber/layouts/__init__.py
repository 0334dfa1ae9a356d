"""Cell layout generators, one module a cell."""

from . import inv_1, tap_1

GENERATORS = {module.NAME: module.build for module in (inv_1, tap_1)}
