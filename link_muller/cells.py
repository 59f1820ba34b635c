"""The library's cells: each a transistor netlist plus a placement recipe.

Every C-element here is static: a core X = !(next state) with a full pull-up
and pull-down for the hold state, and an output stage Y = !X that also feeds Y
back to the core.  The 2-input core is an inverting majority gate,
  X = !(A.B + (A+B).Y):  pull-down A-B in series, or Y in series with (A || B);
the pull-up is the same graph in pmos.  Its row, n and p alike, is
  m |B| VSS |A| m |Y| X |A| s |B| VSS           (diffusion |gate| ...)
m is strapped over the VSS column on track T2 (T6 for the pmos twin); X leaves
column c3 on T2/T6 for the output stage, whose GatPoly carries X from the n to
the p side so that the Y feedback wire (T4) can pass between X's two gate
contacts.
"""
from .errors import LinkMullerError
from .netlist import BREAK, Cell, GateContact, Mos, Recipe, Route

L = 0.13


def c_element(symmetric, plus=(), minus=()):
    """Y rises when every symmetric and plus input is 1, falls when every
    symmetric and minus input is 0, and holds otherwise."""
    def next_state(v, y):
        if all(v[p] for p in list(symmetric) + list(plus)):
            return 1
        if not any(v[p] for p in list(symmetric) + list(minus)):
            return 0
        return y
    return next_state


def _reset(core):
    def next_state(v, y):
        return 0 if not v["RESET_B"] else core(v, y)
    return next_state


def _set(core):
    def next_state(v, y):
        return 1 if not v["SET_B"] else core(v, y)
    return next_state


def _core(wn, wp, b_last="VSS"):
    """The 2-input core, gates g0..g4, columns c0..c5 (c5 = b_last on the n side)."""
    devices = [
        Mos("MN_A1", "n", wn, L, "X", "A", "s"),
        Mos("MN_B1", "n", wn, L, "s", "B", b_last),
        Mos("MN_Y", "n", wn, L, "X", "Y", "m"),
        Mos("MN_A2", "n", wn, L, "m", "A", "VSS"),
        Mos("MN_B2", "n", wn, L, "m", "B", "VSS"),
        Mos("MP_A1", "p", wp, L, "X", "A", "sp"),
        Mos("MP_B1", "p", wp, L, "sp", "B", "VDD"),
        Mos("MP_Y", "p", wp, L, "X", "Y", "mp"),
        Mos("MP_A2", "p", wp, L, "mp", "A", "VDD"),
        Mos("MP_B2", "p", wp, L, "mp", "B", "VDD"),
    ]
    columns = [("MN_B2", "MP_B2"), ("MN_A2", "MP_A2"), ("MN_Y", "MP_Y"), ("MN_A1", "MP_A1"), ("MN_B1", "MP_B1")]
    return devices, columns


def _core_wiring(x_tap, b_dx=-0.02):
    """Gate contacts and routes of the core: A on T3, B on T5, the m straps, and
    X from c3 along T2 to its contact at x_tap."""
    b_end = f"g4{b_dx:+g}" if b_dx else "g4"
    contacts = [GateContact(0, "T5"), GateContact(4, "T5", b_dx), GateContact(1, "T3"), GateContact(3, "T3"),
                GateContact(2, "T4")]
    routes = [
        Route("A", [("g1", "T3"), ("g3", "T3")]),
        Route("B", [("g0", "T5"), (b_end, "T5")]),
        Route("X", [("c3", "n"), ("c3", "T2"), (x_tap, "T2"), (x_tap, "T3")]),
        Route("m", [("c0", "n"), ("c0", "T2"), ("c2", "T2"), ("c2", "n")]),
        Route("mp", [("c0", "p"), ("c0", "T6"), ("c2", "T6"), ("c2", "p")]),
    ]
    return contacts, routes


