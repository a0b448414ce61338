"""tools/check_gates.py (specification S-14, rectangular gates): passes the built cells, fails
the hand-written cases of tests/gen/gate_cases.py with the places listed."""
import pytest

from gentest import HERE, ROOT, klayout_script

CHECK = ROOT / "tools" / "check_gates.py"
PASS = ["cross", "cross_horizontal", "two_fingers_bend_outside"]
FAIL = {"l_shaped": "not a rectangle", "stops_inside": "does not cross", "flush_end": "does not cross",
        "no_drain": "does not cross"}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    d = tmp_path_factory.mktemp("gate_cases")
    p = klayout_script(HERE / "gate_cases.py", out=d)
    assert p.returncode == 0, p.stdout + p.stderr
    return d


def test_built_cells_pass(built_cells):
    gds = " ".join(str(r.gds) for r in built_cells.values())
    p = klayout_script(CHECK, gds=gds)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert len(lines) == 3 and all("each a rectangle" in line for line in lines), p.stdout
    # The inverter and the tie have two gates each, the tap none.
    assert sum(" 2 gates," in line for line in lines) == 2 and sum(" 0 gates," in line for line in lines) == 1


@pytest.fixture(scope="module")
def verdicts(cases):
    """One run over every case (KLayout starts in some seconds): per file its lines of output."""
    names = PASS + sorted(FAIL)
    p = klayout_script(CHECK, gds=" ".join(str(cases / f"{n}.gds") for n in names))
    out, cur = {}, None
    for line in p.stdout.splitlines():
        if line.startswith("check_gates: "):
            path = line[len("check_gates: "):].split(": ")[0]
            cur = out.setdefault(path.rsplit("/", 1)[-1][:-len(".gds")], [])
        assert cur is not None, p.stdout
        cur.append(line)
    return p.returncode, out


def test_any_bad_case_fails_the_run(verdicts):
    assert verdicts[0] == 1


@pytest.mark.parametrize("case", PASS)
def test_good_case_passes(verdicts, case):
    lines = verdicts[1][case]
    assert len(lines) == 1 and "each a rectangle" in lines[0], lines


@pytest.mark.parametrize("case", sorted(FAIL))
def test_bad_case_fails_with_its_place(verdicts, case):
    lines = verdicts[1][case]
    assert "FAIL, 1 of 1 gates" in lines[0], lines
    assert len(lines) == 2 and lines[1].startswith(f"  {case}: gate at (") and FAIL[case] in lines[1], lines


def test_one_bad_file_alone_fails(cases):
    p = klayout_script(CHECK, gds=cases / "stops_inside.gds")
    assert p.returncode == 1, p.stdout + p.stderr


def test_no_file_is_an_error():
    p = klayout_script(CHECK)
    assert p.returncode == 2, p.stdout + p.stderr
