"""Implant bands for a row cell's GDS.

Magic grows nsdm and psdm 0.125 um past each diffusion, and two abutted cells
then leave implant slivers closer than nsdm.1 and psdm.1 allow. After Magic has
written a cell's GDS, the bands that its template declares are added to it, and
every implant that Magic drew must lie inside a band of its own kind.
"""

import klayout.db as kdb

LAYERS = {"nsdm": (93, 44), "psdm": (94, 20)}


class ImplantError(ValueError):
    pass


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def add_bands(gds_path, cell_name, width_nm, bands):
    layout = kdb.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ImplantError(f"{gds_path} has no cell {cell_name}")
    dbu_nm = layout.dbu * 1000
    if abs(dbu_nm - round(dbu_nm)) > 1e-9 or round(dbu_nm) < 1:
        raise ImplantError(f"{gds_path}: database unit {layout.dbu} um is not a whole nm")
    step = round(dbu_nm)
    for name, layer in LAYERS.items():
        drawn = _region(layout, cell, layer)
        band = kdb.Region()
        for kind, y0, y1 in bands:
            if kind not in LAYERS:
                raise ImplantError(f"{cell_name}: unknown implant '{kind}'")
            if kind == name:
                band.insert(kdb.Box(0, y0 // step, width_nm // step, y1 // step))
        stray = drawn - band
        if not stray.is_empty():
            raise ImplantError(f"{cell_name}: {name} at {stray.bbox()} (dbu) lies outside its bands")
        index = layout.layer(*layer)
        for box in band.each():
            cell.shapes(index).insert(box)
    layout.write(str(gds_path))