def _c2(name, wn_maj, wp_maj, wn_inv, wp_inv, fingers=1):
    """Core + output inverter of one or two fingers.  Two fingers put Y in the
    middle (VSS |X| Y |X| VSS) and a GatPoly strap joins the two inverter gates
    across the band, under the Y stripe."""
    devices, columns = _core(wn_maj, wp_maj)
    for f in range(fingers):
        devices += [Mos(f"MN_INV{f}", "n", wn_inv, L, "Y", "X", "VSS"),
                    Mos(f"MP_INV{f}", "p", wp_inv, L, "Y", "X", "VDD")]
        columns.append((f"MN_INV{f}", f"MP_INV{f}"))
    x_tap = "g5-0.085"  # X's contacts sit off the inverter gate, clear of the Y stripe
    contacts, routes = _core_wiring(x_tap)
    contacts += [GateContact(5, "T3", -0.085), GateContact(5, "T5", -0.085)]
    routes = [Route("Y", [("c6", "n"), ("c6", "p")]),
              Route("Y", [("c6", "T4"), ("g2", "T4")]),
              Route("X", [("c3", "p"), ("c3", "T6"), (x_tap, "T6"), (x_tap, "T5")])] + routes
    recipe = Recipe(
        columns=columns, gate_contacts=contacts, routes=routes,
        # widen the unconnected series node so its two gate pads clear each other,
        # the VSS column so B's and X's pads clear, the inverter drain for the Y stripe
        extra_space={4: 0.105, 5: 0.04, 6: 0.05},
        poly_straps=[(5, 6, "T3", "T5")] if fingers == 2 else [],
    )
    return Cell(name=name, inputs=["A", "B"], outputs=["Y"], devices=devices,
                function="Y' = A&B | (A|B)&Y", recipe=recipe,
                doc=f"2-input symmetric Muller C-element, static, drive {fingers}",
                next_state=c_element(["A", "B"]))


def _c2s(name, wn_maj, wp_maj, wn_out, wp_out, fingers=1):
    """Core + output NAND2(X, SET_B): SET_B low pulls Y up at once and cuts the
    output's pull-down; the core then follows Y and nothing fights.
    One finger:  core .. VSS |X| t/Y |SET_B| Y/VDD; Y joins its p drain (c6)
    to its n drain (c7) along T2, under SET_B's contact.
    Two fingers: core .. VSS |X| t0/Y |SET_B| Y/VDD |SET_B| t1/Y |X| VSS/VDD:
    the SET_B gates sit side by side and share a GatPoly strap; X reaches its
    outer gate along T3; Y leaves the n row along T2 and the p row along T6,
    and the two meet in a stripe over the last (rail) column."""
    devices, columns = _core(wn_maj, wp_maj)
    x_tap = "g5-0.085"
    contacts, routes = _core_wiring(x_tap)
    contacts += [GateContact(5, "T3", -0.085), GateContact(5, "T5", -0.085)]
    routes = [Route("X", [("c3", "p"), ("c3", "T6"), (x_tap, "T6"), (x_tap, "T5")])] + routes
    if fingers == 1:
        devices += [Mos("MN_OX", "n", wn_out, L, "t", "X", "VSS"),
                    Mos("MN_OS", "n", wn_out, L, "Y", "SET_B", "t"),
                    Mos("MP_OX", "p", wp_out, L, "Y", "X", "VDD"),
                    Mos("MP_OS", "p", wp_out, L, "Y", "SET_B", "VDD")]
        columns += [("MN_OX", "MP_OX"), ("MN_OS", "MP_OS")]
        contacts += [GateContact(6, "T4", 0.14)]
        routes = [Route("Y", [("c6", "p"), ("c6", "T2"), ("c7", "T2"), ("c7", "n")]),
                  Route("Y", [("c6", "T4"), ("g2", "T4")]),
                  Route("SET_B", [("g6+0.14", "T4"), ("g6+0.14", "T3"), ("g6+0.14", "T5")])] + routes
        extra, straps = {4: 0.105, 5: 0.04, 6: 0.05}, []
    else:
        devices += [Mos("MN_OX0", "n", wn_out, L, "t0", "X", "VSS"),
                    Mos("MN_OS0", "n", wn_out, L, "Y", "SET_B", "t0"),
                    Mos("MN_OS1", "n", wn_out, L, "Y", "SET_B", "t1"),
                    Mos("MN_OX1", "n", wn_out, L, "t1", "X", "VSS"),
                    Mos("MP_OX0", "p", wp_out, L, "Y", "X", "VDD"),
                    Mos("MP_OS0", "p", wp_out, L, "Y", "SET_B", "VDD"),
                    Mos("MP_OS1", "p", wp_out, L, "VDD", "SET_B", "Y"),
                    Mos("MP_OX1", "p", wp_out, L, "Y", "X", "VDD")]
        columns += [("MN_OX0", "MP_OX0"), ("MN_OS0", "MP_OS0"), ("MN_OS1", "MP_OS1"), ("MN_OX1", "MP_OX1")]
        # SET_B is contacted on the strap over c7; Y feeds back from c6 (not
        # c9) so that T4 above SET_B stays free for its via pad
        contacts += [GateContact(8, "T3", -0.085), GateContact(6, "T5", 0.255)]
        routes = [Route("Y", [("c7", "n"), ("c7", "T2"), ("c9", "T2"), ("c9", "T6"), ("c6", "T6"), ("c6", "p")]),
                  Route("Y", [("c8", "p"), ("c8", "T6")]),
                  Route("Y", [("c6", "T6"), ("c6", "T4"), ("g2", "T4")]),
                  Route("X", [(x_tap, "T3"), ("g8-0.085", "T3")]),
                  Route("SET_B", [("c7", "T5"), ("c7", "T5")])] + routes
        extra, straps = {4: 0.105, 5: 0.04, 6: 0.05, 9: 0.05}, [(6, 7, "T5", "T5")]
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes, extra_space=extra, poly_straps=straps)
    return Cell(name=name, inputs=["A", "B", "SET_B"], outputs=["Y"], devices=devices,
                function="Y' = !SET_B | A&B | (A|B)&Y", recipe=recipe,
                doc=f"2-input C-element with active-low set (forces Y=1), static, drive {fingers}",
                next_state=_set(c_element(["A", "B"])))


