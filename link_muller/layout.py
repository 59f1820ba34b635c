"""Draw a cell from its description: transistor rows, gate contacts, Metal1 routes.

Vertical plan of a row (every height follows from the kit's rules):
  VSS rail/tie | n Activ (bottom fixed) | track T2: n-side straps |
  T3 T4 T5: gate contacts and input wiring | T6: p-side straps |
  p Activ (top fixed) | VDD rail/tie.
Rail-net contacts stop below T2 (n) and above T6 (p) so straps can pass over them.
"""
import math
import re

import klayout.db as db

from . import pcells
from .errors import LinkMullerError
from .netlist import BREAK
from .pcells import rect, wire
from .technology import snap, snap_up, tech

RAILS = ("VDD", "VSS")


class Plan:
    """Heights of the row, derived from rule values.  `band` gate-contact tracks
    (3: T3-T5, or 4: T3-T6) lie between the n straps (T2) and the p straps
    (the next track up); a wider band leaves less height to the pmos."""

    def __init__(self, band=3):
        t = tech()
        r = t.r
        tie_top = r("Cnt_a") / 2 + r("Cnt_c")
        psd_bot_tie = tie_top + r("pSD_c1")                      # pSD over the VSS tie
        self.n_bottom = snap_up(psd_bot_tie + r("pSD_j"))        # NFET gate clear of that pSD
        self.n_cont_lo = self.n_bottom + r("Cnt_c")
        rail_stub_top = self.n_cont_lo + r("Cnt_a") + r("M1_c1")
        pitch = r("M1_a") + r("M1_b")
        t2_lo = rail_stub_top + r("M1_b")
        # Tracks T2..T6: Metal1 lines of width M1_a on pitch M1_a + M1_b.
        self.band = band
        self.p_arc = f"T{3 + band}"
        top_band = f"T{2 + band}"
        self.tracks = {f"T{k}": snap(t2_lo + (k - 2) * pitch + r("M1_a") / 2) for k in range(2, 4 + band)}
        self.track_lo = {k: snap(v - r("M1_a") / 2) for k, v in self.tracks.items()}
        self.track_hi = {k: snap(v + r("M1_a") / 2) for k, v in self.tracks.items()}
        self.n_top_max = snap(self.track_lo["T3"] - r("Cnt_e"))   # gate contacts on T3
        psd_top = t.row_h - tie_top - r("pSD_d1")               # pSD clear of the VDD tie
        self.p_top = snap(psd_top - r("pSD_i"))                   # PFET gate inside that pSD
        self.p_bottom_min = snap(self.track_hi[top_band] + r("Cnt_e"))  # gate contacts up to top_band
        self.p_rail_cont_lo = self.track_hi[self.p_arc] + r("M1_b") + r("M1_c1")
        self.n_rail_cont_hi = self.track_lo["T2"] - r("M1_b") - r("M1_c1")  # top of top Cont
        self.psd_bottom = t.nwell_bottom
        if self.n_top_max > t.nwell_bottom - r("NW_d") + 1e-9:
            raise LinkMullerError("row plan: n Activ would reach into NWell spacing")
        if self.p_bottom_min < t.nwell_bottom + r("NW_c") - 1e-9:
            raise LinkMullerError("row plan: p Activ outside NWell enclosure")

    def max_w(self, kind):
        return snap(self.n_top_max - self.n_bottom) if kind == "n" else snap(self.p_top - self.p_bottom_min)


def _chain(cell, names, kind):
    """Orient the row's devices so neighbours share diffusion; return the
    diffusion nets [n0, n1, ... nk] between and beside the gates."""
    devs = []
    for i, n in enumerate(names):
        if not n:
            raise LinkMullerError(f"{cell.name}: empty slot in the {kind} row at gate {i}")
        d = cell.device(n)
        if d.kind != kind:
            raise LinkMullerError(f"{cell.name}: {d.name} is {d.kind}-type but placed in the {kind} row")
        devs.append(d)

    def extend(nets, i):
        if i == len(devs):
            return nets
        d = devs[i]
        for a, b in ((d.s, d.d), (d.d, d.s)):
            if a == nets[-1]:
                done = extend(nets + [b], i + 1)
                if done:
                    return done
        return None

    for a, b in ((devs[0].s, devs[0].d), (devs[0].d, devs[0].s)):
        nets = extend([a, b], 1)
        if nets:
            return nets
    raise LinkMullerError(f"{cell.name}: the {kind} row {names} cannot share diffusion all along")


