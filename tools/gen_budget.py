#!/usr/bin/env python3
"""The generator budget of a library: CP-SAT deterministic time of every cell in its bxgen report,
plus one clean figure of its cell for each signoff fault that redraws a cell, against a budget."""

import argparse
import json
import math
import pathlib
import re
import shlex
import sys
import tomllib

GDS_TARGET = re.compile(r"build/gds/([A-Za-z0-9_]+)\.gds")
NOTE = ("a fault rebuild counts at the clean figure of the cell it redraws: "
        "the patched solve is not re-run here")


class BudgetError(Exception):
    """An input the budget cannot be summed from."""


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0:
        raise BudgetError(f"{where}: {value!r} is not a number >= 0")
    return value


def read_cell(path):
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such report") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise BudgetError(f"{path}: not read as JSON ({e})") from None
    if not isinstance(report, dict):
        raise BudgetError(f"{path}: not a JSON object")
    for field in ("cell", "sites", "solves"):
        if field not in report:
            raise BudgetError(f'{path}: no "{field}"')
    if not isinstance(report["cell"], str) or not report["cell"]:
        raise BudgetError(f'{path}: "cell" is not a name')
    if not isinstance(report["solves"], list):
        raise BudgetError(f'{path}: "solves" is not a list')

    dtime = 0.0
    for index, solve in enumerate(report["solves"]):
        if not isinstance(solve, dict) or "deterministic_time" not in solve:
            raise BudgetError(f'{path}: solve {index} has no "deterministic_time"')
        dtime += number(solve["deterministic_time"], f"{path}: solve {index} deterministic_time")
    return {"cell": report["cell"], "sites": number(report["sites"], f"{path}: sites"),
            "solves": len(report["solves"]), "deterministic_time": dtime, "report": str(path)}


def read_faults(path):
    """(name, cells redrawn) of each [[fault]]: the build/gds/<cell>.gds targets of its build."""
    try:
        with open(path, "rb") as f:
            config = tomllib.load(f)
    except FileNotFoundError:
        raise BudgetError(f"{path}: no such signoff configuration") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as e:
        raise BudgetError(f"{path}: not read as TOML ({e})") from None
    entries = config.get("fault", [])
    if not isinstance(entries, list):
        raise BudgetError(f"{path}: fault is not a list of [[fault]] tables")

    faults = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise BudgetError(f"{path}: fault {index + 1} is not a table")
        name = entry.get("name") or pathlib.Path(entry.get("patch", "")).stem or f"fault {index + 1}"
        build = entry.get("build", "")
        if not isinstance(build, str):
            raise BudgetError(f"{path}: fault {name}: build is not a command")
        try:
            words = shlex.split(build)
        except ValueError as e:
            raise BudgetError(f"{path}: fault {name}: build not read ({e})") from None
        cells = [m.group(1) for word in words if (m := GDS_TARGET.fullmatch(word))]
        faults.append((name, list(dict.fromkeys(cells))))
    return faults


def summarise(report_paths, signoff, budget):
    cells = {}
    for path in report_paths:
        cell = read_cell(path)
        if cell["cell"] in cells:
            raise BudgetError(f"{path}: {cell['cell']} again (also in {cells[cell['cell']]['report']})")
        cells[cell["cell"]] = cell

    faults = []
    for name, redrawn in read_faults(signoff):
        missing = [c for c in redrawn if c not in cells]
        if missing:
            raise BudgetError(f"{signoff}: fault {name} redraws {', '.join(missing)}, "
                              f"which has no cell report")
        faults.append({"fault": name, "cells": redrawn,
                       "deterministic_time": sum(cells[c]["deterministic_time"] for c in redrawn)})

    total = sum(c["deterministic_time"] for c in cells.values()) \
        + sum(f["deterministic_time"] for f in faults)
    return {"unit": "CP-SAT deterministic time", "note": NOTE, "signoff": str(signoff),
            "cells": list(cells.values()), "faults": faults, "total": total, "budget": budget,
            "margin": budget - total, "within_budget": total <= budget}


def print_table(summary):
    rows = [(c["cell"], f"{c['sites']:g}", f"{c['deterministic_time']:.6g}")
            for c in summary["cells"]]
    rows += [(f"fault {f['fault']} ({', '.join(f['cells']) or 'redraws nothing'})", "",
              f"{f['deterministic_time']:.6g}") for f in summary["faults"]]
    rows += [(label, "", f"{summary[label]:.6g}") for label in ("total", "budget", "margin")]
    width = max(len(r[0]) for r in rows)
    print(f"{'generator budget':<{width}}  {'sites':>5}  deterministic time")
    for label, sites, dtime in rows:
        print(f"{label:<{width}}  {sites:>5}  {dtime:>18}")
    print(NOTE)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("reports", nargs="+", type=pathlib.Path, help="bxgen cell reports (JSON)")
    ap.add_argument("--signoff", type=pathlib.Path, required=True,
                    help="signoff configuration whose [[fault]] builds redraw cells")
    ap.add_argument("--budget", type=float, required=True, help="deterministic time allowed")
    ap.add_argument("--out", type=pathlib.Path, required=True, help="library report (JSON)")
    a = ap.parse_args(argv)

    try:
        summary = summarise(a.reports, a.signoff, a.budget)
    except BudgetError as e:
        print(f"gen_budget: {e}", file=sys.stderr)
        return 1

    a.out.parent.mkdir(parents=True, exist_ok=True)
    a.out.write_text(json.dumps(summary, indent=2) + "\n")
    print_table(summary)
    if not summary["within_budget"]:
        print(f"gen_budget: over budget by {-summary['margin']:.6g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
