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


def _c2s(name, wn_maj, wp_maj, wn_out, wp_out):
    """Core + output NAND2(X, SET_B): SET_B low pulls Y up at once and cuts the
    output's pull-down; the core then follows Y and nothing fights.  Row:
    core .. VSS |X| t/Y |SET_B| Y/VDD; Y joins its p drain (c6) to its n drain
    (c7) along T2, under SET_B's contact."""
    devices, columns = _core(wn_maj, wp_maj)
    devices += [Mos("MN_OX", "n", wn_out, L, "t", "X", "VSS"),
                Mos("MN_OS", "n", wn_out, L, "Y", "SET_B", "t"),
                Mos("MP_OX", "p", wp_out, L, "Y", "X", "VDD"),
                Mos("MP_OS", "p", wp_out, L, "Y", "SET_B", "VDD")]
    columns += [("MN_OX", "MP_OX"), ("MN_OS", "MP_OS")]
    x_tap = "g5-0.085"
    contacts, routes = _core_wiring(x_tap)
    contacts += [GateContact(5, "T3", -0.085), GateContact(5, "T5", -0.085), GateContact(6, "T4", 0.14)]
    routes = [Route("Y", [("c6", "p"), ("c6", "T2"), ("c7", "T2"), ("c7", "n")]),
              Route("Y", [("c6", "T4"), ("g2", "T4")]),
              Route("X", [("c3", "p"), ("c3", "T6"), (x_tap, "T6"), (x_tap, "T5")]),
              Route("SET_B", [("g6+0.14", "T4"), ("g6+0.14", "T3"), ("g6+0.14", "T5")])] + routes
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes,
                    extra_space={4: 0.105, 5: 0.04, 6: 0.05})
    return Cell(name=name, inputs=["A", "B", "SET_B"], outputs=["Y"], devices=devices,
                function="Y' = !SET_B | A&B | (A|B)&Y", recipe=recipe,
                doc="2-input C-element with active-low set (forces Y=1), static, drive 1",
                next_state=_set(c_element(["A", "B"])))


def _c2r(name, wn_maj, wp_maj, wn_inv, wp_inv, fingers=1):
    """Core whose A-B stack ends in a series RESET_B nmos, plus a RESET_B pmos
    that pulls X up: RESET_B low forces X=1, Y=0; the feedback branch is then
    off (Y=0) and the A-B branch cut, so nothing fights.  Row:
    core (.. s |B| t) || t/X |RESET_B| VSS/VDD |X| Y; t is joined across the
    break at the contact level, under the X strap on T2."""
    devices, columns = _core(wn_maj, wp_maj, b_last="t")
    devices += [Mos("MN_R", "n", wn_maj, L, "t", "RESET_B", "VSS"),
                Mos("MP_R", "p", wp_maj, L, "X", "RESET_B", "VDD")]
    columns += [BREAK, ("MN_R", "MP_R")]
    for f in range(fingers):
        devices += [Mos(f"MN_INV{f}", "n", wn_inv, L, "Y", "X", "VSS"),
                    Mos(f"MP_INV{f}", "p", wp_inv, L, "Y", "X", "VDD")]
        columns.append((f"MN_INV{f}", f"MP_INV{f}"))
    x_tap = "g6-0.085"
    contacts, routes = _core_wiring(x_tap, b_dx=0)
    contacts += [GateContact(6, "T3", -0.085), GateContact(6, "T5", -0.085), GateContact(5, "T3", -0.02)]
    routes = [Route("Y", [("c8", "n"), ("c8", "p")]),
              Route("Y", [("c8", "T4"), ("g2", "T4")]),
              Route("X", [("c3", "p"), ("c3", "T6"), ("c6", "T6"), ("c6", "p")]),
              Route("X", [("c6", "T6"), (x_tap, "T6"), (x_tap, "T5")]),
              Route("RESET_B", [("g5-0.02", "T3"), ("c5", "T3")])] + routes
    recipe = Recipe(columns=columns, gate_contacts=contacts, routes=routes,
                    extra_space={4: 0.105, 7: 0.04, 8: 0.05}, low_straps=[("t", [5, 6], "n")],
                    poly_straps=[(6, 7, "T3", "T5")] if fingers == 2 else [])
    return Cell(name=name, inputs=["A", "B", "RESET_B"], outputs=["Y"], devices=devices,
                function="Y' = RESET_B & (A&B | (A|B)&Y)", recipe=recipe,
                doc=f"2-input C-element with active-low reset (forces Y=0), static, drive {fingers}",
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


def _c3(name, wn, wp, wn_inv, wp_inv, fingers):
    """3-input symmetric C-element: X = !(A.B.C + (A+B+C).Y).  Pull-down A-B-C in
    series, or Y in series with (A || B || C); pull-up the same in pmos.
    Row (an Euler circuit of the graph, n and p alike):
      VSS |A| m |B| VSS |C| m |Y| X |A| s1 |B| s2 |C| VSS |X| Y (|X| VSS ...)
    Three input wires and the Y feedback cross between the two halves, so the
    band holds four tracks (T3-T6) and the pmos row is shorter."""
    devices = [
        Mos("MN_A1", "n", wn, L, "X", "A", "s1"), Mos("MN_B1", "n", wn, L, "s1", "B", "s2"),
        Mos("MN_C1", "n", wn, L, "s2", "C", "VSS"), Mos("MN_Y", "n", wn, L, "X", "Y", "m"),
        Mos("MN_A2", "n", wn, L, "m", "A", "VSS"), Mos("MN_B2", "n", wn, L, "m", "B", "VSS"),
        Mos("MN_C2", "n", wn, L, "m", "C", "VSS"),
        Mos("MP_A1", "p", wp, L, "X", "A", "sp1"), Mos("MP_B1", "p", wp, L, "sp1", "B", "sp2"),
        Mos("MP_C1", "p", wp, L, "sp2", "C", "VDD"), Mos("MP_Y", "p", wp, L, "X", "Y", "mp"),
        Mos("MP_A2", "p", wp, L, "mp", "A", "VDD"), Mos("MP_B2", "p", wp, L, "mp", "B", "VDD"),
        Mos("MP_C2", "p", wp, L, "mp", "C", "VDD"),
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


CELLS = {
    "lm_c2_1": lambda: _c2("lm_c2_1", 0.50, 0.84, 0.66, 1.04),
    "lm_c2_2": lambda: _c2("lm_c2_2", 0.66, 1.04, 0.66, 1.04, fingers=2),
    "lm_c2r_1": lambda: _c2r("lm_c2r_1", 0.50, 0.84, 0.66, 1.04),
    "lm_c2r_2": lambda: _c2r("lm_c2r_2", 0.66, 1.04, 0.66, 1.04, fingers=2),
    "lm_c2s_1": lambda: _c2s("lm_c2s_1", 0.50, 0.84, 0.66, 1.04),
    "lm_c3_1": lambda: _c3("lm_c3_1", 0.66, 0.70, 0.66, 0.70, fingers=2),
    "lm_c3_2": lambda: _c3("lm_c3_2", 0.66, 0.70, 0.66, 0.70, fingers=4),
    "lm_c2p_1": lambda: _c2_asym("lm_c2p_1", "plus", 0.50, 0.84, 0.66, 1.04),
    "lm_c2m_1": lambda: _c2_asym("lm_c2m_1", "minus", 0.50, 0.84, 0.66, 1.04),
}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise LinkMullerError(f"unknown cell {name!r}; the library has: {', '.join(sorted(CELLS))}")


def names():
    return sorted(CELLS)
