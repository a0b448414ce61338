"""benches/c2_write.sp at both corners: the write-through margin of the bx_c2_x1 keeper
(cells/bx_c2_x1/notes.md). Limits, as shares of vdd: x_low < 0.2 and x_high > 0.7, and the
output inverter's switching point between them. The verdict function is tested on cases just
inside and just past each limit; a missing or garbled figure fails."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402

BENCH = ROOT / "benches" / "c2_write.sp"
CELL = ROOT / "cells" / "bx_c2_x1" / "bx_c2_x1.spice"
FIGURES = ["x_low_v", "x_high_v", "x_low_frac", "x_high_frac", "vm_frac"]
X_LOW_MAX = 0.2    # share of vdd: x written low must reach below this ...
X_HIGH_MIN = 0.7   # ... and x written high above this


def verdict(fig):
    """Problems with one corner's figures (shares of vdd); [] when the write margin holds."""
    out = []
    if not fig["x_low_frac"] < X_LOW_MAX:
        out.append(f"x_low {fig['x_low_frac']:.4f} vdd is not below {X_LOW_MAX}")
    if not fig["x_high_frac"] > X_HIGH_MIN:
        out.append(f"x_high {fig['x_high_frac']:.4f} vdd is not above {X_HIGH_MIN}")
    if not fig["x_low_frac"] < fig["vm_frac"] < fig["x_high_frac"]:
        out.append(f"switching point {fig['vm_frac']:.4f} vdd is not between x_low and x_high")
    return out


def run_bench(corner, tmp):
    """The bench at one corner, on the schematic netlist; returns its figures."""
    c = bc.CORNERS[corner]
    run = Path(tmp) / corner
    run.mkdir()
    shutil.copy(bc.kit_root() / "libs.tech/ngspice/.spiceinit", run)
    lines = [f"* c2_write at {corner}"] + bc.model_lines(corner) + [
        f".param vdd={c['vdd']}", f".include {CELL}", f".include {BENCH}"]
    (run / "deck.sp").write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                       env=dict(os.environ, PDK="ihp-sg13g2"))
    assert p.returncode == 0, f"ngspice exited {p.returncode}: {p.stderr[-400:]}"
    return bc.parse_measures(p.stdout, FIGURES), c["vdd"]


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_write_margin(corner):
    with tempfile.TemporaryDirectory() as tmp:
        fig, vdd = run_bench(corner, tmp)
    assert verdict(fig) == []
    assert abs(fig["x_low_v"] - fig["x_low_frac"] * vdd) < 1e-6
    assert abs(fig["x_high_v"] - fig["x_high_frac"] * vdd) < 1e-6


GOOD = {"x_low_frac": 0.03, "x_high_frac": 0.8, "vm_frac": 0.5}


@pytest.mark.parametrize("case, fails", [
    ({"x_low_frac": X_LOW_MAX - 0.001}, False),
    ({"x_low_frac": X_LOW_MAX + 0.001}, True),
    ({"x_high_frac": X_HIGH_MIN + 0.001}, False),
    ({"x_high_frac": X_HIGH_MIN - 0.001}, True),
    ({"vm_frac": 0.029}, True),
])
def test_verdict_at_limits(case, fails):
    assert bool(verdict({**GOOD, **case})) == fails


def test_garbled_or_missing_figure():
    text = "x_low_v = 0.03\nx_high_v = 0.9\nx_low_frac = 0.03\nx_high_frac = 0.8\n"
    with pytest.raises(bc.CharError, match="missing"):
        bc.parse_measures(text, FIGURES)                      # vm_frac missing
    with pytest.raises(bc.CharError, match="no number"):
        bc.parse_measures(text + "vm_frac = 0.5.1\n", FIGURES)


def devices(text):
    """name -> (type, w, l) of the device lines of a SPICE text."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(X\w+)\s+.*?\s(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)", line)
        if m:
            out[m.group(1)] = m.group(2, 3, 4)
    return out


def test_inverter_copy_is_the_cells():
    """The bench's copy of the output inverter has the sizes of XPO and XNO in the cell."""
    cell, bench = devices(CELL.read_text()), devices(BENCH.read_text())
    assert bench["XPOm"] == cell["XPO"]
    assert bench["XNOm"] == cell["XNO"]
