"""OpenSTA's loop report, `check_setup -verbose -loops`, read line by line.

OpenSTA heads the report "There is 1 combinational loop in the design." or
"There are N combinational loops in the design.", lists each loop's pins
with its cut point, and prints nothing at all when there is no loop.  So
an empty report and a report this reader fails to see look alike, unless
the report is bracketed: the script prints a marker before and after it,
and every line between the markers must be one this reader knows.  A
missing marker, a line it does not know, or a count that differs from the
loops listed is an error, never "no loop"."""
import re

from ..errors import LinkMullerError

BEGIN, END = "LM_LOOPS_BEGIN", "LM_LOOPS_END"
_HEADER = re.compile(r"Warning: There (?:is|are) (\d+) combinational loops? in the design\.")
_PIN = re.compile(r"  (\S+/\S+)")
_CUT = re.compile(r"  \| loop cut point")
_SEPARATOR = re.compile(r"  -{5,}")


def script():
    """The Tcl that prints the bracketed loop report."""
    return f"puts {BEGIN}\ncheck_setup -verbose -loops\nputs {END}\n"


def section(text, log):
    """The lines between the markers (each marker alone on its line, once)."""
    lines = text.splitlines()
    begins = [i for i, ln in enumerate(lines) if ln == BEGIN]
    ends = [i for i, ln in enumerate(lines) if ln == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise LinkMullerError(f"OpenSTA loop report: {len(begins)} {BEGIN} and {len(ends)} {END} "
                              f"markers, expected one of each in order; see {log}")
    return lines[begins[0] + 1:ends[0]]


def read(text, log):
    """[[pin, ...] per loop] in OpenSTA's order, each loop's pins as listed
    (the cut point's line left out, the pin after it kept)."""
    count, loops, pins = None, [], []
    for ln in section(text, log):
        if not ln.strip():
            continue
        m = _HEADER.fullmatch(ln)
        if m:
            if count is not None or loops or pins:
                raise LinkMullerError(f"OpenSTA loop report: a second header {ln!r}; see {log}")
            count = int(m.group(1))
            continue
        if count is None:
            raise LinkMullerError(f"OpenSTA loop report: {ln!r} before any loop header; see {log}")
        if _SEPARATOR.fullmatch(ln):
            if not pins:
                raise LinkMullerError(f"OpenSTA loop report: a loop with no pins; see {log}")
            loops.append(pins)
            pins = []
        elif _PIN.fullmatch(ln):
            pins.append(ln.strip())
        elif not _CUT.fullmatch(ln):
            raise LinkMullerError(f"OpenSTA loop report: unread line {ln!r}; see {log}")
    if pins:
        loops.append(pins)
    if count is not None and len(loops) != count:
        raise LinkMullerError(f"OpenSTA loop report: {len(loops)} loops listed under a header of {count}; "
                              f"see {log}")
    return loops
