"""The README's reset recipes for OpenSTA (README, "Reset and set timing in
OpenSTA"), run as printed, and the reader that judges what they report: a
recipe passes only if OpenSTA names a recovery and a removal check, and a
min_pulse_width check, at every reset and set pin of the design.  Here on
tests/cases/reset_trio.v (a submodule, buffered resets) and on a design with
more pins than any fixed count; on the routed block, and the issues' case
c-reset-recipe, in tests/test_block.py."""
import os
import re

import pytest

from conftest import ROOT, sta_recipe, tcl_blocks, work_dir
from link_muller.checks.gates import UNREPORTED_RESETS
from link_muller.errors import LinkMullerError
from link_muller.flows import block as B
from link_muller.flows import sta_checks as S
from link_muller.flows.orfs import lib_files

README = os.path.join(ROOT, "README.md")
SECTION = "Reset and set timing in OpenSTA"
KINDS = ("recovery", "removal")
PULSE = ("sequential_clock_pulse_width",)
TRIO = os.path.join(ROOT, "tests", "cases", "reset_trio.v")
TRIO_PINS = {"r1/RESET_B", "sub/r2/RESET_B", "s1/SET_B"}


def readme_recipes():
    """(reset recipe, pulse recipe) as the README prints them."""
    blocks = tcl_blocks(README, SECTION)
    assert len(blocks) == 2, f"README, {SECTION}: {len(blocks)} Tcl blocks, expected the reset and the pulse recipe"
    return blocks


def _reads(netlist, top):
    libs = "".join(f"read_liberty {p}\n" for p in lib_files("typ"))
    return f"{libs}read_verilog {netlist}\nlink_design {top}\n"


def _trio(recipe, tag):
    return sta_recipe(_reads(TRIO, "reset_trio"), recipe, tag)


@pytest.fixture(scope="module")
def trio():
    """(reset report, pulse report) of the README's recipes on the trio."""
    reset, pulse = readme_recipes()
    return _trio(reset, "trio_reset"), _trio(pulse, "trio_pulse")


def test_the_readmes_reset_recipe_reports_recovery_and_removal_at_every_reset_and_set_pin(trio):
    found = S.read_paths(trio[0], "trio")
    assert set(found) == TRIO_PINS
    assert UNREPORTED_RESETS.ok(len(S.unreported(found, TRIO_PINS, KINDS))), S.unreported(found, TRIO_PINS, KINDS)


def test_the_readmes_pulse_recipe_reports_the_pulse_width_at_every_reset_and_set_pin(trio):
    found = S.read_pulses(trio[1], "trio")
    assert set(found) == TRIO_PINS
    assert UNREPORTED_RESETS.ok(len(S.unreported(found, TRIO_PINS, PULSE))), S.unreported(found, TRIO_PINS, PULSE)


def test_the_recipes_report_more_pins_than_any_fixed_count():
    """1001 reset pins, one more than the count the recipes once fixed."""
    n = 1001
    d = work_dir("sta_checks", "many")
    netlist = os.path.join(d, "many.v")
    with open(netlist, "w") as f:
        f.write("module many (input rst_n, a, b, output [%d:0] y);\n" % (n - 1) +
                "".join(f"  lm_c2r_1 r{i} (.A(a), .B(b), .RESET_B(rst_n), .Y(y[{i}]));\n" for i in range(n)) +
                "endmodule\n")
    pins = {f"r{i}/RESET_B" for i in range(n)}
    reset, pulse = readme_recipes()
    paths = S.read_paths(sta_recipe(_reads(netlist, "many"), reset, "many_reset"), netlist)
    pulses = S.read_pulses(sta_recipe(_reads(netlist, "many"), pulse, "many_pulse"), netlist)
    assert set(paths) == set(pulses) == pins
    assert UNREPORTED_RESETS.ok(len(S.unreported(paths, pins, KINDS) + S.unreported(pulses, pins, PULSE)))


def test_a_reset_recipe_that_reports_one_pin_fewer_is_caught(trio):
    """The README's recipe with its count one short of the pins: OpenSTA
    leaves out the best-met pin of each check, and the verdict names just
    those; at the count of the pins (the recipe as printed) it names none."""
    reset, _ = readme_recipes()
    assert reset.count("-group_path_count [llength $ends]") == 2
    short = reset.replace("-group_path_count [llength $ends]", "-group_path_count [expr {[llength $ends] - 1}]")
    full = S.read_paths(trio[0], "trio")
    best = {k: max((v[k], p) for p, v in full.items())[1] for k in KINDS}
    missing = S.unreported(S.read_paths(_trio(short, "trio_short"), "trio_short"), TRIO_PINS, KINDS)
    assert missing == sorted(f"{best[k]} {k}" for k in KINDS) and not UNREPORTED_RESETS.ok(len(missing))
    assert UNREPORTED_RESETS.ok(len(S.unreported(full, TRIO_PINS, KINDS)))


def _drop_path(text, pin, kind):
    """The report without the path of one check at one pin."""
    blocks = re.split(r"(?m)^(?=Startpoint: )", text)
    keep = [b for b in blocks if not (re.search(rf"^Endpoint: {re.escape(pin.rsplit('/', 1)[0])} \({kind} ", b, re.M)
                                      and f" {pin} (" in b)]
    assert len(keep) == len(blocks) - 1
    return "".join(keep)


