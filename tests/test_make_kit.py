"""The Makefile's kit check and its GEN_PREBUILT switch, each in a copy of the tracked files."""
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "gen"))
from gentest import BXGEN, KIT, PDK_ROOT, ROOT  # noqa: E402

NETLIST = "cells/bx_inv_x1/bx_inv_x1.spice"
INV_TARGETS = ["build/gds/bx_inv_x1.gds", "build/lef/bx_inv_x1.lef"]


def tracked_copy(dest):
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True,
                           check=True).stdout.decode().split("\0")
    for name in names:
        source = ROOT / name
        if name and not name.startswith("build/") and source.is_file():
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, dest / name)
    return dest


def listing(repo):
    return sorted(str(p.relative_to(repo)) for p in repo.rglob("*"))


def make(repo, *args, path=None):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["PDK_ROOT"] = str(PDK_ROOT)
    if path is not None:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run(["make", *args], cwd=repo, env=env, capture_output=True, text=True)


def failing_cmake(tmp_path):
    """A cmake first on PATH that leaves a mark and fails, so any CMake step shows."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    cmake = bin_dir / "cmake"
    cmake.write_text(f'#!/bin/sh\ntouch "{tmp_path / "cmake-ran"}"\nexit 1\n')
    cmake.chmod(0o755)
    return bin_dir, tmp_path / "cmake-ran"


@pytest.mark.parametrize("goals", [[], ["cells"], ["gen"], ["test"]])
def test_missing_kit_stops_before_anything_is_written(tmp_path, goals):
    repo = tracked_copy(tmp_path / "repo")
    before = listing(repo)
    r = make(repo, "PDK=nokit", *goals)
    assert r.returncode != 0
    assert "kit nokit" in r.stderr and f"PDK_ROOT={PDK_ROOT}" in r.stderr, r.stderr
    assert not (repo / "build").exists()
    assert listing(repo) == before


def test_missing_kit_still_cleans(tmp_path):
    repo = tracked_copy(tmp_path / "repo")
    r = make(repo, "PDK=nokit", "clean")
    assert r.returncode == 0, r.stderr


def test_real_kit_is_accepted(tmp_path):
    repo = tracked_copy(tmp_path / "repo")
    before = listing(repo)
    r = make(repo, "-n", f"PDK={KIT}")
    assert r.returncode == 0, r.stderr
    assert f"--kit {KIT}" in r.stdout
    assert listing(repo) == before


def test_prebuilt_generator_redraws_a_changed_netlist_without_cmake(tmp_path):
    assert BXGEN.is_file(), f"{BXGEN} not built: run `make gen`"
    repo = tracked_copy(tmp_path / "repo")
    bxgen = repo / "build" / "gen-build" / "bxgen"
    bxgen.parent.mkdir(parents=True)
    shutil.copy2(BXGEN, bxgen)
    built = bxgen.stat().st_mtime_ns
    bin_dir, cmake_ran = failing_cmake(tmp_path)

    clean = make(repo, "GEN_PREBUILT=1", *INV_TARGETS, path=bin_dir)
    assert clean.returncode == 0, clean.stderr
    gds = repo / INV_TARGETS[0]
    clean_gds = gds.read_bytes()

    # the fault: a narrower PMOS, newer than the drawn cell
    netlist = repo / NETLIST
    text = netlist.read_text()
    assert text.count("sg13_lv_pmos w=1.10u") == 1
    netlist.write_text(text.replace("sg13_lv_pmos w=1.10u", "sg13_lv_pmos w=0.90u"))
    later = gds.stat().st_mtime_ns + 1_000_000_000
    os.utime(netlist, ns=(later, later))

    patched = make(repo, "GEN_PREBUILT=1", *INV_TARGETS, path=bin_dir)
    assert patched.returncode == 0, patched.stderr
    assert f"--cell {NETLIST}" in patched.stdout
    assert gds.read_bytes() != clean_gds
    assert "cmake" not in patched.stdout + clean.stdout
    assert not cmake_ran.exists()
    assert bxgen.stat().st_mtime_ns == built


def test_prebuilt_without_generator_fails_clearly(tmp_path):
    repo = tracked_copy(tmp_path / "repo")
    bin_dir, cmake_ran = failing_cmake(tmp_path)
    r = make(repo, "GEN_PREBUILT=1", *INV_TARGETS, path=bin_dir)
    assert r.returncode != 0
    assert "GEN_PREBUILT=1" in r.stderr and "build/gen-build/bxgen" in r.stderr, r.stderr
    assert not cmake_ran.exists()
    assert not (repo / INV_TARGETS[0]).exists()
