"""Liberty, one file per corner, in the kit's units, thresholds and table
templates, from our own ngspice characterisation.  A C-element keeps state,
so each cell carries a statetable with an internal node (as the kit does for
sg13g2_lgcp_1) and Y's state_function reads that node.

Drive: a cell's load axis is the one the kit gives its inverter of the same
drive (sg13g2_inv_<k>).  Limits (max_capacitance per drive, max_transition,
the header's defaults) are read from flows/spec.toml, which states them as
the kit's inverters carry them (tests/test_spec.py).

Internal energy: the bench measures the energy each arc draws from VDD.  Over
a cycle of Y (one rise, one fall) the cell dissipates the sum less C*V^2 of
the load; that sum is split evenly between the rise and fall tables, each
arc keeping its difference from the mean of its edge (so no table goes
negative where the supply gets charge back on a falling output).  Input
edges that leave Y alone carry their own (passive) internal power on the
input pin, under a `when` for the held state."""
import itertools
import math

from ..characterisation import bench as B
from ..characterisation.bench import CORNERS
from ..characterisation.run import drive_of
from ..flows import spec


# Active-low controls that force Y, as the kit's flops model them.
CONTROL_ARCS = {"RESET_B": "clear", "SET_B": "preset"}


def fmt(v):
    return f"{v:.5g}"


def _row(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def _table(kind, template, slews, loads, vals, ind):
    lines = [f"{ind}{kind} ({template}) {{",
             f'{ind}  index_1 ("{", ".join(fmt(s) for s in slews)}");',
             f'{ind}  index_2 ("{", ".join(fmt(c) for c in loads)}");',
             f"{ind}  values ( \\"]
    rows = [_row(r) for r in vals]
    lines += [f"{ind}    {r}, \\" for r in rows[:-1]] + [f"{ind}    {rows[-1]} \\", f"{ind}  );", f"{ind}}}"]
    return lines


def _grid(tab, k, ni, nj):
    return [[tab[(i, j)][k] for j in range(nj)] for i in range(ni)]


def header(lib_name, corner):
    c = CORNERS[corner]
    lim = spec.load()["liberty"]["header"]
    return f"""library ({lib_name}) {{
  comment : "link-muller: asynchronous cells for IHP SG13G2, characterised with ngspice on Magic-extracted netlists";
  revision : "{version()}";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : {fmt(lim["default_fanout_load"])};
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : {fmt(lim["default_max_capacitance"])};
  default_max_fanout : {fmt(lim["default_max_fanout"])};
  default_max_transition : {fmt(lim["default_max_transition"])};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {fmt(c.temp)};
  nom_voltage : {fmt(c.vdd)};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({lib_name}) {{
    process : 1;
    temperature : {fmt(c.temp)};
    voltage : {fmt(c.vdd)};
  }}
  default_operating_conditions : {lib_name};"""


def version():
    from .. import __version__
    return __version__


def templates(slews, loads, race_slews, data_slews):
    """The kit's template names and axes (drive 1); every table restates
    its own index_2, which carries the cell's drive."""
    s = ", ".join(fmt(v) for v in slews)
    l = ", ".join(fmt(v) for v in loads)
    r = ", ".join(fmt(v) for v in race_slews)
    d = ", ".join(fmt(v) for v in data_slews)
    n, m = len(race_slews), len(data_slews)
    return f"""  lu_table_template (CONSTRAINT_{n}x{m}) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{r}");
    index_2 ("{d}");
  }}
  power_lut_template (POWER_7x7ds1) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{s}");
    index_2 ("{l}");
  }}
  lu_table_template (TIMING_DELAY_7x7ds1) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{s}");
    index_2 ("{l}");
  }}
  lu_table_template (mpw_CONSTRAINT_{n}x{m}) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{r}");
  }}
  power_lut_template (passive_POWER_7x1ds1) {{
    variable_1 : input_transition_time;
    index_1 ("{s}");
  }}"""


def statetable(cell):
    """Rows of the statetable from the cell's next-state function."""
    rows = []
    for vals in itertools.product((0, 1), repeat=len(cell.inputs)):
        v = dict(zip(cell.inputs, vals))
        n0, n1 = cell.next_state(v, 0), cell.next_state(v, 1)
        ins = " ".join("H" if x else "L" for x in vals)
        if n0 == n1:
            rows.append(f"{ins} : - : {'H' if n0 else 'L'}")
        elif (n0, n1) == (0, 1):
            rows.append(f"{ins} : - : N")
        else:
            rows.append(f"{ins} : L : H")
            rows.append(f"{ins} : H : L")
    return rows


def _when(vec, y, out):
    terms = [k if v else f"!{k}" for k, v in vec] + [out if y else f"!{out}"]
    return "&".join(terms)


def sdf_cond(values):
    """The Verilog/SDF form of a `when` of pin values: A == 1'b1 && B == 1'b0."""
    return " && ".join(f"{k} == 1'b{v}" for k, v in sorted(values.items()))


EDGE_ING = {"rise": "rising", "fall": "falling"}


def _race_groups(pin, result):
    """Recovery and removal of an active-low control against each data edge it
    races (see characterisation/race.py): checked on the control's release
    (rise_constraint), related to the data edge."""
    L = []
    n, m = len(result.race_slews), len(result.race_data_slews)
    for key, (race, tab) in sorted(result.races.items()):
        if race.control != pin:
            continue
        for k, check in ((0, "recovery"), (1, "removal")):
            L += ["      timing () {", f'        related_pin : "{race.data}";',
                  f"        timing_type : {check}_{EDGE_ING[race.data_edge]};"]
            L += _table("rise_constraint", f"CONSTRAINT_{n}x{m}", result.race_slews, result.race_data_slews,
                        _grid(tab, k, n, m), "        ")
            L.append("      }")
    return L


def min_pulse_widths(pin, result):
    """[width ns per control slew]: the widest of the pin's pulse cases, or None."""
    tabs = [tab for key, (p, tab) in result.pulses.items() if p.control == pin]
    if not tabs:
        return None
    return [max(t[i] for t in tabs) for i in range(len(result.race_slews))]


def _mpw_group(pin, result):
    widths = min_pulse_widths(pin, result)
    if widths is None:
        return []
    n, m = len(result.race_slews), len(result.race_data_slews)
    return ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;",
            f"        fall_constraint (mpw_CONSTRAINT_{n}x{m}) {{",
            f'          index_1 ("{", ".join(fmt(s) for s in result.race_slews)}");',
            f"          values ({_row(widths)});", "        }", "      }"]