def _needs_contact(cell, net):
    if net in cell.pins:
        return True
    touching = [d for d in cell.devices if net in (d.s, d.d)]
    gated = [d for d in cell.devices if d.g == net]
    return len(touching) != 2 or bool(gated)


class Frame:
    """x positions of diffusion columns c0..ck and gates g0..g(m); a BREAK in the
    recipe ends one diffusion strip (its last column) and starts the next."""

    def __init__(self, cell, plan):
        t = tech()
        r = t.r
        rec = cell.recipe
        self.cell = cell
        strips, cur = [], []
        for col in rec.columns:
            if col == BREAK:
                if not cur:
                    raise LinkMullerError(f"{cell.name}: empty diffusion strip in the recipe")
                strips.append(cur)
                cur = []
            else:
                cur.append(col)
        if not cur:
            raise LinkMullerError(f"{cell.name}: the recipe ends with a break")
        strips.append(cur)
        self.gates = [col for st in strips for col in st]
        self.n_nets, self.p_nets, firsts, lasts = [], [], set(), set()
        for st in strips:
            firsts.add(len(self.n_nets))
            self.n_nets += _chain(cell, [c[0] for c in st], "n")
            self.p_nets += _chain(cell, [c[1] for c in st], "p")
            lasts.add(len(self.n_nets) - 1)
        self.ends = firsts | lasts
        # gate i sits between columns left[i] and left[i] + 1
        self.left, k = [], 0
        for st in strips:
            for i in range(len(st)):
                self.left.append(k + i)
            k += len(st) + 1
        self.lengths = []
        for i, (n, p) in enumerate(self.gates):
            ln, lp = cell.device(n).l, cell.device(p).l
            if abs(ln - lp) > 1e-9:
                raise LinkMullerError(f"{cell.name}: gate column {i} mixes L={ln} and L={lp}")
            self.lengths.append(ln)
        ncol = len(self.n_nets)
        self.contacted = []
        for j in range(ncol):
            need = _needs_contact(cell, self.n_nets[j]) or _needs_contact(cell, self.p_nets[j])
            self.contacted.append(need or j in self.ends)
        a, f, c = r("Cnt_a"), r("Cnt_f"), r("Cnt_c")
        x = 0.0
        self.col_x, self.gate_x = [], []
        gi = 0
        for j in range(ncol):
            extra = rec.extra_space.get(j, 0.0)
            first, last = j in firsts, j in lasts
            if first:
                if j > 0:
                    x += r("Act_b") + extra
                else:
                    self.activ_left = x
                x += c + a / 2
                self.col_x.append(x)
                x += a / 2 + f
            elif self.contacted[j]:
                x += f + extra + a / 2
                self.col_x.append(x)
                x += a / 2 + (c if last else f)
            else:
                gap = r("Gat_b") + extra
                self.col_x.append(x + gap / 2)
                x += gap
            if not last:
                L = self.lengths[gi]
                self.gate_x.append(x + L / 2)
                x += L
                gi += 1
        self.activ_right = x
        row_len = self.activ_right - self.activ_left
        # Each end keeps half of Act_b to the boundary (abutment) and pSD_c of
        # the cell's pSD (which stops at the boundary) round the p Activ.
        margin = max(r("Act_b") / 2, r("pSD_c"))
        self.sites = math.ceil((row_len + 2 * margin) / t.site_w - 1e-9)
        self.width = snap(self.sites * t.site_w)
        shift = snap((self.width - row_len) / 2)
        self.col_x = [snap(v + shift) for v in self.col_x]
        self.gate_x = [snap(v + shift) for v in self.gate_x]
        self.activ_left += shift
        self.activ_right += shift

    def x(self, ref):
        """'c3' -> column 3, 'g5-0.085' -> gate 5 shifted by -0.085 um."""
        m = re.fullmatch(r"([cg])(\d+)([+-][\d.]+)?", ref)
        if not m:
            raise LinkMullerError(f"bad x reference {ref!r}")
        idx = int(m.group(2))
        base = self.col_x if m.group(1) == "c" else self.gate_x
        if idx >= len(base):
            raise LinkMullerError(f"x reference {ref!r} beyond the row")
        return snap(base[idx] + (float(m.group(3)) if m.group(3) else 0.0))


