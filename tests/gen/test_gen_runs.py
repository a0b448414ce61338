"""bxgen's solver limits and its determinism (architecture section 5: one CP-SAT worker, a fixed
seed, limits by deterministic time and conflict count; only a proved result is accepted)."""
import pytest

from gentest import CASES, CELL_ARGS, assert_fails_cleanly, cell_netlist, run_bxgen

CARRY = CASES / "ecdl_carry.spice"
NOT_PROVED = ("UNKNOWN", "FEASIBLE (only OPTIMAL is accepted)")


def not_proved(msg):
    return any(w in msg for w in NOT_PROVED)


# --- a hit limit is a failure ------------------------------------------------------------------------
@pytest.mark.parametrize("limits", [
    ["--place-dtime", "0", "--conflicts", "0"],
    ["--place-dtime", "0"],
    ["--conflicts", "0"],
    ["--place-dtime", "0.05"],
])
def test_placement_limit_hit_fails(tmp_path, limits):
    # Deterministic time and conflicts are counts, so these stop the carry case before it is
    # proved on every machine.
    msg = assert_fails_cleanly(run_bxgen(tmp_path, CARRY, *limits), "place: solver status")
    assert not_proved(msg), msg


def test_placement_found_but_not_proved_fails(tmp_path):
    # With little deterministic time the sum case has a placement but no proof that it is the
    # narrowest: FEASIBLE is a failure too. Where it turns FEASIBLE moves as the placement model
    # changes, so the limit rises by steps until it does (some 10 to 40 s of wall time).
    seen = []
    for dtime in ("0.5", "1", "2"):
        r = run_bxgen(tmp_path / dtime, CASES / "ecdl_sum.spice", "--place-dtime", dtime)
        msg = assert_fails_cleanly(r, "place: solver status")
        assert not_proved(msg), msg
        seen.append(f"{dtime}: {msg}")
        if "FEASIBLE (only OPTIMAL is accepted)" in msg:
            return
    pytest.fail("no FEASIBLE placement of the sum case at these limits; raise them:\n" + "\n".join(seen))


@pytest.mark.parametrize("cell", ["bx_inv_x1", "bx_tie_x1"])
def test_route_limit_hit_fails(tmp_path, cell):
    # Placement runs under its default limits and is proved; routing gets none, so its first
    # level, the trunks, stops unproved.
    msg = assert_fails_cleanly(run_bxgen(tmp_path, cell_netlist(cell), "--route-dtime", "0"),
                               "trunks: solver status UNKNOWN")
    assert "a hit limit is a failure" in msg


def test_limits_are_recorded_in_the_report(tmp_path):
    r = run_bxgen(tmp_path, cell_netlist("bx_inv_x1"), "--place-dtime", "5", "--route-dtime", "7",
                  "--conflicts", "100000", "--seed", "3")
    assert r.rc == 0, r
    lim = r.report_json()["limits"]
    assert lim == {"place_max_deterministic_time": 5, "place_max_conflicts": 100000,
                   "route_max_deterministic_time": 7, "route_max_conflicts": 100000, "seed": 3}
    assert all(s["status"] in ("OPTIMAL", "INFEASIBLE") for s in r.report_json()["solves"])


# --- determinism -----------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", ["bx_inv_x1", "bx_tie_x1", "bx_tap"])
def test_two_runs_byte_equal(tmp_path, cell):
    a = run_bxgen(tmp_path / "a", cell_netlist(cell), *CELL_ARGS[cell])
    b = run_bxgen(tmp_path / "b", cell_netlist(cell), *CELL_ARGS[cell])
    assert a.rc == b.rc == 0, (a, b)
    assert a.gds.read_bytes() == b.gds.read_bytes()
    assert a.lef.read_bytes() == b.lef.read_bytes()
    # The report holds deterministic times and conflict counts: equal too, but for the wall time,
    # which is measured.
    ra, rb = a.report_json(), b.report_json()
    assert ra.pop("wall_s") >= 0 and rb.pop("wall_s") >= 0
    assert ra == rb
