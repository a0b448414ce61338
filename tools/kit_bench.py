#!/usr/bin/env python3
"""Run a bench of a function built from sg13g2_stdcell cells at one corner; write its figures.

    kit_bench.py --deck benches/c2_kit.sp --corner typ_1p20V_25C \
        --out build/benches/c2_kit/typ_1p20V_25C.json

The deck holds the composite as `.subckt <deck name>` (kit cells only), its copies, `.tran`
and `.meas` lines, and `.param slew=..n load=..p`; this tool puts in front of it the corner's
models (cornerMOSlv.lib), `.temp`, `.param vdd` and the kit's schematic SPICE
($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice, included where it lies, never copied).
One single-threaded ngspice in build/benches/<deck name>/<corner>/ (char/bxchar.run_deck).
Every `.meas` of the deck must print one finite number; a measure named *_at0 or *_at1 must be
within 2 % of vdd of 0 or vdd. Otherwise exit 1 and no JSON (the datasheet then fails too).
Driven by `make datasheets` (the Makefile); the datasheet reads the JSON.
"""

import argparse
import datetime
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402

SETTLED = 0.02   # a level measure within 2 % of vdd of its rail


def measures_of(text):
    """Names of the deck's .meas lines, in order."""
    names = [m.group(1).lower() for m in
             re.finditer(r"^\s*\.meas(?:ure)?\s+tran\s+(\w+)", text, re.M | re.I)]
    if not names:
        raise bc.CharError("the deck has no .meas tran line")
    if len(set(names)) != len(names):
        raise bc.CharError("the deck names a .meas twice")
    return names


def composite_cells(text, name):
    """Kit cells instantiated in `.subckt name`, in order."""
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\b[^\n]*\n(.*?)^\s*\.ends\b",
                  text, re.S | re.M | re.I)
    if not m:
        raise bc.CharError(f"no .subckt {name} (the composite is named as the deck)")
    cells = []
    for line in m.group(1).splitlines():
        f = line.split()
        if not f or f[0].startswith("*"):
            continue
        if not f[0].upper().startswith("X") or not f[-1].startswith("sg13g2_"):
            raise bc.CharError(f".subckt {name}: '{line.strip()}' is not a kit cell instance")
        cells.append(f[-1])
    if not cells:
        raise bc.CharError(f".subckt {name} holds no kit cell")
    return cells


def table_point(text):
    m = re.search(r"^\s*\.param\b.*\bslew=([\d.]+)n\b.*\bload=([\d.]+)p\b", text, re.M | re.I)
    if not m:
        raise bc.CharError("no '.param slew=..n load=..p' line")
    return float(m.group(1)), float(m.group(2))


def check_levels(fig, vdd):
    for k, v in fig.items():
        if k.endswith(("_at0", "_at1")):
            want = vdd if k.endswith("_at1") else 0.0
            if abs(v - want) > SETTLED * vdd:
                raise bc.CharError(f"{k} = {v:.4g} V, not within {SETTLED:.0%} of {want:g} V")


def run(deck, corner, out):
    if os.path.exists(out):
        os.remove(out)             # a failed run leaves no older figures behind
    deck = Path(deck)
    text = deck.read_text()
    name = deck.stem
    names = measures_of(text)
    cells = composite_cells(text, name)
    slew_ns, load_pf = table_point(text)
    c = bc.CORNERS[corner]
    kit = bc.kit_root()
    spice = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not spice.is_file():
        raise bc.CharError(f"{spice}: no such file")
    run_dir = Path(out).with_suffix("")
    lines = [f"* {name} at {corner} (tools/kit_bench.py)"] + bc.model_lines(corner) + [
        f".param vdd={c['vdd']}", f".include {spice}", f".include {deck.resolve()}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig = bc.run_deck(run_dir, lines, names)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    check_levels(fig, c["vdd"])
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", version)
    version = version.group(0) if version else "ngspice (version not printed)"
    pdk_root = os.environ.get("PDK_ROOT", "")
    result = {
        "bench": os.path.relpath(deck.resolve(), ROOT),
        "corner": corner, "models": c["models"], "vdd": c["vdd"], "temp": c["temp"],
        "slew_ns": slew_ns, "load_pf": load_pf,
        "composite": {"subckt": name, "cells": cells},
        "kit_spice": "$PDK_ROOT" + str(spice)[len(pdk_root):] if pdk_root and
        str(spice).startswith(pdk_root) else str(spice),
        "run_dir": os.path.relpath(run_dir.resolve(), ROOT),
        "ngspice": version, "runs": 1,
        "cpu_s": round((after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime), 2),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "figures": fig,
    }
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(str(out) + ".tmp")
    tmp.write_text(json.dumps(result, indent=1) + "\n")
    os.replace(tmp, out)
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--deck", required=True)
    ap.add_argument("--corner", required=True, choices=list(bc.CORNERS))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        r = run(a.deck, a.corner, a.out)
    except (bc.CharError, OSError) as e:
        print(f"kit_bench: error: {a.deck} at {a.corner}: {e}; nothing written", file=sys.stderr)
        return 1
    print(f"kit_bench: wrote {a.out} ({len(r['figures'])} measures, {r['cpu_s']:g} CPU s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
