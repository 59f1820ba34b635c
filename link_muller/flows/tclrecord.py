"""Run an SDC file or an OpenSTA/OpenROAD script in a safe Tcl interpreter
in which every tool command is recorded instead of run: Tcl itself expands
the variables, `expr`, `list`, `if` and loops, so what is recorded is what
OpenSTA would be told.  No file is read or written: `source`, `read_sdc`
and the like are recorded too.  An object finder (get_*, all_*) returns its
own command as a Tcl list, which is how the recorded commands name objects."""
import tkinter

# Commands a safe interpreter keeps that a script must not reach: recorded.
_HIDDEN = ("puts", "gets", "read", "close", "flush", "after", "vwait", "update", "interp")


class Run:
    """records: [(command, arg, ...)] in order; globals: {name: value} of the
    variables the script set; quote(words): a command as one Tcl string."""

    def __init__(self, records, globals_, tcl):
        self.records, self.globals, self._tcl = records, globals_, tcl

    def quote(self, words):
        return _text(self._tcl, "list", *words)


def _text(tcl, *cmd):
    """A command's result as Tcl's string (call() turns lists into tuples)."""
    tcl.call("set", "lm_cmd", cmd)
    return tcl.eval("{*}$lm_cmd")


def _globals(tcl):
    return {str(n) for n in tcl.splitlist(tcl.call("s", "eval", "info globals"))}


def run(text, preset=None):
    """Evaluate text; preset: {variable: value} set before it."""
    tcl = tkinter.Tcl()
    records = []
    tcl.createcommand("lm_record", lambda *words: records.append(tuple(str(w) for w in words)))
    tcl.eval("interp create -safe s")
    tcl.eval("proc lm_unknown {args} { lm_record {*}$args; return $args }")
    tcl.eval("s alias unknown lm_unknown")
    for cmd in _HIDDEN:
        tcl.call("s", "eval", ["rename", cmd, ""])
    before = _globals(tcl)
    for name, value in (preset or {}).items():
        tcl.call("s", "eval", ["set", name, str(value)])
    tcl.call("s", "eval", text)
    values = {n: _text(tcl, "s", "eval", ["set", n]) for n in sorted(_globals(tcl) - before)
              if not tcl.getboolean(tcl.call("s", "eval", ["array", "exists", n]))}
    return Run(records, values, tcl)
