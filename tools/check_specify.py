#!/usr/bin/env python3
"""Each Verilog `specify` delay must be the Liberty table entry it claims to be.

char/verilog.py names that entry (index_1[i] and index_2[j]) in a model's header, and for a
statetable cell it names the timing group of each edge by its `when` in a comment after the
path. signoff's `liberty` check asks only that a delay lies within its tables' range, so which
entry it is, is checked here. Liberty is read with tools/datasheet.py's reader.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet as ds  # noqa: E402

TOLERANCE_NS = 1e-4   # 0.1 ps: the figures are written with six digits from the same number

_ENTRY = re.compile(r"index_1\[(\d+)\]\s*=\s*([0-9.eE+-]+)\s*ns.*?index_2\[(\d+)\]\s*=\s*"
                    r"([0-9.eE+-]+)\s*pF", re.S)
_MODULE = re.compile(r"^\s*module\s+([A-Za-z_][A-Za-z0-9_]*)", re.M)
_PATH = re.compile(r"^\s*(?:if\s*\((?P<cond>[^)]*)\)\s*)?\(\s*(?P<rel>\w+)\s*=>\s*(?P<out>\w+)\s*\)"
                   r"\s*=\s*\((?P<vals>[^)]*)\)\s*;(?P<rest>.*)$")
_WHEN = re.compile(r'(rise|fall):\s*cell_(rise|fall)\s+when\s+"([^"]*)"')


class CheckError(Exception):
    """The files cannot be read as the check needs them."""


def read_model(text, where):
    """Module name, claimed entry (i, slew, j, load) and paths [(rel, out, rise, fall, whens)]."""
    m = _MODULE.search(text)
    if not m:
        raise CheckError(f"{where}: no module")
    e = _ENTRY.search(text[:m.start()])
    entry = (int(e.group(1)), float(e.group(2)), int(e.group(3)), float(e.group(4))) if e else None
    block = re.search(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", text, re.M | re.S)
    paths = []
    if block:
        for line in block.group(1).splitlines():
            if not line.strip() or line.strip().startswith("//"):
                continue
            p = _PATH.match(line)
            if not p:
                raise CheckError(f"{where}: specify line not read: {line.strip()}")
            vals = [v.strip() for v in p.group("vals").split(",")]
            if len(vals) != 2:
                raise CheckError(f"{where}: {p.group('rel')} => {p.group('out')}: "
                                 f"{len(vals)} delays, not (rise, fall)")
            try:
                rise, fall = float(vals[0]), float(vals[1])
            except ValueError:
                raise CheckError(f"{where}: {p.group('rel')} => {p.group('out')}: delay "
                                 f"{vals} is no number") from None
            whens = {edge: w for edge, table, w in _WHEN.findall(p.group("rest"))
                     if edge == table}
            paths.append((p.group("rel"), p.group("out"), rise, fall, whens))
    if paths and entry is None:
        raise CheckError(f"{where}: the header names no table entry (index_1[i] = .. ns, "
                         f"index_2[j] = .. pF)")
    return m.group(1), entry, paths


def timing_groups(lib, cell, out, rel):
    pins = cell.sub("pin", out)
    if not pins:
        return []
    return [t for t in pins[0].sub("timing")
            if t.simple.get("related_pin", "").strip('"') == rel]


def check(v_text, lib, tol_ns=TOLERANCE_NS, where="<verilog>"):
    """Problems found, one string each; [] when every delay is its entry."""
    name, entry, paths = read_model(v_text, where)
    i, slew, j, load = entry or (0, 0.0, 0, 0.0)
    cell = ds.lib_cell(lib, name)
    problems = []
    seen = set()
    for rel, out, rise, fall, whens in paths:
        seen.add((rel, out))
        groups = timing_groups(lib, cell, out, rel)
        if not groups:
            problems.append(f"{name} {rel}->{out}: no timing group in {lib.path}")
            continue
        for edge, value in (("rise", rise), ("fall", fall)):
            kind = f"cell_{edge}"
            cands = [g for g in groups if g.sub(kind)]
            if edge in whens:
                cands = [g for g in cands if g.simple.get("when", "").strip('"') == whens[edge]]
            if len(cands) != 1:
                problems.append(f"{name} {rel}->{out} {kind}"
                                + (f' when "{whens[edge]}"' if edge in whens else "")
                                + f": {len(cands)} timing groups match, not 1")
                continue
            table = ds.read_table(lib, cands[0].sub(kind)[0])
            if i >= len(table.slews) or j >= len(table.loads):
                problems.append(f"{name} {rel}->{out} {kind}: entry [{i}][{j}] outside the "
                                f"table")
                continue
            if abs(table.slews[i] - slew) > 1e-9 or abs(table.loads[j] - load) > 1e-12:
                problems.append(f"{name} {rel}->{out} {kind}: the header claims {slew:g} ns, "
                                f"{load:g} pF; the table's entry [{i}][{j}] is "
                                f"{table.slews[i]:g} ns, {table.loads[j]:g} pF")
                continue
            want = table.values[i][j]
            if abs(value - want) > tol_ns:
                problems.append(f"{name} {rel}->{out} {kind}: Verilog {value:g} ns, Liberty "
                                f"[{i}][{j}] {want:g} ns, {abs(value - want) * 1e3:.4g} ps "
                                f"apart (allowed {tol_ns * 1e3:g} ps)")
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            key = (t.simple.get("related_pin", "").strip('"'), pin.name)
            if key not in seen:
                seen.add(key)
                problems.append(f"{name} {key[0]}->{key[1]}: a Liberty arc with no specify path")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("verilog", nargs="+")
    ap.add_argument("--lib", required=True)
    ap.add_argument("--tolerance-ns", type=float, default=TOLERANCE_NS)
    a = ap.parse_args(argv)
    try:
        lib = ds.read_liberty(a.lib)
        problems = []
        for path in a.verilog:
            if not os.path.isfile(path):
                raise CheckError(f"{path}: missing")
            with open(path, encoding="utf-8") as f:
                problems += check(f.read(), lib, a.tolerance_ns, path)
    except (CheckError, ds.DatasheetError) as e:
        print(f"check_specify: FAILED: {e}", file=sys.stderr)
        return 1
    for p in problems:
        print(f"check_specify: {p}")
    print(f"check_specify: {len(a.verilog)} models, {len(problems)} problems")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
