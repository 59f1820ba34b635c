"""The Verilog models: timing checks of the reset/set controls as the kit's
sg13g2_dfrbp_1 models them ($recrem, $width into a notifier that the UDP
turns into x), conditional paths that match the Liberty's sdf_cond, and a
model that Icarus compiles with its specify blocks, dropping every timing
check (so no violation reaches the notifier in Icarus: a listed miss)."""
import os
import re
import subprocess

import pytest

from conftest import ROOT, case_dir, work_dir
from link_muller import cells, unmet
from link_muller.characterisation import libread
from link_muller.characterisation import race as R
from link_muller.views import liberty

LIB = os.path.join(ROOT, "library")
MODEL = os.path.join(LIB, "link_muller.v")
CONTROLLED = [n for n in cells.names() if set(cells.get(n).inputs) & set(liberty.CONTROL_ARCS)]


def _module(text, name):
    return re.search(rf"^module {name} \(.*?^endmodule", text, re.S | re.M).group(0)


def _liberty_checks(name):
    body = libread.cell(open(os.path.join(LIB, liberty.file_name("typ"))).read(), name)
    recrem, widths, conds = set(), set(), set()
    for pin, pb in libread.groups(body, "pin"):
        for _, tg in libread.groups(pb, "timing"):
            ttype, rel = libread.attr(tg, "timing_type"), libread.attr(tg, "related_pin")
            if ttype and ttype.startswith("recovery_"):
                recrem.add((pin, "negedge" if ttype.endswith("falling") else "posedge", rel))
            elif ttype == "min_pulse_width":
                widths.add(pin)
            elif libread.attr(tg, "sdf_cond"):
                conds.add((libread.attr(tg, "sdf_cond"), rel))
    return recrem, widths, conds


def _model_mismatches(model_text, name):
    """[what differs] between a cell's specify checks and conditional paths
    and its Liberty's; and counts of what the model holds."""
    mod = _module(model_text, name)
    recrem = set(re.findall(r"\$recrem \(posedge (\w+), (negedge|posedge) (\w+), 0\.0, 0\.0, notifier\);", mod))
    widths = set(re.findall(r"\$width \(negedge (\w+), 0\.0, 0, notifier\);", mod))
    conds = {(c.strip(), p) for c, p in re.findall(r"if \(([^)]*)\) \((\w+) => Y\)", mod)}
    lib_recrem, lib_widths, lib_conds = _liberty_checks(name)
    bad = [what for what, ours, theirs in (("$recrem", recrem, lib_recrem), ("$width", widths, lib_widths),
                                           ("if paths", conds, lib_conds)) if ours != theirs or not ours]
    if not re.search(rf"{name}_udp u0 \(Y, notifier,", mod):
        bad.append("notifier not on the UDP")
    return bad, f"{len(recrem)} $recrem, {len(widths)} $width, {len(conds)} if-paths"


@pytest.mark.parametrize("name", CONTROLLED)
def test_model_checks_and_conditions_match_the_liberty(name, record_property):
    bad, seen = _model_mismatches(open(MODEL).read(), name)
    record_property("detail", seen)
    assert bad == []


def test_a_model_missing_a_recovery_check_is_caught():
    text = open(MODEL).read()
    damaged = re.sub(r"\t\t\$recrem \(posedge RESET_B, negedge B,[^\n]*\n", "", text, count=1)
    assert damaged != text and _model_mismatches(damaged, "lm_c2r_1")[0] == ["$recrem"]


def _notifier_bench(model, run_dir):
    """lm_c2r_1 held at Y=1 (A=1, B=0): a notifier toggle makes Y x; forced
    (A=B=1) it stays 1; a reset still forces 0."""
    os.makedirs(run_dir, exist_ok=True)
    tb = os.path.join(run_dir, "tb.v")
    with open(tb, "w") as f:
        f.write("""`timescale 1ns/10ps
module tb;
  reg A, B, RESET_B;
  wire Y;
  lm_c2r_1 dut (.Y(Y), .A(A), .B(B), .RESET_B(RESET_B));
  initial begin
    dut.notifier = 0; RESET_B = 1; A = 1; B = 1; #5;
    dut.notifier = 1; #5;  $display("FORCED %b", Y);
    B = 0; #5;             $display("HELD %b", Y);
    dut.notifier = 0; #5;  $display("VIOLATED %b", Y);
    RESET_B = 0; #5;       $display("RESET %b", Y);
    $finish;
  end
endmodule
""")
    exe = os.path.join(run_dir, "tb.vvp")
    r = subprocess.run(["iverilog", "-gspecify", "-o", exe, tb, model], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    out = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True).stdout
    return dict(ln.split() for ln in out.splitlines() if len(ln.split()) == 2)


