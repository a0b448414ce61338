"""The planted variants of bx_ecdl_carry_x1 in tests/cases/ecdl/ are judged against the carry's
own cell.toml and legal.txt. Each cell's legal.txt is the `legal` of its [[cell]] in
signoff/bx336.toml."""

import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "switch_level.py"
CASES = ROOT / "tests" / "cases" / "ecdl"
CARRY = ROOT / "cells" / "bx_ecdl_carry_x1"
ECDL = ["bx_ecdl_carry_x1", "bx_ecdl_sum_x1"]
sys.path.insert(0, str(TOOL.parent))
import switch_level as sl  # noqa: E402


def run(*args):
    r = subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True,
                       text=True)
    return r.returncode, r.stdout + r.stderr


def carry_case(name):
    """A variant of the carry, judged against the carry's own cell.toml and legal.txt."""
    return run("--legal", CARRY / "legal.txt", "--cell-toml", CARRY / "cell.toml",
               CASES / f"{name}.spice")


def test_exit_0_every_legal_vector_passes():
    rc, out = run(CARRY / f"{CARRY.name}.spice")
    assert rc == 0, out
    assert "0 failing" in out


def test_exit_1_a_legal_vector_fails():
    rc, out = carry_case("carry_tree_cut")
    assert rc == 1, out
    fails = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert len(fails) == 2 and all("no tree conducts" in f and "CI=1" in f for f in fails), out


def test_exit_2_an_input_cannot_be_read():
    rc, out = carry_case("carry_garbled")
    assert rc == 2, out
    assert "cannot read" in out and "is not 'X d g s b" in out


def test_exit_3_the_cell_is_not_recognised():
    rc, out = carry_case("carry_latch_open")
    assert rc == 3, out
    assert "cell not recognised" in out and "0 cross-coupled latches found" in out


def test_help_gives_every_status():
    rc, out = run("--help")
    assert rc == 0, out
    for status in range(4):
        assert f"\n  {status}  " in out, out


def test_several_netlists_give_the_highest_status():
    rc, out = run("--legal", CARRY / "legal.txt", "--cell-toml", CARRY / "cell.toml",
                  CASES / "carry_tree_cut.spice", CASES / "carry_latch_open.spice")
    assert rc == 3, out
    assert "no tree conducts" in out and "cell not recognised" in out


@pytest.mark.parametrize("cell", ECDL)
def test_cells_pass(cell):
    rc, out = run(ROOT / "cells" / cell / f"{cell}.spice")
    assert rc == 0, out
    assert "0 failing" in out


def test_both_trees_fail():
    rc, out = carry_case("carry_both_trees")
    assert rc == 1, out
    assert "both trees conduct" in out


def test_unknown_device_cannot_be_read():
    rc, out = carry_case("carry_unknown_device")
    assert rc == 2 and "unknown device" in out, out


def test_missing_file(tmp_path):
    rc, out = run(tmp_path / "nothing.spice")
    assert rc == 2 and "nothing.spice" in out, out


def test_bulk_off_its_supply_is_not_recognised(tmp_path):
    netlist = tmp_path / "carry.spice"
    text = (CARRY / f"{CARRY.name}.spice").read_text()
    netlist.write_text(text.replace("XTA   na   A    VSS VSS", "XTA   na   A    VSS VDD"))
    rc, out = run("--legal", CARRY / "legal.txt", "--cell-toml", CARRY / "cell.toml", netlist)
    assert rc == 3 and "XTA has its bulk on VDD" in out, out


@pytest.mark.parametrize("fault", ["tree_cut", "start_swap"])
def test_fault_patches_fail(tmp_path, fault):
    shutil.copytree(CARRY, tmp_path / "cells" / CARRY.name)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    rc, out = run(tmp_path / "cells" / CARRY.name / f"{CARRY.name}.spice")
    assert rc == 1, out


def test_precedence():
    env = {"A": 1, "B": 0, "C": 0}
    assert sl.evaluate(sl.parse_expr("A | B & C"), env) == 1      # & before |
    assert sl.evaluate(sl.parse_expr("!A ^ A"), env) == 1         # ! before ^
    assert sl.evaluate(sl.parse_expr("A ^ A | A"), env) == 1      # ^ before |
    with pytest.raises(sl.InputError):
        sl.parse_expr("A & | B")


def signoff_legal(config, cell):
    """The `legal` of `cell` in a signoff configuration: None when the library lacks the cell,
    else the [[cell]] entry's text (an error when it has none)."""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    if cell not in cfg.get("library", {}).get("cells", []):
        return None
    entries = [c for c in cfg.get("cell", []) if c.get("name") == cell]
    if len(entries) != 1 or "legal" not in entries[0]:
        raise AssertionError(f"{config}: {cell} has no [[cell]] with legal")
    return entries[0]["legal"]


@pytest.mark.parametrize("cell", ECDL)
def test_legal_matches_signoff(cell):
    legal = (ROOT / "cells" / cell / "legal.txt").read_text().strip()
    got = signoff_legal(ROOT / "signoff" / "bx336.toml", cell)
    if got is None:
        # Not signed off yet: then the open list must say so, a row for the cell.
        pending = (ROOT / "signoff" / "pending").read_text().splitlines()
        assert any(l.split() and l.split()[0] == f"spec:cell:{cell}" for l in pending), \
            f"{cell} is neither in signoff/bx336.toml nor listed in signoff/pending"
        return
    assert got.strip() == legal


def test_legal_mismatch_is_seen(tmp_path):
    cfg = tmp_path / "x.toml"
    cfg.write_text('[library]\ncells = ["c"]\n[[cell]]\nname = "c"\nlegal = "A ^ A_N"\n')
    assert signoff_legal(cfg, "c") == "A ^ A_N"
    cfg.write_text('[library]\ncells = ["c"]\n[[cell]]\nname = "c"\n')
    with pytest.raises(AssertionError):
        signoff_legal(cfg, "c")
