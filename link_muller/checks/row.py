"""A cell on the kit's row: its prBoundary starts at the origin, is one
CoreSite row high and a whole number of CoreSites wide (gates ROW_HEIGHT and
SITE_WIDTH), so it abuts the kit's cells in either orientation."""
from ..pcells import layer_index
from ..technology import tech
from .gates import ROW_HEIGHT, SITE_WIDTH


def problems(layout, top):
    """[problem] of the cell's boundary against the kit's row; [] when it fits."""
    t = tech()
    bnd = top.bbox_per_layer(layer_index(layout, "prBoundary.boundary"))
    dbu = layout.dbu
    bad = []
    if bnd.empty():
        return ["no prBoundary"]
    if bnd.left != 0 or bnd.bottom != 0:
        bad.append(f"boundary starts at ({bnd.left * dbu:g}, {bnd.bottom * dbu:g}), not the origin")
    if not ROW_HEIGHT.ok(bnd.height() * dbu, t.row_h):
        bad.append(f"height {bnd.height() * dbu:g} um, the row is {t.row_h:g} um")
    site = round(t.site_w / dbu)
    extra = (bnd.width() % site) * dbu
    if not SITE_WIDTH.ok(round(extra, 6)):
        bad.append(f"width {bnd.width() * dbu:g} um is {extra:g} um past a whole number of {t.site_w:g} um sites")
    return bad
