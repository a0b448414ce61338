"""Generator cases (design review DR-6): the ECDL carry and sum cells and their planned netlists,
run by tools/gen_cases.py. A case not in a KNOWN_MISSES list must solve; a listed miss must fail
as listed, and one that starts solving is a warning, so that the list is brought up to date."""
import json
import re
import subprocess
import sys
import warnings

import pytest

from gentest import BXGEN, CASES, KIT, ROOT, cell_netlist

CELL_CASES = [ROOT / "cells" / c / f"{c}.spice" for c in ("bx_ecdl_carry_x1", "bx_ecdl_sum_x1")]
PLANNED = sorted(CASES.glob("ecdl_*.spice"))
ALL = CELL_CASES + PLANNED

# case -> (pattern of the error in bxgen's failure report, reason)
KNOWN_PLACE_MISSES = {
    "ecdl_carry": (r"^place: INFEASIBLE \(proved\) from 1 to 44 sites",
                   "the counted cut bound refuses every order of the planned carry (28 transistors, four "
                   "finger widths) from 1 to 44 sites: 6,241 variables, 29,652 constraints, proved in 2.93 "
                   "deterministic units"),
    "ecdl_sum": (r"^place: solver status FEASIBLE \(only OPTIMAL is accepted\)",
                 "the planned sum's placement is found but not proved within the 20-unit limit: 3,776 "
                 "variables, 14,691 constraints, 20.00 deterministic units"),
}
KNOWN_ROUTE_MISSES = {
    "bx_ecdl_carry_x1": (r"^trunks: solver status UNKNOWN \(only OPTIMAL is accepted",
                         "its first placement, 22 sites (13.16 units), has step none refuted by the gap count, "
                         "step jumpers by the density count (six nets at x 2.31 um, five Metal1 nodes) and the "
                         "trunk level INFEASIBLE at step tracks (0.33; core CO CO_N B A START_N, 7.18); its "
                         "second, 22 sites with that core's lane cut (3.29), has step jumpers refuted by the "
                         "density count (x 2.28 um) and ends UNKNOWN at step tracks at the 40-unit limit "
                         "(38,719 variables, 241,619 constraints)"),
    "ecdl_carry": (KNOWN_PLACE_MISSES["ecdl_carry"][0], "placement refused, as above"),
    "ecdl_sum": (KNOWN_PLACE_MISSES["ecdl_sum"][0], "placement not proved, as above"),
}

# the sum's detail model, at the step that routed
SUM_VARIABLES = (15000, 25000)
SUM_CONSTRAINTS = (20000, 50000)
KNOWN_SIZE_MISSES = {
    "variables": "the sum's detail model at step tracks, drawn within its trunks on its 20-site placement, "
                 "holds 12,027 variables, below 15,000 (and 40,223 constraints, inside 20,000 to 50,000)",
}

# The sum's trunk model: node literals for every net on every column and layer-track, and those
# made once each net is pruned to its columns; each within a factor of two of its estimate.
TRUNK_LITERALS = {"node_literals_full": 8000, "node_literals_made": 4000}
FULL_COUNT = ("19,740 node literals in full, past 16,000: 94 columns (every column, jogged contact places "
              "included) by 14 layer-tracks by 15 signal nets")
KNOWN_TRUNK_MISSES = {
    ("tracks", "node_literals_full"): FULL_COUNT + " (7,953 made, inside)",
}


