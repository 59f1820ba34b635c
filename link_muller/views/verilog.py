"""Verilog models in the kit's style (celldefine, timescale 1ns/10ps, no power
pins): a UDP that holds its state, with X handled as a UDP does, and a specify
path per input.  Plus blackbox modules for Yosys, which has no UDPs."""
import itertools


def _udp_rows(cell):
    """Rows 'in... : state : next' for every input value in {0,1,x} and state in
    {0,1,x} whose next state is the same however the x's resolve."""
    rows = []
    for ins in itertools.product("01x", repeat=len(cell.inputs)):
        for cur in "01x":
            outs = set()
            for res in itertools.product(*[(0, 1) if c == "x" else (int(c),) for c in ins]):
                v = dict(zip(cell.inputs, res))
                for y in ((0, 1) if cur == "x" else (int(cur),)):
                    outs.add(cell.next_state(v, y))
            if len(outs) == 1:
                nxt = outs.pop()
                sym = "-" if cur != "x" and nxt == int(cur) else str(nxt)
                rows.append(f"\t\t{' '.join(ins)} : {cur} : {sym};")
    return rows


def udp(cell):
    name = f"{cell.name}_udp"
    out = cell.outputs[0]
    return "\n".join([
        f"primitive {name} ({out}, {', '.join(cell.inputs)});",
        f"\toutput {out};", f"\treg {out};", f"\tinput {', '.join(cell.inputs)};", "",
        "\ttable",
        f"\t//\t{' '.join(cell.inputs)} : {out} : {out}+",
        *_udp_rows(cell),
        "\tendtable",
        "endprimitive"])


def module(cell):
    out = cell.outputs[0]
    ports = [out] + list(cell.inputs)
    paths = [f"\t\t({p} => {out}) = (0.0, 0.0);" for p in cell.inputs]
    return "\n".join([
        "`timescale 1ns/10ps", "`celldefine",
        "//" + "*" * 65,
        "//   library          : link_muller (IHP SG13G2)",
        f"//   module name      : {cell.name}",
        f"//   cell_description : {cell.doc}",
        "//" + "*" * 65, "",
        f"module {cell.name} ({', '.join(ports)});", "",
        f"\toutput {out};", f"\tinput {', '.join(cell.inputs)};", "",
        "\t// Function: holds its state while the inputs disagree",
        f"\t{cell.name}_udp u0 ({', '.join(ports)});", "",
        "\t// Timing", "\tspecify", *paths, "\tendspecify", "",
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