def internal_energies(result, vdd):
    """{arc key: {(i, j): internal energy pJ}} from the VDD energies (see the
    module's docstring)."""
    out = {}
    arcs = list(result.arcs.values())
    for (i, j) in next(iter(arcs))[1]:
        cv2 = result.loads[j] * vdd * vdd
        rise = [t[(i, j)][2] for a, t in arcs if a.out_edge == "rise"]
        fall = [t[(i, j)][2] for a, t in arcs if a.out_edge == "fall"]
        d = math.fsum(rise) / len(rise) - math.fsum(fall) / len(fall)
        for a, t in arcs:
            e = t[(i, j)][2]
            out.setdefault(a.key, {})[(i, j)] = e - (cv2 + d) / 2 if a.out_edge == "rise" else e + (d - cv2) / 2
    return out


def _passive_groups(pin, result):
    L = []
    for key, (pas, tab) in sorted(result.passive.items()):
        if pas.pin != pin:
            continue
        # a rise and a fall bring the pin back: the pair's energy, split evenly
        vals = [(tab[i][0] + tab[i][1]) / 2 for i in range(len(result.slews))]
        when = "&".join(k if v else f"!{k}" for k, v in sorted(pas.when.items()))
        L += ["      internal_power () {", f'        when : "{when}";']
        for kind in ("rise_power", "fall_power"):
            L += [f"        {kind} (passive_POWER_7x1ds1) {{",
                  f'          index_1 ("{", ".join(fmt(s) for s in result.slews)}");',
                  f"          values ({_row(vals)});", "        }"]
        L.append("      }")
    return L


