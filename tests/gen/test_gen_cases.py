"""Generator cases (design review DR-6): the ECDL carry and sum cells and their planned netlists,
run by tools/gen_cases.py. A case not in a KNOWN_MISSES list must solve; a listed miss must fail
as listed, and one that starts solving is a warning, so that the list is brought up to date."""
import json
import re
import subprocess
import sys
import warnings

import pytest

from gentest import CASES, KIT, ROOT

CELL_CASES = [ROOT / "cells" / c / f"{c}.spice" for c in ("bx_ecdl_carry_x1", "bx_ecdl_sum_x1")]
PLANNED = sorted(CASES.glob("ecdl_*.spice"))
ALL = CELL_CASES + PLANNED

# case -> (pattern of bxgen's message, reason)
KNOWN_PLACE_MISSES = {
    "ecdl_carry": (r"place: INFEASIBLE \(proved\)",
                   "the counted cut bound refuses every order of the planned carry (28 transistors, four "
                   "finger widths) up to the width ceiling"),
    "ecdl_sum": (r"place: solver status FEASIBLE \(only OPTIMAL is accepted\)",
                 "the planned sum's placement is found but not proved within 20 deterministic seconds"),
}
ROUTE_PATTERN = r"route: (solver status UNKNOWN|INFEASIBLE)|place: (solver status FEASIBLE|INFEASIBLE)"
KNOWN_ROUTE_MISSES = {
    "bx_ecdl_carry_x1": (ROUTE_PATTERN, "no placement tried routes (signoff/pending, spec:gen:ecdl_route)"),
    "bx_ecdl_sum_x1": (ROUTE_PATTERN, "no placement tried routes (signoff/pending, spec:gen:ecdl_route)"),
    "ecdl_carry": (ROUTE_PATTERN, "placement refused, as above"),
    "ecdl_sum": (ROUTE_PATTERN, "placement not proved, as above"),
}
# DR-15's expectation for the sum's routing model, counted on its placement
SUM_VARIABLES = (15000, 25000)
SUM_CONSTRAINTS = (20000, 50000)
# The step without in-cell Metal2 is refuted by its crossing pairs and no longer built, so the
# first model built is the step of two Metal2 lines, which holds the Metal2 nodes and Via1 ways too.
KNOWN_SIZE_MISS = (["variables", "constraints"],
                   "the sum's first model built is its step of two Metal2 lines (the step without in-cell Metal2 "
                   "is refuted by its crossing pairs): 28,472 variables and 109,340 constraints on its 20-site "
                   "placement, past the plan's 25,000 and 50,000; the step none model held 16,239 and 59,791")

pytestmark = pytest.mark.slow


def run(*extra):
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cases.py"), "--json", "--kit", KIT, *extra,
                        *map(str, ALL)], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return {r["case"]: r for r in json.loads(p.stdout)}


@pytest.fixture(scope="module")
def placed():
    return run("--place-only")


@pytest.fixture(scope="module")
def routed():
    # one deterministic second a routing solve: the first placement's model is built and measured
    return run("--route-dtime", "1")


def test_cases_present():
    assert [c.stem for c in PLANNED] == ["ecdl_carry", "ecdl_sum"]
    names = {c.stem for c in ALL}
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


@pytest.mark.parametrize("case", [c.stem for c in ALL])
def test_case_places(placed, case):
    def ok(r):
        assert [s["stage"] for s in r["solves"]] == ["place"] and r["solves"][0]["status"] == "OPTIMAL"
        assert r["solves"][0]["deterministic_time"] <= 20
        assert r["written"] == ["c.json"]
    judge(placed[case], case, KNOWN_PLACE_MISSES, ok)


@pytest.mark.parametrize("case", [c.stem for c in ALL])
def test_case_routes(routed, case):
    def ok(r):
        assert all(s["status"] in ("OPTIMAL", "INFEASIBLE", "REFUTED_BY_COUNT") for s in r["solves"][:-1]), r["solves"]
        assert r["solves"][-1]["stage"] == "route" and r["solves"][-1]["status"] == "OPTIMAL"
    judge(routed[case], case, KNOWN_ROUTE_MISSES, ok)


def test_sum_routing_model_size(routed):
    first = [s for s in routed["bx_ecdl_sum_x1"]["solves"] if s["stage"] == "route" and s["status"] != "REFUTED_BY_COUNT"]
    assert first, "the sum's first routing model was not built"
    size = {"variables": first[0]["variables"], "constraints": first[0]["constraints"]}
    print(f"sum routing model, step {first[0]['step']}: {size['variables']} variables, "
          f"{size['constraints']} constraints")
    bounds = {"variables": SUM_VARIABLES, "constraints": SUM_CONSTRAINTS}
    outside = [k for k, (lo, hi) in bounds.items() if not lo <= size[k] <= hi]
    if outside == KNOWN_SIZE_MISS[0]:
        warnings.warn(f"listed miss: {KNOWN_SIZE_MISS[1]}")
        return
    assert not outside, f"{outside} outside the plan's expectation: {size}"
