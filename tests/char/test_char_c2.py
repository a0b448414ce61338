"""The C-element (kind sequential): the statetable reader, the arcs and their start states, the
A->Q figures of char/characterise.py against a second simulation, tests/cases/bx_c2_x1_check.sp
(start state by .ic, B constant, PULSE input, 1 ps step), and the views written from them.
Tolerances: delay 2 %, transition 3 %, far inside a factor of two and inside the rise/fall gap
(0.20 against 0.30 ns at the middle entry)."""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
sys.path.insert(0, str(ROOT / "tools"))
import bxchar as bc  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import charcase as cc  # noqa: E402
import check_specify as cs  # noqa: E402
import datasheet as ds  # noqa: E402
import sequential as sq  # noqa: E402

CELL = "bx_c2_x1"
CORNER = "typ_1p20V_25C"
NETLIST = ROOT / "cells" / CELL / f"{CELL}.spice"
I = J = bc.MID  # the grid point compared: slew 0.16 ns, load 0.012 pF
DELAY_TOL, SLEW_TOL = 0.02, 0.03
C2_TABLE = ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]


def c2_cell(table=None):
    cell = {"name": "t", "kind": "sequential", "ports": ["A", "B", "Q", "VDD", "VSS"],
            "inputs": ["A", "B"], "outputs": {"Q": "IQ"}}
    cell["statetable"] = bc.read_statetable(
        {"inputs": ["A", "B"], "node": "IQ", "table": table or C2_TABLE}, ["A", "B"], "test")
    return cell


class StateTable(unittest.TestCase):
    def test_c2(self):
        st = c2_cell()["statetable"]
        self.assertEqual([bc.next_state(st, {"A": a, "B": b}, s)
                          for a in (0, 1) for b in (0, 1) for s in (0, 1)],
                         [0, 0, 0, 1, 0, 1, 1, 1])
        self.assertEqual(bc.stable_states(st, {"A": 0, "B": 1}), [0, 1])
        self.assertEqual(bc.stable_states(st, {"A": 1, "B": 1}), [1])

    def test_bad_tables(self):
        bad = [
            ["L L : - : L", "H H : - : H", "L H : - : N"],             # H L matches no row
            C2_TABLE + ["L - : - : H"],                                 # L L matches twice
            ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : Q"],  # Q is no next value
            ["L : - : L"],                                              # one input for two
        ]
        for table in bad:
            with self.assertRaises(bc.CharError, msg=str(table)):
                c2_cell(table)

    def test_kind_needs_table(self):
        with self.assertRaises(bc.CharError):
            bc.read_statetable(None, ["A", "B"], "test")

    def test_cell_toml(self):
        cell = bc.load_cell(CELL)
        self.assertEqual(cell["kind"], "sequential")
        self.assertEqual(cell["statetable"]["text"], C2_TABLE)


class Arcs(unittest.TestCase):
    def test_c2_arcs(self):
        cell = c2_cell()
        arcs = sq.arcs_of(cell, {"Q": bc.parse_function("IQ")})
        got = sorted((a["pin"], bc.when_string(a["side"]), a["related_edge"], a["out_edge"],
                      a["start"]) for a in arcs)
        self.assertEqual(got, [("A", "!B", "fall", "fall", 1),
                               ("A", "B", "rise", "rise", 0),
                               ("B", "!A", "fall", "fall", 1),
                               ("B", "A", "rise", "rise", 0)])

    def test_sequence_starts_in_state(self):
        """A->Q: A = B = 0 at t = 0 (Q = 0), B rises, A rises (Q rises), B falls, A falls."""
        cell = c2_cell()
        trees = {"Q": bc.parse_function("IQ")}
        arcs = [a for a in sq.arcs_of(cell, trees) if a["pin"] == "A"]
        drive, windows, checks, tend = sq.copy_sequence(cell, trees, arcs, 0.16, 1.0)
        self.assertEqual([p[1] for p in drive["A"]], [0, 0, 1, 1, 0])
        self.assertEqual([p[1] for p in drive["B"]], [0, 0, 1, 1, 0])
        b_up, a_up, b_down, a_down = drive["B"][2][0], drive["A"][2][0], drive["B"][4][0], \
            drive["A"][4][0]
        self.assertTrue(b_up < a_up < b_down < a_down)
        self.assertEqual([(w[2]["related_edge"], w[3]["IQ"], w[4]["IQ"]) for w in windows],
                         [("rise", 0, 1), ("fall", 1, 0)])
        self.assertEqual([(c[1], c[2]) for c in checks], [("Q", 0), ("Q", 1)])

    def test_hold_check(self):
        holds = [("h_k0c0", "Q", 0, 0.7)]
        sq.check_holds({"h_k0c0": 0.02}, 1.2, holds, "t")          # 1.7 % of vdd
        with self.assertRaisesRegex(bc.CharError, "start state"):
            sq.check_holds({"h_k0c0": 0.03}, 1.2, holds, "t")      # 2.5 % of vdd


FAKES = cc.FAKES