def _c2r(name, wn_maj, wp_maj, wn_inv, wp_inv, fingers=2):
    """Reset that wins by construction: RESET_B low cuts every path from X to
    VSS, the A-B stack (MN_R on top of it) and the Y feedback branch (MN_RY
    between X and the Y-gated nmos), and two pmos pull X up; nothing pulls
    against them at any corner, so Y = !X falls.  (A reset that only cut the
    A-B stack left the feedback branch on while Y=1, a fight its pmos lost at
    the fs corner.)  Both reset nmos hang off X, so their gates sit side by
    side and share one GatPoly strap:
      n  m |B2| VSS |A2| m |Y| q |RY| X |R| t |A1| s |B1| VSS |X| Y |X| VSS ...
      p  mp |B2| VDD |A2| mp |Y| X |R| VDD |R| X |A1| sp |B1| VDD |X| Y |X| VDD ...
    A, B, Y and RESET_B all cross the reset gates, so the band holds four
    tracks: RESET_B on T3 (its via pad reaches down to T2, free between the m
    strap and X's drain), A on T4, Y on T5, B on T6."""
    devices = [
        Mos("MN_B2", "n", wn_maj, L, "m", "B", "VSS"), Mos("MN_A2", "n", wn_maj, L, "m", "A", "VSS"),
        Mos("MN_Y", "n", wn_maj, L, "q", "Y", "m"), Mos("MN_RY", "n", wn_maj, L, "X", "RESET_B", "q"),
        Mos("MN_R", "n", wn_maj, L, "X", "RESET_B", "t"), Mos("MN_A1", "n", wn_maj, L, "t", "A", "s"),
        Mos("MN_B1", "n", wn_maj, L, "s", "B", "VSS"),
        Mos("MP_B2", "p", wp_maj, L, "mp", "B", "VDD"), Mos("MP_A2", "p", wp_maj, L, "mp", "A", "VDD"),
        Mos("MP_Y", "p", wp_maj, L, "X", "Y", "mp"), Mos("MP_R", "p", wp_maj, L, "X", "RESET_B", "VDD"),
        Mos("MP_R2", "p", wp_maj, L, "X", "RESET_B", "VDD"), Mos("MP_A1", "p", wp_maj, L, "X", "A", "sp"),
        Mos("MP_B1", "p", wp_maj, L, "sp", "B", "VDD"),
    ]
    columns = [("MN_B2", "MP_B2"), ("MN_A2", "MP_A2"), ("MN_Y", "MP_Y"), ("MN_RY", "MP_R"), ("MN_R", "MP_R2"),
               ("MN_A1", "MP_A1"), ("MN_B1", "MP_B1")]
    for f in range(fingers):
        devices += [Mos(f"MN_INV{f}", "n", wn_inv, L, "Y", "X", "VSS"),
                    Mos(f"MP_INV{f}", "p", wp_inv, L, "Y", "X", "VDD")]
        columns.append((f"MN_INV{f}", f"MP_INV{f}"))
    x_tap = "g7-0.085"
    ys = [8 + 2 * k for k in range((fingers + 1) // 2)]       # Y drain columns of the output stage
    contacts = [GateContact(3, "T3"), GateContact(1, "T4"), GateContact(5, "T4"), GateContact(2, "T5"),
                GateContact(0, "T6"), GateContact(6, "T6", -0.02),
                GateContact(7, "T3", -0.085), GateContact(7, "T6", -0.085)]
    routes = [Route("Y", [(f"c{ys[0]}", "n"), (f"c{ys[0]}", "p")]),
              Route("Y", [(f"c{ys[-1]}", "T5"), ("g2", "T5")]),
              Route("A", [("g1", "T4"), ("g5", "T4")]),
              Route("B", [("g0", "T6"), ("g6-0.02", "T6")]),
              Route("RESET_B", [("g3", "T3"), ("g3", "T3")]),
              Route("X", [("c4", "n"), ("c4", "T2"), (x_tap, "T2"), (x_tap, "T3")]),
              Route("X", [("c3", "p"), ("c3", "T7"), ("c5", "T7"), ("c5", "p")]),
              Route("X", [("c5", "T7"), (x_tap, "T7"), (x_tap, "T6")]),
              Route("m", [("c0", "n"), ("c0", "T2"), ("c2", "T2"), ("c2", "n")]),
              Route("mp", [("c0", "p"), ("c0", "T7"), ("c2", "T7"), ("c2", "p")])]
    routes += [Route("Y", [(f"c{j}", "n"), (f"c{j}", "p")]) for j in ys[1:]]
    straps = [(3, 4, "T3", "T3")] + ([(7, 7 + fingers - 1, "T3", "T6")] if fingers > 1 else [])
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes, band=4,
                    extra_space={6: 0.105, 7: 0.04, 8: 0.05}, poly_straps=straps)
    return Cell(name=name, inputs=["A", "B", "RESET_B"], outputs=["Y"], devices=devices,
                function="Y' = RESET_B & (A&B | (A|B)&Y)", recipe=recipe,
                doc=f"2-input C-element with active-low reset (forces Y=0), static, output of {fingers} fingers",
                next_state=_reset(c_element(["A", "B"])))


def _c2_asym(name, kind, wn, wp, wn_inv, wp_inv):
    """Asymmetric 2-input C-element: A symmetric, plus input P (Y' = A.(P + Y))
    or minus input M (Y' = A + M.Y).  Plus: X pulls down through A in series
    with (P || Y), up through pA || (pP - pY); minus is its n/p dual.
    Row: s/X |P| VSS/t |Y| s/VDD |A| X/X || VSS/VDD |X| Y  (plus; the minus
    row is the same with n and p exchanged).  X runs along T2 and T6 to the
    inverter, whose GatPoly carries it across the band."""
    q = "P" if kind == "plus" else "M"
    if kind == "plus":
        devices = [Mos("MN_A", "n", wn, L, "X", "A", "s"), Mos("MN_P", "n", wn, L, "s", q, "VSS"),
                   Mos("MN_Y", "n", wn, L, "s", "Y", "VSS"),
                   Mos("MP_A", "p", wp, L, "X", "A", "VDD"), Mos("MP_P", "p", wp, L, "X", q, "t"),
                   Mos("MP_Y", "p", wp, L, "t", "Y", "VDD")]
        strap = [Route("s", [("c0", "n"), ("c0", "T2"), ("c2", "T2"), ("c2", "n")]),
                 Route("X", [("c0", "p"), ("c0", "T6"), ("c3", "T6")])]
    else:
        devices = [Mos("MN_A", "n", wn, L, "X", "A", "VSS"), Mos("MN_M", "n", wn, L, "X", q, "t"),
                   Mos("MN_Y", "n", wn, L, "t", "Y", "VSS"),
                   Mos("MP_A", "p", wp, L, "X", "A", "s"), Mos("MP_M", "p", wp, L, "s", q, "VDD"),
                   Mos("MP_Y", "p", wp, L, "s", "Y", "VDD")]
        strap = [Route("s", [("c0", "p"), ("c0", "T6"), ("c2", "T6"), ("c2", "p")]),
                 Route("X", [("c0", "n"), ("c0", "T2"), ("c3", "T2")])]
    devices += [Mos("MN_INV", "n", wn_inv, L, "Y", "X", "VSS"), Mos("MP_INV", "p", wp_inv, L, "Y", "X", "VDD")]
    columns = [(f"MN_{q}", f"MP_{q}"), ("MN_Y", "MP_Y"), ("MN_A", "MP_A"), BREAK, ("MN_INV", "MP_INV")]
    x_tap = "g3-0.085"
    contacts = [GateContact(0, "T5"), GateContact(1, "T4"), GateContact(2, "T3"),
                GateContact(3, "T3", -0.085), GateContact(3, "T5", -0.085)]
    routes = [Route("Y", [("c5", "n"), ("c5", "p")]),
              Route("Y", [("c5", "T4"), ("g1", "T4")]),
              Route("A", [("g2", "T3"), ("c1", "T3")]),
              Route(q, [("g0", "T5"), ("c2", "T5")]),
              Route("X", [("c3", "n"), ("c3", "T2"), (x_tap, "T2"), (x_tap, "T3")]),
              Route("X", [("c3", "p"), ("c3", "T6"), (x_tap, "T6"), (x_tap, "T5")])] + strap
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes, extra_space={5: 0.05})
    nxt = c_element(["A"], plus=[q]) if kind == "plus" else c_element(["A"], minus=[q])
    rule = "Y' = A&(P | Y)" if kind == "plus" else "Y' = A | M&Y"
    what = "rises only when A=P=1, falls when A=0" if kind == "plus" else "rises when A=1, falls only when A=M=0"
    return Cell(name=name, inputs=["A", q], outputs=["Y"], devices=devices, function=rule, recipe=recipe,
                doc=f"asymmetric C-element, {kind} input {q}: Y {what}, static", next_state=nxt)


