"""tools/switch_level.py: the two ECDL cells pass; a cut tree, two conducting trees and the two
planted carry faults fail (exit 1, listing vectors); a garbled netlist, a missing file and an
unknown device are refused (exit 2). Each cell's legal.txt is the `legal` of its [[cell]] in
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


@pytest.mark.parametrize("cell", ECDL)
def test_cells_pass(cell):
    rc, out = run(ROOT / "cells" / cell / f"{cell}.spice")
    assert rc == 0, out
    assert "0 failing" in out


def test_tree_cut_fails():
    rc, out = carry_case("carry_tree_cut")
    assert rc == 1, out
    fails = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert len(fails) == 2 and all("no tree conducts" in f and "CI=1" in f for f in fails), out


def test_both_trees_fail():
    rc, out = carry_case("carry_both_trees")
    assert rc == 1, out
    assert "both trees conduct" in out


@pytest.mark.parametrize("name, says", [("carry_garbled", "is not 'X d g s b"),
                                        ("carry_unknown_device", "unknown device")])
def test_refused(name, says):
    rc, out = carry_case(name)
    assert rc == 2 and says in out, out


def test_missing_file(tmp_path):
    rc, out = run(tmp_path / "nothing.spice")
    assert rc == 2 and "nothing.spice" in out, out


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
    with pytest.raises(sl.CheckError):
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