def cell_group(cell, area, result):
    out = cell.outputs[0]
    ni, nj = len(result.slews), len(result.loads)
    leak = result.leakage
    vdd = CORNERS[result.corner].vdd
    lim = spec.load()["liberty"]
    energy = internal_energies(result, vdd)
    L = [f"  cell ({cell.name}) {{",
         f"    area : {fmt(area)};",
         f'    cell_footprint : "{cell.name.rsplit("_", 1)[0]}";',
         f"    cell_leakage_power : {fmt(math.fsum(leak.values()) / len(leak))};"]
    for (vec, y), pw in sorted(leak.items()):
        L += ["    leakage_power () {", f"      value : {fmt(pw)};", f'      when : "{_when(vec, y, out)}";', "    }"]
    rows = statetable(cell)
    L.append(f'    statetable ("{" ".join(cell.inputs)}", "IQ") {{')
    L.append('      table : "' + ",\\\n               ".join(rows) + '";')
    L += ["    }", "    pin (IQ) {", '      direction : "internal";', '      internal_node : "IQ";', "    }"]
    L += [f"    pin ({out}) {{", '      direction : "output";', f"      min_capacitance : {fmt(result.loads[0])};",
          f"      max_capacitance : {fmt(lim['output']['max_capacitance'][str(drive_of(cell.name))])};",
          '      state_function : "IQ";']
    for pin in cell.inputs:
        arcs = [(a, t) for a, t in result.arcs.values() if a.pin == pin]
        if not arcs:
            continue
        # A control pin's forcing edge is a clear/preset arc; its release edge,
        # which moves Y only when the data inputs agree, stays combinational.
        groups = {}
        for a, t in arcs:
            forced = pin in CONTROL_ARCS and a.in_edge == "fall"
            groups.setdefault(CONTROL_ARCS[pin] if forced else "combinational", []).append((a, t))
        for ttype, garcs in sorted(groups.items()):
            same = {a.in_edge == a.out_edge for a, _ in garcs}
            sense = "non_unate" if len(same) == 2 else ("positive_unate" if same == {True} else "negative_unate")
            L += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {sense};",
                  f"        timing_type : {ttype};"]
            if pin in CONTROL_ARCS and ttype == "combinational":
                L += [f'        when : "{garcs[0][0].when}";', f'        sdf_cond : "{sdf_cond(garcs[0][0].others)}";']
            for a, t in sorted(garcs, key=lambda x: x[0].out_edge, reverse=True):
                e = a.out_edge
                L += _table(f"cell_{e}", "TIMING_DELAY_7x7ds1", result.slews, result.loads, _grid(t, 0, ni, nj),
                            "        ")
                L += _table(f"{e}_transition", "TIMING_DELAY_7x7ds1", result.slews, result.loads,
                            _grid(t, 1, ni, nj), "        ")
            L.append("      }")
        L += ["      internal_power () {", f'        related_pin : "{pin}";']
        for a, t in sorted(arcs, key=lambda x: x[0].out_edge, reverse=True):
            grid = [[energy[a.key][(i, j)] for j in range(nj)] for i in range(ni)]
            L += _table(f"{a.out_edge}_power", "POWER_7x7ds1", result.slews, result.loads, grid, "        ")
        L.append("      }")
    L.append("    }")
    for pin in cell.inputs:
        cr, cf = result.capacitance(pin, "rise"), result.capacitance(pin, "fall")
        vals = [v for v in (cr, cf) if v is not None]
        L += [f"    pin ({pin}) {{", '      direction : "input";',
              f"      max_transition : {fmt(lim['input']['max_transition'])};",
              f"      capacitance : {fmt(math.fsum(vals) / len(vals))};"]
        for edge, c in (("rise", cr), ("fall", cf)):
            if c is not None:
                lo, hi = result.capacitance_range(pin, edge)
                L += [f"      {edge}_capacitance : {fmt(c)};", f"      {edge}_capacitance_range ({fmt(lo)}, {fmt(hi)});"]
        L += _race_groups(pin, result)
        L += _mpw_group(pin, result)
        L += _passive_groups(pin, result)
        L.append("    }")
    L.append("  }")
    return "\n".join(L)


def library(lib_name, corner, cells_areas_results):
    """cells_areas_results: [(cell, area_um2, Result)] all at `corner`."""
    slews, loads = B.kit_indices(1)
    first = cells_areas_results[0][2]
    parts = [header(lib_name, corner),
             templates(slews, loads, first.race_slews, first.race_data_slews)]
    parts += [cell_group(c, a, r) for c, a, r in cells_areas_results]
    return "\n".join(parts) + "\n}\n"


def file_name(corner):
    return f"link_muller_{CORNERS[corner].tag}.lib"