def _activ_span(frame, i):
    """x extent of gate i's Activ: to the middle of each neighbouring column, or
    to the Activ end at a strip's ends."""
    r = tech().r
    a, c, ext = r("Cnt_a"), r("Cnt_c"), r("Act_c")
    jl, jr = frame.left[i], frame.left[i] + 1
    gl = frame.gate_x[i] - frame.lengths[i] / 2
    gr = frame.gate_x[i] + frame.lengths[i] / 2
    # A wider device's Activ keeps Act_c of drain/source beyond its gate all along.
    x1 = frame.col_x[jl] - a / 2 - c if jl in frame.ends else min(frame.col_x[jl], gl - ext)
    x2 = frame.col_x[jr] + a / 2 + c if jr in frame.ends else max(frame.col_x[jr], gr + ext)
    return x1, x2


def build(cell, layout=None):
    """Draw `cell` into a new top cell of `layout` (or a new Layout); return (layout, top)."""
    t = tech()
    r = t.r
    cell.validate(t)
    plan = Plan(cell.recipe.band)
    frame = Frame(cell, plan)
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    devs = frame.gates
    ng = len(devs)
    n_top, p_bot = [], []
    for i, (nn, pn) in enumerate(devs):
        dn, dp = cell.device(nn), cell.device(pn)
        for d, kind in ((dn, "n"), (dp, "p")):
            if d.w > plan.max_w(kind) + 1e-9:
                raise LinkMullerError(
                    f"{cell.name}.{d.name}: W={d.w} um does not fit the row (at most {plan.max_w(kind)} um "
                    f"per finger); split it into fingers")
        x1, x2 = _activ_span(frame, i)
        rect(top, "Activ", x1, plan.n_bottom, x2, plan.n_bottom + dn.w)
        rect(top, "Activ", x1, plan.p_top - dp.w, x2, plan.p_top)
        n_top.append(plan.n_bottom + dn.w)
        p_bot.append(plan.p_top - dp.w)
        gx, L = frame.gate_x[i], frame.lengths[i]
        rect(top, "GatPoly", gx - L / 2, plan.n_bottom - r("Gat_c"), gx + L / 2, plan.p_top + r("Gat_c"))
    # pSD over the p devices, clear of the VDD tie (pSD_d1) and of NFET gates (pSD_j).
    rect(top, "pSD", 0, plan.psd_bottom, frame.width, t.row_h - r("Cnt_a") / 2 - r("Cnt_c") - r("pSD_d1"))

    # Diffusion contacts and their stripes.
    a, c, b = r("Cnt_a"), r("Cnt_c"), r("Cnt_b")
    pitch = a + b
    # Straps along T2 (n) and T6 (p): a column they pass over keeps its
    # contacts clear of them, as the rail columns always do.
    over = {"n": [], "p": []}
    for route in cell.recipe.routes:
        for (xa, ya), (xb, yb) in zip(route.points, route.points[1:]):
            if ya == yb and ya in ("T2", plan.p_arc):
                x1, x2 = sorted((frame.x(xa), frame.x(xb)))
                over["n" if ya == "T2" else "p"].append((x1, x2, route.net))
    frame.n_stripe, frame.p_stripe = {}, {}
    frame.contacts = {}  # (column, 'n'|'p') -> (net, [contact centres])
    for j in range(len(frame.col_x)):
        if not frame.contacted[j]:
            continue
        x = frame.col_x[j]
        neigh = [i for i in range(ng) if frame.left[i] in (j - 1, j)]
        for kind, net in (("n", frame.n_nets[j]), ("p", frame.p_nets[j])):
            if j not in frame.ends and not _needs_contact(cell, net):
                continue  # a series node: the column is spaced for its twin's contact only
            covered = any(x1 - 1e-6 <= x <= x2 + 1e-6 and n2 != net for x1, x2, n2 in over[kind])
            if kind == "n":
                lo = plan.n_cont_lo
                hi = min(n_top[i] for i in neigh) - c - a
                if net in RAILS or covered:
                    hi = min(hi, plan.n_rail_cont_hi - a)
                k = int((hi - lo) / pitch + 1e-9) + 1 if hi >= lo - 1e-9 else 0
                ys = [lo + q * pitch for q in range(k)]
            else:
                hi = plan.p_top - c - a
                lo = max(p_bot[i] for i in neigh) + c
                if net in RAILS or covered:
                    lo = max(lo, plan.p_rail_cont_lo)
                k = int((hi - lo) / pitch + 1e-9) + 1 if hi >= lo - 1e-9 else 0
                ys = [hi - q * pitch for q in range(k)]
            if not ys:
                raise LinkMullerError(f"{cell.name}: no room for a contact on {net} at column {j} ({kind})")
            frame.contacts[(j, kind)] = (net, [(x, y + a / 2) for y in ys])
            y1, y2 = pcells.diff_contacts(top, x, ys)
            if net == "VSS":
                rect(top, "Metal1", x - a / 2, 0, x + a / 2, y2)
            elif net == "VDD":
                rect(top, "Metal1", x - a / 2, y1, x + a / 2, t.row_h)
            (frame.n_stripe if kind == "n" else frame.p_stripe)[j] = (snap((y1 + y2) / 2), net)

    for i, j, lo, hi in cell.recipe.poly_straps:
        half = a / 2 + r("Cnt_d")
        rect(top, "GatPoly", frame.gate_x[i] - frame.lengths[i] / 2, plan.tracks[lo] - half,
             frame.gate_x[j] + frame.lengths[j] / 2, plan.tracks[hi] + half)
    for net, cols, kind in cell.recipe.low_straps:
        stripes = frame.n_stripe if kind == "n" else frame.p_stripe
        ys = [frame.contacts[(k, kind)][1] for k in cols]
        y = (ys[0][0][1] if kind == "n" else ys[0][-1][1])
        for k in cols:
            if stripes.get(k, (None, None))[1] != net:
                raise LinkMullerError(f"{cell.name}: low strap {net} at column {k} finds {stripes.get(k)}")
        rect(top, "Metal1", frame.col_x[cols[0]] - a / 2, y - a / 2, frame.col_x[cols[-1]] + a / 2, y + a / 2)
    for gc in cell.recipe.gate_contacts:
        if not 0 <= gc.gate < ng:
            raise LinkMullerError(f"{cell.name}: gate contact on missing gate {gc.gate}")
        gx = frame.gate_x[gc.gate]
        pcells.gate_contact(top, snap(gx + gc.dx), plan.tracks[gc.track], line_x=gx)

    def y_of(xref, yref):
        if yref in plan.tracks:
            return plan.tracks[yref]
        m = re.fullmatch(r"c(\d+)", xref)
        if yref in ("n", "p") and m:
            stripes = frame.n_stripe if yref == "n" else frame.p_stripe
            j = int(m.group(1))
            if j not in stripes:
                raise LinkMullerError(f"{cell.name}: no {yref} contacts at column {j}")
            return stripes[j][0]
        raise LinkMullerError(f"{cell.name}: bad y reference {yref!r} at {xref!r}")

    for route in cell.recipe.routes:
        pts = [(frame.x(xr), y_of(xr, yr)) for xr, yr in route.points]
        wire(top, "Metal1", pts, r("M1_a"))

    pcells.rails_and_ties(top, frame.width)
    pcells.boundary(top, frame.width)
    _pin_pads(cell, top, frame, plan)
    _pins(cell, top, frame, plan)
    top.frame = frame
    return layout, top