@pytest.mark.parametrize("kind", KINDS)
def test_one_pin_without_one_check_is_named_alone(trio, kind):
    """One pin's recovery (removal) path taken out of the report, the other
    check of that pin and both of the others left: the verdict names that
    pin and check and nothing else, and fails; with nothing taken out it
    passes."""
    assert UNREPORTED_RESETS.ok(len(S.unreported(S.read_paths(trio[0], "trio"), TRIO_PINS, KINDS)))
    for pin in sorted(TRIO_PINS):
        missing = S.unreported(S.read_paths(_drop_path(trio[0], pin, kind), "trio"), TRIO_PINS, KINDS)
        assert missing == [f"{pin} {kind}"] and not UNREPORTED_RESETS.ok(len(missing))


def test_one_pin_without_its_pulse_width_is_named_alone(trio):
    blocks = re.split(r"(?m)^(?=Pin: )", trio[1])
    assert UNREPORTED_RESETS.ok(len(S.unreported(S.read_pulses(trio[1], "trio"), TRIO_PINS, PULSE)))
    for pin in sorted(TRIO_PINS):
        found = S.read_pulses("".join(b for b in blocks if not b.startswith(f"Pin: {pin}\n")), "trio")
        missing = S.unreported(found, TRIO_PINS, PULSE)
        assert missing == [f"{pin} {PULSE[0]}"] and not UNREPORTED_RESETS.ok(len(missing))


def _slack_moved(text, by):
    """The report with its first slack line's value moved by `by` ns."""
    m = re.search(r"(?m)^(\s+)(-?[\d.]+)(\s+slack \((?:MET|VIOLATED)\))$", text)
    return text[:m.start()] + f"{m.group(1)}{float(m.group(2)) + by:.2f}{m.group(3)}" + text[m.end():]


@pytest.mark.parametrize("order", ("less first", "less last"))
def test_of_two_reports_of_one_check_the_least_slack_is_kept(trio, order):
    """The first path twice, once with its slack 1 ns greater: the reader
    keeps the original (least) slack, whichever comes first."""
    first = re.split(r"(?m)^(?=Startpoint: )", trio[0])[1]
    more = _slack_moved(first, 1.0)
    assert more != first
    text = first + more if order == "less first" else more + first
    (pin, checks), = S.read_paths(text, "twice").items()
    (kind, slack), = checks.items()
    assert slack == S.read_paths(first, "once")[pin][kind]


GARBLES = {   # (report: 0 paths, 1 pulses, what is done to it): the garble
    (0, "no slack line"): lambda t: re.sub(r"(?m)^.*slack \(MET\)\n", "", t, count=1),
    (0, "no endpoint line"): lambda t: re.sub(r"(?m)^Endpoint: .*\n", "", t, count=1),
    (0, "no arrival line"): lambda t: re.sub(r"(?m)^.*data arrival time\n", "", t, count=1),
    (0, "a pin not on its endpoint"): lambda t: re.sub(r"(?m)^(\s+\S+\s+\S+ [v^] )r1/RESET_B", r"\1r9/RESET_B", t,
                                                     count=1),
    (0, "cut short in its last path"): lambda t: t[:t.rindex("data arrival time")],
    (1, "no slack line"): lambda t: re.sub(r"(?m)^.*slack \(MET\)\n", "", t, count=1),
    (1, "no check line"): lambda t: re.sub(r"(?m)^Check: .*\n", "", t, count=1),
    (1, "cut short in its last pin"): lambda t: t[:t.rindex("actual pulse width")],
}


@pytest.mark.parametrize("report,garble", GARBLES, ids=[f"{('path', 'pulse')[r]} report {g}" for r, g in GARBLES])
def test_a_report_garbled_is_an_error(trio, report, garble):
    bad = GARBLES[report, garble](trio[report])
    assert bad != trio[report]
    with pytest.raises(LinkMullerError):
        (S.read_paths, S.read_pulses)[report](bad, "garbled")


def test_a_recipe_that_opensta_cannot_run_is_an_error():
    """The reset recipe sourcing an SDC that is not there: OpenSTA's error
    fails the run, never an empty report that nothing reads."""
    reset, _ = readme_recipes()
    with pytest.raises(LinkMullerError):
        _trio(reset.replace("reset_checks.sdc", "no_such_checks.sdc"), "trio_missing")


def test_an_empty_report_leaves_every_pin_unreported():
    assert S.read_paths("", "empty") == {} == S.read_pulses("", "empty")
    assert S.unreported({}, TRIO_PINS, KINDS) == sorted(f"{p} {k}" for p in TRIO_PINS for k in KINDS)


def _commands(tcl):
    """A script's commands, one a line: continuations joined, comments and
    blank lines dropped, spaces collapsed."""
    out = []
    for ln in re.sub(r"\\\n\s*", " ", tcl).splitlines():
        ln = " ".join(re.sub(r";\s*#.*", "", ln).split())
        if ln and not ln.startswith("#"):
            out.append(ln)
    return out


def test_the_suites_reset_scripts_run_the_readmes_recipes():
    """What the block's reset and pulse checks run is the README's recipe:
    every command of it, $LM_ROOT read as this checkout, is in the suite's
    script (which adds -digits 4), bar the line that sets the SDC's
    variables to their defaults, which the spec's test compares."""
    for recipe, script, n in zip(readme_recipes(), (B.reset_script("w"), B.pulse_script("w")), (4, 2)):
        ours = _commands(script.replace(" -digits 4", ""))
        wanted = [c.replace("$LM_ROOT", ROOT) for c in _commands(recipe)
                  if not re.fullmatch(r"(set \w+ \S+;? ?)+", c)]
        assert len(wanted) == n and [c for c in wanted if c not in ours] == []
