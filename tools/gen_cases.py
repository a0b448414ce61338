#!/usr/bin/env python3
"""Runs bxgen on the generator cases of design review DR-6 and prints what each solve did."""
import argparse
import concurrent.futures
import hashlib
import json
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_CASES = [ROOT / "cells" / c / f"{c}.spice" for c in ("bx_ecdl_carry_x1", "bx_ecdl_sum_x1")] + \
    sorted((ROOT / "tests" / "cases" / "gen").glob("ecdl_*.spice"))
SOLVE_FIELDS = {"stage": str, "status": str, "deterministic_time": float, "variables": int, "constraints": int}
TRUNK_FIELDS = {"step": str, "status": str, "deterministic_time": float, "variables": int, "constraints": int,
                "columns": int, "layer_tracks": int, "signal_nets": int, "node_literals_full": int,
                "node_literals_made": int, "metal2_um": float}
ROUTED_FIELDS = {"sites": int, "width_um": float, "widened": int, "metal2_step": str}
NOTE = ("A failed run's det. time sums the solves its failure report holds: the solve it stopped on is "
        "named only in its message. A run that left no report has none (—).")


class ReportError(Exception):
    """A bxgen report the cases cannot be read from."""


def fits(value, kind):
    if kind is str:
        return isinstance(value, str)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    if kind is int:
        return isinstance(value, int) and value >= 0
    return math.isfinite(value) and value >= 0


def check_fields(path, where, entry, fields):
    if not isinstance(entry, dict):
        raise ReportError(f"{path.name}: {where} is not a JSON object")
    for field, kind in fields.items():
        if field not in entry:
            raise ReportError(f'{path.name}: {where} has no "{field}"')
        if not fits(entry[field], kind):
            raise ReportError(f'{path.name}: {where} "{field}" is {entry[field]!r}')


def read_report(path, failed):
    """The report at path with its fields checked: a failure report's error, else the cell's size."""
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise ReportError(f"{path.name}: not read as JSON ({e})") from None
    check_fields(path, "the report", report, {"error": str} if failed else ROUTED_FIELDS)
    for key, fields in (("solves", SOLVE_FIELDS), ("trunks", TRUNK_FIELDS)):
        if not isinstance(report.get(key), list):
            raise ReportError(f'{path.name}: "{key}" is not a list')
        for index, entry in enumerate(report[key]):
            check_fields(path, f"{key} {index}", entry, fields)
            core = entry.get("core", []) if key == "trunks" else []
            if not isinstance(core, list) or not all(isinstance(n, str) for n in core):
                raise ReportError(f'{path.name}: trunks {index} "core" is {core!r}')
    return report


def run_one(bxgen, kit, template, case, limits, tmp):
    # the failure report stays outside the folder whose files are listed as written
    out = pathlib.Path(tmp) / case.stem
    out.mkdir()
    failure = pathlib.Path(tmp) / f"{case.stem}.failure.json"
    files = [] if "--place-only" in limits else ["--gds", str(out / "c.gds"), "--lef", str(out / "c.lef")]
    cmd = [str(bxgen), "--kit", kit, "--template", str(template), "--cell", str(case), *files,
           "--report", str(out / "c.json"), "--failure-report", str(failure), *limits]
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    wall = time.monotonic() - t0
    text = (p.stderr.strip() or p.stdout.strip()).splitlines()
    rec = {"case": case.stem, "netlist": str(case.relative_to(ROOT) if case.is_relative_to(ROOT) else case),
           "exit": p.returncode, "wall_s": round(wall, 1), "message": text[-1] if text else "",
           "written": sorted(f.name for f in out.iterdir())}
    try:
        if p.returncode == 0:
            if not (out / "c.json").is_file():
                raise ReportError("bxgen exited 0 and wrote no report")
            rep = read_report(out / "c.json", failed=False)
        else:
            rep = read_report(failure, failed=True) if failure.is_file() else None
    except ReportError as e:
        raise ReportError(f"{rec['netlist']}: {e}") from None
    rec.update(result="FAIL", sites=None, width_um=None, widened=None, step=None, error=None, solves=[], trunks=[],
               deterministic_time=None)
    if rep is None:
        return rec
    if p.returncode == 0:
        rec.update(result="OK", sites=rep["sites"], width_um=rep["width_um"], widened=rep["widened"],
                   step=rep["metal2_step"] or None)
    else:
        rec["error"] = rep["error"]
    rec.update(solves=rep["solves"], trunks=rep["trunks"],
               deterministic_time=round(sum(s["deterministic_time"] for s in rep["solves"]), 6))
    return rec