def _net_polygons(cell, top, frame, plan, net):
    """(merged Metal1, the part of it that holds `net`'s first route point)."""
    ly = top.layout()
    m1 = db.Region(top.shapes(pcells.layer_index(ly, "Metal1"))).merged()
    routes = [rt for rt in cell.recipe.routes if rt.net == net]
    if not routes:
        raise LinkMullerError(f"{cell.name}: pin {net} has no Metal1 route")
    xr, yr = routes[0].points[0]
    x = frame.x(xr)
    y = plan.tracks[yr] if yr in plan.tracks else (frame.n_stripe if yr == "n" else frame.p_stripe)[
        int(xr[1:])][0]
    probe = db.Region(db.Box(pcells.nm(x) - 1, pcells.nm(y) - 1, pcells.nm(x) + 1, pcells.nm(y) + 1))
    return m1, m1.interacting(probe), (x, y)


def _blocked(others, x_lo, x_hi, y1, y2, grow):
    """x intervals (um) where Metal1 spanning y1..y2 would come within `grow`
    of `others`: each polygon of `others` near that band, widened by grow."""
    band = db.Region(pcells.box(x_lo - 1, y1 - grow, x_hi + 1, y2 + grow))
    return [(p.bbox().left * 0.001 - grow, p.bbox().right * 0.001 + grow) for p in (others & band).each()]


