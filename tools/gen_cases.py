#!/usr/bin/env python3
"""Runs bxgen on the generator cases of design review DR-6 and prints what each solve did."""
import argparse
import concurrent.futures
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_CASES = [ROOT / "cells" / c / f"{c}.spice" for c in ("bx_ecdl_carry_x1", "bx_ecdl_sum_x1")] + \
    sorted((ROOT / "tests" / "cases" / "gen").glob("ecdl_*.spice"))
MSG = re.compile(r"bxgen: (?P<stage>\w+): (?:solver status )?(?P<status>[A-Z_]+)\b.*?model (?P<variables>\d+) variables, "
                 r"(?P<constraints>\d+) constraints, deterministic time (?P<dtime>[\d.e+-]+)")
# bxgen's line for each solve it finished: "bxgen: route none INFEASIBLE, ... 123 variables, 456 constraints, ..."
SOLVE = re.compile(r"^bxgen: (?P<stage>place|route)(?: (?P<step>none|two|all))? (?P<status>[A-Z_]+), .*?"
                   r"(?P<variables>\d+) variables, (?P<constraints>\d+) constraints, deterministic time (?P<dtime>[\d.e+-]+)$",
                   re.M)


def run_one(bxgen, kit, template, case, limits, tmp):
    out = pathlib.Path(tmp) / case.stem
    out.mkdir()
    files = [] if "--place-only" in limits else ["--gds", str(out / "c.gds"), "--lef", str(out / "c.lef")]
    cmd = [str(bxgen), "--kit", kit, "--template", str(template), "--cell", str(case), *files,
           "--report", str(out / "c.json"), *limits]
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    wall = time.monotonic() - t0
    text = (p.stderr.strip() or p.stdout.strip()).splitlines()
    rec = {"case": case.stem, "netlist": str(case.relative_to(ROOT) if case.is_relative_to(ROOT) else case),
           "exit": p.returncode, "wall_s": round(wall, 1), "message": text[-1] if text else "",
           "written": sorted(f.name for f in out.iterdir())}
    if p.returncode == 0:
        rep = json.loads((out / "c.json").read_text())
        rec.update(result="OK", sites=rep["sites"], width_um=rep["width_um"], widened=rep["widened"],
                   solves=rep["solves"])
    else:
        rec.update(result="FAIL", sites=None, width_um=None, widened=None, solves=failed_solves(p.stderr))
    return tally(rec)


def failed_solves(stderr):
    """The solves of a failed bxgen run: each finished solve's line, then the one it stopped on."""
    def solve(m, step):
        return {"stage": m["stage"], "step": step, "status": m["status"], "deterministic_time": float(m["dtime"]),
                "conflicts": None, "variables": int(m["variables"]), "constraints": int(m["constraints"])}
    solves = [solve(m, m["step"]) for m in SOLVE.finditer(stderr)]
    m = MSG.search(stderr)
    if m:
        solves.append(solve(m, None))
    return solves


def tally(rec):
    """The record's deterministic time; None when bxgen failed with no solve line to read."""
    if rec["result"] == "FAIL" and not rec["solves"]:
        rec["deterministic_time"] = None
    else:
        rec["deterministic_time"] = round(sum(s["deterministic_time"] for s in rec["solves"]), 6)
    return rec


def run_cases(cases, bxgen, kit, template, limits, jobs):
    with tempfile.TemporaryDirectory(prefix="gen_cases_") as tmp:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            return list(ex.map(lambda c: run_one(bxgen, kit, template, c, limits, tmp), cases))


def cell(v):
    return "—" if v is None else str(v)


def markdown(recs, header):
    lines = [header, "",
             "| case | result | sites | width um | det. time | wall s | message |",
             "|---|---|---|---|---|---|---|"]
    for r in recs:
        msg = r["message"].replace("|", "\\|") if r["result"] != "OK" else ""
        lines.append(f"| {r['case']} | {r['result']} | {cell(r['sites'])} | {cell(r['width_um'])} | "
                     f"{cell(r['deterministic_time'])} | {r['wall_s']:g} | {msg} |")
    lines += ["", "| case | solve | stage | step | status | variables | constraints | det. time | conflicts |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in recs:
        for i, s in enumerate(r["solves"], 1):
            lines.append(f"| {r['case']} | {i} | {s['stage']} | {cell(s.get('step'))} | {s['status']} | "
                         f"{s['variables']} | {s['constraints']} | {s['deterministic_time']:g} | "
                         f"{cell(s['conflicts'])} |")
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
    recs = run_cases(cases, a.bxgen, a.kit, a.template, limits, max(1, a.jobs))
    if a.json:
        print(json.dumps(recs, indent=1))
    else:
        cmd = " ".join(["tools/gen_cases.py", *argv])
        header = f"Run: `{cmd}`, bxgen sha256 {sha}, limits: {' '.join(limits) or 'bxgen defaults'}."
        print(markdown(recs, header))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
