"""benches/c2_kit.sp through tools/kit_bench.py at both corners: the kit-cell C-element
(nand2_1, o21ai_1, nand2_1) switches and holds; the mux loop (xor2_1, mux2_1) under the same
stimulus does not hold (benches/c2_kit.md). The runner's checks: a level measure off its rail,
a deck with no composite, and a failed run leave no output."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402
import kit_bench  # noqa: E402

DECK = ROOT / "benches" / "c2_kit.sp"


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_kit_c_element_switches_and_holds(tmp_path, corner):
    out = tmp_path / f"{corner}.json"
    assert kit_bench.main(["--deck", str(DECK), "--corner", corner, "--out", str(out)]) == 0
    j = json.loads(out.read_text())
    f, vdd = j["figures"], j["vdd"]
    assert j["composite"]["cells"] == ["sg13g2_nand2_1", "sg13g2_o21ai_1", "sg13g2_nand2_1"]
    assert (j["slew_ns"], j["load_pf"]) == (0.16, 0.012)
    # two gate stages each way: 50 to 600 ps at these corners
    for k in ("delay_rise", "delay_fall"):
        assert 50e-12 < f[k] < 600e-12, (k, f[k])
    assert f["energy_cycle_fj"] == pytest.approx(f["energy_rise_fj"] + f["energy_fall_fj"], rel=1e-5)
    assert 0 < f["energy_cycle_fj"] < f["energy_supply_fj"]
    # holds: Q moves less than 5 % of vdd while A switches alone
    assert f["hold0_max_v"] < 0.05 * vdd and f["hold1_min_v"] > 0.95 * vdd
    # the mux loop latches 1 when A rises with B = 0 (a C-element holds 0 there)
    assert f["mux_hold0_end_v"] > 0.9 * vdd


def test_level_off_its_rail_fails():
    kit_bench.check_levels({"q_end_rise_at1": 1.2 * 0.981, "q_end_fall_at0": 0.0}, 1.2)
    with pytest.raises(bc.CharError, match="q_end_rise_at1"):
        kit_bench.check_levels({"q_end_rise_at1": 1.2 * 0.979}, 1.2)
    with pytest.raises(bc.CharError, match="q_end_fall_at0"):
        kit_bench.check_levels({"q_end_fall_at0": 1.2 * 0.021}, 1.2)


def test_failed_run_leaves_no_output(tmp_path):
    deck = tmp_path / "c2_none.sp"              # the composite must be .subckt c2_none
    deck.write_text(DECK.read_text())
    out = tmp_path / "out.json"
    out.write_text("{}")                        # an older output is removed, not kept
    assert kit_bench.main(["--deck", str(deck), "--corner", "typ_1p20V_25C",
                           "--out", str(out)]) == 1
    assert not out.exists()
    broken = tmp_path / "c2_kit.sp"             # a measure that cannot be made
    broken.write_text(DECK.read_text().replace("TARG v(q1) VAL={vdd/2} TD={ta1} RISE=1",
                                               "TARG v(q1) VAL={2*vdd} TD={ta1} RISE=1"))
    assert kit_bench.main(["--deck", str(broken), "--corner", "typ_1p20V_25C",
                           "--out", str(out)]) == 1
    assert not out.exists()
