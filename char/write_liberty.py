#!/usr/bin/env python3
"""Liberty library of one corner, assembled from the characteriser's JSON files.

Area is the LEF SIZE (width x height) of each cell. Numbers are written with six significant
digits, cells in the order given, so the same JSON gives the same file byte for byte.
"""

import argparse
import json
import re
import sys
from pathlib import Path

import bxchar as bc

HEADER = """\
/* bx336 standard cells on a 3.36 um row, IHP SG13G2, corner {corner}
   ({process} models, {vdd:g} V, {temp:g} C). Written by char/write_liberty.py from ngspice runs of
   char/characterise.py on each cell's extracted netlist; do not edit.
   Definitions:
   - input edges are straight ramps from rail to rail lasting slew / 0.6;
   - delay from input at 50 % to output at 50 % of vdd; transition is the 20-80 % time;
   - internal_power (pJ): energy drawn from VDD over the output edge's window, less the
     VDD leakage over that window and, where the output rises, less C_load * vdd^2;
   - capacitance: charge that the input source delivers over a whole edge, over vdd
     (rise: input rising; fall: input falling); capacitance is their mean;
   - leakage_power: power that VDD and the input sources deliver at the DC point of each
     input state; cell_leakage_power is their mean.
   Where side inputs can be set several ways, each table is that of the slowest side state
   at the middle grid point (slew {mid_slew:g} ns, load {mid_load:g} pF). */
library (bx336_{corner}) {{
  comment : "bx336 standard cells, corner {corner}";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : {max_load};
  default_max_transition : {max_slew};
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, {vdd:g});
  voltage_map (VSS, 0);
  operating_conditions (bx336_{corner}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : bx336_{corner};
  lu_table_template (bx336_delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  power_lut_template (bx336_energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""


def lef_size(lef_dir, cell):
    """(width, height) in um from 'SIZE w BY h ;' of MACRO cell in LEF_DIR/cell.lef."""
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise bc.CharError(f"{path}: no such file (area comes from the LEF SIZE)")
    text = path.read_text()
    m = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise bc.CharError(f"{path}: no MACRO {cell}")
    s = re.search(r"^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;", m.group(1), re.M)
    if not s:
        raise bc.CharError(f"{path}: MACRO {cell} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def row(values):
    return ", ".join(bc.fmt(x) for x in values)


def table(lines, ind, kind, template, values):
    lines.append(f"{ind}{kind} ({template}) {{")
    lines.append(f'{ind}  index_1 ("{row(bc.SLEWS_NS)}");')
    lines.append(f'{ind}  index_2 ("{row(bc.LOADS_PF)}");')
    rows = [f'{ind}    "{row(r)}"' for r in values]
    lines.append(f"{ind}  values ( \\")
    lines.append((", \\\n").join(rows) + " \\")
    lines.append(f"{ind}  );")
    lines.append(f"{ind}}}")


def check_index(data, where):
    idx = data["index"]
    if idx["slew_ns"] != bc.SLEWS_NS or idx["load_pf"] != bc.LOADS_PF:
        raise bc.CharError(f"{where}: index differs from char/bxchar.py's; characterise again")


def sdf_cond(when):
    """'A&!B' -> 'A == 1'b1 && B == 1'b0' (the Verilog specify condition of the same state)."""
    terms = []
    for t in when.split("&"):
        neg = t.startswith("!")
        terms.append(f"{t.lstrip('!')} == 1'b{0 if neg else 1}")
    return " && ".join(terms)


def statetable_group(cell):
    """The statetable and its internal node as a pin of direction internal (the kit's form,
    sg13g2_stdcell's clock gates), which OpenSTA 3.1 and Yosys read without a warning."""
    st = cell["statetable"]
    L = [f'    statetable ("{" ".join(st["inputs"])}", "{st["node"]}") {{']
    rows = st["text"]
    L.append(f'      table : "{rows[0]}' + ("" if len(rows) == 1 else ", \\"))
    for n, r in enumerate(rows[1:], 1):
        L.append(f"               {r}" + ('";' if n == len(rows) - 1 else ", \\"))
    L += ["    }", f"    pin ({st['node']}) {{", '      direction : "internal";',
          f'      internal_node : "{st["node"]}";', "    }"]
    return L


def state_arcs(arcs):
    """Timing and internal power of a statetable cell: one group per arc, each with the
    `when` its edge needs and only the tables of its one output edge."""
    L = []
    for a in arcs:
        edge = "rise" if "rise" in a else "fall"
        L += ["      timing () {", f'        related_pin : "{a["related_pin"]}";',
              f"        timing_sense : {a['timing_sense']};",
              "        timing_type : combinational;",
              f'        when : "{a["when"]}";', f'        sdf_cond : "{sdf_cond(a["when"])}";']
        table(L, "        ", f"cell_{edge}", "bx336_delay_5x5", a[edge]["delay_ns"])
        table(L, "        ", f"{edge}_transition", "bx336_delay_5x5", a[edge]["transition_ns"])
        L.append("      }")
    for a in arcs:
        edge = "rise" if "rise" in a else "fall"
        L += ["      internal_power () {", f'        related_pin : "{a["related_pin"]}";',
              f'        when : "{a["when"]}";']
        table(L, "        ", f"{edge}_power", "bx336_energy_5x5", a[edge]["energy_pj"])
        L.append("      }")
    return L


def cell_group(cell, data, area):
    name = cell["name"]
    L = [f"  cell ({name}) {{", f"    area : {bc.fmt(area)};"]
    if cell["kind"] == "physical":
        L += ["    dont_touch : true;", "    dont_use : true;"]
    L.append(f"    cell_leakage_power : {bc.fmt(data['cell_leakage_pw'])};")
    for lk in data["leakage"]:
        if lk["when"]:
            L += ["    leakage_power () {", f"      value : {bc.fmt(lk['power_pw'])};",
                  f'      when : "{lk["when"]}";', "    }"]
    L += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;",
          "    }", "    pg_pin (VSS) {", "      voltage_name : VSS;",
          "      pg_type : primary_ground;", "    }"]
    if cell["kind"] == "sequential":
        L += statetable_group(cell)
    for pin in bc.signal_ports(cell):
        p = data["pins"][pin]
        L.append(f"    pin ({pin}) {{")
        L.append(f'      direction : "{p["direction"]}";')
        L += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if p["direction"] == "input":
            L.append(f"      capacitance : {bc.fmt(p['cap_pf'])};")
            L.append(f"      rise_capacitance : {bc.fmt(p['cap_rise_pf'])};")
            L.append(f"      fall_capacitance : {bc.fmt(p['cap_fall_pf'])};")
            L.append(f"      max_transition : {bc.fmt(bc.SLEWS_NS[-1])};")
        else:
            L.append(f'      function : "{p["function"]}";')
            if cell["kind"] == "sequential":
                L.append(f'      internal_node : "{cell["statetable"]["node"]}";')
            arcs = [a for a in data["arcs"] if a["pin"] == pin]
            if arcs:
                L.append(f"      max_capacitance : {bc.fmt(bc.LOADS_PF[-1])};")
            if cell["kind"] == "sequential":
                L += state_arcs(arcs)
                L.append("    }")
                continue
            for a in arcs:
                L += ["      timing () {", f'        related_pin : "{a["related_pin"]}";',
                      f"        timing_sense : {a['timing_sense']};",
                      "        timing_type : combinational;"]
                table(L, "        ", "cell_rise", "bx336_delay_5x5", a["rise"]["delay_ns"])
                table(L, "        ", "rise_transition", "bx336_delay_5x5",
                      a["rise"]["transition_ns"])
                table(L, "        ", "cell_fall", "bx336_delay_5x5", a["fall"]["delay_ns"])
                table(L, "        ", "fall_transition", "bx336_delay_5x5",
                      a["fall"]["transition_ns"])
                L.append("      }")
            for a in arcs:
                L += ["      internal_power () {", f'        related_pin : "{a["related_pin"]}";']
                table(L, "        ", "rise_power", "bx336_energy_5x5", a["rise"]["energy_pj"])
                table(L, "        ", "fall_power", "bx336_energy_5x5", a["fall"]["energy_pj"])
                L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def write_library(corner, cells, char_dir, lef_dir, cells_dir=None):
    c = bc.CORNERS[corner]
    text = HEADER.format(corner=corner, process=c["models"], vdd=c["vdd"], temp=c["temp"],
                         max_load=bc.fmt(bc.LOADS_PF[-1]), max_slew=bc.fmt(bc.SLEWS_NS[-1]),
                         mid_slew=bc.SLEWS_NS[bc.MID], mid_load=bc.LOADS_PF[bc.MID],
                         slews=row(bc.SLEWS_NS), loads=row(bc.LOADS_PF))
    lines = [text.rstrip("\n")]
    for name in cells:
        cell = bc.load_cell(name, cells_dir)
        path = Path(char_dir) / name / f"{corner}.json"
        if not path.is_file():
            raise bc.CharError(f"{path}: no such file")
        data = json.loads(path.read_text())
        if data["corner"] != corner or data["cell"] != name:
            raise bc.CharError(f"{path}: holds {data['cell']} at {data['corner']}")
        check_index(data, path)
        w, h = lef_size(lef_dir, name)
        lines += cell_group(cell, data, w * h)
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--corner", required=True, choices=sorted(bc.CORNERS))
    ap.add_argument("--char-dir", default="build/char")
    ap.add_argument("--lef-dir", default="build/lef")
    ap.add_argument("--cells-dir", default=str(bc.ROOT / "cells"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        text = write_library(a.corner, a.cells, a.char_dir, a.lef_dir, a.cells_dir)
    except bc.CharError as e:
        print(f"liberty {a.corner}: FAILED: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"liberty {a.corner}: {len(a.cells)} cells, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