def test_notifier_makes_a_held_output_unknown():
    got = _notifier_bench(MODEL, work_dir("verilog", "notifier"))
    assert got == {"FORCED": "1", "HELD": "1", "VIOLATED": "x", "RESET": "0"}


def test_model_that_ignores_its_notifier_is_caught():
    """The notifier row made to hold Y instead of making it x.  (Removing the
    row is no damage: a UDP whose table has no row for an edge gives x.)"""
    text = open(MODEL).read()
    damaged = re.sub(r"(\t\t\* [? ]+: \? : )x;", r"\1-;", text)
    assert damaged != text
    path = os.path.join(work_dir("verilog", "no_notifier"), "link_muller.v")
    with open(path, "w") as f:
        f.write(damaged)
    assert _notifier_bench(path, work_dir("verilog", "no_notifier"))["VIOLATED"] != "x"


def test_icarus_compiles_every_model_with_its_specify_blocks():
    d = work_dir("verilog", "compile")
    r = subprocess.run(["iverilog", "-gspecify", "-o", os.path.join(d, "all.vvp"), MODEL],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert not [ln for ln in r.stderr.splitlines() if "error" in ln.lower()]


def test_races_and_pulses_cover_every_control():
    """Every control of every cell has a pulse width check, and races against
    each data input it can race."""
    for name in CONTROLLED:
        cell = cells.get(name)
        controls = set(cell.inputs) & set(liberty.CONTROL_ARCS)
        assert {p.control for p in R.pulses(cell, controls)} == controls
        assert {r.data for r in R.races(cell, controls)} == set(cell.inputs) - controls


# Icarus runs no specify timing check: its row in unmet.toml while it stays so.
ICARUS_CHECKS_ROW = ("a recovery, removal or pulse-width violation leaving a held Y unchanged in Icarus, "
                     "which runs no timing check")
ICARUS_DROPS = "Timing checks are not supported"


def test_icarus_drops_every_timing_check_of_the_models():
    """What the README says of Icarus: one "Timing checks are not supported"
    per $recrem and $width of link_muller.v, so no violation reaches a
    notifier there; while it drops them the unmet list holds the row."""
    text = open(MODEL).read()
    checks = {i + 1 for i, ln in enumerate(text.splitlines()) if re.match(r"\s*\$(recrem|width) \(", ln)}
    d = work_dir("verilog", "checks")
    r = subprocess.run(["iverilog", "-gspecify", "-o", os.path.join(d, "all.vvp"), MODEL],
                       capture_output=True, text=True)
    dropped = {int(m) for m in re.findall(rf"link_muller\.v:(\d+): warning: {ICARUS_DROPS}", r.stderr)}
    assert r.returncode == 0 and checks and dropped <= checks
    assert (dropped == checks) == (unmet.row_for(ICARUS_CHECKS_ROW) is not None)


def test_the_case_of_a_release_inside_recovery_in_icarus():
    """The issues' case c-icarus-recrem, run from where the issues keep it on
    the committed model: its expected Y (from its README) when Icarus runs
    the check, else the Y the UDP computes, with Icarus's own warnings, and
    the row in the unmet list."""
    case = case_dir("c-icarus-recrem")
    expected = re.search(r"Expected: the line `Y after a release 10 ps before A fell: (\S)`",
                         open(os.path.join(case, "README.md")).read())
    assert expected, "the case's README gives no expected line"
    d = work_dir("verilog", "c-icarus-recrem")
    exe = os.path.join(d, "tb.vvp")
    r = subprocess.run(["iverilog", "-gspecify", "-o", exe, os.path.join(case, "tb_recrem.v"), MODEL],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    run = subprocess.run(["vvp", "-n", exe], cwd=case, capture_output=True, text=True)   # finds recrem.sdf there
    got = re.findall(r"^Y after a release 10 ps before A fell: (\S)$", run.stdout, re.M)
    assert run.returncode == 0 and len(got) == 1, run.stdout + run.stderr
    missed = unmet.row_for(ICARUS_CHECKS_ROW) is not None
    assert (got[0] == expected.group(1)) != missed
    if missed:
        assert got[0] == "1" and ICARUS_DROPS in r.stderr and "TIMINGCHECK not supported" in run.stdout + run.stderr
