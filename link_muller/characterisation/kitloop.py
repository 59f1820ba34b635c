"""The baseline a kit-only user gets: the C-element that Yosys builds from kit
gates out of `assign y = a&b | y&(a|b)` (a gate loop), made into a netlist of
Magic-extracted kit cells so that it goes through the very same bench."""
import os
import re
import subprocess

from ..errors import LinkMullerError
from ..technology import kit_file
from . import extract
from .run import Subject

def rtl(name, inputs, function):
    """The behaviour as a kit-only user writes it: Y assigned from itself."""
    expr = function.split("=", 1)[1].strip()
    ins = ", ".join(f"input {p}" for p in inputs)
    return f"module {name} ({ins}, output Y);\n  assign Y = {expr};\nendmodule\n"


def kit_lib():
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def synthesise(work, name, inputs, function):
    os.makedirs(work, exist_ok=True)
    src = os.path.join(work, f"{name}.v")
    with open(src, "w") as f:
        f.write(rtl(name, inputs, function))
    net = os.path.join(work, f"{name}_netlist.v")
    cmd = f"read_verilog {src}; synth -top {name}; abc -liberty {kit_lib()}; opt_clean; write_verilog -noattr {net}"
    r = subprocess.run(["yosys", "-q", "-p", cmd], capture_output=True, text=True,
                       env=dict(os.environ, TMPDIR="/tmp"))
    if r.returncode != 0 or not os.path.exists(net):
        raise LinkMullerError(f"yosys failed on the kit-only C-element: {r.stderr[-400:]}")
    insts = []
    for m in re.finditer(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", open(net).read(), re.S):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3)))
        insts.append((m.group(1), m.group(2), pins))
    if not insts:
        raise LinkMullerError("yosys mapped the kit-only C-element to no kit cell")
    return insts


def kit_area(cell_types):
    text = open(kit_lib()).read()
    total = 0.0
    for t in cell_types:
        m = re.search(rf"cell \({t}\)\s*\{{\s*area\s*:\s*([\d.]+)", text)
        total += float(m.group(1))
    return total


def subject(work, cell=None):
    """The kit-only twin of `cell` (default: the 2-input C-element), as a
    Subject with ports <inputs> VSS VDD Y, its kit instances and area (um2)."""
    if cell is None:
        from ..cells import get
        cell = get("lm_c2_1")
    name = "kit_" + cell.name[3:].rsplit("_", 1)[0]
    insts = synthesise(work, name, cell.inputs, cell.function)
    gds = kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    lines = []
    for t in sorted({i[0] for i in insts}):
        sp = extract.magic(gds, t, os.path.join(work, "extract"))
        lines.append(f".include {os.path.abspath(sp)}")
        ports = extract.ports(sp, t)
        for ty, iname, pins in insts:
            if ty == t:
                conn = [("VDD" if p == "VDD" else "VSS" if p == "VSS" else pins[p].strip().lstrip("\\").strip())
                        for p in ports]
                lines.append(f"X{iname.strip(chr(92)).strip('_')} {' '.join(conn)} {t}")
    body = [ln for ln in lines if ln.startswith(".include")]
    insts_lines = [ln for ln in lines if ln.startswith("X")]
    spice = os.path.join(work, f"{name}.spice")
    ports = list(cell.inputs) + ["VSS", "VDD", "Y"]
    with open(spice, "w") as f:
        f.write("\n".join(body + [f".subckt {name} {' '.join(ports)}"] + insts_lines + [".ends", ""]))
    s = Subject(name, list(cell.inputs), ["Y"], cell.next_state, spice, ports)
    return s, insts, kit_area([i[0] for i in insts])
