"""flows/spec.toml, the one statement of what our flows and views constrain
with, and the readers that compare each file with it: SDC and Tcl recipes
(run with every command recorded, tclrecord), config.mk (expanded by make
itself), OpenSTA/OpenROAD scripts, and Liberty headers and pin limits.  Each
*_problems function returns a list of differences, empty when the file says
what the spec says."""
import functools
import os
import re
import subprocess
import tomllib

from . import tclrecord
from ..characterisation import libread
from ..characterisation.run import drive_of
from ..technology import pdk_root

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = os.path.join(ROOT, "flows", "spec.toml")


@functools.lru_cache(maxsize=4)
def load(path=SPEC):
    with open(path, "rb") as f:
        return tomllib.load(f)


def rc_of(corner, spec=None):
    """The RC corner a Liberty corner's parasitics are extracted at."""
    return (spec or load())["corner"][corner]["rc"]


def rules(rc, spec=None):
    """The kit's OpenRCX rules file of an RC corner, where it lies."""
    s = spec or load()
    return os.path.join(pdk_root(), s["rc"]["dir"], s["rc"]["rules"][rc])


def _differ(what, got, want):
    return [] if got == want else [f"{what}: {got!r}, the spec says {want!r}"]


# ------------------------------------------------------------------ SDC
def _options(args, flags=()):
    """Options of a recorded command: ({-opt: value}, [flags], [positional])."""
    opts, seen, pos = {}, [], []
    it = iter(args)
    for a in it:
        if a in flags:
            seen.append(a)
        elif a.startswith("-") and not re.fullmatch(r"-?[\d.]+(e-?\d+)?", a):
            opts[a] = next(it)
        else:
            pos.append(a)
    return opts, seen, pos


DELAY_FLAGS = ("-min", "-max", "-rise", "-fall", "-clock_fall", "-add_delay", "-network_latency_included",
               "-source_latency_included")


def constraints(path, preset=None):
    """What an SDC file (or a Tcl recipe) tells OpenSTA, in the spec's terms."""
    run = tclrecord.run(open(path).read(), preset)
    out = {k: [] for k in ("clocks", "input_delays", "output_delays", "disabled", "derates", "other")}
    for cmd, *args in run.records:
        if cmd.startswith(("get_", "all_")):
            continue                      # an object finder: named where it is used
        if cmd == "create_clock":
            o, flags, on = _options(args, ("-add",))
            period = float(o["-period"])
            wave = [float(v) for v in o["-waveform"].split()] if "-waveform" in o else [0.0, period / 2]
            clock = {"name": o.get("-name", ""), "period": period, "waveform": wave, "on": " ".join(on)}
            out["clocks"].append(dict(clock, flags=flags) if flags else clock)
        elif cmd in ("set_input_delay", "set_output_delay"):
            o, flags, pos = _options(args, DELAY_FLAGS)
            d = {"value": float(pos[0]), "clock": o.get("-clock", ""), "on": " ".join(pos[1:])}
            out[cmd[4:] + "s"].append(dict(d, flags=flags) if flags else d)
        elif cmd == "set_disable_timing":
            o, _, on = _options(args)
            out["disabled"].append({"from": o.get("-from", ""), "to": o.get("-to", ""), "on": " ".join(on)})
        elif cmd == "set_timing_derate":
            out["derates"].append(run.quote(args))
        else:
            out["other"].append(run.quote([cmd, *args]))
    out["globals"] = run.globals
    return out


def sdc_problems(name, spec=None, path=None):
    """Differences between an SDC of the spec ([sdc.<name>]) and its file
    (path: a copy of it to read instead)."""
    s = spec or load()
    want = s["sdc"][name]
    got = constraints(path or os.path.join(ROOT, want["file"]))
    p = _differ(f"{name} derates", got["derates"], s["derates"])
    for key in ("clocks", "input_delays", "output_delays", "disabled", "other"):
        p += _differ(f"{name} {key}", got[key], want[key])
    defaults = want.get("defaults", {})
    # the variables a user may set first: every upper-case one the file sets
    given = {k: v for k, v in got["globals"].items() if k.isupper()}
    p += _differ(f"{name} variables", sorted(given), sorted(defaults))
    for k, v in defaults.items():
        if k in given and (float(given[k]) != v if isinstance(v, float) else given[k] != v):
            p.append(f"{name} default {k}: {given[k]}, the spec says {v}")
    return p


# -------------------------------------------------------------- config.mk
# Prints every variable the makefiles before it set (origin `file`).
_PRINT = ("lm_print:\n\t@:\n$(foreach v,$(sort $(.VARIABLES)),"
          "$(if $(filter file,$(origin $(v))),$(info $(v)=$($(v)))))\n")


def make_sets(config, assigns=()):
    """{variable: value} that config sets when make reads it with the
    command-line assignments (NAME=value); LM_ROOT and LM_LIB stay written
    as $(LM_ROOT) and $(LM_LIB)."""
    def printed(files):
        args = ["make", "-s", "--no-print-directory", "-R"] + [a for f in files for a in ("-f", f)] + \
            ["-f", "-", "LM_ROOT=$$(LM_ROOT)", "LM_LIB=$$(LM_LIB)", *assigns, "lm_print"]
        p = subprocess.run(args, input=_PRINT, capture_output=True, text=True, cwd=ROOT,
                           env={"PATH": os.environ.get("PATH", "/usr/bin:/bin")})
        if p.returncode:
            raise ValueError(f"make could not read {files}: {p.stderr.strip()}")
        return dict(ln.split("=", 1) for ln in p.stdout.splitlines() if "=" in ln)
    own = printed([os.devnull])                     # make's own: MAKEFILE_LIST, CURDIR, ...
    return {k: v for k, v in printed([config]).items() if k not in own}


