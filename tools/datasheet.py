#!/usr/bin/env python3
"""Datasheet pages of the bx336 cells, and their area table against the kit's sg13g2_stdcell.

The figures come from what `make` left in build/, from each cell's cell.toml and from the kit's
Liberty, LEF and CDL. A composite (the same function built from kit cells, such as the
C-element's) is the `.subckt` of a bench deck, and its figures are what tools/kit_bench.py wrote
into build/benches/. Every input is read and checked before anything is written, so a missing,
garbled or stale file ends the run with exit 1 and no page. Liberty is read with liberty-parser,
and the layout picture needs the `klayout` module. The pages are committed files, so only
`make datasheets` runs this tool, never `make` or `make test`.
"""

import argparse
import datetime
import json
import math
import os
import re
import struct
import sys
import tomllib
import zlib

from liberty.parser import ExceptionWithLineNum, parse_multi_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import EscapedString, WithUnit

TOOL = "tools/datasheet.py"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
KIT = "ihp-sg13g2"
KIT_HEIGHT_UM = 3.78
SLEW_VARS = {"input_net_transition", "input_transition_time"}
LOAD_VARS = {"total_output_net_capacitance"}
# The units every figure below is read in; a Liberty file with others is refused.
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}


class DatasheetError(Exception):
    """A reason to stop without writing anything."""


class LibertyError(DatasheetError):
    def __init__(self, path, what, line=0):
        super().__init__(f"{path}:{line}: {what}" if line else f"{path}: {what}")


# liberty files

def _text(value):
    """An attribute value or argument of liberty-parser as text, without quotes."""
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value)


class Group:
    """A liberty-parser group as text: simple attributes by name (the last one wins), complex
    attributes as lists of argument lists, subgroups in order, and where it sits in the file."""

    def __init__(self, group, within=""):
        self.kind = group.group_name
        self.args = [_text(a) for a in group.args]
        self.where = f"{within}{self.kind} ({', '.join(self.args)})"
        self.simple, self.complex = {}, {}
        for attribute in group.attributes:
            if isinstance(attribute.value, list):
                self.complex.setdefault(attribute.name, []).append(
                    [_text(a) for a in attribute.value])
            else:
                self.simple[attribute.name] = _text(attribute.value)
        self.groups = [Group(g, self.where + " > ") for g in group.groups]

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]


def _refusal(cause):
    """Why liberty-parser stopped, in words."""
    if isinstance(cause, UnexpectedToken):
        if cause.actual is None:
            return "the file ends early, in an unfinished group or attribute"
        expected, found = ("".join(x) if isinstance(x, list) else x
                           for x in (cause.expected, cause.actual))
        return f"expected {expected.replace(' | ', ' or ')}, found {found!r}"
    if isinstance(cause, UnexpectedEndOfFile):
        return "the file ends early"
    return str(cause) or type(cause).__name__


def parse_liberty(text, path="<liberty>"):
    """The `library` group of Liberty text. Raises LibertyError on any garble."""
    if not text.strip():
        raise LibertyError(path, "empty: no library group", 1)
    try:
        tops = parse_multi_liberty(text)
    except ExceptionWithLineNum as e:
        raise LibertyError(path, _refusal(e.e), e.line_num + 1) from None
    if [g.group_name for g in tops] != ["library"]:
        raise LibertyError(path, "the file holds " + ", ".join(g.group_name for g in tops)
                           + " at its top, not one library group")
    lib = Group(tops[0])
    lib.path = lib.shown = path
    return lib


def read_liberty(path):
    if not os.path.isfile(path):
        raise LibertyError(path, "missing (run `make` for bx336's own Liberty; the kit's "
                           "comes with $PDK_ROOT)")
    with open(path, encoding="utf-8", errors="replace") as f:
        lib = parse_liberty(f.read(), path)
    check_tables(lib)
    lib.shown = shown(path, os.environ.get("PDK_ROOT", "/opt/pdk"))
    for key, unit in UNITS.items():
        got = lib.simple.get(key)
        if got != unit:
            raise LibertyError(path, f"{key} is {got!r}, this tool reads {unit!r}")
    cap = lib.complex.get("capacitive_load_unit")
    if not cap or [a.lower() for a in cap[0]] != ["1", "pf"]:
        raise LibertyError(path, "capacitive_load_unit is not (1, pf)")
    return lib


def lib_cell(lib, name):
    cells = lib.sub("cell", name)
    if not cells:
        raise LibertyError(lib.path, f"cell {name} not in the file")
    return cells[0]


def _floats(lib, g, items, what):
    try:
        return [float(x) for x in ",".join(items).split(",")]
    except ValueError:
        raise LibertyError(lib.path, f"{g.where}: an entry of {what} is not a number")


def check_tables(lib):
    """Every table in the file: numbers only, as many as its indices ask for."""
    templates = {t.name: t for t in lib.groups
                 if t.kind in ("lu_table_template", "power_lut_template")}

    def walk(g):
        for sub in g.groups:
            rows = sub.complex.get("values")
            if rows:
                tmpl = templates.get(sub.name)
                dims = []
                for k in ("index_1", "index_2", "index_3"):
                    src = sub.complex.get(k) or (tmpl.complex.get(k) if tmpl else None)
                    if src:
                        dims.append(len(_floats(lib, sub, src[0], k)))
                vals = [_floats(lib, sub, [r], "values") for r in rows[0]]
                got = [len(v) for v in vals]
                if len(dims) == 1:
                    ok = sum(got) == dims[0]
                elif len(dims) == 2:
                    ok = got == [dims[1]] * dims[0]
                else:
                    ok = True                   # 3-D tables: numbers only
                if not ok:
                    raise LibertyError(lib.path, f"{sub.where}: values are not "
                                       + " x ".join(map(str, dims)) + " as its indices")
            walk(sub)
    walk(lib)


class Table:
    """A 2-D table, rows by input slew (ns), columns by output load (pF)."""

    def __init__(self, slews, loads, values):
        self.slews, self.loads, self.values = slews, loads, values