def run(*extra, cases=ALL, kit=KIT):
    p = subprocess.run([sys.executable, str(ROOT / "tools" / "gen_cases.py"), "--json", "--kit", kit,
                        "--bxgen", str(BXGEN), "--jobs", "2", *extra, *map(str, cases)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return {r["case"]: r for r in json.loads(p.stdout)}


@pytest.fixture(scope="module")
def placed():
    return run("--place-only")


@pytest.fixture(scope="module")
def routed():
    return run()


def within_two(measured, estimate):
    return estimate / 2 <= measured <= 2 * estimate


def judge_figures(outside, misses, what):
    """Fails on a figure outside its bounds that is not listed; warns on a listed one now inside."""
    unlisted = [outside[k] for k in outside if k not in misses]
    assert not unlisted, f"{what}: outside and not listed: {unlisted}"
    for k in misses:
        if k not in outside:
            warnings.warn(f"{what}: {k} is a listed miss ({misses[k]}) but no longer outside; take it off the list")


def test_cases_present():
    assert [c.stem for c in PLANNED] == ["ecdl_carry", "ecdl_sum"]
    names = {c.stem for c in ALL}
    assert set(KNOWN_PLACE_MISSES) <= names and set(KNOWN_ROUTE_MISSES) <= names


def test_factor_of_two_limits():
    assert within_two(4000, 8000) and within_two(16000, 8000)
    assert not within_two(3999, 8000) and not within_two(16001, 8000)


def test_figures_judged():
    judge_figures({"a": "a 3"}, {"a": "listed"}, "x")
    with pytest.raises(AssertionError, match="b 9"):
        judge_figures({"a": "a 3", "b": "b 9"}, {"a": "listed"}, "x")
    with pytest.warns(UserWarning, match="no longer outside"):
        judge_figures({}, {"a": "listed"}, "x")


def judge(r, case, misses, ok):
    if case not in misses:
        assert r["result"] == "OK", r["error"] or r["message"]
        ok(r)
        return
    pattern, reason = misses[case]
    if r["result"] == "OK":
        warnings.warn(f"{case} is a listed miss ({reason}) but now solves: {r['width_um']} um in "
                      f"{r['deterministic_time']} deterministic units; take it off the list")
        return
    assert r["exit"] == 1 and r["written"] == [], r
    assert r["error"] is not None, f"{case} left no failure report: {r['message']}"
    assert re.search(pattern, r["error"]), f"{case} fails otherwise than listed: {r['error']}"


@pytest.mark.slow
@pytest.mark.parametrize("case", [c.stem for c in ALL])
def test_case_places(placed, case):
    def ok(r):
        assert [s["stage"] for s in r["solves"]] == ["place"] and r["solves"][0]["status"] == "OPTIMAL"
        assert r["solves"][0]["deterministic_time"] <= 20
        assert r["trunks"] == [] and r["written"] == ["c.json"]
    judge(placed[case], case, KNOWN_PLACE_MISSES, ok)


@pytest.mark.slow
@pytest.mark.parametrize("case", [c.stem for c in ALL])
def test_case_routes(routed, case):
    def ok(r):
        assert all(s["status"] in ("OPTIMAL", "INFEASIBLE", "REFUTED_BY_COUNT") for s in r["solves"][:-1]), r["solves"]
        assert r["solves"][-1]["stage"] == "route" and r["solves"][-1]["status"] == "OPTIMAL"
        assert r["solves"][-1]["step"] == r["step"]
        trunk_solves = [(s["step"], s["status"]) for s in r["solves"] if s["stage"] == "trunks"]
        assert [(t["step"], t["status"]) for t in r["trunks"]] == trunk_solves
        assert r["written"] == ["c.gds", "c.json", "c.lef"]
    judge(routed[case], case, KNOWN_ROUTE_MISSES, ok)


def test_missing_kit_leaves_no_report():
    r = run(cases=[cell_netlist("bx_inv_x1")], kit="nokit")["bx_inv_x1"]
    assert (r["result"], r["exit"], r["written"], r["error"]) == ("FAIL", 1, [], None)
    assert r["solves"] == [] and r["deterministic_time"] is None
    assert "nokit" in r["message"]


@pytest.mark.slow
def test_sum_routing_model_size(routed):
    r = routed["bx_ecdl_sum_x1"]
    assert r["result"] == "OK", f"the sum did not route: {r['error'] or r['message']}"
    drawn = [s for s in r["solves"] if s["stage"] == "route" and s.get("step") == r["step"]]
    assert drawn, f"no detail solve at step {r['step']}: {r['solves']}"
    detail = drawn[-1]
    print(f"sum detail model, step {r['step']}: {detail['variables']} variables, "
          f"{detail['constraints']} constraints")
    bounds = {"variables": SUM_VARIABLES, "constraints": SUM_CONSTRAINTS}
    outside = {k: f"{detail[k]} {k}, outside {lo} to {hi}" for k, (lo, hi) in bounds.items()
               if not lo <= detail[k] <= hi}
    judge_figures(outside, KNOWN_SIZE_MISSES, "the sum's detail model")


@pytest.mark.slow
def test_sum_trunk_model_size(routed):
    r = routed["bx_ecdl_sum_x1"]
    assert r["trunks"], f"the sum built no trunk model: {r['error'] or r['message']}"
    outside = {}
    for t in r["trunks"]:
        print(f"sum trunk model, step {t['step']} ({t['status']}): {t['node_literals_full']} node literals in "
              f"full (estimate {TRUNK_LITERALS['node_literals_full']}), {t['node_literals_made']} made (estimate "
              f"{TRUNK_LITERALS['node_literals_made']}), {t['variables']} variables, {t['constraints']} constraints")
        for figure, estimate in TRUNK_LITERALS.items():
            if not within_two(t[figure], estimate):
                outside[(t["step"], figure)] = f"step {t['step']} {figure} {t[figure]}, estimate {estimate}"
    judge_figures(outside, KNOWN_TRUNK_MISSES, "the sum's trunk model")
