"""Leakage is the power that every source of a copy delivers, the input sources included. An
input held at vdd drives gate current into the cell, which VDD alone does not see."""

import json
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402
import characterise as ch  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import charcase as cc  # noqa: E402

CORNER = "typ_1p20V_25C"
CASES = ROOT / "tests/cases/char"
NETLIST = CASES / "bx_inv_x1_extracted.spice"

# One ngspice 45 .op of NETLIST at typ_1p20V_25C (cornerMOSlv.lib mos_tt, 25 C), VSS at node 0.
# Current into each source's positive terminal, and the power it delivers, -V * I:
#   A = 1:  VDD 1.2 V  -44.38376 pA  53.2605 pW
#           A   1.2 V  -20.39002 pA  24.4680 pW   total 77.7285 pW
#   A = 0:  VDD 1.2 V  -30.93437 pA  37.1212 pW
#           A   0 V    +15.50923 pA   0           total 37.1212 pW
OP_PW = {"A": 53.2605 + 24.4680, "!A": 37.1212}
OP_TOL = 0.02  # VDD alone is 31 % short at A = 1


def inverter_deck(levels):
    """A leakage deck of bx_inv_x1, one copy per level of A; returns it and each copy's reads."""
    deck = ch.Deck(bc.load_cell("bx_inv_x1"), CORNER, NETLIST, "leakage")
    reads = []
    for k, level in enumerate(levels):
        deck.add_copy(k, {"A": level}, {})
        deck.measure(f"o{k}_y", f"FIND v({deck.node(k, 'Y')}) AT=1n")
        reads.append(deck.measure_leakage(k))
    return deck, reads


class Arithmetic(unittest.TestCase):
    """tests/cases/char/leakage.log: copy 0 at A = 0, copies 1 to 3 at A = 1. Copy 2 carries
    copy 1's currents swapped between VDD and A; in copy 3 the input source takes current in."""

    @classmethod
    def setUpClass(cls):
        cls.deck, cls.reads = inverter_deck([0, 1, 1, 1])
        cls.log = (CASES / "leakage.log").read_text()
        cls.m = bc.parse_measures(cls.log, cls.deck.meas)

    def total_pw(self, k, reads=None):
        return sum(bc.source_power(self.m, reads or self.reads[k]).values()) * 1e12

    def test_names(self):
        self.assertEqual(self.reads[1], [("VDD", "l1_vdd", 1.2), ("A", "l1_a", 1.2)])
        self.assertEqual(self.reads[0][1], ("A", "l0_a", 0.0))

    def test_input_share(self):
        power = bc.source_power(self.m, self.reads[1])
        self.assertAlmostEqual(power["VDD"] * 1e12, 53.260512, places=5)
        self.assertAlmostEqual(power["A"] * 1e12, 24.46806, places=5)
        self.assertAlmostEqual(self.total_pw(1), 77.728572, places=5)

    def test_both_orders(self):
        self.assertAlmostEqual(self.total_pw(2), 77.728572, places=5)
        self.assertAlmostEqual(self.total_pw(1, self.reads[1][::-1]), 77.728572, places=5)
        self.assertAlmostEqual(self.total_pw(2, self.reads[2][::-1]), 77.728572, places=5)

    def test_grounded_input(self):
        """Current into an input source at 0 V carries no power."""
        self.assertAlmostEqual(self.total_pw(0), 37.121244, places=5)

    def test_absorbing_input(self):
        self.assertAlmostEqual(self.total_pw(3), 48.0, places=5)

    def test_missing(self):
        text = re.sub(r"^l1_a .*\n", "", self.log, flags=re.M)
        with self.assertRaisesRegex(bc.CharError, "missing, first 'l1_a'"):
            bc.parse_measures(text, self.deck.meas)
        partial = {k: x for k, x in self.m.items() if k != "l1_a"}
        with self.assertRaisesRegex(bc.CharError, "'l1_a' of the A source missing"):
            bc.source_power(partial, self.reads[1])

    def test_garbled(self):
        text = self.log.replace("-2.039005e-11 from", "-2.0390O5e-11 from", 1)
        with self.assertRaisesRegex(bc.CharError, "'l1_a'.*no number"):
            bc.parse_measures(text, self.deck.meas)

    def test_ramp_refused(self):
        deck = ch.Deck(bc.load_cell("bx_inv_x1"), CORNER, NETLIST, "leakage")
        deck.add_copy(0, {"A": [(0, 0), (0.1, 1)]}, {})
        with self.assertRaisesRegex(bc.CharError, "no constant level"):
            deck.measure_leakage(0)


class AgainstOperatingPoint(unittest.TestCase):
    """characterise.py and liberty.py on NETLIST against OP_PW."""

    @classmethod
    def setUpClass(cls):
        cls.tmp = tempfile.TemporaryDirectory(prefix="bxchar_leak_")
        char_dir = Path(cls.tmp.name) / "char"
        out = char_dir / "bx_inv_x1" / f"{CORNER}.json"
        p = cc.characterise("bx_inv_x1", NETLIST, CORNER, out, "--jobs", "2")
        if p.returncode != 0:
            raise RuntimeError(f"characterise failed: {p.stderr}")
        cls.char = json.loads(out.read_text())
        lib = Path(cls.tmp.name) / "lib.lib"
        subprocess.run([sys.executable, str(ROOT / "char/write_liberty.py"), "--corner", CORNER,
                        "--char-dir", str(char_dir), "--lef-dir", str(ROOT / "tests/cases/lef"),
                        "--out", str(lib), "bx_inv_x1"], check=True, capture_output=True)
        cls.lib = lib.read_text()

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def close(self, ours, theirs, what):
        self.assertLessEqual(abs(ours - theirs), OP_TOL * theirs,
                             f"{what}: characteriser {ours:.6g} pW, .op {theirs:.6g} pW")

    def test_states(self):
        got = {x["when"]: x["power_pw"] for x in self.char["leakage"]}
        self.assertEqual(sorted(got), sorted(OP_PW))
        for when, pw in OP_PW.items():
            self.close(got[when], pw, f"leakage {when}")

    def test_cell_mean(self):
        self.close(self.char["cell_leakage_pw"], sum(OP_PW.values()) / 2, "cell leakage")

    def test_liberty(self):
        cell = float(re.search(r"^ +cell_leakage_power : (\S+);", self.lib, re.M).group(1))
        self.close(cell, sum(OP_PW.values()) / 2, "cell_leakage_power")
        for when, pw in OP_PW.items():
            value = re.search(r'leakage_power \(\) \{\s*value : (\S+);\s*when : "'
                              + re.escape(when) + '";', self.lib).group(1)
            self.close(float(value), pw, f'leakage_power when "{when}"')


if __name__ == "__main__":
    unittest.main()
