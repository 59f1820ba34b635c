"""The library's cells: each a transistor netlist plus a placement recipe.

lm_c2_1 -- static 12-transistor 2-input Muller C-element.
  X = !(A.B + (A+B).Y)   (5+5 transistor inverting majority gate)
  Y = !X                 (output inverter; Y also gates the feedback pair)
Pull-down of X: A-B in series, or Y in series with (A || B); the pull-up is
the same graph in pmos.  Row order (n and p alike), diffusion|gate|...:
  m |B| VSS |A| m |Y| X |A| s |B| VSS |X| Y
X crosses from the n to the p side through the inverter's GatPoly, so the Y
feedback wire (T4) can pass between X's two gate contacts.
"""
from .errors import LinkMullerError
from .netlist import Cell, GateContact, Mos, Recipe, Route

L = 0.13


def _c2(name, wn_maj, wp_maj, wn_inv, wp_inv):
    devices = [
        # inverting majority gate, pull-down
        Mos("MN_A1", "n", wn_maj, L, "X", "A", "s"),
        Mos("MN_B1", "n", wn_maj, L, "s", "B", "VSS"),
        Mos("MN_Y", "n", wn_maj, L, "X", "Y", "m"),
        Mos("MN_A2", "n", wn_maj, L, "m", "A", "VSS"),
        Mos("MN_B2", "n", wn_maj, L, "m", "B", "VSS"),
        # pull-up
        Mos("MP_A1", "p", wp_maj, L, "X", "A", "sp"),
        Mos("MP_B1", "p", wp_maj, L, "sp", "B", "VDD"),
        Mos("MP_Y", "p", wp_maj, L, "X", "Y", "mp"),
        Mos("MP_A2", "p", wp_maj, L, "mp", "A", "VDD"),
        Mos("MP_B2", "p", wp_maj, L, "mp", "B", "VDD"),
        # output inverter
        Mos("MN_INV", "n", wn_inv, L, "Y", "X", "VSS"),
        Mos("MP_INV", "p", wp_inv, L, "Y", "X", "VDD"),
    ]
    x_tap = "g5-0.085"  # X's contacts sit off the inverter gate, clear of the Y stripe
    recipe = Recipe(
        columns=[("MN_B2", "MP_B2"), ("MN_A2", "MP_A2"), ("MN_Y", "MP_Y"),
                 ("MN_A1", "MP_A1"), ("MN_B1", "MP_B1"), ("MN_INV", "MP_INV")],
        gate_contacts=[
            GateContact(0, "T5"), GateContact(4, "T5", -0.02),
            GateContact(1, "T3"), GateContact(3, "T3"),
            GateContact(2, "T4"),
            GateContact(5, "T3", -0.085), GateContact(5, "T5", -0.085),
        ],
        routes=[
            Route("A", [("g1", "T3"), ("g3", "T3")]),
            Route("B", [("g0", "T5"), ("g4-0.02", "T5")]),
            Route("Y", [("c6", "n"), ("c6", "p")]),
            Route("Y", [("c6", "T4"), ("g2", "T4")]),
            Route("X", [("c3", "n"), ("c3", "T2"), (x_tap, "T2"), (x_tap, "T3")]),
            Route("X", [("c3", "p"), ("c3", "T6"), (x_tap, "T6"), (x_tap, "T5")]),
            Route("m", [("c0", "n"), ("c0", "T2"), ("c2", "T2"), ("c2", "n")]),
            Route("mp", [("c0", "p"), ("c0", "T6"), ("c2", "T6"), ("c2", "p")]),
        ],
        # widen the unconnected series node so the two gate pads clear each other,
        # and the inverter's drain so X's contacts clear the Y stripe
        extra_space={4: 0.105, 5: 0.04, 6: 0.05},
    )
    return Cell(name=name, inputs=["A", "B"], outputs=["Y"], devices=devices,
                function="Y' = A&B | (A|B)&Y", recipe=recipe,
                doc="2-input symmetric Muller C-element, static 12T",
                next_state=c_element(["A", "B"]))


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


CELLS = {
    "lm_c2_1": lambda: _c2("lm_c2_1", 0.50, 0.84, 0.66, 1.04),
}


def get(name):
    try:
        return CELLS[name]()
    except KeyError:
        raise LinkMullerError(f"unknown cell {name!r}; the library has: {', '.join(sorted(CELLS))}")


def names():
    return sorted(CELLS)
