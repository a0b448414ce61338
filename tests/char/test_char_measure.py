"""A missing or garbled ngspice output makes the measurement fail, never a zero."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import charcase as cc  # noqa: E402

GOOD = """
d_k0e1              =  1.823650e-11 targ=  1.349030e-10 trig=  1.166665e-10
q_k0e1              =   9.77007e-16 from=  1.00000e-10 to=  6.63333e-09
"""


class ParseMeasures(unittest.TestCase):
    def test_good(self):
        m = bc.parse_measures(GOOD, ["d_k0e1", "q_k0e1"])
        self.assertAlmostEqual(m["d_k0e1"], 1.82365e-11, delta=1e-16)
        self.assertAlmostEqual(m["q_k0e1"], 9.77007e-16, delta=1e-21)

    def test_missing(self):
        with self.assertRaisesRegex(bc.CharError, "missing, first 's_k0e1'"):
            bc.parse_measures(GOOD, ["d_k0e1", "s_k0e1"])

    def test_failed_measure_is_reported(self):
        text = GOOD + (" .meas tran s_k0e1 trig v(n0_y) val=0.24 rise=1 targ v(n0_y) "
                       "val=0.96 rise=1 failed!\n")
        with self.assertRaisesRegex(bc.CharError, "ngspice said: .*failed"):
            bc.parse_measures(text, ["d_k0e1", "s_k0e1"])

    def test_garbled_number(self):
        with self.assertRaisesRegex(bc.CharError, "no number"):
            bc.parse_measures("d_k0e1 = 1.8x3e-11\n", ["d_k0e1"])

    def test_not_finite(self):
        with self.assertRaises(bc.CharError):
            bc.parse_measures("d_k0e1 = nan\n", ["d_k0e1"])

    def test_empty_output(self):
        with self.assertRaises(bc.CharError):
            bc.parse_measures("", ["d_k0e1"])

    def test_twice(self):
        with self.assertRaisesRegex(bc.CharError, "twice"):
            bc.parse_measures(GOOD + GOOD, ["d_k0e1"])


FAKES = cc.FAKES


class CharacteriseFails(unittest.TestCase):
    """The whole tool, run with a stand-in for ngspice: exit 1, a message, no JSON."""

    def run_with(self, script):
        return cc.with_fake_ngspice(script, "bx_inv_x1", ROOT / "tests/cases/bx_inv_x1.spice",
                                    "typ_1p20V_25C")

    def test_garbled(self):
        rc, err, wrote = self.run_with(FAKES["garbled"])
        self.assertEqual(rc, 1)
        self.assertIn("FAILED", err)
        self.assertIn("no number", err)
        self.assertFalse(wrote)

    def test_silent(self):
        rc, err, wrote = self.run_with(FAKES["silent"])
        self.assertEqual(rc, 1)
        self.assertIn("measures missing", err)
        self.assertFalse(wrote)

    def test_crash(self):
        rc, err, wrote = self.run_with(FAKES["crash"])
        self.assertEqual(rc, 1)
        self.assertIn("ngspice exited 139", err)
        self.assertFalse(wrote)


if __name__ == "__main__":
    unittest.main()
