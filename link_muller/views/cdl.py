"""CDL (the LVS reference schematic), written from the cell's transistor list.

It never looks at the layout: LVS compares this against what the layout
generator drew, so a wrong route or a missing contact shows as a mismatch.
"""


def _nano(v_um):
    return f"{v_um * 1000:.2f}n"


def subckt(cell):
    lines = [
        "*" * 72,
        f"* Library: link_muller  Cell: {cell.name}",
        f"* {cell.doc}",
        f"* Function: {cell.function}",
        "*" * 72,
        f".SUBCKT {cell.name} {' '.join(cell.pins)}",
        "*.PININFO " + " ".join([f"{p}:I" for p in cell.inputs] + [f"{p}:O" for p in cell.outputs]
                                + ["VDD:B", "VSS:B"]),
    ]
    for d in cell.devices:
        lines.append(f"{d.name} {d.d} {d.g} {d.s} {d.bulk} {d.model} m=1 w={_nano(d.w)} l={_nano(d.l)} ng=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def write(cells, path):
    from ..atomic import atomic_write
    atomic_write(path, "\n".join(subckt(c) for c in cells))
