"""Our PCells: the drawing primitives every cell is made of.

Plain functions on klayout.db (all coordinates in um, snapped to the grid),
plus PCell declarations that wrap them so a user can place them from the
KLayout GUI (library "link_muller", see register_library()).
"""
import klayout.db as db

from .technology import snap, tech


def nm(v):
    return int(round(snap(v) * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def layer_index(layout, name):
    l, d = tech().layer(name)
    return layout.layer(l, d)


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer_index(cell.layout(), layer)).insert(box(x1, y1, x2, y2))


def cont(cell, xc, yc):
    """One Cont (Cnt_a square) centred on (xc, yc)."""
    a = tech().r("Cnt_a") / 2
    rect(cell, "Cont", xc - a, yc - a, xc + a, yc + a)


def diff_contacts(cell, xc, ys):
    """A column of Cont on diffusion at x=xc, bottoms at ys, with its Metal1 stripe
    (Metal1 flush at the sides, M1_c1 end caps).  Returns the stripe's (y1, y2)."""
    t = tech()
    a, cap = t.r("Cnt_a"), t.r("M1_c1")
    for y in ys:
        cont(cell, xc, y + a / 2)
    y1, y2 = min(ys) - cap, max(ys) + a + cap
    rect(cell, "Metal1", xc - a / 2, y1, xc + a / 2, y2)
    return y1, y2


def gate_contact(cell, xc, yc, line_x=None):
    """A Cont on GatPoly at (xc, yc): GatPoly pad (Cnt_d all round), Metal1 pad with
    its end caps along x so that tracks above and below stay at M1_b.  If the pad
    does not reach the gate line at line_x, a GatPoly bridge joins them."""
    t = tech()
    a, enc, cap = t.r("Cnt_a") / 2, t.r("Cnt_d"), t.r("M1_c1")
    cont(cell, xc, yc)
    rect(cell, "GatPoly", xc - a - enc, yc - a - enc, xc + a + enc, yc + a + enc)
    if line_x is not None:
        rect(cell, "GatPoly", min(line_x, xc), yc - a - enc, max(line_x, xc), yc + a + enc)
    rect(cell, "Metal1", xc - a - cap, yc - a, xc + a + cap, yc + a)


def wire(cell, layer, points, width):
    """A Manhattan wire through points [(x, y), ...] with square ends of half width."""
    hw = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
            raise ValueError(f"wire segment {(x1, y1)}->{(x2, y2)} is not Manhattan")
        rect(cell, layer, min(x1, x2) - hw, min(y1, y2) - hw, max(x1, x2) + hw, max(y1, y2) + hw)


def rails_and_ties(cell, width):
    """Metal1 rails centred on y=0 (VSS) and the row height (VDD), full width;
    substrate tie (Activ + pSD) under VSS, NWell tie (Activ in NWell) under VDD;
    Cont on the site pitch; NWell over the upper half as in the kit's rows."""
    t = tech()
    h, hw = t.row_h, t.rail_hw
    a, c = t.r("Cnt_a"), t.r("Cnt_c")
    tie_hh = a / 2 + c                                # tie Activ: one Cont with Cnt_c round it
    for y in (0.0, h):
        rect(cell, "Metal1", 0, y - hw, width, y + hw)
        rect(cell, "Activ", 0, y - tie_hh, width, y + tie_hh)
        n = int(round(width / t.site_w))
        for i in range(n):
            cont(cell, (i + 0.5) * t.site_w, y)
    enc = t.r("pSD_c1")
    rect(cell, "pSD", -enc, -tie_hh - enc, width + enc, tie_hh + enc)
    nw = t.r("NW_e")
    rect(cell, "NWell", -nw, t.nwell_bottom, width + nw, h + tie_hh + nw)


def boundary(cell, width):
    rect(cell, "prBoundary.boundary", 0, 0, width, tech().row_h)


def pin(cell, net, boxes_um, label_at):
    """Metal1 pin shapes (8/2) over the net's Metal1, and its label (8/25)."""
    ly = cell.layout()
    li = layer_index(ly, "Metal1.pin")
    for b in boxes_um:
        cell.shapes(li).insert(b)
    x, y = label_at
    t = db.Text(net, db.Trans(nm(x), nm(y)))
    t.halign, t.valign = db.HAlign.HAlignCenter, db.VAlign.VAlignCenter
    t.size = 200
    cell.shapes(layer_index(ly, "Metal1.text")).insert(t)


# ---- PCell declarations for the KLayout GUI -------------------------------------

class RowPCell(db.PCellDeclarationHelper):
    """Rails, ties, wells and boundary of an empty cell of N sites."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "Width in CoreSites", default=4)

    def display_text_impl(self):
        return f"lm_row({self.sites} sites)"

    def produce_impl(self):
        w = self.sites * tech().site_w
        rails_and_ties(self.cell, w)
        boundary(self.cell, w)


class GateContactPCell(db.PCellDeclarationHelper):
    """A contact on GatPoly with its pads."""

    def __init__(self):
        super().__init__()

    def display_text_impl(self):
        return "lm_gate_contact"

    def produce_impl(self):
        gate_contact(self.cell, 0.0, 0.0)


class DiffContactPCell(db.PCellDeclarationHelper):
    """A column of diffusion contacts with its Metal1 stripe."""

    def __init__(self):
        super().__init__()
        self.param("n", self.TypeInt, "Contacts", default=2)

    def display_text_impl(self):
        return f"lm_diff_contacts({self.n})"

    def produce_impl(self):
        t = tech()
        p = t.r("Cnt_a") + t.r("Cnt_b")
        diff_contacts(self.cell, 0.0, [i * p for i in range(max(1, self.n))])


class MosPCell(db.PCellDeclarationHelper):
    """A row of transistors sharing diffusion (one gate per entry of 'gates')."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "W (um)", default=0.5)
        self.param("gates", self.TypeInt, "Gates", default=2)

    def display_text_impl(self):
        return f"lm_mos({self.kind}, W={self.w}, {self.gates} gates)"

    def produce_impl(self):
        from .layout import draw_mos_strip
        draw_mos_strip(self.cell, self.kind, [self.w] * max(1, self.gates))


def register_library():
    """Register the PCells as the KLayout library 'link_muller'."""
    lib = db.Library()
    lib.description = "link-muller PCells for IHP SG13G2"
    lib.layout().dbu = 0.001
    for name, cls in (("lm_row", RowPCell), ("lm_gate_contact", GateContactPCell),
                      ("lm_diff_contacts", DiffContactPCell), ("lm_mos", MosPCell)):
        lib.layout().register_pcell(name, cls())
    lib.register("link_muller")
    return lib