def _c3(name, wn, wp, wn_inv, wp_inv, fingers, wfn=None, wfp=None):
    """3-input symmetric C-element: X = !(A.B.C + (A+B+C).Y).  Pull-down A-B-C in
    series, or Y in series with (A || B || C); pull-up the same in pmos.
    Row (an Euler circuit of the graph, n and p alike):
      VSS |A| m |B| VSS |C| m |Y| X |A| s1 |B| s2 |C| VSS |X| Y (|X| VSS ...)
    Three input wires and the Y feedback cross between the two halves, so the
    band holds four tracks (T3-T6) and the pmos row is shorter.
    wfn/wfp size the feedback branch (Y and the parallel inputs), wn/wp the
    series stack: a weaker feedback branch lets the stack flip X sooner."""
    fn, fp = wfn or wn, wfp or wp
    devices = [
        Mos("MN_A1", "n", wn, L, "X", "A", "s1"), Mos("MN_B1", "n", wn, L, "s1", "B", "s2"),
        Mos("MN_C1", "n", wn, L, "s2", "C", "VSS"), Mos("MN_Y", "n", fn, L, "X", "Y", "m"),
        Mos("MN_A2", "n", fn, L, "m", "A", "VSS"), Mos("MN_B2", "n", fn, L, "m", "B", "VSS"),
        Mos("MN_C2", "n", fn, L, "m", "C", "VSS"),
        Mos("MP_A1", "p", wp, L, "X", "A", "sp1"), Mos("MP_B1", "p", wp, L, "sp1", "B", "sp2"),
        Mos("MP_C1", "p", wp, L, "sp2", "C", "VDD"), Mos("MP_Y", "p", fp, L, "X", "Y", "mp"),
        Mos("MP_A2", "p", fp, L, "mp", "A", "VDD"), Mos("MP_B2", "p", fp, L, "mp", "B", "VDD"),
        Mos("MP_C2", "p", fp, L, "mp", "C", "VDD"),
    ]
    columns = [("MN_A2", "MP_A2"), ("MN_B2", "MP_B2"), ("MN_C2", "MP_C2"), ("MN_Y", "MP_Y"),
               ("MN_A1", "MP_A1"), ("MN_B1", "MP_B1"), ("MN_C1", "MP_C1")]
    for f in range(fingers):
        devices += [Mos(f"MN_INV{f}", "n", wn_inv, L, "Y", "X", "VSS"),
                    Mos(f"MP_INV{f}", "p", wp_inv, L, "Y", "X", "VDD")]
        columns.append((f"MN_INV{f}", f"MP_INV{f}"))
    x_tap = "g7-0.085"
    ys = [8 + 2 * k for k in range((fingers + 1) // 2)]       # Y drain columns of the output stage
    contacts = [GateContact(0, "T3"), GateContact(4, "T3"), GateContact(1, "T5"), GateContact(5, "T5", -0.085),
                GateContact(2, "T6"), GateContact(6, "T6", 0.085), GateContact(3, "T4"),
                GateContact(7, "T3", -0.085), GateContact(7, "T6", -0.085)]
    routes = [Route("Y", [(f"c{ys[0]}", "n"), (f"c{ys[0]}", "p")]),
              Route("Y", [(f"c{ys[-1]}", "T4"), ("g3", "T4")]),
              Route("A", [("g0", "T3"), ("g4", "T3")]),
              Route("B", [("g1", "T5"), ("g5-0.085", "T5")]),
              Route("C", [("g2", "T6"), ("g6+0.085", "T6")]),
              Route("X", [("c4", "n"), ("c4", "T2"), (x_tap, "T2"), (x_tap, "T3")]),
              Route("X", [("c4", "p"), ("c4", "T7"), (x_tap, "T7"), (x_tap, "T6")]),
              Route("m", [("c1", "n"), ("c1", "T2"), ("c3", "T2"), ("c3", "n")]),
              Route("mp", [("c1", "p"), ("c1", "T7"), ("c3", "T7"), ("c3", "p")])]
    routes += [Route("Y", [(f"c{j}", "n"), (f"c{j}", "p")]) for j in ys[1:]]
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes, band=4,
                    extra_space={5: 0.17, 7: 0.15, 8: 0.05},
                    poly_straps=[(7, 7 + fingers - 1, "T3", "T6")] if fingers > 1 else [])
    return Cell(name=name, inputs=["A", "B", "C"], outputs=["Y"], devices=devices,
                function="Y' = A&B&C | (A|B|C)&Y", recipe=recipe,
                doc=f"3-input symmetric Muller C-element, static, output of {fingers} fingers",
                next_state=c_element(["A", "B", "C"]))


def _c3_asym(name, kind, wn, wp, wn_inv, wp_inv, fingers=2):
    """Asymmetric 3-input C-element: A, B symmetric, plus input P
    (X = !(A.B.P + (A+B).Y)) or minus input M (X = !(A.B + (A+B+M).Y)).
    The n and p graphs differ, so neither is the other's mirror image: plus
    pulls down through A-B-P in series or Y in series with (A || B), and up
    through pA-pB in series or pY in series with (pA || pB || pP).  Written this
    way (two branches from X on both sides) one gate order serves both rows:
      n  k |B| VSS |A| k |Y| X |A| s1 |B| s2 |P| VSS |X| Y ...
      p  VDD |B| sp1 |A| X |Y| kp |A| VDD |B| kp |P| VDD |X| Y ...
    X leaves the n row at c3 (T2 to the inverter) and the p row at c2 (T6),
    and the inverter's GatPoly joins them.  Minus is the n/p dual: the same
    order with the rows exchanged, every track mirrored about the band."""
    q = "P" if kind == "plus" else "M"

    def branches(t, w, series, par, rail):
        """X to rail through `series` gates (devices ..1), and X-Y-k then k to rail
        through each of `par` (devices ..2)."""
        k = t.upper()
        s = "s" if t == "n" else "sp"
        m = "k" if t == "n" else "kp"   # not "m": SPICE would fold it into the pin M
        nodes = ["X"] + [f"{s}{i + 1}" for i in range(len(series) - 1)] + [rail]
        devs = [Mos(f"M{k}_{g}1", t, w, L, nodes[i], g, nodes[i + 1]) for i, g in enumerate(series)]
        devs.append(Mos(f"M{k}_Y", t, w, L, "X", "Y", m))
        return devs + [Mos(f"M{k}_{g}2", t, w, L, m, g, rail) for g in par]

    if kind == "plus":
        devices = branches("n", wn, ["A", "B", q], ["A", "B"], "VSS") + \
            branches("p", wp, ["A", "B"], ["A", "B", q], "VDD")
        columns = [("MN_B2", "MP_B1"), ("MN_A2", "MP_A1"), ("MN_Y", "MP_Y"), ("MN_A1", "MP_A2"),
                   ("MN_B1", "MP_B2"), (f"MN_{q}1", f"MP_{q}2")]
        lo, hi, mid_y, t_a, t_b = "T2", "T7", "T4", "T5", "T3"   # strap tracks, Y, A, B
        near_lo, near_hi = "T3", "T6"
    else:
        devices = branches("n", wn, ["A", "B"], ["A", "B", q], "VSS") + \
            branches("p", wp, ["A", "B", q], ["A", "B"], "VDD")
        columns = [("MN_B1", "MP_B2"), ("MN_A1", "MP_A2"), ("MN_Y", "MP_Y"), ("MN_A2", "MP_A1"),
                   ("MN_B2", "MP_B1"), (f"MN_{q}2", f"MP_{q}1")]
        lo, hi, mid_y, t_a, t_b = "T7", "T2", "T5", "T4", "T6"
        near_lo, near_hi = "T6", "T3"
    x_lo, x_hi = "c3", "c2"
    # below: 'lo' is the row whose X leaves at c3 and whose keeper node is strapped
    # over c0..c2; 'hi' the row whose keeper node is strapped over c3..c5
    row_lo, row_hi = ("n", "p") if kind == "plus" else ("p", "n")
    m_lo, m_hi = ("k", "kp") if kind == "plus" else ("kp", "k")
    for f in range(fingers):
        devices += [Mos(f"MN_INV{f}", "n", wn_inv, L, "Y", "X", "VSS"),
                    Mos(f"MP_INV{f}", "p", wp_inv, L, "Y", "X", "VDD")]
        columns.append((f"MN_INV{f}", f"MP_INV{f}"))
    ys = [7 + 2 * k for k in range((fingers + 1) // 2)]
    x_tap = "g6-0.135"   # X's pads clear the Y stripe
    contacts = [GateContact(0, t_b), GateContact(4, t_b, -0.02), GateContact(1, t_a), GateContact(3, t_a),
                GateContact(2, mid_y), GateContact(5, t_b, -0.045), GateContact(6, near_lo, -0.135),
                GateContact(6, near_hi, -0.135)]
    routes = [Route("Y", [(f"c{ys[0]}", "n"), (f"c{ys[0]}", "p")]),
              # Y steps onto A's track over the plus/minus gate, leaving room for its via pad
              Route("Y", [(f"c{ys[-1]}", mid_y), ("c6+0.05", mid_y), ("c6+0.05", t_a), ("g4-0.025", t_a),
                          ("g4-0.025", mid_y), ("g2", mid_y)]),
              Route("A", [("g1", t_a), ("g3", t_a)]),
              Route("B", [("g0", t_b), ("g4-0.02", t_b)]),
              Route(q, [("g5-0.045", t_b), ("g5-0.045", t_b)]),   # B's track, past B's last gate
              Route("X", [(x_lo, row_lo), (x_lo, lo), (x_tap, lo), (x_tap, near_lo)]),
              Route("X", [(x_hi, row_hi), (x_hi, near_hi), (x_tap, near_hi)]),
              Route(m_lo, [("c0", row_lo), ("c0", lo), ("c2", lo), ("c2", row_lo)]),
              Route(m_hi, [("c3", row_hi), ("c3", hi), ("c5", hi), ("c5", row_hi)])]
    routes += [Route("Y", [(f"c{j}", "n"), (f"c{j}", "p")]) for j in ys[1:]]
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes, band=4,
                    extra_space={6: 0.06},
                    poly_straps=[(6, 6 + fingers - 1, "T3", "T6")] if fingers > 1 else [])
    nxt = c_element(["A", "B"], plus=[q]) if kind == "plus" else c_element(["A", "B"], minus=[q])
    rule = "Y' = A&B&P | (A|B)&Y" if kind == "plus" else "Y' = A&B | (A|B|M)&Y"
    what = "rises only when A=B=P=1, falls when A=B=0" if kind == "plus" else \
        "rises when A=B=1, falls only when A=B=M=0"
    return Cell(name=name, inputs=["A", "B", q], outputs=["Y"], devices=devices, function=rule, recipe=recipe,
                doc=f"asymmetric 3-input C-element, {kind} input {q}: Y {what}, static, output of {fingers} fingers",
                next_state=nxt)


CELLS = {
    "lm_c2_1": lambda: _c2("lm_c2_1", 0.50, 0.84, 0.66, 1.04),
    "lm_c2_2": lambda: _c2("lm_c2_2", 0.66, 1.04, 0.66, 1.04, fingers=2),
    "lm_c2r_1": lambda: _c2r("lm_c2r_1", 0.50, 0.70, 0.66, 0.70, fingers=2),
    # drive 2: core nmos as drive 1's (wider ones held X low longer while a slow
    # RESET_B or A/B edge let the pmos pull up, so _2 fell later than _1)
    "lm_c2r_2": lambda: _c2r("lm_c2r_2", 0.50, 0.70, 0.66, 0.70, fingers=3),
    "lm_c2s_1": lambda: _c2s("lm_c2s_1", 0.50, 0.84, 0.66, 1.04),
    "lm_c2s_2": lambda: _c2s("lm_c2s_2", 0.66, 1.04, 0.66, 1.04, fingers=2),
    "lm_c3_1": lambda: _c3("lm_c3_1", 0.66, 0.70, 0.66, 0.70, fingers=2),
    # drive 2: a 0.40 um feedback branch, which X's stack then overcomes sooner
    # (at full width _2 was no faster than _1 at 0.3 pF with slow inputs)
    "lm_c3_2": lambda: _c3("lm_c3_2", 0.66, 0.70, 0.66, 0.70, fingers=4, wfn=0.40, wfp=0.40),
    "lm_c2p_1": lambda: _c2_asym("lm_c2p_1", "plus", 0.50, 0.84, 0.66, 1.04),
    "lm_c2m_1": lambda: _c2_asym("lm_c2m_1", "minus", 0.50, 0.84, 0.66, 1.04),
    "lm_c3p_1": lambda: _c3_asym("lm_c3p_1", "plus", 0.66, 0.70, 0.66, 0.70),
    "lm_c3m_1": lambda: _c3_asym("lm_c3m_1", "minus", 0.66, 0.70, 0.66, 0.70),
}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise LinkMullerError(f"unknown cell {name!r}; the library has: {', '.join(sorted(CELLS))}")


def names():
    return sorted(CELLS)