def run_cases(cases, bxgen, kit, template, limits, jobs):
    with tempfile.TemporaryDirectory(prefix="gen_cases_") as tmp:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            return list(ex.map(lambda c: run_one(bxgen, kit, template, c, limits, tmp), cases))


def cell(v):
    return "—" if v is None else str(v)


def markdown(recs, header):
    lines = [header, "",
             "| case | result | sites | width um | step | det. time | wall s | message |",
             "|---|---|---|---|---|---|---|---|"]
    for r in recs:
        msg = (r["error"] or r["message"]).replace("|", "\\|") if r["result"] != "OK" else ""
        lines.append(f"| {r['case']} | {r['result']} | {cell(r['sites'])} | {cell(r['width_um'])} | "
                     f"{cell(r['step'])} | {cell(r['deterministic_time'])} | {r['wall_s']:g} | {msg} |")
    lines += ["", NOTE, "",
              "| case | solve | stage | step | status | variables | constraints | det. time | conflicts |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        for i, s in enumerate(r["solves"], 1):
            lines.append(f"| {r['case']} | {i} | {s['stage']} | {cell(s.get('step'))} | {s['status']} | "
                         f"{s['variables']} | {s['constraints']} | {s['deterministic_time']:g} | "
                         f"{cell(s.get('conflicts'))} |")
    lines += ["", "| case | trunk step | status | columns | layer-tracks | signal nets | node literals full | "
              "node literals made | variables | constraints | det. time | Metal2 um | core |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        for t in r["trunks"]:
            core = " ".join(t.get("core", []))
            lines.append(f"| {r['case']} | {t['step']} | {t['status']} | {t['columns']} | {t['layer_tracks']} | "
                         f"{t['signal_nets']} | {t['node_literals_full']} | {t['node_literals_made']} | "
                         f"{t['variables']} | {t['constraints']} | {t['deterministic_time']:g} | "
                         f"{t['metal2_um']:g} | {core} |")
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cases", nargs="*", type=pathlib.Path)
    ap.add_argument("--bxgen", type=pathlib.Path, default=ROOT / "build" / "gen-build" / "bxgen")
    ap.add_argument("--template", type=pathlib.Path, default=ROOT / "template" / "bx336.toml")
    ap.add_argument("--kit", required=True, help="the kit under PDK_ROOT (the Makefile's PDK)")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--json", action="store_true")
    for flag in ("--place-dtime", "--route-dtime", "--conflicts", "--seed"):
        ap.add_argument(flag)
    ap.add_argument("--place-only", action="store_true", help="stop after the placement (bxgen --place-only)")
    a = ap.parse_args(argv)
    cases = [c.resolve() for c in a.cases] or DEFAULT_CASES
    if not a.bxgen.is_file():
        print(f"gen_cases: {a.bxgen} not built (make gen)", file=sys.stderr)
        return 2
    limits = []
    for flag in ("place_dtime", "route_dtime", "conflicts", "seed"):
        v = getattr(a, flag)
        if v is not None:
            limits += ["--" + flag.replace("_", "-"), v]
    if a.place_only:
        limits.append("--place-only")
    sha = hashlib.sha256(a.bxgen.read_bytes()).hexdigest()[:12]  # before the runs: make may rebuild it
    try:
        recs = run_cases(cases, a.bxgen, a.kit, a.template, limits, max(1, a.jobs))
    except ReportError as e:
        print(f"gen_cases: {e}", file=sys.stderr)
        return 1
    if a.json:
        print(json.dumps(recs, indent=1))
    else:
        cmd = " ".join(["tools/gen_cases.py", *argv])
        header = f"Run: `{cmd}`, bxgen sha256 {sha}, limits: {' '.join(limits) or 'bxgen defaults'}."
        print(markdown(recs, header))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