def _free(x1, x2, blocked):
    return all(x2 <= b1 + 1e-9 or x1 >= b2 - 1e-9 for b1, b2 in blocked)


def _pad_candidates(cell, top, frame, plan, net):
    """[(cost, pad and extension boxes)] where a via pad fits on input `net`."""
    r = tech().r
    # the Via1 cut upright in its Metal1 enclosure: V1_c at the sides, V1_c1
    # above and below (the pad's two tracks give that and more)
    half = (r("V1_a") + 2 * r("V1_c")) / 2
    if plan.track_hi["T3"] - plan.track_lo["T2"] < r("V1_a") + 2 * r("V1_c1"):
        raise LinkMullerError("row plan: two tracks cannot hold a Via1 enclosure")
    gap = r("M1_b") - 0.001
    edge = r("M1_b") / 2
    names = sorted(plan.tracks, key=lambda k: plan.tracks[k])
    m1, own, _ = _net_polygons(cell, top, frame, plan, net)
    others = m1 - own
    runs = []                     # (track, x1, x2) of the net's horizontal wiring
    for rt in cell.recipe.routes:
        if rt.net == net:
            for (xa, ya), (xb, yb) in zip(rt.points, rt.points[1:]):
                if ya == yb and ya in plan.tracks:
                    runs.append((ya, *sorted((frame.x(xa), frame.x(xb)))))
    for gc in cell.recipe.gate_contacts:
        if cell.device(frame.gates[gc.gate][0]).g == net:
            gx = snap(frame.gate_x[gc.gate] + gc.dx)
            runs.append((gc.track, gx, gx))
    if not runs:
        raise LinkMullerError(f"{cell.name}: input {net} has no horizontal Metal1 to land a via on")
    mid = (min(x1 for _, x1, _ in runs) + max(x2 for _, _, x2 in runs)) / 2
    found = []
    for track, x1, x2 in runs:
        own_blocked = _blocked(others, 0, frame.width, plan.track_lo[track], plan.track_hi[track], gap)
        k = names.index(track)
        for nb in names[max(k - 1, 0):k] + names[k + 1:k + 2]:
            lo, hi = sorted((track, nb), key=lambda t: plan.tracks[t])
            y1, y2 = plan.track_lo[lo], plan.track_hi[hi]
            pad_blocked = _blocked(others, 0, frame.width, y1, y2, gap)
            n = int(round((frame.width - 2 * (edge + half)) / GRID_STEP)) + 1
            for q in range(n):
                x = snap(edge + half + q * GRID_STEP)
                if not _free(x - half, x + half, pad_blocked):
                    continue
                ext = max(x1 - x, x - x2, 0.0)
                if ext and not _free(min(x, x1), max(x, x2), own_blocked):
                    continue
                boxes = [(x - half, y1, x + half, y2)]
                if ext:
                    boxes.append((min(x, x1), plan.track_lo[track], max(x, x2), plan.track_hi[track]))
                found.append(((round(ext, 4), round(abs(x - mid), 4), plan.tracks[lo], x), boxes))
    return sorted(found)


def _apart(boxes_a, boxes_b, gap):
    """True where no box of one list comes within gap of a box of the other."""
    for ax1, ay1, ax2, ay2 in boxes_a:
        for bx1, by1, bx2, by2 in boxes_b:
            if ax1 < bx2 + gap and bx1 < ax2 + gap and ay1 < by2 + gap and by1 < ay2 + gap:
                return False
    return True


def _pin_pads(cell, top, frame, plan):
    """A landing pad for a Via1 on every input pin.  A 0.16 um wire between
    two busy tracks takes no via (its enclosure would come within M1_b of the
    neighbours), so each input gets a pad V1_a + 2 V1_c wide spanning its own
    track and a free neighbour, clear of all other Metal1 by M1_b, joined to
    the pin's wiring along its own track where it lies beyond it.  Each pin
    prefers the shortest extension, then the place nearest its middle; the
    pins are placed together (a search over their choices) so that no pad
    takes the only room of another."""
    gap = tech().r("M1_b") - 0.001
    options = {net: _pad_candidates(cell, top, frame, plan, net) for net in cell.inputs}
    # An input with no such room keeps its bare wire: the router may still
    # reach it (checks/access.py runs OpenROAD's pin access on every cell).
    order = sorted((n for n in cell.inputs if options[n]), key=lambda n: len(options[n]))

    def place(k, chosen):
        if k == len(order):
            return chosen
        for _, boxes in options[order[k]]:
            if all(_apart(boxes, other, gap) for other in chosen):
                done = place(k + 1, chosen + [boxes])
                if done:
                    return done
        return None
    chosen = place(0, [])
    if chosen is None:
        raise LinkMullerError(f"{cell.name}: the inputs' via pads do not fit together")
    for boxes in chosen:
        for x1, y1, x2, y2 in boxes:
            rect(top, "Metal1", x1, y1, x2, y2)


