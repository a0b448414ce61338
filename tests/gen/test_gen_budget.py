"""tools/gen_budget.py: the library's deterministic solver time against the generator budget."""
import json
import math
import subprocess
import sys

import pytest

from gentest import CASES, ROOT

GEN_BUDGET = ROOT / "tools" / "gen_budget.py"
BUDGET_CASES = CASES / "budget"
REPORTS = [BUDGET_CASES / f"{cell}.json" for cell in ("bx_inv_x1", "bx_tie_x1", "bx_tap")]
FAULTS = BUDGET_CASES / "faults.toml"

# by hand: cells 1.75 + 2.625 + 0, faults 2.625 + 2.625 (bx_tie_x1 twice) + 0 (bx_tap) + 0
TOTAL = 9.625


def run(tmp_path, reports, budget=100, faults=FAULTS):
    out = tmp_path / "budget.json"
    cmd = [sys.executable, str(GEN_BUDGET), "--budget", repr(budget), "--signoff", str(faults),
           "--out", str(out), *map(str, reports)]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    return proc, out


def write_report(tmp_path, cell, report):
    path = tmp_path / f"{cell}.json"
    path.write_text(report if isinstance(report, str) else json.dumps(report))
    return path


def test_hand_computed_total(tmp_path):
    proc, out = run(tmp_path, REPORTS)
    assert proc.returncode == 0, proc.stderr
    summary = json.loads(out.read_text())
    assert summary["total"] == TOTAL
    assert summary["margin"] == 100 - TOTAL
    assert summary["within_budget"] is True
    assert {c["cell"]: (c["sites"], c["deterministic_time"]) for c in summary["cells"]} == {
        "bx_inv_x1": (3, 1.75), "bx_tie_x1": (4, 2.625), "bx_tap": (2, 0)}
    assert [(f["fault"], f["cells"], f["deterministic_time"]) for f in summary["faults"]] == [
        ("spacing_deleted", ["bx_tie_x1"], 2.625),
        ("spacing_deleted_again", ["bx_tie_x1"], 2.625),
        ("ntap_removed", ["bx_tap"], 0),
        ("tree_cut_switch_level", [], 0)]
    assert "not re-run" in summary["note"]
    assert "9.625" in proc.stdout and "not re-run" in proc.stdout


def test_trunk_and_detail_solves_all_count(tmp_path):
    # bx_c2_x1 by hand: place 0.5, route none 0 (refuted by count), trunks jumpers 3.75,
    # trunks-core 8.5, trunks tracks 6.25, route tracks 2.125, route-core 4.5, trunks tracks again 5,
    # route tracks 1.375, so 32; its "trunks" entries repeat three of those solves and add nothing
    proc, out = run(tmp_path, [*REPORTS, BUDGET_CASES / "bx_c2_x1.json"])
    assert proc.returncode == 0, proc.stderr
    summary = json.loads(out.read_text())
    cell = [c for c in summary["cells"] if c["cell"] == "bx_c2_x1"][0]
    assert (cell["sites"], cell["solves"], cell["deterministic_time"]) == (9, 9, 32)
    assert summary["total"] == TOTAL + 32


def test_two_faults_on_one_cell_count_twice(tmp_path):
    one = tmp_path / "one.toml"
    one.write_text('[[fault]]\nname = "tie"\nbuild = "make build/gds/bx_tie_x1.gds"\n')
    two = tmp_path / "two.toml"
    two.write_text(one.read_text() + '[[fault]]\nname = "tie_again"\n'
                   'build = "make build/gds/bx_tie_x1.gds"\n')
    totals = []
    for faults in (one, two):
        proc, out = run(tmp_path, REPORTS, faults=faults)
        assert proc.returncode == 0, proc.stderr
        totals.append(json.loads(out.read_text())["total"])
    assert totals == [4.375 + 2.625, 4.375 + 2 * 2.625]


def test_at_the_budget_passes(tmp_path):
    proc, out = run(tmp_path, REPORTS, budget=TOTAL)
    assert proc.returncode == 0, proc.stderr
    assert json.loads(out.read_text())["margin"] == 0


def test_just_over_the_budget_fails(tmp_path):
    proc, out = run(tmp_path, REPORTS, budget=math.nextafter(TOTAL, 0))
    assert proc.returncode == 1
    assert "over budget" in proc.stderr
    assert json.loads(out.read_text())["within_budget"] is False


def test_missing_report_fails(tmp_path):
    proc, out = run(tmp_path, [*REPORTS, tmp_path / "bx_c2_x1.json"])
    assert proc.returncode == 1
    assert "bx_c2_x1.json" in proc.stderr
    assert not out.exists()


def test_garbled_report_fails(tmp_path):
    garbled = write_report(tmp_path, "bx_c2_x1", '{"cell": "bx_c2_x1", "sites": 10, "solves": [')
    proc, out = run(tmp_path, [*REPORTS, garbled])
    assert proc.returncode == 1
    assert "bx_c2_x1.json" in proc.stderr and "JSON" in proc.stderr
    assert not out.exists()


@pytest.mark.parametrize("field", ["solves", "cell", "sites"])
def test_report_without_a_field_fails(tmp_path, field):
    report = json.loads((BUDGET_CASES / "bx_inv_x1.json").read_text())
    del report[field]
    proc, out = run(tmp_path, [write_report(tmp_path, "bx_inv_x1", report), *REPORTS[1:]])
    assert proc.returncode == 1
    assert f'no "{field}"' in proc.stderr
    assert not out.exists()


def test_solve_without_deterministic_time_fails(tmp_path):
    report = json.loads((BUDGET_CASES / "bx_inv_x1.json").read_text())
    del report["solves"][1]["deterministic_time"]
    proc, out = run(tmp_path, [write_report(tmp_path, "bx_inv_x1", report), *REPORTS[1:]])
    assert proc.returncode == 1
    assert "solve 1" in proc.stderr and "deterministic_time" in proc.stderr
    assert not out.exists()


def test_fault_on_a_cell_without_report_fails(tmp_path):
    proc, out = run(tmp_path, [r for r in REPORTS if r.stem != "bx_tie_x1"])
    assert proc.returncode == 1
    assert "spacing_deleted" in proc.stderr and "bx_tie_x1" in proc.stderr
    assert not out.exists()
