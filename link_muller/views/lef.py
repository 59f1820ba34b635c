"""LEF macros from the drawn layout: each pin's PORT is the Metal1 of its net
(the merged Metal1 that its pin shapes touch), OBS is every other Metal1.
Read together with the kit's sg13g2_tech.lef (same layer names, CoreSite)."""
import klayout.db as db

from ..pcells import layer_index


def _rects(region):
    """Manhattan region -> rectangles."""
    return sorted((b for b in (p.bbox() for p in region.decompose_trapezoids_to_region(1).each())),
                  key=lambda b: (b.left, b.bottom, b.right, b.top))


def net_metal1(layout, top):
    """{pin name: Region of its Metal1}, and the Region of all other Metal1."""
    m1 = db.Region(top.begin_shapes_rec(layer_index(layout, "Metal1"))).merged()
    pins = db.Region(top.begin_shapes_rec(layer_index(layout, "Metal1.pin")))
    nets = {}
    for s in top.shapes(layer_index(layout, "Metal1.text")).each():
        if not s.is_text():
            continue
        p = s.text.trans.disp
        probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
        nets[s.text.string] = m1.interacting(pins.interacting(probe))
    used = db.Region()
    for r in nets.values():
        used += r
    return nets, m1 - used


def diff_areas(layout, top, nets):
    """{pin: um2 of source/drain diffusion its Metal1 contacts}: the pieces of
    Activ outside GatPoly that hold a Cont under the pin's Metal1, as the
    kit's ANTENNADIFFAREA counts them (a pin's own n and p drains)."""
    activ = db.Region(top.begin_shapes_rec(layer_index(layout, "Activ"))).merged()
    poly = db.Region(top.begin_shapes_rec(layer_index(layout, "GatPoly"))).merged()
    cont = db.Region(top.begin_shapes_rec(layer_index(layout, "Cont")))
    sd = (activ - poly).merged()
    um2 = layout.dbu * layout.dbu
    return {name: sum(p.area() for p in sd.interacting(cont & metal).each()) * um2
            for name, metal in nets.items()}


def macro(cell, layout, top):
    dbu = layout.dbu
    bnd = top.bbox_per_layer(layer_index(layout, "prBoundary.boundary"))
    nets, obs = net_metal1(layout, top)

    def um(v):
        return f"{v * dbu:.3f}".rstrip("0").rstrip(".")

    diff = diff_areas(layout, top, {n: nets[n] for n in cell.outputs if n in nets})
    gate_area = {}
    for d in cell.devices:
        gate_area[d.g] = gate_area.get(d.g, 0.0) + d.w * d.l
    L = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {um(bnd.width())} BY {um(bnd.height())} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for name in cell.pins:
        if name not in nets or nets[name].is_empty():
            raise ValueError(f"{cell.name}: pin {name} has no Metal1 in the layout")
        if name == "VDD":
            use, direction = "POWER", "INOUT"
        elif name == "VSS":
            use, direction = "GROUND", "INOUT"
        else:
            use, direction = "SIGNAL", "INPUT" if name in cell.inputs else "OUTPUT"
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        if name in cell.inputs:
            L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area[name]:.4f} LAYER Metal1 ;"]
        if name in cell.outputs:
            # the drains discharge the net's antenna charge (OpenROAD's
            # diffusion-connected limit instead of the bare-gate one)
            L.append(f"    ANTENNADIFFAREA {diff[name]:.4f} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in _rects(nets[name])]
        L += ["    END", f"  END {name}"]
    if not obs.is_empty():
        L += ["  OBS", "    LAYER Metal1 ;"]
        L += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in _rects(obs)]
        L.append("  END")
    L.append(f"END {cell.name}")
    return "\n".join(L)


def library(macros):
    from .. import __version__
    head = [f"# link_muller {__version__}", "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head + [m + "\n" for m in macros] + ["END LIBRARY", ""])


def read_ports(text):
    """{macro: {pin: [(x1, y1, x2, y2) um]}} from a LEF written by macro()."""
    import re
    out = {}
    for m in re.finditer(r"MACRO (\S+)(.*?)END \1\b", text, re.S):
        pins = {}
        for p in re.finditer(r"PIN (\S+)(.*?)END \1\b", m.group(2), re.S):
            port = re.search(r"PORT(.*?)END", p.group(2), re.S).group(1)
            pins[p.group(1)] = [tuple(float(v) for v in r.groups())
                                for r in re.finditer(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", port)]
        out[m.group(1)] = pins
    return out
