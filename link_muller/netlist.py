"""A cell's one description: its transistors, pins, function and placement recipe."""
from dataclasses import dataclass, field

from .errors import LinkMullerError

BREAK = "|"   # in Recipe.columns: end one diffusion strip, start another


@dataclass(frozen=True)
class Mos:
    """One transistor: kind 'n' or 'p', width and length in um, drain/gate/source nets."""
    name: str
    kind: str
    w: float
    l: float
    d: str
    g: str
    s: str

    @property
    def bulk(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def model(self):
        return "sg13_lv_nmos" if self.kind == "n" else "sg13_lv_pmos"


@dataclass
class Route:
    """Metal1 polyline through symbolic points (x_ref, y_ref); see layout.Frame."""
    net: str
    points: list


@dataclass
class GateContact:
    """A contact onto gate column `gate` (index) on track `track`, shifted dx um."""
    gate: int
    track: str
    dx: float = 0.0


@dataclass
class Recipe:
    """Placement: gate columns left to right, each an (nmos, pmos) pair of device
    names sharing one GatPoly line, or BREAK between diffusion strips; extra
    spacing (um) before a diffusion column; gate contacts; Metal1 routes."""
    columns: list
    gate_contacts: list
    routes: list
    extra_space: dict = field(default_factory=dict)
    # GatPoly joining gate lines i..j across the band between two tracks, so one
    # gate net reaches several columns without Metal1: (i, j, track_lo, track_hi)
    poly_straps: list = field(default_factory=list)
    # Metal1 at the diffusion-contact level (below the T2 straps): (net, [columns], 'n'|'p')
    low_straps: list = field(default_factory=list)
    band: int = 3   # gate-contact tracks between the straps (see layout.Plan)


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    devices: list
    function: str
    recipe: Recipe
    doc: str = ""
    # next_state(inputs: {pin: 0|1}, y: 0|1) -> 0|1, the cell's behaviour; the
    # Verilog UDP, the Liberty statetable and the benches' arcs all come from it.
    next_state: object = None

    @property
    def pins(self):
        return list(self.outputs) + list(self.inputs) + ["VDD", "VSS"]

    def device(self, name):
        for d in self.devices:
            if d.name == name:
                return d
        raise LinkMullerError(f"{self.name}: recipe names unknown device {name}")

    def validate(self, tech):
        lmin = tech.r("Gat_a")
        wmin = tech.r("Act_a")
        for d in self.devices:
            if d.kind not in ("n", "p"):
                raise LinkMullerError(f"{self.name}.{d.name}: kind must be n or p, not {d.kind}")
            if d.l < lmin - 1e-9:
                raise LinkMullerError(f"{self.name}.{d.name}: L={d.l} um below the kit's minimum {lmin} um")
            if d.w < wmin - 1e-9:
                raise LinkMullerError(f"{self.name}.{d.name}: W={d.w} um below the kit's minimum Activ width {wmin} um")
        nets = {n for d in self.devices for n in (d.d, d.g, d.s)} | set(self.pins)
        folded = {}
        for n in sorted(nets):
            if n.lower() in folded:
                raise LinkMullerError(f"{self.name}: nets {folded[n.lower()]} and {n} differ only in case; "
                                      f"SPICE and LVS read them as one")
            folded[n.lower()] = n
        placed = [n for col in self.recipe.columns if col != BREAK for n in col if n]
        missing = {d.name for d in self.devices} - set(placed)
        if missing:
            raise LinkMullerError(f"{self.name}: devices not placed by the recipe: {sorted(missing)}")
        if len(placed) != len(set(placed)):
            raise LinkMullerError(f"{self.name}: a device is placed twice")