def config_problems(flow, spec=None, path=None):
    """Differences between a flow of the spec ([flow.<flow>]) and its
    config.mk (path: a copy to read instead), in each of its cases."""
    want = (spec or load())["flow"][flow]
    p = []
    for case in want["cases"]:
        expect = dict(want["sets"])
        for a in case:
            expect.update(want.get("sets_when", {})[a])
        got = make_sets(path or os.path.join(ROOT, want["config"]), case)
        tag = f"{flow} {' '.join(case)}".strip()
        for k in sorted(set(got) | set(expect)):
            if got.get(k) != expect.get(k):
                p.append(f"{tag} {k}: {got.get(k)!r}, the spec says {expect.get(k)!r}")
    return p


# ----------------------------------------------------------- STA scripts
READS = ("read_liberty", "read_spef", "read_sdc", "source")
# Commands that would constrain timing if a script ran them itself.
CONSTRAINS = ("set_", "create_", "remove_", "reset_", "group_path", "define_corners", "define_scene")


def script_reads(text):
    """What an OpenSTA/OpenROAD script reads and sets: {read_liberty: [...],
    read_spef, read_sdc, source, rules (extract_parasitics' files),
    settings ({sta_*: value}), derates, constraints (every other command
    that constrains)}."""
    run = tclrecord.run(text)
    out = {k: [] for k in READS}
    out.update(rules=[], derates=[], constraints=[])
    for cmd, *args in run.records:
        if cmd in READS:
            out[cmd].append(args[-1])
        elif cmd == "extract_parasitics":
            out["rules"].append(_options(args)[0].get("-ext_model_file"))
        elif cmd == "set_timing_derate":
            out["derates"].append(run.quote(args))
        elif cmd.startswith(CONSTRAINS):
            out["constraints"].append(run.quote([cmd, *args]))
    out["settings"] = {k: v for k, v in run.globals.items() if k.startswith("sta_")}
    return out


def sta_problems(flow, script, corner, text, liberty, spef_name, spec=None):
    """Differences between a script of the spec ([sta.<flow>.scripts.<script>])
    at a corner and its text: liberty, the Liberty files it must read;
    spef_name(rc), the name of the SPEF of an RC corner."""
    s = spec or load()
    want = s["sta"][flow]["scripts"][script]
    got = script_reads(text)
    rc = rc_of(corner, s)
    sdc = lambda n: os.path.join(ROOT, s["sdc"][n]["file"])       # noqa: E731
    tag = f"{flow} {script} at {corner}"
    p = _differ(f"{tag} Liberty", got["read_liberty"], liberty)
    p += _differ(f"{tag} SDC", got["read_sdc"], [sdc(want["sdc"])])
    p += _differ(f"{tag} sourced", got["source"], [sdc(n) for n in want["sources"]])
    p += _differ(f"{tag} SPEF", [os.path.basename(f) for f in got["read_spef"]], [spef_name(rc)])
    # a script that extracts must do so with its corner's rules
    p += _differ(f"{tag} extraction rules", got["rules"], [rules(rc, s)] * len(got["rules"]))
    p += _differ(f"{tag} settings", got["settings"], want["settings"])
    p += _differ(f"{tag} derates", got["derates"], s["derates"])
    p += _differ(f"{tag} own constraints", got["constraints"], [])
    return p


# --------------------------------------------------------------- Liberty
HEADER_LIMITS = ("default_max_capacitance", "default_max_transition", "default_max_fanout", "default_fanout_load")


def liberty_limits(text):
    """{'header': {attribute: value}, 'input': {(cell, pin): {max_transition}},
    'output': {(cell, pin): {min_capacitance, max_capacitance}}} of a Liberty."""
    head = text[:text.index("lu_table_template")] if "lu_table_template" in text else text
    out = {"header": {k: float(v) for k in HEADER_LIMITS if (v := libread.attr(head, k)) is not None},
           "input": {}, "output": {}}
    for cell, body in libread.groups(text, "cell"):
        for pin, pb in libread.groups(body, "pin"):
            d = libread.attr(pb, "direction")
            keys = {"input": ("max_transition",), "output": ("min_capacitance", "max_capacitance")}.get(d, ())
            vals = {k: float(v) for k in keys if (v := libread.attr(pb, k)) is not None}
            if d in ("input", "output"):
                out[d][(cell, pin)] = vals
    return out


def liberty_problems(text, spec=None):
    """Differences between a Liberty's header and pin limits and the spec."""
    want = (spec or load())["liberty"]
    got = liberty_limits(text)
    p = _differ("header", got["header"], want["header"])
    for (cell, pin), vals in sorted(got["input"].items()):
        p += _differ(f"{cell}.{pin}", vals, dict(want["input"]))
    for (cell, pin), vals in sorted(got["output"].items()):
        p += _differ(f"{cell}.{pin}", vals, {"min_capacitance": want["output"]["min_capacitance"],
                                             "max_capacitance": want["output"]["max_capacitance"].get(str(drive_of(cell)))})
    if not got["output"]:
        p.append("no output pin")
    return p
