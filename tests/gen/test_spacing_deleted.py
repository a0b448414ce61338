"""The spacing_deleted fault (specification S-24; design review DR-7) deletes a spacing that the
width objective presses and no routing choice can undo: with Cnt_f gone from the gate-to-diffusion
edge distance the tie cell must get narrower, or the fault could pass unseen. The patch is applied
to a copy of gen/, which is built afresh in the test's own folder; nothing is written into the
repository or build/.
"""
import json
import os
import shutil
import subprocess

from gentest import KIT, ROOT, TEMPLATE

PATCH = ROOT / "tests" / "faults" / "spacing_deleted.patch"
TIE = ROOT / "cells" / "bx_tie_x1" / "bx_tie_x1.spice"


def build_bxgen(src, build):
    prefix = os.environ.get("ORTOOLS_ROOT", "/opt/or-tools")
    subprocess.run(["cmake", "-S", str(src), "-B", str(build), "-DCMAKE_BUILD_TYPE=Release",
                    f"-DCMAKE_PREFIX_PATH={prefix}"], check=True, capture_output=True, text=True)
    subprocess.run(["cmake", "--build", str(build), "-j", str(os.cpu_count() or 1), "--target", "bxgen"],
                   check=True, capture_output=True, text=True)
    return build / "bxgen"


def sites(bxgen, out):
    out.mkdir()
    p = subprocess.run([str(bxgen), "--kit", KIT, "--template", str(TEMPLATE), "--cell", str(TIE), "--gds", str(out / "c.gds"),
                        "--lef", str(out / "c.lef"), "--report", str(out / "c.json")],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return json.loads((out / "c.json").read_text())["sites"]


def test_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]


def test_tie_narrows_without_cnt_f(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "gen", tree / "gen")
    clean = build_bxgen(tree / "gen", tmp_path / "clean")
    p = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tree, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    patched = build_bxgen(tree / "gen", tmp_path / "patched")
    before, after = sites(clean, tmp_path / "a"), sites(patched, tmp_path / "b")
    assert (before, after) == (4, 3), f"the tie is {before} sites with Cnt_f and {after} without"
