"""tools/datasheet.py with a kit-cell composite (--composite CELL=DECK): the C-element page
reads the bench's output (build/benches/<deck>/<corner>.json); a missing, garbled, stale or
mismatched output fails with exit 1 and writes nothing.

Needs what `make` built for bx_c2_x1 (LEF, generator report, extraction, Liberty, char JSON);
the test build folder links to build/ and holds bench outputs written here."""
import json
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
TOOL = ROOT / "tools" / "datasheet.py"
sys.path.insert(0, str(TOOL.parent))
import datasheet  # noqa: E402

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
DECK = "benches/c2_kit.sp"
CELLS = ["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"]
BUILD = ROOT / "build"

built = all(
    (BUILD / "lib" / f"bx336_{c}.lib").is_file()
    and "cell (bx_c2_x1)" in (BUILD / "lib" / f"bx336_{c}.lib").read_text()
    for c in CORNERS)
needs_build = pytest.mark.skipif(not built, reason="build/ holds no bx_c2_x1 Liberty: run make")


def bench_output(corner_, **change):
    """A bench output as tools/kit_bench.py writes it, with made-up, recognisable figures."""
    fig = {"delay_rise": 1.111e-10, "delay_fall": 2.222e-10, "tran_rise": 0.333e-10,
           "tran_fall": 0.444e-10, "energy_rise_fj": 5.0, "energy_fall_fj": 7.0,
           "energy_cycle_fj": 12.0, "energy_supply_fj": 29.3, "hold0_max_v": 0.001}
    j = {"bench": DECK, "corner": corner_, "models": "mos_tt", "vdd": 1.2, "temp": 25.0,
         "slew_ns": 0.16, "load_pf": 0.012, "composite": {"subckt": "c2_kit", "cells": CELLS},
         "kit_spice": "$PDK_ROOT/x.spice", "run_dir": f"build/benches/c2_kit/{corner_}",
         "ngspice": "ngspice-45", "runs": 1, "cpu_s": 1.0, "date": "2026-12-20 16:00 UTC",
         "figures": fig}
    for k, v in change.items():
        if k in fig:
            fig[k] = v
        else:
            j[k] = v
    return j


def make_build(tmp_path, outputs):
    """A build folder: links to build/'s views, and bench outputs (None: left out; str: text)."""
    b = tmp_path / "build"
    b.mkdir()
    for d in ("lef", "gen", "extracted", "lib", "char", "gds"):
        (b / d).symlink_to(BUILD / d)
    out = b / "benches" / "c2_kit"
    out.mkdir(parents=True)
    for corner, j in outputs.items():
        if j is None:
            continue
        (out / f"{corner}.json").write_text(j if isinstance(j, str) else json.dumps(j))
    return b


def run_tool(build, out, *extra):
    return subprocess.run([sys.executable, str(TOOL), "--build", str(build), "--out-dir",
                           str(out), "--no-picture", "--composite", f"bx_c2_x1={DECK}",
                           *extra, "bx_c2_x1"], capture_output=True, text=True, cwd=ROOT)


@needs_build
def test_page_reads_the_bench(tmp_path):
    b = make_build(tmp_path, {c: bench_output(c) for c in CORNERS})
    out = tmp_path / "pages"
    r = run_tool(b, out)
    assert r.returncode == 0, r.stderr
    page = (out / "bx_c2_x1.md").read_text()
    sect = page[page.index("## Against the same function from kit cells"):]
    rows = {ln.split(" | ")[0].lstrip("| "): ln for ln in sect.splitlines() if ln.startswith("|")}
    assert rows["area"].count("| 23.5872 |") == 2          # 7.2576 + 9.0720 + 7.2576
    assert rows["transistors"].count("| 14 |") == 2 and rows["transistors"].count("| 8 |") == 2
    assert "| 111 |" in rows["delay, Q rise (A → Q, when B)"]
    assert "| 222 |" in rows["delay, Q fall (A → Q, when !B)"]
    assert "| 12 |" in rows["energy per A rise + fall cycle (from VDD, less C_load·VDD²)"]
    assert "2026-12-20 16:00 UTC" in sect and DECK in sect
    # statetable and the state in leakage rows
    assert "| 0 | 1 | any | IQ (holds) |" in page
    assert "leakage, A=0, B=1, Q=0" in page and "leakage, A=0, B=1, Q=1" in page


@needs_build
@pytest.mark.parametrize("typ, says", [
    (None, "typ_1p20V_25C.json: missing"),
    ('{"bench": "benches/c2_kit.sp", "corner"', "not JSON"),
    (bench_output("typ_1p20V_25C", delay_fall="fast"), "figure 'delay_fall' missing"),
    (bench_output("typ_1p20V_25C", energy_cycle_fj=float("nan")), "energy_cycle_fj"),
    (bench_output("typ_1p20V_25C", composite={"cells": CELLS[:2]}), "are not the deck's"),
    (bench_output("typ_1p20V_25C", slew_ns=0.06), "slew_ns 0.06"),
    (bench_output("typ_1p20V_25C", corner="slow_1p08V_125C"), "corner slow_1p08V_125C"),
    (bench_output("typ_1p20V_25C", bench="benches/other.sp"), "not benches/c2_kit.sp"),
])
def test_bad_bench_output_fails_and_writes_nothing(tmp_path, typ, says):
    b = make_build(tmp_path, {"typ_1p20V_25C": typ,
                              "slow_1p08V_125C": bench_output("slow_1p08V_125C")})
    out = tmp_path / "pages"
    r = run_tool(b, out)
    assert r.returncode == 1, r.stdout + r.stderr
    assert says in r.stderr, r.stderr
    assert "datasheet: error:" in r.stderr and "Traceback" not in r.stderr
    assert not out.exists() or not any(out.iterdir())


@needs_build
def test_stale_bench_output_fails(tmp_path):
    b = make_build(tmp_path, {c: bench_output(c) for c in CORNERS})
    old = os.path.getmtime(ROOT / DECK) - 60
    os.utime(b / "benches" / "c2_kit" / "slow_1p08V_125C.json", (old, old))
    area = tmp_path / "area.md"
    r = subprocess.run([sys.executable, str(TOOL), "--build", str(b), "--composite",
                        f"bx_c2_x1={DECK}", "--area", str(area), "bx_c2_x1"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1 and "is older than benches/c2_kit.sp" in r.stderr, r.stderr
    assert not area.exists()


def test_composite_is_the_decks_subckt(tmp_path):
    text = (ROOT / DECK).read_text()
    assert datasheet.composite_cells(text, "c2_kit", DECK) == CELLS
    bad = text.replace("sg13g2_o21ai_1\n", "my_o21ai\n", 1)
    with pytest.raises(datasheet.DatasheetError, match="is not a kit cell"):
        datasheet.composite_cells(bad, "c2_kit", "bad.sp")
    with pytest.raises(datasheet.DatasheetError, match="no .subckt c2_none"):
        datasheet.composite_cells(text, "c2_none", DECK)


@needs_build
def test_composite_names_a_cell_of_the_run(tmp_path):
    r = subprocess.run([sys.executable, str(TOOL), "--build", str(BUILD), "--out-dir",
                        str(tmp_path / "p"), "--no-picture", "--composite",
                        f"bx_c2_x9={DECK}", "bx_inv_x1"], capture_output=True, text=True,
                       cwd=ROOT)
    assert r.returncode == 1 and "is not a cell of this run" in r.stderr, r.stderr
    assert not (tmp_path / "p").exists()
