"""tools/gen_cases.py reading a failed bxgen run: each solve line and the message it stopped on,
the proved-INFEASIBLE placement included; a run with no line to read has no deterministic time."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import gen_cases as gc  # noqa: E402

ROUTED = """bxgen: place OPTIMAL, 20 sites, 2 lanes, 3120 variables, 9038 constraints, deterministic time 15.5022
bxgen: route: solver status UNKNOWN (UNKNOWN or a hit limit is a failure); step none, model 15871 variables, \
59576 constraints, deterministic time 1.008015
"""
REFUSED = ("bxgen: place: INFEASIBLE (proved) from 1 to 44 sites; model 5287 variables, 15376 constraints, "
           "deterministic time 1.263508\n")


def fail(stderr):
    return gc.tally({"result": "FAIL", "solves": gc.failed_solves(stderr)})


def test_solve_lines_and_last_message():
    r = fail(ROUTED)
    assert [(s["stage"], s["status"], s["variables"], s["constraints"]) for s in r["solves"]] == \
        [("place", "OPTIMAL", 3120, 9038), ("route", "UNKNOWN", 15871, 59576)]
    assert r["deterministic_time"] == round(15.5022 + 1.008015, 6)


def test_proved_infeasible_placement():
    r = fail(REFUSED)
    assert [(s["stage"], s["status"]) for s in r["solves"]] == [("place", "INFEASIBLE")]
    assert r["deterministic_time"] == 1.263508


def test_garbled_run_has_no_time():
    r = fail("bxgen: place: model 12 variables\nSegmentation fault\n")
    assert r["solves"] == [] and r["deterministic_time"] is None
    assert "—" in gc.markdown([{**r, "case": "x", "sites": None, "width_um": None, "wall_s": 0.1,
                                "message": "Segmentation fault"}], "h")
