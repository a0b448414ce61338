"""Generator cases (design review DR-6): the carry and sum cells as planned, run by
tools/gen_cases.py.

Two runs: the placement alone under bxgen's default limits (its proof and model size), and the
whole cell with the router's deterministic time cut to 1 s, because the routing model of these
cells does not fit yet and building it takes about a minute and 2 GB whatever the limit.
A case not in a KNOWN_MISSES list must solve. A listed miss must fail as listed (a limit hit,
clean, nothing written); one that starts solving is reported as a warning, not a failure, so
that the list is brought up to date.
"""
import json
import re
import subprocess
import sys
import warnings

import pytest

from gentest import CASES, ROOT

# case -> (pattern of bxgen's message, reason)
KNOWN_PLACE_MISSES = {
    "ecdl_carry": (r"place: solver status FEASIBLE \(only OPTIMAL is accepted\)",
                   "placement found but not proved OPTIMAL within 20 deterministic seconds: the "
                   "diffusion-trail bound is weak with four finger widths in a row"),
}
KNOWN_ROUTE_MISSES = {
    "ecdl_sum": (r"route: solver status UNKNOWN",
                 "routing model too large (about 52,000 variables and 3.5 million constraints): "
                 "spacing conflicts are written for every net on every pair of nearby shapes"),
    "ecdl_carry": (r"(place: solver status FEASIBLE|route: solver status UNKNOWN)",
                   "placement not proved; the routing model would be larger than the sum's"),
}
CASE_FILES = sorted(CASES.glob("ecdl_*.spice"))

pytestmark = pytest.mark.slow


def run(*extra):
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cases.py"), "--json", *extra,
                        *map(str, CASE_FILES)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return {r["case"]: r for r in json.loads(p.stdout)}


@pytest.fixture(scope="module")
def placed():
    return run("--place-only")


@pytest.fixture(scope="module")
def routed():
    return run("--route-dtime", "1")


def test_cases_present():
    assert [c.stem for c in CASE_FILES] == ["ecdl_carry", "ecdl_sum"]
    names = {c.stem for c in CASE_FILES}
    assert set(KNOWN_PLACE_MISSES) <= names and set(KNOWN_ROUTE_MISSES) <= names


def judge(r, case, misses, ok):
    if case not in misses:
        assert r["result"] == "OK", r["message"]
        ok(r)
        return
    pattern, reason = misses[case]
    if r["result"] == "OK":
        warnings.warn(f"{case} is a listed miss ({reason}) but now solves: {r['width_um']} um in "
                      f"{r['deterministic_time']} deterministic s; take it off the list")
        return
    assert r["exit"] == 1 and r["written"] == [], r
    assert re.search(pattern, r["message"]), f"{case} fails otherwise than listed: {r['message']}"


@pytest.mark.parametrize("case", [c.stem for c in CASE_FILES])
def test_case_places(placed, case):
    def ok(r):
        assert [s["stage"] for s in r["solves"]] == ["place"] and r["solves"][0]["status"] == "OPTIMAL"
        assert r["written"] == ["c.json"]
    judge(placed[case], case, KNOWN_PLACE_MISSES, ok)


@pytest.mark.parametrize("case", [c.stem for c in CASE_FILES])
def test_case_routes(routed, case):
    def ok(r):
        assert all(s["status"] in ("OPTIMAL", "INFEASIBLE") for s in r["solves"][:-1]), r["solves"]
        assert r["solves"][-1]["stage"] == "route" and r["solves"][-1]["status"] == "OPTIMAL"
    judge(routed[case], case, KNOWN_ROUTE_MISSES, ok)