def read_table(lib, g):
    """The table of group g (cell_rise, rise_power, ...), oriented slew x load whatever order
    its template gives."""
    tmpl = [t for t in lib.groups
            if t.kind in ("lu_table_template", "power_lut_template") and t.name == g.name]
    if not tmpl:
        raise LibertyError(lib.path, f"{g.where}: template {g.name!r} not defined")
    tmpl = tmpl[0]
    var = [tmpl.simple.get("variable_1"), tmpl.simple.get("variable_2")]
    idx = []
    for k in ("index_1", "index_2"):
        src = g.complex.get(k) or tmpl.complex.get(k)
        if not src:
            raise LibertyError(lib.path, f"{g.where}: no {k}")
        idx.append(_floats(lib, g, src[0], k))
    rows = g.complex.get("values")
    if not rows:
        raise LibertyError(lib.path, f"{g.where}: no values")
    values = [_floats(lib, g, [r], "values") for r in rows[0]]
    if len(values) != len(idx[0]) or any(len(r) != len(idx[1]) for r in values):
        raise LibertyError(lib.path, f"{g.where}: values are not "
                           f"{len(idx[0])} x {len(idx[1])} as index_1 x index_2")
    if var[0] in SLEW_VARS and var[1] in LOAD_VARS:
        return Table(idx[0], idx[1], values)
    if var[0] in LOAD_VARS and var[1] in SLEW_VARS:
        return Table(idx[1], idx[0], [list(c) for c in zip(*values)])
    raise LibertyError(lib.path, f"{tmpl.where}: variables {var} are not "
                       "input slew and output load")


def _bracket(grid, x, axis):
    """(i, j, t): x lies between grid[i] and grid[j] at fraction t; i == j on a grid entry."""
    for k, g in enumerate(grid):
        if abs(g - x) <= 1e-9 * max(1.0, abs(x)):
            return k, k, 0.0
    for k in range(len(grid) - 1):
        if grid[k] < x < grid[k + 1]:
            return k, k + 1, (x - grid[k]) / (grid[k + 1] - grid[k])
    raise DatasheetError(f"{axis} {x} lies outside the table's grid {grid}; not extrapolated")


def lookup(table, slew, load):
    """Value at (slew ns, load pF): picked on a grid entry, else bilinear between the four
    surrounding entries. Returns (value, note)."""
    i0, i1, ts = _bracket(table.slews, slew, "slew")
    j0, j1, tl = _bracket(table.loads, load, "load")
    v = table.values

    def along_load(i):
        return v[i][j0] + tl * (v[i][j1] - v[i][j0])

    value = along_load(i0) + ts * (along_load(i1) - along_load(i0))
    if i0 == i1 and j0 == j1:
        return value, "picked"
    return value, (f"interpolated between slew {table.slews[i0]:g}/{table.slews[i1]:g} ns, "
                   f"load {table.loads[j0]:g}/{table.loads[j1]:g} pF")


def when_state(when):
    """'A&!Y' -> {'A': 1, 'Y': 0}; None where the expression is not a conjunction of pins."""
    state = {}
    for lit in when.replace(" ", "").split("&"):
        m = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", lit)
        if not m:
            return None
        state[m.group(2)] = 0 if m.group(1) else 1
    return state


# --- LEF, CDL and the repository's own files ------------------------------------------------

