"""tools/gen_cases.py reading bxgen's reports, run on a stand-in bxgen: a routed run's report, a
failed run's failure report, a run that left none, and reports it must refuse."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
RUNS = ROOT / "tests" / "cases" / "gen" / "runs"
FAKE_BXGEN = RUNS / "fake_bxgen.py"
sys.path.insert(0, str(ROOT / "tools"))
import gen_cases as gc  # noqa: E402


def run(*cases, extra=()):
    cmd = [sys.executable, str(ROOT / "tools" / "gen_cases.py"), "--kit", "ihp-sg13g2", "--bxgen", str(FAKE_BXGEN),
           "--jobs", "1", *extra, *(str(RUNS / f"{c}.json") for c in cases)]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)


def records(*cases, extra=()):
    p = run(*cases, extra=("--json", *extra))
    assert p.returncode == 0, p.stderr
    return {r["case"]: r for r in json.loads(p.stdout)}


def test_routed_run():
    r = records("routed")["routed"]
    assert (r["result"], r["sites"], r["width_um"], r["step"], r["error"]) == ("OK", 20, 9.6, "tracks", None)
    assert [(s["stage"], s.get("step")) for s in r["solves"]] == [
        ("place", None), ("route", "none"), ("trunks", "jumpers"), ("trunks-core", None),
        ("trunks", "tracks"), ("route", "tracks")]
    assert [(t["step"], t["node_literals_full"], t["node_literals_made"]) for t in r["trunks"]] == [
        ("jumpers", 17850, 4916), ("tracks", 17850, 7035)]
    # 1.5 + 0 + 0.75 + 2.25 + 1.25 + 0.5: the trunks entries repeat their solves and are not added
    assert r["deterministic_time"] == 6.25
    assert r["written"] == ["c.gds", "c.json", "c.lef"]


def test_place_only_writes_the_report_alone():
    r = records("routed", extra=("--place-only",))["routed"]
    assert r["result"] == "OK" and r["written"] == ["c.json"]


def test_failed_run_reads_its_failure_report():
    r = records("no_route")["no_route"]
    assert (r["result"], r["exit"], r["sites"]) == ("FAIL", 1, None)
    assert r["error"].startswith("trunks: solver status UNKNOWN")
    assert r["message"] == "bxgen: " + r["error"]
    assert [s["stage"] for s in r["solves"]] == ["place", "route", "trunks", "trunks-core"]
    assert r["trunks"][0]["core"] == ["nan", "n01", "B"]
    # 1.5 + 0 + 0.75 + 2.25
    assert r["deterministic_time"] == 4.5
    assert r["written"] == []


def test_run_without_a_report_has_no_time():
    r = records("crashed")["crashed"]
    assert (r["result"], r["exit"], r["message"], r["error"]) == ("FAIL", 139, "Segmentation fault", None)
    assert r["solves"] == [] and r["trunks"] == [] and r["deterministic_time"] is None


@pytest.mark.parametrize("case, says", [
    ("garbled", "not read as JSON"),
    ("no_report", "wrote no report"),
    ("solve_without_time", 'solves 2 has no "deterministic_time"'),
    ("trunk_without_literals", 'trunks 1 has no "node_literals_made"'),
    ("failure_without_error", 'has no "error"'),
])
def test_unreadable_report_fails(case, says):
    p = run("routed", case)
    assert p.returncode == 1 and p.stdout == ""
    assert f"{case}" in p.stderr and says in p.stderr, p.stderr


def test_unreadable_field_fails(tmp_path):
    report = json.loads((RUNS / "routed.json").read_text())["report"]
    for field, value in (("sites", -1), ("width_um", float("nan")), ("metal2_step", None), ("widened", True)):
        path = tmp_path / f"{field}.json"
        path.write_text(json.dumps({**report, field: value}))
        with pytest.raises(gc.ReportError, match=field):
            gc.read_report(path, failed=False)
    path = tmp_path / "core.json"
    path.write_text(json.dumps({**report, "trunks": [{**report["trunks"][0], "core": "nan n01"}]}))
    with pytest.raises(gc.ReportError, match="core"):
        gc.read_report(path, failed=False)


def test_markdown_tables():
    p = run("routed", "no_route", "crashed")
    assert p.returncode == 0, p.stderr
    rows = p.stdout.splitlines()
    assert "| crashed | FAIL | — | — | — | — | " in p.stdout
    assert any(r.startswith("| no_route | FAIL |") and "trunks: solver status UNKNOWN" in r for r in rows)
    assert "| routed | tracks | OPTIMAL | 85 | 14 | 15 | 17850 | 7035 | 32626 | 198364 | 1.25 | 27.12 |  |" in rows
    assert "| no_route | jumpers | INFEASIBLE | 85 | 14 | 15 | 17850 | 4916 | 25592 | 118129 | 0.75 | 0 | nan n01 B |" \
        in rows
    assert "| routed | 6 | route | tracks | OPTIMAL | 10465 | 38592 | 0.5 | 0 |" in rows
    assert gc.NOTE in rows
