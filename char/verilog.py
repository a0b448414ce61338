#!/usr/bin/env python3
"""Write build/verilog/<cell>.v: a behavioural model with a specify block.

    verilog.py --char-dir build/char --out-dir build/verilog CELL ...

Each path delay is the cell_rise / cell_fall of the typical corner's Liberty at its middle
table entry (index_1[2], index_2[2]), written with the Liberty's own number format, so the
figure in the .v file is the one in build/lib/bx336_typ_1p20V_25C.lib.
"""

import argparse
import json
import sys
from pathlib import Path

import bxchar as bc

CORNER = "typ_1p20V_25C"


def module(cell, data):
    name = cell["name"]
    ports = bc.signal_ports(cell)
    i, j = bc.MID, bc.MID
    L = [f"// {name}: behavioural model of the bx336 cell. Written by char/verilog.py; do not edit."]
    if data["arcs"]:
        L += [f"// specify delays: cell_rise and cell_fall of bx336_{CORNER}.lib at the middle "
              f"table entry,",
              f"// index_1[{i}] = {bc.fmt(bc.SLEWS_NS[i])} ns input slew and "
              f"index_2[{j}] = {bc.fmt(bc.LOADS_PF[j])} pF load."]
    else:
        L.append("// No timing arcs: the specify block is empty.")
    L += ["`timescale 1ns/1ps", "`celldefine", f"module {name} ({', '.join(ports)});"]
    L += [f"  input {p};" for p in cell["inputs"]]
    L += [f"  output {p};" for p in cell["outputs"]]
    for o, f in cell["outputs"].items():
        L.append(f"  assign {o} = {bc.verilog_expr(bc.parse_function(f))};")
    L.append("  specify")
    for a in data["arcs"]:
        rise = a["rise"]["delay_ns"][i][j]
        fall = a["fall"]["delay_ns"][i][j]
        if rise < 0 or fall < 0:
            raise bc.CharError(f"{name} {a['related_pin']}->{a['pin']}: negative delay at the "
                               f"middle entry")
        L.append(f"    ({a['related_pin']} => {a['pin']}) = ({bc.fmt(rise)}, {bc.fmt(fall)});"
                 f"  // {a['timing_sense']}; (rise, fall) of {a['pin']}")
    L += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--char-dir", default="build/char")
    ap.add_argument("--cells-dir", default=str(bc.ROOT / "cells"))
    ap.add_argument("--out-dir", default="build/verilog")
    a = ap.parse_args(argv)
    out = Path(a.out_dir)
    try:
        texts = {}
        for name in a.cells:
            cell = bc.load_cell(name, a.cells_dir)
            path = Path(a.char_dir) / name / f"{CORNER}.json"
            if not path.is_file():
                raise bc.CharError(f"{path}: no such file")
            data = json.loads(path.read_text())
            if data["index"]["slew_ns"] != bc.SLEWS_NS or data["index"]["load_pf"] != bc.LOADS_PF:
                raise bc.CharError(f"{path}: index differs from char/bxchar.py's")
            texts[name] = module(cell, data)
    except bc.CharError as e:
        print(f"verilog: FAILED: {e}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.v").write_text(text)
    print(f"verilog: {len(texts)} cells, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