def read_text(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: missing ({what})")
    with open(path, encoding="utf-8") as f:
        return f.read()


def lef_macros(text, path):
    """MACRO name -> {size: (w, h), site, pins: {name: {direction, use, layers, antenna}}}."""
    macros = {}
    for m in re.finditer(r"^\s*MACRO\s+(\S+)(.*?)^\s*END\s+\1\s*$", text, re.S | re.M):
        name, body = m.group(1), m.group(2)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if not size:
            raise DatasheetError(f"{path}: MACRO {name} has no SIZE")
        site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\s*$", body, re.S | re.M):
            pb = p.group(2)

            def one(key):
                k = re.search(rf"^\s*{key}\s+(\S+)", pb, re.M)
                return k.group(1) if k else ""
            ant = re.findall(r"(ANTENNA(?:GATE|DIFF)AREA)\s+([\d.]+)", pb)
            pins[p.group(1)] = {
                "direction": one("DIRECTION"), "use": one("USE"),
                "layers": sorted(set(re.findall(r"LAYER\s+(\w+)\s*;", pb))),
                "antenna": ", ".join(f"{k[7:].replace('AREA', '').lower()} {v} um2"
                                     for k, v in ant),
            }
        macros[name] = {"size": (float(size.group(1)), float(size.group(2))),
                        "site": site.group(1) if site else "", "pins": pins}
    return macros


def cdl_transistors(text, cell):
    """Transistor count of one .SUBCKT in a CDL or SPICE file (M and X elements on a MOS)."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b(.*?)^\.ENDS", text, re.S | re.M | re.I)
    if not m:
        return None
    return sum(1 for ln in m.group(1).splitlines()
               if re.match(r"\s*[MX]\S*\s", ln, re.I) and re.search(r"\bsg13_\w*(nmos|pmos)\b", ln))


def shown(path, pdk_root):
    """A path as a page shows it: the kit's under $PDK_ROOT, ours relative to the tree."""
    root = os.path.normpath(pdk_root)
    p = os.path.normpath(path)
    if p.startswith(root + os.sep):
        return "$PDK_ROOT" + p[len(root):]
    return os.path.relpath(p) if os.path.isabs(p) else p


def file_stamp(path):
    t = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return t.strftime("%Y-%m-%d %H:%M UTC")


# --- a composite of kit cells and its bench (tools/kit_bench.py) -----------------------------

# What a composite's bench must give, per corner: delays and transitions in s, energies in fJ.
BENCH_FIGURES = ["delay_rise", "delay_fall", "tran_rise", "tran_fall", "energy_rise_fj",
                 "energy_fall_fj", "energy_cycle_fj", "energy_supply_fj"]


def composite_cells(text, name, path):
    """Kit cells instantiated in `.subckt name` of a bench deck, in order (tools/kit_bench.py)."""
    import kit_bench
    try:
        return kit_bench.composite_cells(text, name)
    except kit_bench.bc.CharError as e:
        raise DatasheetError(f"{path}: {e}") from None


def read_bench(path, deck, corner, cells, slew, load):
    """One corner's output of a composite's bench, checked against the deck and the page."""
    text = read_text(path, "run `make datasheets`, which runs tools/kit_bench.py")
    try:
        j = json.loads(text)
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: not JSON ({e})")
    if not isinstance(j, dict):
        raise DatasheetError(f"{path}: not a bench output (no JSON object)")

    def need(key, kind):
        if not isinstance(j.get(key), kind):
            raise DatasheetError(f"{path}: {key!r} missing or not {kind.__name__}")
        return j[key]
    if os.path.normpath(need("bench", str)) != os.path.normpath(deck):
        raise DatasheetError(f"{path}: written by bench {j['bench']}, not {deck}")
    if need("corner", str) != corner:
        raise DatasheetError(f"{path}: corner {j['corner']}, expected {corner}")
    got = need("composite", dict).get("cells")
    if got != cells:
        raise DatasheetError(f"{path}: cells {got} are not the deck's {cells}; rerun the bench")
    for key, want in (("slew_ns", slew), ("load_pf", load)):
        v = j.get(key)
        if not isinstance(v, (int, float)) or abs(v - want) > 1e-9:
            raise DatasheetError(f"{path}: {key} {v!r}, the page's table point is {want:g}")
    fig = need("figures", dict)
    for k in BENCH_FIGURES:
        v = fig.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise DatasheetError(f"{path}: figure {k!r} missing or not a number")
    for k in ("date", "ngspice", "models", "run_dir"):
        need(k, str)
    if os.path.getmtime(deck) > os.path.getmtime(path):
        raise DatasheetError(f"{path} is older than {deck}: rerun the bench "
                             "(`make datasheets`)")
    j["path"] = path
    return j


# --- gathering -------------------------------------------------------------------------------

class Inputs:
    def __init__(self, a):
        self.a = a
        kit = os.path.join(a.pdk_root, KIT, "libs.ref", "sg13g2_stdcell")
        self.kit_lib_dir = a.kit_lib_dir or os.path.join(kit, "lib")
        self.kit_lef = os.path.join(kit, "lef", "sg13g2_stdcell.lef")
        self.kit_cdl = os.path.join(kit, "cdl", "sg13g2_stdcell.cdl")
        self.lib_dir = a.lib_dir or os.path.join(a.build, "lib")
        # 1. every Liberty file, whole, before anything else
        self.ours, self.kit = {}, {}
        for c in a.corners:
            self.ours[c] = read_liberty(os.path.join(self.lib_dir, f"{a.library}_{c}.lib"))
            self.kit[c] = read_liberty(os.path.join(self.kit_lib_dir,
                                                    f"sg13g2_stdcell_{c}.lib"))
        for lib in list(self.ours.values()) + list(self.kit.values()):
            lib.shown = shown(lib.path, a.pdk_root)
        self.run = {c: f"`{self.ours[c].shown}`, make run of {file_stamp(self.ours[c].path)}"
                    for c in a.corners}
        # 2. the rest
        self.site_lef = os.path.join(a.build, "lef", f"{a.library}_site.lef")
        site = re.search(r"SITE\s+(\S+).*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)",
                         read_text(self.site_lef, "run `make`"), re.S)
        if not site:
            raise DatasheetError(f"{self.site_lef}: no SITE with a SIZE")
        self.site = (site.group(1), float(site.group(2)), float(site.group(3)))
        self.kit_macros = lef_macros(read_text(self.kit_lef, "the kit's LEF"), self.kit_lef)
        self.kit_cdl_text = read_text(self.kit_cdl, "the kit's CDL")
        self.composites = {}
        for spec in a.composite or []:
            cell, _, deck = spec.partition("=")
            if not cell or not deck:
                raise DatasheetError(f"--composite {spec!r}: expected CELL=DECK")
            if cell not in a.cells:
                raise DatasheetError(f"--composite {spec!r}: {cell} is not a cell of this run")
            self.composites[cell] = deck

    def kit_cell(self, k, named_in):
        if k not in self.kit_macros:
            raise DatasheetError(f"{self.kit_lef}: no MACRO {k} (named in {named_in})")
        n = cdl_transistors(self.kit_cdl_text, k)
        if not n:
            raise DatasheetError(f"{self.kit_cdl}: no transistors of {k}")
        return {"lef": self.kit_macros[k],
                "lib": {c: lib_cell(self.kit[c], k) for c in self.a.corners},
                "transistors": n}

    def composite(self, deck):
        """The kit-cell composite of a bench deck and its outputs at every corner."""
        a = self.a
        name = os.path.splitext(os.path.basename(deck))[0]
        cells = composite_cells(read_text(deck, "the composite's bench deck"), name, deck)
        kit = {k: self.kit_cell(k, deck) for k in dict.fromkeys(cells)}
        area = sum(float(kit[k]["lib"][a.corners[0]].simple["area"]) for k in cells)
        bench = {cn: read_bench(os.path.join(a.build, "benches", name, f"{cn}.json"), deck,
                                cn, cells, a.slew, a.load) for cn in a.corners}
        return {"deck": deck, "name": name, "cells": cells, "kit": kit, "area": area,
                "transistors": sum(kit[k]["transistors"] for k in cells), "bench": bench}

    def cell(self, name):
        a = self.a
        toml_path = os.path.join(a.cells_dir, name, "cell.toml")
        try:
            toml = tomllib.loads(read_text(toml_path, "the cell's description"))
        except tomllib.TOMLDecodeError as e:
            raise DatasheetError(f"{toml_path}: {e}")
        lef_path = os.path.join(a.build, "lef", f"{name}.lef")
        macros = lef_macros(read_text(lef_path, "run `make`"), lef_path)
        if name not in macros:
            raise DatasheetError(f"{lef_path}: no MACRO {name}")
        gen_path = os.path.join(a.build, "gen", f"{name}.json")
        gen = json.loads(read_text(gen_path, "run `make`"))
        ext_path = os.path.join(a.build, "extracted", f"{name}.spice")
        ext_n = cdl_transistors(read_text(ext_path, "run `make`"), name)
        lef = macros[name]
        w, h = lef["size"]
        area = w * h
        libs = {c: lib_cell(self.ours[c], name) for c in a.corners}
        for c, lc in libs.items():
            la = float(lc.simple.get("area", "nan"))
            if not abs(la - area) <= 1e-4:
                raise DatasheetError(f"{self.ours[c].path}: area of {name} is {la}, its LEF "
                                     f"{lef_path} gives {w} x {h} = {area:.4f} um2")
        if abs(gen.get("width_um", w) - w) > 1e-6:
            raise DatasheetError(f"{gen_path}: width {gen.get('width_um')} against LEF {w}")
        compare = toml.get("compare", [])
        kit = {}
        for k in compare:
            if k not in self.kit_macros:
                raise DatasheetError(f"{self.kit_lef}: no MACRO {k} (named in {toml_path})")
            kit[k] = {"lef": self.kit_macros[k],
                      "lib": {c: lib_cell(self.kit[c], k) for c in a.corners},
                      "transistors": cdl_transistors(self.kit_cdl_text, k)}
        composite = (self.composite(self.composites[name]) if name in self.composites
                     else None)
        # one make run: nothing a figure is read from is older than what it was made from
        gds_path = os.path.join(a.build, "gds", f"{name}.gds")
        chain = [(gds_path, ext_path)] + [(p, self.ours[cn].path) for cn in a.corners
                                          for p in (lef_path, ext_path)]
        for older, newer in chain:
            if os.path.isfile(older) and os.path.getmtime(older) > os.path.getmtime(newer):
                raise DatasheetError(f"{newer} is older than {older}: build/ is stale or "
                                     "being rebuilt; run `make`")
        char = {}
        for cn in a.corners:
            cp = os.path.join(a.build, "char", name, f"{cn}.json")
            char[cn] = json.loads(read_text(cp, "run `make`"))
        return {"name": name, "char": char, "toml": toml, "toml_path": toml_path, "lef": lef,
                "lef_path": lef_path, "gen": gen, "gen_path": gen_path, "ext_path": ext_path,
                "ext_transistors": ext_n, "w": w, "h": h, "area": area, "lib": libs,
                "kit": kit, "composite": composite}


# --- figures ---------------------------------------------------------------------------------

def fmt(x, digits=3):
    if x is None:
        return "—"
    if x == 0:
        return "0"
    return f"{x:.{digits}g}" if abs(x) < 10 ** digits else f"{x:.0f}"


def _arc(g, out):
    """'A → Y' of a timing or internal_power group; 'A → Q, when B' where it has a `when`
    (a statetable cell's arcs)."""
    when = g.simple.get("when")
    return f"{g.simple.get('related_pin', '?')} → {out}" + (f", when {when}" if when else "")


def timing_figures(lib, cell, slew, load):
    """[(label, unit, value, note)] for every arc of a cell: delay, transition, energy."""
    out = []
    for pin in cell.sub("pin"):
        for tg in pin.sub("timing"):
            arc = _arc(tg, pin.name)
            for kind, label in (("cell_rise", "delay, {o} rise"), ("cell_fall", "delay, {o} fall"),
                                ("rise_transition", "transition, {o} rise"),
                                ("fall_transition", "transition, {o} fall")):
                for g in tg.sub(kind):
                    v, note = lookup(read_table(lib, g), slew, load)
                    out.append((f"{label.format(o=pin.name)} ({arc})", "ps",
                                v * 1e3, note))
        for ip in pin.sub("internal_power"):
            arc = _arc(ip, pin.name)
            for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                for g in ip.sub(kind):
                    v, note = lookup(read_table(lib, g), slew, load)
                    out.append((f"internal energy, {pin.name} {edge} ({arc})",
                                "fJ", v * 1e3, note))
    return out


def static_figures(cell, inputs, state=()):
    """Pin capacitance and leakage; a leakage state names the inputs and, for a statetable
    cell, the state pins (its outputs) too."""
    out = []
    for pin in cell.sub("pin"):
        if pin.simple.get("direction") == "input" and "capacitance" in pin.simple:
            out.append((f"input capacitance, {pin.name}", "fF",
                        float(pin.simple["capacitance"]) * 1e3, "picked"))
    for lp in cell.sub("leakage_power"):
        st = when_state(lp.simple.get("when", "")) if lp.simple.get("when") else {}
        key = ", ".join(f"{p}={st[p]}" for p in list(inputs) + list(state)
                        if st and p in st) if st else None
        if key:
            out.append((f"leakage, {key}", "pW", float(lp.simple["value"]), "picked"))
    if "cell_leakage_power" in cell.simple:
        out.append(("leakage, cell (`cell_leakage_power`)", "pW",
                    float(cell.simple["cell_leakage_power"]), "picked"))
    return out


def picture(gds, png, lyp):
    """A small picture of the layout, all layers, the kit's layer properties."""
    try:
        import klayout.lay as lay
    except ImportError:
        raise DatasheetError(f"{sys.executable} has no klayout module for the picture: "
                             "install requirements.txt, or pass --no-picture")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 400, 560)
    # say in the file what made it: a PNG tEXt chunk after IHDR
    with open(png, "rb") as f:
        data = f.read()
    text = (b"Comment\x00Generated by " + TOOL.encode() + b" (make datasheets) from "
            + gds.encode() + b" with KLayout; do not edit.")
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + \
        struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    end_ihdr = 8 + 8 + 13 + 4
    with open(png, "wb") as f:
        f.write(data[:end_ihdr] + chunk + data[end_ihdr:])