class Fails(unittest.TestCase):
    """characterise.py on the C-element with a stand-in for ngspice: exit 1, no JSON."""

    def run_with(self, script):
        return cc.with_fake_ngspice(script, CELL, NETLIST, CORNER)

    def test_garbled(self):
        rc, err, wrote = self.run_with(FAKES["garbled"])
        self.assertEqual((rc, wrote), (1, False))
        self.assertIn("no number", err)

    def test_silent(self):
        rc, err, wrote = self.run_with(FAKES["silent"])
        self.assertEqual((rc, wrote), (1, False))
        self.assertIn("measures missing", err)


class CElement(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = Path(tempfile.mkdtemp(prefix="bxchar_c2_"))
        cls.char = cc.characterise_json(CELL, NETLIST, CORNER, cls.tmp)
        c = bc.CORNERS[CORNER]
        cls.check = cc.check_bench(
            cls.tmp / "check", "bx_c2_x1_check.sp", CELL, NETLIST, CORNER,
            f"vdd={c['vdd']} slew={bc.SLEWS_NS[I]}n cl={bc.LOADS_PF[J]}p",
            ["tpd_r", "tpd_f", "tr_r", "tf_f", "q1_start", "q2_start"])
        cls.vdd = c["vdd"]

        lef = cls.tmp / "lef"
        lef.mkdir()
        (lef / f"{CELL}.lef").write_text(f"MACRO {CELL}\n  SIZE 4.8 BY 3.36 ;\nEND {CELL}\n")
        cls.lib = cls.tmp / "lib.lib"
        subprocess.run([sys.executable, str(ROOT / "char/write_liberty.py"), "--corner", CORNER,
                        "--char-dir", str(cls.tmp / "char"), "--lef-dir", str(lef),
                        "--out", str(cls.lib), CELL], check=True, capture_output=True)
        cls.vdir = cls.tmp / "verilog"
        subprocess.run([sys.executable, str(ROOT / "char/verilog.py"), "--char-dir",
                        str(cls.tmp / "char"), "--out-dir", str(cls.vdir), CELL],
                       check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def arc(self, related, edge):
        (a,) = [a for a in self.char["arcs"] if a["related_pin"] == related and edge in a]
        return a

    def close(self, ours, theirs, rel, what):
        self.assertLessEqual(abs(ours - theirs), rel * abs(theirs),
                             f"{what}: characteriser {ours:.6g}, check bench {theirs:.6g}")

    def test_start_states(self):
        self.assertLess(self.check["q1_start"], 0.02 * self.vdd)
        self.assertGreater(self.check["q2_start"], 0.98 * self.vdd)

    def test_arcs(self):
        got = sorted((a["related_pin"], a["when"], a["timing_sense"],
                      "rise" if "rise" in a else "fall") for a in self.char["arcs"])
        self.assertEqual(got, [("A", "!B", "positive_unate", "fall"),
                               ("A", "B", "positive_unate", "rise"),
                               ("B", "!A", "positive_unate", "fall"),
                               ("B", "A", "positive_unate", "rise")])

    def test_delay(self):
        self.close(self.arc("A", "rise")["rise"]["delay_ns"][I][J], self.check["tpd_r"] * 1e9,
                   DELAY_TOL, "A->Q cell_rise when B")
        self.close(self.arc("A", "fall")["fall"]["delay_ns"][I][J], self.check["tpd_f"] * 1e9,
                   DELAY_TOL, "A->Q cell_fall when !B")

    def test_transition(self):
        self.close(self.arc("A", "rise")["rise"]["transition_ns"][I][J],
                   self.check["tr_r"] * 1e9, SLEW_TOL, "A->Q rise_transition")
        self.close(self.arc("A", "fall")["fall"]["transition_ns"][I][J],
                   self.check["tf_f"] * 1e9, SLEW_TOL, "A->Q fall_transition")

    def test_leakage_states(self):
        whens = [x["when"] for x in self.char["leakage"]]
        self.assertEqual(whens, ["!A&!B&!Q", "!A&B&!Q", "!A&B&Q", "A&!B&!Q", "A&!B&Q",
                                 "A&B&Q"])
        self.assertTrue(all(0 < x["power_pw"] < 1e4 for x in self.char["leakage"]))

    def test_liberty_entry(self):
        """The Liberty's cell_rise of A->Q when "B" at [2][2] is the check bench's delay."""
        lib = ds.read_liberty(str(self.lib))
        cell = ds.lib_cell(lib, CELL)
        (t,) = [g for g in cs.timing_groups(lib, cell, "Q", "A")
                if g.simple.get("when", "").strip('"') == "B"]
        self.assertFalse(t.sub("cell_fall"))
        value = ds.read_table(lib, t.sub("cell_rise")[0]).values[I][J]
        self.close(value, self.check["tpd_r"] * 1e9, DELAY_TOL, "Liberty cell_rise when B")
        text = self.lib.read_text()
        self.assertIn('statetable ("A B", "IQ")', text)
        self.assertRegex(text, r'pin \(Q\) \{[^}]*function : "IQ";\s*internal_node : "IQ";')

    def test_verilog_entries(self):
        lib = ds.read_liberty(str(self.lib))
        v = (self.vdir / f"{CELL}.v").read_text()
        self.assertEqual(cs.check(v, lib), [])
        self.assertIn("IQ = (A & B) | (IQ & ~(~A & ~B));", v)


if __name__ == "__main__":
    unittest.main()
