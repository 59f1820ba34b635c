"""Extraction with Magic and the kit's magicrc: devices plus parasitic
capacitance (ext2spice cthresh 0).  Port order differs between tools, so
callers connect by name (see ports())."""
import os
import re
import shutil
import subprocess

from ..errors import LinkMullerError
from ..technology import kit_file

TCL = """gds read {gds}
load {cell}
select top cell
port makeall
extract path {out}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {spice}
quit -noprompt
"""


def run_magic(script, run_dir, name, expect):
    """Run a Magic Tcl script (run_dir/<name>.tcl) with the kit's magicrc and
    no display; `expect` is the file it must write (removed first)."""
    if shutil.which("magic") is None:
        raise LinkMullerError("magic not found on PATH (needed for extraction)")
    os.makedirs(run_dir, exist_ok=True)
    tcl = os.path.join(run_dir, f"{name}.tcl")
    with open(tcl, "w") as f:
        f.write(script)
    if os.path.exists(expect):
        os.unlink(expect)
    rc = kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    with open(os.path.join(run_dir, f"{name}.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.abspath(tcl)], cwd=run_dir,
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=False)
    if not os.path.exists(expect):
        raise LinkMullerError(f"Magic wrote no {os.path.basename(expect)}; see {run_dir}/{name}.log")
    return expect


def magic(gds, cell, out_dir):
    """Extract `cell` from `gds` into out_dir/<cell>.spice; return its path."""
    spice = os.path.join(os.path.abspath(out_dir), f"{cell}.spice")
    run_magic(TCL.format(gds=os.path.abspath(gds), cell=cell, out=os.path.abspath(out_dir), spice=spice),
              out_dir, f"extract_{cell}", spice)
    canonical(spice)
    return spice


def canonical(spice):
    """Magic lists devices and capacitors in an order (and capacitor terminals
    in a direction) that varies from run to run; the matrix order then moves
    the last digit of a delay.  Sort them so the same layout always gives the
    same deck, and the Liberty regenerates byte for byte."""
    out, body = [], []
    for ln in open(spice).read().splitlines():
        if re.match(r"^[XC]\S*\s", ln):
            body.append(ln)
            continue
        if ln.lower().startswith(".ends"):
            devs = sorted(ln2.split(None, 1)[1] for ln2 in body if ln2.startswith("X"))
            caps = []
            for ln2 in body:
                if ln2.startswith("C"):
                    _, a, b, v = ln2.split()
                    caps.append(" ".join(sorted((a, b)) + [v]))
            out += [f"X{k} {d}" for k, d in enumerate(devs)] + [f"C{k} {c}" for k, c in enumerate(sorted(caps))]
            body = []
        out.append(ln)
    with open(spice, "w") as f:
        f.write("\n".join(out) + "\n")


def ports(spice, cell):
    text = open(spice).read()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise LinkMullerError(f"no .subckt {cell} in {spice}")
    return m.group(1).split()
