"""OpenSTA's reports of timing checks, read path by path: the pin each check
ends at, its kind, its slack.  Two reports are read:

  report_checks (full format) of recovery/removal-style checks, one path a
    block from "Startpoint:" to its "slack (MET|VIOLATED)" line, the check
    named on the Endpoint line ("recovery check against ...");
  report_check_types -min_pulse_width -verbose, one pin a block from "Pin:".

A recipe is judged by the pins its report names (unreported()), so a block
this reader cannot read whole is an error, never a path left out: no
endpoint, no slack, other than two arrival lines, or an arrival at a pin not
on the endpoint's instance.  Where a pin and kind are reported twice, the
least slack is kept."""
import re

from ..errors import LinkMullerError
from ..extremes import least

_PATH = re.compile(r"^Startpoint: ", re.M)
_ENDPOINT = re.compile(r"^Endpoint: (\S+) \((\w+) check against [^)]*\)$", re.M)
_STEP = re.compile(r"\s+-?[\d.]+\s+-?[\d.]+ [v^] (\S+) \(\S+\)")
_ARRIVAL = re.compile(r"^\s+-?[\d.]+\s+data arrival time$", re.M)
_SLACK = re.compile(r"^\s+(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)$", re.M)
_PULSE = re.compile(r"^Pin: ", re.M)
_PULSE_PIN = re.compile(r"(\S+)\nCheck: (\w+)\n")


def _blocks(head, text):
    """The text from each head to the next (the text before the first is no
    block)."""
    starts = [m.start() for m in head.finditer(text)]
    return [text[a:b] for a, b in zip(starts, starts[1:] + [len(text)])]


def _keep(found, pin, kind, slack, what):
    prior = found.setdefault(pin, {}).get(kind)
    found[pin][kind] = slack if prior is None else least((prior, slack), what)


def read_paths(text, log):
    """{pin: {check kind: slack ns}} of every path of a full-format
    report_checks, e.g. {"u1/RESET_B": {"recovery": 4.03, "removal": 5.39}}.
    The pin is the step on the line just above the path's first "data
    arrival time" (each path prints that line twice: under its arrival and
    in its summary)."""
    found = {}
    for n, blk in enumerate(_blocks(_PATH, text), 1):
        end = _ENDPOINT.search(blk)
        arrivals = list(_ARRIVAL.finditer(blk))
        slack = _SLACK.search(blk)
        if not (end and len(arrivals) == 2 and slack):
            lack = ("no check endpoint line" if not end else "no slack line" if not slack
                    else f"{len(arrivals)} arrival lines, not 2")
            raise LinkMullerError(f"OpenSTA path report: path {n} has {lack}; see {log}")
        above = blk[:arrivals[0].start()].rstrip("\n").rsplit("\n", 1)[-1]
        step = _STEP.fullmatch(above)
        if not step or step.group(1).rpartition("/")[0] != end.group(1):
            raise LinkMullerError(f"OpenSTA path report: path {n} arrives at {above.strip()!r}, not at a pin of its "
                                  f"endpoint {end.group(1)}; see {log}")
        _keep(found, step.group(1), end.group(2), float(slack.group(1)), f"{step.group(1)} {end.group(2)}")
    return found


def read_pulses(text, log):
    """{pin: {check kind: slack ns}} of a report_check_types
    -min_pulse_width -verbose report (kind: OpenSTA's "Check:" name)."""
    found = {}
    for n, blk in enumerate(_blocks(_PULSE, text), 1):
        pin = _PULSE_PIN.match(blk, len("Pin: "))
        slack = _SLACK.search(blk)
        if not (pin and slack):
            raise LinkMullerError(f"OpenSTA pulse report: pin block {n} has no "
                                  f"{'pin and check' if not pin else 'slack'} line; see {log}")
        _keep(found, pin.group(1), pin.group(2), float(slack.group(1)), f"{pin.group(1)} {pin.group(2)}")
    return found


def unreported(found, pins, kinds):
    """"pin kind" for each of `pins` that the report gives no check of each
    of `kinds`, sorted: [] when every pin has every kind."""
    return sorted(f"{p} {k}" for p in pins for k in kinds if k not in found.get(p, {}))
