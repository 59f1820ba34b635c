"""Process, voltage and temperature corners.

Two sets:
  LIBERTY: the six corners the kit ships Liberty for (its file names), which
           we characterise and ship too;
  CHECK:   the corners at which every extracted cell must behave as its
           Verilog model says: each of the kit's five MOS corners (tt ss ff sf
           fs in cornerMOSlv.lib) at nominal 1.20 V 25 C and at both
           voltage/temperature extremes of the 1.2 V libraries (1.08 V 125 C,
           1.32 V -40 C), the skewed corners also at the crossed extremes
           (1.08 V -40 C, 1.32 V 125 C) where a ratioed fight is decided
           differently, and the 1.5 V family: tt at 1.50 V 25 C, ss at
           1.35 V 125 C, ff at 1.65 V -40 C, and both skews at both of its
           extremes.
"""
from dataclasses import dataclass

from .errors import LinkMullerError


@dataclass(frozen=True)
class Corner:
    name: str
    section: str        # cornerMOSlv.lib section
    vdd: float
    temp: float
    tag: str            # as in the kit's Liberty file names

    @property
    def process(self):
        return self.section.split("_")[1]


def _tag(vdd, temp):
    t = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{vdd:.2f}".replace(".", "p") + f"V_{t}C"


def _corner(process, vdd, temp, name=None, kind=None):
    tag = f"{kind}_{_tag(vdd, temp)}" if kind else f"{process}_{_tag(vdd, temp)}"
    return Corner(name or tag, f"mos_{process}", vdd, temp, tag)


LIBERTY = {c.name: c for c in (
    _corner("tt", 1.20, 25, "typ", "typ"),
    _corner("ss", 1.08, 125, "slow", "slow"),
    _corner("ff", 1.32, -40, "fast", "fast"),
    _corner("tt", 1.50, 25, "typ_1p50V", "typ"),
    _corner("ss", 1.35, 125, "slow_1p35V", "slow"),
    _corner("ff", 1.65, -40, "fast_1p65V", "fast"),
)}

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
_VT = [(1.20, 25), (1.08, 125), (1.32, -40)]
_CROSSED = [(1.08, -40), (1.32, 125)]
_HV = [(1.35, 125), (1.65, -40)]

CHECK = {c.name: c for c in
         [_corner(p, v, t) for (v, t) in _VT for p in PROCESSES] +
         [_corner(p, v, t) for (v, t) in _CROSSED for p in ("sf", "fs")] +
         [_corner("tt", 1.50, 25), _corner("ss", 1.35, 125), _corner("ff", 1.65, -40)] +
         [_corner(p, v, t) for (v, t) in _HV for p in ("sf", "fs")]}


def get(name):
    """A corner by name: a Liberty corner ('typ', 'slow_1p35V', ...) or a
    check corner ('fs_1p08V_125C', ...)."""
    if isinstance(name, Corner):
        return name
    c = LIBERTY.get(name) or CHECK.get(name)
    if c is None:
        raise LinkMullerError(f"unknown corner {name!r}; Liberty corners: {', '.join(LIBERTY)}")
    return c
