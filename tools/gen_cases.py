#!/usr/bin/env python3
"""Generator cases (design review DR-6): run bxgen on each case netlist and print what it did.

    python3 tools/gen_cases.py [--json] [--bxgen B] [--template T] [--jobs N] [bxgen limits] [CASE.spice ...]

Default cases: tests/cases/gen/ecdl_*.spice. Every case runs at once (--jobs bounds it), each in its
own temporary folder; nothing is written into the repository. Limits pass through to bxgen
(--place-dtime, --route-dtime, --conflicts, --seed, --place-only); without them bxgen's defaults
hold.
Prints two markdown tables, one row per case and one row per CP-SAT solve, or with --json the
records. A failed run writes no report; its one solve is read from bxgen's message, and the
solves before it are not known. Wall time is measured, never limited.
"""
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
MSG = re.compile(r"bxgen: (?P<stage>\w+): solver status (?P<status>\w+).*?model (?P<variables>\d+) variables, "
                 r"(?P<constraints>\d+) constraints, deterministic time (?P<dtime>[\d.e+-]+)")


def run_one(bxgen, template, case, limits, tmp):
    out = pathlib.Path(tmp) / case.stem
    out.mkdir()
    files = [] if "--place-only" in limits else ["--gds", str(out / "c.gds"), "--lef", str(out / "c.lef")]
    cmd = [str(bxgen), "--template", str(template), "--cell", str(case), *files,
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
        rec.update(result="FAIL", sites=None, width_um=None, widened=None, solves=[])
        m = MSG.search(p.stderr)
        if m:
            rec["solves"] = [{"stage": m["stage"], "status": m["status"], "deterministic_time": float(m["dtime"]),
                              "conflicts": None, "variables": int(m["variables"]),
                              "constraints": int(m["constraints"])}]
    rec["deterministic_time"] = round(sum(s["deterministic_time"] for s in rec["solves"]), 6)
    return rec


def run_cases(cases, bxgen, template, limits, jobs):
    with tempfile.TemporaryDirectory(prefix="gen_cases_") as tmp:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as ex:
            return list(ex.map(lambda c: run_one(bxgen, template, c, limits, tmp), cases))


def cell(v):
    return "—" if v is None else str(v)


def markdown(recs, header):
    lines = [header, "",
             "| case | result | sites | width um | det. time | wall s | message |",
             "|---|---|---|---|---|---|---|"]
    for r in recs:
        msg = r["message"].replace("|", "\\|") if r["result"] != "OK" else ""
        lines.append(f"| {r['case']} | {r['result']} | {cell(r['sites'])} | {cell(r['width_um'])} | "
                     f"{r['deterministic_time']:g} | {r['wall_s']:g} | {msg} |")
    lines += ["", "| case | solve | stage | status | variables | constraints | det. time | conflicts |",
              "|---|---|---|---|---|---|---|---|"]
    for r in recs:
        for i, s in enumerate(r["solves"], 1):
            lines.append(f"| {r['case']} | {i} | {s['stage']} | {s['status']} | {s['variables']} | "
                         f"{s['constraints']} | {s['deterministic_time']:g} | {cell(s['conflicts'])} |")
    return "\n".join(lines)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cases", nargs="*", type=pathlib.Path)
    ap.add_argument("--bxgen", type=pathlib.Path, default=ROOT / "build" / "gen-build" / "bxgen")
    ap.add_argument("--template", type=pathlib.Path, default=ROOT / "template" / "bx336.toml")
    ap.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--json", action="store_true")
    for flag in ("--place-dtime", "--route-dtime", "--conflicts", "--seed"):
        ap.add_argument(flag)
    ap.add_argument("--place-only", action="store_true", help="stop after the placement (bxgen --place-only)")
    a = ap.parse_args(argv)
    cases = [c.resolve() for c in a.cases] or sorted((ROOT / "tests" / "cases" / "gen").glob("ecdl_*.spice"))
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
    recs = run_cases(cases, a.bxgen, a.template, limits, max(1, a.jobs))
    if a.json:
        print(json.dumps(recs, indent=1))
    else:
        cmd = " ".join(["tools/gen_cases.py", *argv])
        header = f"Run: `{cmd}`, bxgen sha256 {sha}, limits: {' '.join(limits) or 'bxgen defaults'}."
        print(markdown(recs, header))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