GRID_STEP = 0.005   # the manufacturing grid; pads are searched on it


def _label_point(top, metal, near):
    """Where a pin's label goes: on its Metal1 at least Cnt_b/2 from every
    Cont, nearest to `near`.  Magic reads a contact and the Metal1 round it
    as one contact tile; a label there is not taken as the pin's port, and
    plain extraction (no `port makeall`) then drops the pin."""
    ly = top.layout()
    r = tech().r
    cont = db.Region(top.shapes(pcells.layer_index(ly, "Cont"))).sized(pcells.nm(r("Cnt_b") / 2))
    free = (metal - cont).merged()
    if free.is_empty():
        raise LinkMullerError(f"{top.name}: a pin's Metal1 lies wholly on contacts; no place for its label")
    px, py = pcells.nm(near[0]), pcells.nm(near[1])
    best = None
    for b in (p.bbox() for p in free.decompose_trapezoids_to_region(1).each()):
        cx = min(max(px, b.left), b.right)
        cy = min(max(py, b.bottom), b.top)
        inset = min(b.width(), b.height())
        key = (-(inset >= pcells.nm(r("M1_a"))), (cx - px) ** 2 + (cy - py) ** 2, b.left, b.bottom)
        # keep the label off the box's edge: the middle of its short side
        if b.width() < b.height():
            cx = b.center().x
        else:
            cy = b.center().y
        if best is None or key < best[0]:
            best = (key, cx, cy)
    return best[1] * 0.001, best[2] * 0.001


def _pins(cell, top, frame, plan):
    """Pin shapes: the merged Metal1 that holds each signal net's first route
    point; each label on plain Metal1 (see _label_point)."""
    t = tech()
    for net in cell.inputs + cell.outputs:
        _, polys, (x, y) = _net_polygons(cell, top, frame, plan, net)
        if polys.count() != 1:
            raise LinkMullerError(f"{cell.name}: pin {net}: no single Metal1 shape at its route")
        # As rectangles, like the kit's pins: Magic takes only one trapezoid
        # of a polygon pin as the port, and a label elsewhere on it is no port.
        rects = [p.bbox() for p in polys.decompose_trapezoids_to_region(1).each()]
        pcells.pin(top, net, rects, _label_point(top, polys, (x, y)))
    w = frame.width
    hw = t.rail_hw
    for net, y in (("VSS", 0.0), ("VDD", t.row_h)):
        rail = pcells.box(0, y - hw, w, y + hw)
        pcells.pin(top, net, [rail], _label_point(top, db.Region(rail), (w / 2, y)))


def draw_mos_strip(target, kind, widths):
    """For the GUI PCell: a strip of gates sharing diffusion, every column contacted."""
    r = tech().r
    a, f, c = r("Cnt_a"), r("Cnt_f"), r("Cnt_c")
    L = r("Gat_a")
    cols = [c + a / 2]
    for _ in widths:
        cols.append(cols[-1] + a / 2 + f + L + f + a / 2)
    top = max(widths)
    for i, w in enumerate(widths):
        x1 = cols[i] - (a / 2 + c if i == 0 else 0)
        x2 = cols[i + 1] + (a / 2 + c if i == len(widths) - 1 else 0)
        rect(target, "Activ", x1, 0, x2, w)
        gx = (cols[i] + cols[i + 1]) / 2
        rect(target, "GatPoly", gx - L / 2, -r("Gat_c"), gx + L / 2, top + r("Gat_c"))
    for j, xc in enumerate(cols):
        w = min(widths[max(0, j - 1)], widths[min(j, len(widths) - 1)])
        n = max(1, int((w - 2 * c - a) / (a + r("Cnt_b")) + 1e-9) + 1)
        pcells.diff_contacts(target, xc, [c + q * (a + r("Cnt_b")) for q in range(n)])
    if kind == "p":
        rect(target, "pSD", -r("pSD_c"), -r("pSD_i"), cols[-1] + a / 2 + c + r("pSD_c"), top + r("pSD_i"))
