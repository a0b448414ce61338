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


def state_model(cell):
    """The statetable as a reg: next = set | (state & ~reset), set and reset the rows that give
    H and L, all other vectors hold. An x input gives x only where the state would move."""
    st = cell["statetable"]
    node = st["node"]
    terms = {"H": [], "L": []}
    for ins, now, nxt in st["rows"]:
        if now != "-":
            raise bc.CharError(f"{cell['name']}: statetable row with a current state "
                               f"'{now}' has no Verilog form here")
        if nxt in terms:
            lits = [p if v == "H" else f"!{p}" for p, v in zip(st["inputs"], ins) if v != "-"]
            terms[nxt].append("(" + ("&".join(lits) or "1") + ")")
    expr = {k: bc.verilog_expr(bc.parse_function("|".join(v) or "0")) for k, v in terms.items()}
    return [f"  reg {node};  // statetable (\"{' '.join(st['inputs'])}\", \"{node}\"): "
            + ", ".join(st["text"]),
            f"  always @({' or '.join(st['inputs'])})",
            f"    {node} = {expr['H']} | ({node} & ~{expr['L']});"]


def state_paths(name, arcs, i, j):
    """One path per (related pin, output): rise from the arc whose output rises, fall from the
    arc whose output falls; each named with its Liberty `when`."""
    L = []
    pairs = {}
    for a in arcs:
        edge = "rise" if "rise" in a else "fall"
        pairs.setdefault((a["related_pin"], a["pin"]), {})[edge] = a
    for (rel, out), by in pairs.items():
        if set(by) != {"rise", "fall"}:
            raise bc.CharError(f"{name} {rel}->{out}: needs an arc for each output edge")
        d = {e: by[e][e]["delay_ns"][i][j] for e in ("rise", "fall")}
        if min(d.values()) < 0:
            raise bc.CharError(f"{name} {rel}->{out}: negative delay at the middle entry")
        L.append(f"    ({rel} => {out}) = ({bc.fmt(d['rise'])}, {bc.fmt(d['fall'])});"
                 f"  // rise: cell_rise when \"{by['rise']['when']}\"; "
                 f"fall: cell_fall when \"{by['fall']['when']}\"")
    return L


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
    if cell["kind"] == "sequential":
        L += state_model(cell)
    for o, f in cell["outputs"].items():
        L.append(f"  assign {o} = {bc.verilog_expr(bc.parse_function(f))};")
    L.append("  specify")
    if cell["kind"] == "sequential":
        L += state_paths(name, data["arcs"], i, j)
        L += ["  endspecify", "endmodule", "`endcelldefine"]
        return "\n".join(L) + "\n"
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
