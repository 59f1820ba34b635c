"""OpenSTA's loop report as the block's and the adder's checks read it: one
loop is one loop (OpenSTA's singular header included), and a report that
cannot be read, or an OpenSTA that did not finish, is an error, never "no
loop".  The issues' case c-sta-one-loop runs here from where the issues keep
it."""
import os
import re

import pytest

from conftest import case_dir, work_dir
from link_muller.characterisation.bench import kit_liberty
from link_muller.checks.gates import ADDER_LOOPS, UNCUT_LOOPS
from link_muller.errors import LinkMullerError
from link_muller.flows import adder as A
from link_muller.flows import block as B
from link_muller.flows import orfs as O
from link_muller.flows import sta_loops

CASE = "c-sta-one-loop"
CELLS = {"g1": "sg13g2_nand2_1", "g2": "sg13g2_inv_1", "g3": "sg13g2_buf_1"}


def _case_script():
    """one.v on the kit's typical Liberty, a virtual clock on its ports, then
    the adder's report (the loop report first, as the block's script has it)."""
    return (f"read_liberty {kit_liberty('typ')}\nread_verilog {os.path.join(case_dir(CASE), 'one.v')}\n"
            "link_design one\ncreate_clock -name v -period 10\n"
            "set_input_delay 0 -clock v [all_inputs]\nset_output_delay 0 -clock v [all_outputs]\n"
            + A.REPORT + "exit\n")


@pytest.fixture(scope="module")
def one():
    """(OpenSTA's output on the case, its log path)."""
    d = work_dir("sta_loops", "one")
    return O.sta(_case_script(), d, "one"), os.path.join(d, "one.log")


def _expected_pins():
    """The loop's pins as the case's README gives OpenSTA's report."""
    text = open(os.path.join(case_dir(CASE), "README.md")).read()
    block = re.search(r"There is 1 combinational loop in the design\.\n(.*?)\n\n", text, re.S)
    assert block, "the case's README gives no loop report"
    return [ln.strip() for ln in block.group(1).splitlines() if "|" not in ln]


def test_the_case_of_one_loop_is_read_as_that_loop(one):
    text, log = one
    assert "There is 1 combinational loop in the design." in text
    assert sta_loops.read(text, log) == [_expected_pins()]


def test_the_case_of_one_loop_fails_the_blocks_and_the_adders_loop_gates(one):
    text, log = one
    loops = sta_loops.read(text, log)
    assert not UNCUT_LOOPS.ok(len(B.uncut_loops(loops, CELLS)))
    got = A.read_sta(text, log, CELLS)
    assert not ADDER_LOOPS.ok(got["loops"]) and got["loops"] == 1


def test_the_same_loop_through_a_latch_enable_is_cut(one):
    """uncut_loops judges by the cell at B: g1 as a pipeline latch cuts it."""
    text, log = one
    loops = sta_loops.read(text, log)
    assert UNCUT_LOOPS.ok(len(B.uncut_loops(loops, dict(CELLS, g1="lm_c2r_1"))))
    assert not UNCUT_LOOPS.ok(len(B.uncut_loops(loops, dict(CELLS, g2="lm_c2r_1"))))


def _two(text):
    """The case's report with its loop listed twice under a plural header."""
    head = "Warning: There is 1 combinational loop in the design.\n"
    body = text[text.index(head) + len(head):text.index(sta_loops.END)]
    return text.replace(head, "Warning: There are 2 combinational loops in the design.\n" + body)


def test_no_loop_and_two_loops_are_read_as_such(one):
    text, log = one
    empty = f"{sta_loops.BEGIN}\n{sta_loops.END}\n"
    assert sta_loops.read(empty, log) == []
    assert len(sta_loops.read(_two(text), log)) == 2


GARBLES = {
    "no begin marker": lambda t: t.replace(sta_loops.BEGIN + "\n", ""),
    "no end marker": lambda t: t.replace(sta_loops.END + "\n", ""),
    "markers twice": lambda t: t + f"{sta_loops.BEGIN}\n{sta_loops.END}\n",
    "no header": lambda t: re.sub(r"Warning: There is 1 .*\n", "", t),
    "header of 2 over one loop": lambda t: t.replace("There is 1 combinational loop",
                                                     "There are 2 combinational loops"),
    "header of 1 over two loops": lambda t: _two(t).replace("There are 2 combinational loops",
                                                            "There is 1 combinational loop"),
    "a header in words": lambda t: t.replace("There is 1 combinational", "There is one combinational"),
    "a pin line garbled": lambda t: t.replace("  g2/A\n", "  g2 A\n"),
    "a line it does not know": lambda t: t.replace("  | loop cut point\n", "  | loop cut point\n  ? g1\n"),
    "the pins cut off": lambda t: re.sub(r"(combinational loop in the design\.\n).*?(" + sta_loops.END + ")",
                                         r"\1\2", t, flags=re.S),
}


ADDER_GARBLES = {
    "no DISABLED section": lambda t: t.replace("\nDISABLED\n", "\n"),
    "no WORST section": lambda t: t.replace("\nWORST\n", "\n"),
    "no END_WORST": lambda t: t.replace("\nEND_WORST\n", "\n"),
    "a disabled edge unread": lambda t: re.sub(r"(\nDISABLED\n)", r"\1g1 B\n", t),
    "no path": lambda t: re.sub(r"data arrival time", "arrival", t),
}


def _adders(text, log):
    return A.read_sta(text, log, CELLS)


# A garbled loop report fails both readers; the adder's other sections, its own.
READERS = [(k, f, (sta_loops.read, _adders)) for k, f in GARBLES.items()] + \
          [(k, f, (_adders,)) for k, f in ADDER_GARBLES.items()]


@pytest.mark.parametrize("garble, readers", [(f, r) for _, f, r in READERS], ids=[k for k, _, _ in READERS])
def test_a_report_garbled_is_an_error_in_each_reader_of_it(one, garble, readers):
    text, log = one
    bad = garble(text)
    assert bad != text
    for read in readers:
        with pytest.raises(LinkMullerError):
            read(bad, log)


def test_opensta_that_exits_with_an_error_code_is_an_error():
    d = work_dir("sta_loops", "exit")
    with pytest.raises(LinkMullerError, match="exit 3"):
        O.sta(_case_script().replace("exit\n", "exit 3\n"), d, "exit3")


def test_opensta_missing_is_an_error(monkeypatch):
    monkeypatch.setenv("PATH", work_dir("sta_loops", "empty_path"))
    with pytest.raises(LinkMullerError, match="not found"):
        O.sta(_case_script(), work_dir("sta_loops", "missing"), "missing")