# --- pages -----------------------------------------------------------------------------------

def header(extra):
    return (f"<!-- Generated by {TOOL} (`make datasheets`) from build/ and the kit "
            f"{KIT}; do not edit. -->\n"
            f"*Generated by `{TOOL}` (`make datasheets`) from {extra}. "
            f"Do not edit; regenerate.*\n")


def page(inp, c):
    a = inp.a
    name, toml = c["name"], c["toml"]
    kind = toml.get("kind", "?")
    outputs = toml.get("outputs", {})
    inputs = toml.get("inputs", [])
    corners = a.corners
    L = [header("build/ (LEF, generator report, extracted netlist, Liberty) and the "
                "kit's sg13g2_stdcell Liberty, LEF and CDL"), f"# {name}\n"]
    func = "; ".join(f"`{o} = {f}`" for o, f in outputs.items()) or "none (no logic)"
    kits = " + ".join(c["kit"]) or "none (`compare = []` in cell.toml)"
    comp = c.get("composite")
    if comp:
        kits = (" + ".join(c["kit"]) or "no single kit cell") + \
            f"; the same function from kit cells: {' + '.join(comp['cells'])} (`{comp['deck']}`)"
    if kind == "sequential":
        func += f"; {toml['statetable']['node']} by the statetable below"
    use = f"| use | {toml['use']} |\n" if "use" in toml else ""
    L.append(f"| | |\n|---|---|\n| kind | {kind} |\n{use}| function | {func} |\n"
             f"| kit cell(s) beside it | {kits} |\n")
    L.append(f"![layout of {name}]({name}.png)\n")
    L.append(f"Layout from `build/gds/{name}.gds` (bxgen), drawn with the kit's "
             f"`sg13g2.lyp`.\n")
    # pins
    L.append("## Pins\n")
    L.append("| pin | direction | use | function | layer | antenna |\n|---|---|---|---|---|---|")
    pins = c["lef"]["pins"]
    for p in toml.get("ports", list(pins)):
        if p not in pins:
            raise DatasheetError(f"{c['lef_path']}: port {p} of {c['toml_path']} has no PIN")
        q = pins[p]
        fn = f"`{outputs[p]}`" if p in outputs else ("input" if p in inputs else "supply")
        L.append(f"| {p} | {q['direction']} | {q['use']} | {fn} | {', '.join(q['layers'])} | "
                 f"{q['antenna'] or '—'} |")
    L.append(f"\nPort order, direction and use from `{c['lef_path']}`; function from "
             f"`{c['toml_path']}`.\n")
    if kind == "sequential":
        L.extend(function_section(inp, c))
    # size
    L.append("## Size\n")
    site, sw, sh = inp.site
    head = "| | width x height (um) | area (um2) | sites | transistors |\n|---|---|---|---|---|"
    L.append(head)
    ntr = c["ext_transistors"]
    gen_tr = c["gen"].get("transistors")
    tr = f"{ntr}" if gen_tr in (None, ntr) else f"{ntr} (generator report: {gen_tr})"
    L.append(f"| {name} | {c['w']:.2f} x {c['h']:.2f} | {c['area']:.4f} | "
             f"{c['w'] / sw:.0f} of {site} ({sw:g} um) | {tr} |")
    kit_area = 0.0
    for k, kd in c["kit"].items():
        kw, kh = kd["lef"]["size"]
        ka = float(kd["lib"][corners[0]].simple["area"])
        kit_area += ka
        L.append(f"| {k} | {kw:.2f} x {kh:.2f} | {ka:.4f} | {kw / 0.48:.0f} of "
                 f"{kd['lef']['site']} (0.48 um) | {kd['transistors']} |")
    if c["kit"]:
        L.append(f"| ratio {name} / kit | | {c['area'] / kit_area:.3f} | | |")
    if comp:
        ks = [comp["kit"][k] for k in comp["cells"]]
        dims = " + ".join(f"{kd['lef']['size'][0]:.2f} x {kd['lef']['size'][1]:.2f}" for kd in ks)
        sites = [round(kd["lef"]["size"][0] / 0.48) for kd in ks]
        L.append(f"| kit composite `{comp['name']}`: {' + '.join(comp['cells'])} | {dims} | "
                 f"{comp['area']:.4f} | {' + '.join(map(str, sites))} = {sum(sites)} of "
                 f"{ks[0]['lef']['site']} (0.48 um) | "
                 f"{' + '.join(str(kd['transistors']) for kd in ks)} = {comp['transistors']} |")
        L.append(f"| ratio {name} / kit composite | | {c['area'] / comp['area']:.3f} | | "
                 f"{ntr / comp['transistors']:.3f} |")
    kit_src = (f" Kit: size from `{shown(inp.kit_lef, a.pdk_root)}`, area from its "
               f"{corners[0]} Liberty, transistors counted in "
               f"`{shown(inp.kit_cdl, a.pdk_root)}`." if c["kit"] or comp else "")
    L.append(f"\nOurs: size from `{c['lef_path']}` (equal to the Liberty `area`), transistors "
             f"counted in `{c['ext_path']}` (extracted by `signoff extract`).{kit_src}\n")
    # figures
    slew, load = a.slew, a.load
    L.append(f"## Figures at input slew {slew:g} ns, load {load:g} pF\n")
    ours = {}
    kitv = {}
    notes = set()
    for cn in corners:
        lc = c["lib"][cn]
        state = list(outputs) if kind == "sequential" else []
        for label, unit, v, note in static_figures(lc, inputs, state) + \
                timing_figures(inp.ours[cn], lc, slew, load):
            ours.setdefault(label, {"unit": unit})[cn] = (v, note)
            if note != "picked":
                notes.add(f"bx336 {cn}: {note}")
        for k, kd in c["kit"].items():
            kc = kd["lib"][cn]
            for label, unit, v, note in static_figures(kc, inputs) + \
                    timing_figures(inp.kit[cn], kc, slew, load):
                kitv.setdefault(label, {"unit": unit}).setdefault(cn, []).append((k, v, note))
                if note != "picked":
                    notes.add(f"kit {k} {cn}: {note}")
    add_cycle_energy(ours, kitv, corners)
    labels = list(ours) + [lb for lb in kitv if lb not in ours]
    simulated = {cn: c["char"][cn].get("runs", 0) > 0 for cn in corners}
    if not labels:
        L.append("No figure: the Liberty holds no pin, arc or leakage state for this cell.\n")
    else:
        cols = []
        for cn in corners:
            cols += [f"{name} {cn}"] + ([f"kit {cn}"] if c["kit"] else [])
        L.append("| figure | unit | " + " | ".join(cols) + " |")
        L.append("|---|---|" + "---|" * len(cols))
        for lb in labels:
            unit = (ours.get(lb) or kitv.get(lb))["unit"]
            cells = []
            for cn in corners:
                o = ours.get(lb, {}).get(cn)
                cells.append("—" if not o else fmt(o[0]) if simulated[cn]
                             else f"{fmt(o[0])} (stated, not simulated)")
                if not c["kit"]:
                    continue
                kv = kitv.get(lb, {}).get(cn)
                if not kv:
                    cells.append("—")
                elif lb.startswith("leakage") and len(kv) > 1:
                    cells.append(fmt(sum(v for _, v, _ in kv)) + " (sum)")
                else:
                    cells.append(" / ".join(fmt(v) for _, v, _ in kv))
            L.append(f"| {lb} | {unit} | " + " | ".join(cells) + " |")
        L.append("")
        L.append("| source | what |\n|---|---|")
        for cn in corners:
            ch = c["char"][cn]
            L.append(f"| {name}, {cn} | {inp.run[cn]}; {ch.get('runs', 0)} ngspice run(s), "
                     f"{ch.get('cpu_s', 0):g} CPU s (`{a.build}/char/{name}/{cn}.json`) |")
        for cn in corners if c["kit"] else []:
            L.append(f"| kit, {cn} | `{inp.kit[cn].shown}`, as shipped (the kit's own "
                     f"characterisation, not rerun here) |")
        L.append("")
        said = []
        if any(lb.startswith("delay") for lb in labels):
            said.append("Delay is input 50 % to output 50 %, transition the output's 20-80 % "
                        "time, in both libraries.")
        if any(lb.startswith("internal energy") for lb in labels):
            said.append("Internal energy is the Liberty `internal_power` entry (pJ in the "
                        "file, fJ here). bx336 defines it as the energy drawn from VDD over "
                        "the output edge less leakage and, on a rising output, less "
                        "C_load·VDD² (the Liberty's header); the kit's file does not state "
                        "its definition, so the split between the rise and fall entries may "
                        "differ: compare the rise + fall row.")
        if c["kit"] and any(lb not in ours for lb in kitv):
            said.append("Rows that only the kit fills stand under the kit's own pin names.")
        if said:
            L.append(" ".join(said) + "\n")
        if notes:
            L.append("Table points not on a grid entry, bilinear interpolation (no "
                     "extrapolation):\n")
            L.extend(f"- {n}" for n in sorted(notes))
            L.append("")
        elif any(lb.split(",")[0] in ("delay", "transition", "internal energy")
                 for lb in labels):
            L.append("Every table value is a grid entry (picked, not interpolated).\n")
    if comp:
        L.extend(composite_section(inp, c, ours))
    # what was not measured
    L.append("## Not measured\n")
    L.extend(f"- {m}" for m in not_measured(c, kind, inp))
    L.append("")
    return "\n".join(L)


