"""Verilog models in the kit's style (celldefine, timescale 1ns/10ps, no power
pins): a UDP that holds its state, with X handled as a UDP does and a
notifier input that timing checks drive, and a specify block with a path per
input and the checks of the reset/set controls.  Plus blackbox modules for
Yosys, which has no UDPs."""
import itertools


CONTROLS = ("RESET_B", "SET_B")
EDGES = {"01": "r", "10": "f", "0x": "(0x)", "x0": "(x0)", "1x": "(1x)", "x1": "(x1)"}


def _resolve(cell, vec, cur):
    """The next state for input values vec (each 0, 1 or 'x') and state cur,
    or None where the x's leave it open."""
    outs = set()
    for res in itertools.product(*[(0, 1) if c == "x" else (int(c),) for c in vec]):
        v = dict(zip(cell.inputs, res))
        for y in ((0, 1) if cur == "x" else (int(cur),)):
            outs.add(cell.next_state(v, y))
    return outs.pop() if len(outs) == 1 else None


def _udp_rows(cell):
    """Table rows 'notifier inputs : state : next'.  Where the inputs alone
    set Y (whatever the state) a level row; every move into a holding
    vector an edge row.  A notifier edge matches no level row there, so a
    timing violation leaves Y at x in a held state, as in the kit's UDPs,
    while an input that forces Y still wins."""
    rows = []
    forced = set()
    for vec in itertools.product("01x", repeat=len(cell.inputs)):
        nxt = _resolve(cell, vec, "x")
        if nxt is not None:
            forced.add(vec)
            rows.append(f"\t\t? {' '.join(vec)} : ? : {nxt};")
    for k in range(len(cell.inputs)):
        for (a, b), sym in EDGES.items():
            for rest in itertools.product("01x", repeat=len(cell.inputs) - 1):
                vec = rest[:k] + (b,) + rest[k:]
                if vec in forced:
                    continue
                for cur in "01x":
                    nxt = _resolve(cell, vec, cur)
                    if nxt is None:
                        continue
                    ins = list(rest[:k]) + [sym] + list(rest[k:])
                    out = "-" if cur != "x" and nxt == int(cur) else str(nxt)
                    rows.append(f"\t\t? {' '.join(ins)} : {cur} : {out};")
    rows.append(f"\t\t* {' '.join('?' * len(cell.inputs))} : ? : x;")
    return rows


def udp(cell):
    name = f"{cell.name}_udp"
    out = cell.outputs[0]
    return "\n".join([
        f"primitive {name} ({out}, notifier, {', '.join(cell.inputs)});",
        f"\toutput {out};", f"\treg {out};", f"\tinput notifier, {', '.join(cell.inputs)};", "",
        "\ttable",
        f"\t//\tnotifier {' '.join(cell.inputs)} : {out} : {out}+",
        *_udp_rows(cell),
        "\tendtable",
        "endprimitive"])


def _specify(cell):
    """Path per input, the kit's forms for a clear/preset; the release of a
    control, a path only where the data inputs agree (if, as the Liberty's
    sdf_cond); $recrem of each release against the data edges it races and
    $width of the control's low pulse, into the notifier.  Limits and delays
    are 0.0 as in the kit's models: SDF carries the values."""
    from ..characterisation import bench as B
    from ..characterisation import race as R
    from .liberty import sdf_cond
    out = cell.outputs[0]
    L = []
    arcs = {(a.pin, a.in_edge): a for a in B.arcs(cell)}
    for p in cell.inputs:
        if p not in CONTROLS:
            L.append(f"\t\t({p} => {out}) = (0.0, 0.0);")
            continue
        fall = arcs.get((p, "fall"))
        if fall:
            L.append(f"\t\t(negedge {p} => ({out} : 1'b{1 if fall.out_edge == 'rise' else 0})) = (0.0, 0.0);")
        rise = arcs.get((p, "rise"))
        if rise:
            L.append(f"\t\tif ({sdf_cond(rise.others)}) ({p} => {out}) = (0.0, 0.0);")
    for r in R.races(cell, CONTROLS):
        L.append(f"\t\t$recrem (posedge {r.control}, {'negedge' if r.data_edge == 'fall' else 'posedge'} "
                 f"{r.data}, 0.0, 0.0, notifier);")
    for c in sorted({p.control for p in R.pulses(cell, CONTROLS)}):
        L.append(f"\t\t$width (negedge {c}, 0.0, 0, notifier);")
    return L


def module(cell):
    out = cell.outputs[0]
    ports = [out] + list(cell.inputs)
    return "\n".join([
        "`timescale 1ns/10ps", "`celldefine",
        "//" + "*" * 65,
        "//   library          : link_muller (IHP SG13G2)",
        f"//   module name      : {cell.name}",
        f"//   cell_description : {cell.doc}",
        "//" + "*" * 65, "",
        f"module {cell.name} ({', '.join(ports)});", "",
        f"\toutput {out};", f"\tinput {', '.join(cell.inputs)};", "\treg notifier;", "",
        "\t// Function: holds its state while the inputs disagree",
        f"\t{cell.name}_udp u0 ({out}, notifier, {', '.join(cell.inputs)});", "",
        "\t// Timing", "\tspecify", *_specify(cell), "\tendspecify", "",
        "endmodule", "`endcelldefine", ""])


def simulation(cells):
    return "\n\n".join(udp(c) + "\n\n" + module(c) for c in cells) + "\n"


def blackbox(cells):
    parts = ["// link_muller cells as blackboxes for Yosys (it reads no UDPs);",
             "// instantiate the cells by name, timing comes from the Liberty."]
    for c in cells:
        out = c.outputs[0]
        parts += ["(* blackbox *)", f"module {c.name} ({', '.join([out] + list(c.inputs))});",
                  f"\toutput {out};", f"\tinput {', '.join(c.inputs)};", "endmodule", ""]
    return "\n".join(parts)
