"""The kit's technology, read where the kit keeps it.

Rule values come from sg13g2_tech.json by rule ID, layer numbers from the
KLayout layer properties (.lyp), the site from the kit's cell LEF.  Nothing
here retypes a number that those files hold; the few numbers below are the
kit's cell architecture (where its NWell edge lies), not design rules.
"""
import json
import os
import re
import xml.etree.ElementTree as ET
from functools import lru_cache

from .errors import LinkMullerError

GRID = 0.005  # checked against techParams.grid at load time


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LinkMullerError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(kit):
        raise LinkMullerError(f"no ihp-sg13g2 kit under PDK_ROOT={root}")
    return kit


def kit_file(*parts):
    path = os.path.join(pdk_root(), *parts)
    if not os.path.exists(path):
        raise LinkMullerError(f"kit file missing: {path}")
    return path


def snap(v):
    """Round to the manufacturing grid (in um)."""
    return round(round(v / GRID) * GRID, 4)


def snap_up(v):
    n = v / GRID
    return round((int(n) + (1 if n - int(n) > 1e-6 else 0)) * GRID, 4)


class Tech:
    """Rules (um) by rule ID, layers by kit name, row/site geometry."""

    def __init__(self):
        tj = kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
        with open(tj) as f:
            self.rules = json.load(f)["techParams"]
        if abs(float(self.rules["grid"]) - GRID) > 1e-9:
            raise LinkMullerError(f"kit grid {self.rules['grid']} differs from {GRID}")
        self.layers = self._read_lyp(kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp"))
        self.site_w, self.row_h = self._read_site(
            kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
        self.rail_hw = self._read_rail_halfwidth(
            kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"))
        # Cell architecture shared with the kit's rows: NWell from this height up,
        # so that wells of abutting cells merge into one straight-edged well.
        self.nwell_bottom = 1.75

    def r(self, rule_id):
        """A rule value in um, e.g. r('M1_b'); the ID is the kit's, with '_' for '.'."""
        try:
            return float(self.rules[rule_id])
        except KeyError:
            raise LinkMullerError(f"rule {rule_id} not in the kit's sg13g2_tech.json")

    def layer(self, name):
        """(layer, datatype) for a kit layer name such as 'Metal1.pin'."""
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise LinkMullerError(f"layer {name} not in the kit's sg13g2.lyp")

    @staticmethod
    def _read_lyp(path):
        layers = {}
        for props in ET.parse(path).getroot().iter("properties"):
            name, src = props.findtext("name"), props.findtext("source")
            if not name or not src:
                continue
            m = re.match(r"\s*(\d+)/(\d+)", src)
            if m:
                layers[name.strip()] = (int(m.group(1)), int(m.group(2)))
        return layers

    @staticmethod
    def _read_site(lef):
        text = open(lef).read()
        m = re.search(r"SITE\s+CoreSite(.*?)END\s+CoreSite", text, re.S)
        if not m:
            raise LinkMullerError(f"no SITE CoreSite in {lef}")
        sm = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
        return float(sm.group(1)), float(sm.group(2))

    @staticmethod
    def _read_rail_halfwidth(lef):
        # The kit's one-site filler carries the bare rails: take VSS's rectangle.
        text = open(lef).read()
        m = re.search(r"MACRO\s+sg13g2_fill_1\b(.*?)END\s+sg13g2_fill_1", text, re.S)
        if not m:
            raise LinkMullerError(f"no sg13g2_fill_1 in {lef}")
        pm = re.search(r"PIN\s+VSS.*?RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", m.group(1), re.S)
        y1, y2 = float(pm.group(2)), float(pm.group(4))
        return round((y2 - y1) / 2, 4)


@lru_cache(maxsize=1)
def tech():
    return Tech()