def statetable_rows(lib, lc):
    """(inputs, node, rows) of a cell's Liberty statetable; rows are lists of words."""
    st = lc.sub("statetable")
    if len(st) != 1 or len(st[0].args) != 2 or "table" not in st[0].simple:
        raise LibertyError(lib.path, f"{lc.where}: no single statetable with a table")
    ins, node = st[0].args[0].split(), st[0].args[1]
    rows = []
    for r in re.sub(r"\\\s*\n", " ", st[0].simple["table"]).split(","):
        parts = [p.split() for p in r.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(ins) or len(parts[1]) != 1 \
                or len(parts[2]) != 1:
            raise LibertyError(lib.path, f"{st[0].where}: row {r.strip()!r} is not "
                               "'inputs : now : next'")
        rows.append(parts[0] + parts[1] + parts[2])
    return ins, node, rows


def function_section(inp, c):
    """The statetable of a sequential cell, from the Liberty, checked against cell.toml."""
    a = inp.a
    toml_st = c["toml"].get("statetable", {})
    want = [[w for part in r.split(":") for w in part.split()]
            for r in toml_st.get("table", [])]
    got = None
    for cn in a.corners:
        ins, node, rows = statetable_rows(inp.ours[cn], c["lib"][cn])
        if [ins, node, rows] != [toml_st.get("inputs"), toml_st.get("node"), want]:
            raise DatasheetError(f"{inp.ours[cn].path}: statetable of {c['name']} is not the "
                                 f"one in {c['toml_path']}")
        got = (ins, node, rows)
    ins, node, rows = got
    word = {"L": "0", "H": "1", "-": "any", "N": f"{node} (holds)"}
    L = ["## Function\n", "| " + " | ".join(ins) + f" | {node} now | {node} next |",
         "|" + "---|" * (len(ins) + 2)]
    for r in rows:
        L.append("| " + " | ".join(word.get(w, w) for w in r) + " |")
    outs = ", ".join(f"`{o} = {f}`" for o, f in c["toml"].get("outputs", {}).items())
    L.append(f"\n{outs}. Statetable from the Liberty of {' and '.join(a.corners)} "
             f"(`{inp.ours[a.corners[0]].shown}`), the same as `{c['toml_path']}`.\n")
    return L


def composite_section(inp, c, ours):
    """The cell against the same function from kit cells: area, transistors, and the bench's
    delays, transitions and energy beside the Liberty's at the same table point."""
    a = inp.a
    comp, name, corners = c["composite"], c["name"], a.corners
    rel, out = c["toml"]["inputs"][0], next(iter(c["toml"]["outputs"]))

    def one(prefix):
        hits = [lb for lb in ours if lb.startswith(prefix)]
        if len(hits) != 1:
            raise DatasheetError(f"{name}: {len(hits)} Liberty rows '{prefix}...' for the "
                                 f"comparison with {comp['deck']}, expected 1")
        return hits[0]
    rows = [("area", "um2", None, lambda j: comp["area"], c["area"], "{:.4f}"),
            ("transistors", "", None, lambda j: comp["transistors"], c["ext_transistors"],
             "{}")]
    for what, key in (("delay", "delay"), ("transition", "tran")):
        for edge in ("rise", "fall"):
            lb = one(f"{what}, {out} {edge} ({rel} → {out}")
            rows.append((lb, "ps", lb, lambda j, k=f"{key}_{edge}": j["figures"][k] * 1e12,
                         None, None))
    lb = one(f"internal energy, {out} rise + fall ({rel} → {out})")
    rows.append((f"energy per {rel} rise + fall cycle (from VDD, less C_load·VDD²)", "fJ", lb,
                 lambda j: j["figures"]["energy_cycle_fj"], None, None))
    cols = []
    for cn in corners:
        cols += [f"{name} {cn}", f"kit composite {cn}"]
    L = ["## Against the same function from kit cells\n",
         f"`{comp['deck']}`, `.subckt {comp['name']}`: {' + '.join(comp['cells'])}. Input slew "
         f"{a.slew:g} ns, load {a.load:g} pF; the bench sets the side input as each arc's "
         f"`when`.\n",
         "| figure | unit | " + " | ".join(cols) + " |", "|---|---|" + "---|" * len(cols)]
    for label, unit, lb, kitf, ourv, f in rows:
        cells = []
        for cn in corners:
            j = comp["bench"][cn]
            if lb is None:
                cells += [f.format(ourv), f.format(kitf(j))]
            else:
                cells += [fmt(ours[lb][cn][0]), fmt(kitf(j))]
        L.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    L.append("\n| source | what |\n|---|---|")
    L.append(f"| {name} | area from `{c['lef_path']}`, transistors from `{c['ext_path']}`, "
             "figures from the Liberty above (extracted netlist, wiring capacitance included) |")
    for cn in corners:
        j = comp["bench"][cn]
        L.append(f"| kit composite, {cn} | `{comp['deck']}` by `tools/kit_bench.py`, run of "
                 f"{j['date']} (`{j['path']}`, deck and log in `{j['run_dir']}`); "
                 f"{j['ngspice']}, {j['models']}, {j['vdd']:g} V, {j['temp']:g} C; "
                 f"{j.get('runs', 1)} ngspice run(s), {j.get('cpu_s', 0):g} CPU s |")
    L.append(f"| kit composite, area and transistors | summed over the instances: "
             f"`{shown(inp.kit_lef, a.pdk_root)}`, the kit's {corners[0]} Liberty `area`, "
             f"`{shown(inp.kit_cdl, a.pdk_root)}` |")
    L.append("")
    L.append(f"The kit cells are simulated from their schematic SPICE "
             f"(`{comp['bench'][corners[0]].get('kit_spice', 'the kit stdcell SPICE')}`): no "
             f"layout parasitics and no wire between the cells, which favours them. {name}'s "
             f"figures come from its extracted netlist. Energy: {name}'s is the Liberty's "
             f"internal energy of the two arcs summed (VDD over each edge's window, less "
             f"leakage and, on the rising output, C_load·VDD²); the composite's is VDD times "
             f"the charge from VDD over the two windows, less C_load·VDD² once, leakage not "
             f"subtracted. Energy drawn while the side input moves is in neither.\n")
    extra = sorted({k for j in comp["bench"].values() for k in j["figures"]
                    if k.endswith("_v")})
    if extra:
        L.append(f"Further measures of the bench, in V (defined in `{comp['deck']}`; the choice "
                 f"of the composite and what they show: `{os.path.splitext(comp['deck'])[0]}"
                 f".md`):\n")
        L.append("| measure | " + " | ".join(corners) + " |\n|---|" + "---|" * len(corners))
        for k in extra:
            L.append(f"| `{k}` | " + " | ".join(
                fmt(comp["bench"][cn]["figures"].get(k), 4) for cn in corners) + " |")
        L.append("")
    return L


def add_cycle_energy(ours, kitv, corners):
    """Add 'internal energy, P rise + fall (...)' wherever both edges of an arc are there."""
    edge = re.compile(r"internal energy, (\S+) (rise|fall) \((.+?)(, when [^)]*)?\)$")
    for table, kit in ((ours, False), (kitv, True)):
        arcs = {}
        for x in table:
            m = edge.match(x)
            if m:
                arcs.setdefault((m.group(1), m.group(3)), {}).setdefault(m.group(2), []).append(x)
        for (pin, arc), e in arcs.items():
            if len(e.get("rise", [])) != 1 or len(e.get("fall", [])) != 1:
                continue
            lb, fall = e["rise"][0], e["fall"][0]
            new = table.setdefault(f"internal energy, {pin} rise + fall ({arc})", {"unit": "fJ"})
            for cn in corners:
                r, f = table[lb].get(cn), table[fall].get(cn)
                if r is None or f is None:
                    continue
                if kit:
                    new[cn] = [(k, v + w, "sum") for (k, v, _), (_, w, _) in zip(r, f)]
                else:
                    new[cn] = (r[0] + f[0], "sum")


def not_measured(c, kind, inp):
    a = inp.a
    out = []
    lc = c["lib"][a.corners[0]]
    has_arcs = any(p.sub("timing") for p in lc.sub("pin"))
    if not has_arcs:
        out.append("Delay, transition and switching energy: the cell has no timing arc "
                   "(no logic input), so none was simulated.")
    if kind == "tie":
        out.append("Drive of HI and LO (output resistance, the load they hold against "
                   "noise): no bench.")
    if kind == "physical":
        out.append("Leakage: the tap holds no device in its netlist; the well and substrate "
                   "diodes were not simulated, and the Liberty's 0 pW is a stated value, not "
                   "a measurement.")
    if has_arcs:
        out.append("`max_capacitance` and `max_transition` are the library's limits, not "
                   "measured drive limits.")
    out.append("Wire resistance: the extracted netlist holds capacitances only.")
    out.append("Corners other than " + " and ".join(a.corners) + "; mismatch and Monte Carlo; "
               "electromigration; noise.")
    if c["kit"]:
        out.append("The kit cells were not simulated with bx336's benches: their figures "
                   "are the kit's Liberty as shipped.")
    comp = c.get("composite")
    if comp:
        out.append(f"Kit composite ({comp['deck']}): only the table point "
                   f"{a.slew:g} ns, {a.load:g} pF and the arcs of input "
                   f"{c['toml']['inputs'][0]}; its other arcs, pin capacitance and leakage, "
                   "and its layout (placement, wires, parasitics) were not simulated.")
    return out


def area_page(inp, cells):
    a = inp.a
    site, sw, sh = inp.site
    L = [header("build/lef, build/lib and the kit's sg13g2_stdcell LEF and Liberty"),
         "# Area against the kit\n",
         f"bx336 rows are {sh:g} um high ({site}, {sw:g} um wide); sg13g2_stdcell rows are "
         f"{KIT_HEIGHT_UM:g} um. Our area is the LEF `SIZE` (equal to the Liberty `area` of "
         f"{inp.run[a.corners[0]]}); the kit's is its {a.corners[0]} Liberty `area`, checked "
         f"against its LEF `SIZE`.\n",
         "| cell | W x H (um) | area (um2) | kit equivalent | kit W x H (um) | kit area (um2) "
         "| ratio | note |",
         "|---|---|---|---|---|---|---|---|"]
    for c in cells:
        kits = c["kit"]
        comp = c.get("composite")
        if comp and not kits:
            dims = []
            for k in comp["cells"]:
                kw, kh = comp["kit"][k]["lef"]["size"]
                la = float(comp["kit"][k]["lib"][a.corners[0]].simple["area"])
                if abs(kw * kh - la) > 1e-4 or abs(kh - KIT_HEIGHT_UM) > 1e-6:
                    raise DatasheetError(f"kit {k}: LEF {kw} x {kh} disagrees with Liberty "
                                         f"area {la} or the kit's row height")
                dims.append(f"{kw:.2f} x {kh:.2f}")
            L.append(f"| {c['name']} | {c['w']:.2f} x {c['h']:.2f} | {c['area']:.4f} | "
                     f"{' + '.join(comp['cells'])} | {' + '.join(dims)} | {comp['area']:.4f} | "
                     f"{c['area'] / comp['area']:.3f} | {len(comp['cells'])} kit cells summed: "
                     f"the same function built from kit cells (`{comp['deck']}`) |")
            continue
        if not kits:
            L.append(f"| {c['name']} | {c['w']:.2f} x {c['h']:.2f} | {c['area']:.4f} | none | — "
                     f"| — | — | no kit equivalent (`compare = []`) |")
            continue
        ka, dims = 0.0, []
        for k, kd in kits.items():
            kw, kh = kd["lef"]["size"]
            la = float(kd["lib"][a.corners[0]].simple["area"])
            if abs(kw * kh - la) > 1e-4:
                raise DatasheetError(f"kit {k}: LEF {kw} x {kh} disagrees with Liberty area {la}")
            if abs(kh - KIT_HEIGHT_UM) > 1e-6:
                raise DatasheetError(f"kit {k}: height {kh}, expected {KIT_HEIGHT_UM}")
            ka += la
            dims.append(f"{kw:.2f} x {kh:.2f}")
        same_w = all(abs(kd["lef"]["size"][0] - c["w"]) < 1e-6 for kd in kits.values())
        if len(kits) > 1:
            note = f"{len(kits)} kit cells summed"
        elif same_w:
            note = f"same width; height only ({sh:g}/{KIT_HEIGHT_UM:g} = {sh / KIT_HEIGHT_UM:.3f})"
        else:
            note = ""
        L.append(f"| {c['name']} | {c['w']:.2f} x {c['h']:.2f} | {c['area']:.4f} | "
                 f"{' + '.join(kits)} | {' + '.join(dims)} | {ka:.4f} | "
                 f"{c['area'] / ka:.3f} | {note} |")
    L.append("\nRatio = bx336 area / kit area; below 1 is smaller.\n")
    return "\n".join(L)


def write_all(files):
    """Write (path, text) pairs: each to a temporary name first, then renamed."""
    tmp = []
    for path, text in files:
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        t = path + ".tmp"
        with open(t, "w", encoding="utf-8") as f:
            f.write(text)
        tmp.append((t, path))
    for t, path in tmp:
        os.replace(t, path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--out-dir", default="doc/datasheets", help="where CELL.md and CELL.png go")
    ap.add_argument("--area", metavar="FILE", help="write the area table to FILE instead")
    ap.add_argument("--build", default="build")
    ap.add_argument("--cells-dir", default="cells")
    ap.add_argument("--lib-dir", help="bx336 Liberty (default BUILD/lib)")
    ap.add_argument("--kit-lib-dir", help="kit Liberty (default the kit's sg13g2_stdcell/lib)")
    ap.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    ap.add_argument("--library", default="bx336")
    ap.add_argument("--corners", nargs="+", default=CORNERS)
    ap.add_argument("--slew", type=float, default=0.16, help="table point, input slew (ns)")
    ap.add_argument("--load", type=float, default=0.012, help="table point, load (pF)")
    ap.add_argument("--no-picture", action="store_true", help="pages only, no PNG")
    ap.add_argument("--composite", action="append", metavar="CELL=DECK",
                    help="set the kit-cell composite of bench DECK beside CELL (its outputs: "
                    "BUILD/benches/<deck name>/<corner>.json)")
    a = ap.parse_args(argv)
    try:
        inp = Inputs(a)
        cells = [inp.cell(n) for n in a.cells]
        if a.area:
            write_all([(a.area, area_page(inp, cells))])
            print(f"datasheet: wrote {a.area} ({len(cells)} cells)")
            return 0
        pages = [(os.path.join(a.out_dir, f"{c['name']}.md"), page(inp, c)) for c in cells]
        if not a.no_picture:
            lyp = os.path.join(a.pdk_root, KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
            read_text(lyp, "the kit's KLayout layer properties")
            os.makedirs(a.out_dir, exist_ok=True)
            for c in cells:
                gds = os.path.join(a.build, "gds", f"{c['name']}.gds")
                if not os.path.isfile(gds):
                    raise DatasheetError(f"{gds}: missing (run `make`)")
                png = os.path.join(a.out_dir, f"{c['name']}.png")
                picture(gds, png + ".tmp.png", lyp)
                os.replace(png + ".tmp.png", png)
        write_all(pages)
        for p, _ in pages:
            print(f"datasheet: wrote {p}")
        return 0
    except DatasheetError as e:
        print(f"datasheet: error: {e}; nothing written", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
