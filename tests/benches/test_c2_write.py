"""The write margin of benches/c2_write.sp is judged by signoff alone (`c2_write_low`,
`c2_write_high`). The bench runs here on the schematic netlist of bx_c2_x1."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402

BENCH = ROOT / "benches" / "c2_write.sp"
PARTS = ROOT / "tests" / "cases" / "benches" / "c2_write_parts.sp"
CELL = ROOT / "cells" / "bx_c2_x1" / "bx_c2_x1.spice"
FIGURES = ["x_low_v", "x_high_v", "x_low_frac", "x_high_frac", "vm_frac"]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def deck(corner, *includes):
    return ([f"* {Path(includes[-1]).stem} at {corner}"] + bc.model_lines(corner)
            + [f".param vdd={bc.CORNERS[corner]['vdd']}"] + [f".include {p}" for p in includes])


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench at one corner, run once per module: its figures and its ngspice log."""
    done = {}

    def run(corner):
        if corner not in done:
            folder = tmp_path_factory.mktemp(corner)
            figures = bc.run_deck(folder, deck(corner, CELL, BENCH), FIGURES)
            done[corner] = figures, (folder / "deck.log").read_text()
        return done[corner]

    return run


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_are_read(bench, corner):
    fig, _ = bench(corner)
    vdd = bc.CORNERS[corner]["vdd"]
    assert fig["x_low_frac"] == pytest.approx(fig["x_low_v"] / vdd, rel=1e-5)
    assert fig["x_high_frac"] == pytest.approx(fig["x_high_v"] / vdd, rel=1e-5)
    for name in ("x_low_frac", "x_high_frac", "vm_frac"):
        assert 0 <= fig[name] <= 1, (name, fig[name])


def test_missing_figure_fails(bench):
    _, log = bench("typ_1p20V_25C")
    cut = "\n".join(line for line in log.splitlines() if not line.startswith("vm_frac"))
    with pytest.raises(bc.CharError, match="missing, first 'vm_frac'"):
        bc.parse_measures(cut, FIGURES)


def test_garbled_figure_fails(bench):
    _, log = bench("typ_1p20V_25C")
    garbled = re.sub(r"^x_low_v = (\S+)", r"x_low_v = \1.5e", log, flags=re.M)
    assert garbled != log
    with pytest.raises(bc.CharError, match="'x_low_v': .* is no number"):
        bc.parse_measures(garbled, FIGURES)


def test_unmeasured_node_fails(tmp_path):
    # ngspice exits 0 here and prints 'x_low_v = ' with no number: the bench names xlo.x,
    # which this copy of the cell calls xs.
    cell = tmp_path / "bx_c2_x1.spice"
    cell.write_text(re.sub(r"\bx\b", "xs", CELL.read_text()))
    with pytest.raises(bc.CharError, match="missing, first 'x_low_v'"):
        bc.run_deck(tmp_path / "run", deck("typ_1p20V_25C", cell, BENCH), FIGURES)


def test_x_low_against_hand_calculation(bench, tmp_path):
    # A = B = vdd with Q held at 0: x settles where the NMOS stack sinks what the keeper PMOS
    # sources. x is a few tens of mV, so the keeper (gate at 0, V_SD = vdd - x) is saturated and
    # acts as a current source, and the stack (gates at vdd, V_DS = x) is deep in triode and
    # acts as a resistor:
    #     x_low = I_keeper * R_stack
    # At typ_1p20V_25C the devices alone (tests/cases/benches/c2_write_parts.sp, mos_tt) give
    #     I_keeper = 12.8 uA   XPK, 0.30/0.80, V_GS = -1.2 V, V_SD = 1.2 V
    #     R_stack  = 2.68 kOhm XN1 + XN2, 0.55/0.13 each, V_GS = 1.2 V, 10 mV across
    #     x_low    = 12.8 uA * 2.68 kOhm = 34.3 mV
    # and the bench 35.0 mV. The 2 % between them is the stack's resistance rising from 10 mV
    # to 35 mV across it (2.74 kOhm at 35 mV). Half or twice the figure, the other copy's x
    # (x_high, 0.93 V), or the old state on the wrong side (the keeper NMOS on, x near 0) all
    # fall outside 10 %.
    corner = "typ_1p20V_25C"
    fig, _ = bench(corner)
    parts = bc.run_deck(tmp_path / "parts", deck(corner, PARTS), ["i_keeper", "r_stack"])
    estimate = parts["i_keeper"] * parts["r_stack"]
    assert parts["i_keeper"] == pytest.approx(12.8e-6, rel=0.05), parts
    assert parts["r_stack"] == pytest.approx(2.68e3, rel=0.05), parts
    assert fig["x_low_v"] == pytest.approx(estimate, rel=0.10), (fig["x_low_v"], parts)


def devices(text):
    """name -> (type, w, l) of the device lines of a SPICE text."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^(X\w+)\s+.*?\s(sg13_lv_[np]mos)\s+w=(\S+)\s+l=(\S+)", line)
        if m:
            out[m.group(1)] = m.group(2, 3, 4)
    return out


def test_copies_are_the_cells():
    cell, bench, parts = (devices(p.read_text()) for p in (CELL, BENCH, PARTS))
    assert bench["XPOm"] == cell["XPO"]
    assert bench["XNOm"] == cell["XNO"]
    assert parts["XPKm"] == cell["XPK"]
    assert parts["XN1m"] == cell["XN1"]
    assert parts["XN2m"] == cell["XN2"]
