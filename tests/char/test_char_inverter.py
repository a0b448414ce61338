"""The inverter's figures from char/characterise.py against a second simulation,
tests/cases/bx_inv_x1_check.sp, whose stimuli differ (see its header); and the views
written from them (the Verilog delays are the Liberty's middle entries; same input, same file).
Tolerances are far inside a factor of two and inside the gap between rise and fall."""

import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent))
import charcase as cc  # noqa: E402
sys.path.insert(0, str(ROOT / "tools"))
import datasheet as ds  # noqa: E402

CORNER = "typ_1p20V_25C"
I = J = bc.MID  # the grid point compared: slew 0.16 ns, load 0.012 pF
IIN = 16e-6     # constant input current of the capacitance check: a swing of about 0.27 ns


class Inverter(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = Path(tempfile.mkdtemp(prefix="bxchar_"))
        netlist = ROOT / "tests/cases/bx_inv_x1.spice"
        cls.char = cc.characterise_json("bx_inv_x1", netlist, CORNER, cls.tmp)
        c = bc.CORNERS[CORNER]
        cls.check = cc.check_bench(
            cls.tmp / "check", "bx_inv_x1_check.sp", "bx_inv_x1", netlist, CORNER,
            f"vdd={c['vdd']} slew={bc.SLEWS_NS[I]}n cl={bc.LOADS_PF[J]}p iin={IIN}",
            ["tpd_r", "tpd_f", "tr_r", "tf_f", "e_rise", "e_fall", "cin", "pleak"])
        cls.vdd = c["vdd"]

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def arc(self):
        (a,) = self.char["arcs"]
        self.assertEqual((a["pin"], a["related_pin"], a["timing_sense"]),
                         ("Y", "A", "negative_unate"))
        return a

    def close(self, ours, theirs, rel, what):
        self.assertLessEqual(abs(ours - theirs), rel * abs(theirs),
                             f"{what}: characteriser {ours:.6g}, check bench {theirs:.6g}")

    def test_delay(self):
        a = self.arc()
        self.close(a["rise"]["delay_ns"][I][J], self.check["tpd_r"] * 1e9, 0.02, "cell_rise")
        self.close(a["fall"]["delay_ns"][I][J], self.check["tpd_f"] * 1e9, 0.02, "cell_fall")

    def test_transition(self):
        a = self.arc()
        self.close(a["rise"]["transition_ns"][I][J], self.check["tr_r"] * 1e9, 0.03,
                   "rise_transition")
        self.close(a["fall"]["transition_ns"][I][J], self.check["tf_f"] * 1e9, 0.03,
                   "fall_transition")

    def test_capacitance(self):
        self.close(self.char["pins"]["A"]["cap_rise_pf"], self.check["cin"] * 1e12, 0.05,
                   "rise_capacitance")

    def test_leakage(self):
        (low,) = [x for x in self.char["leakage"] if x["when"] == "!A"]
        self.close(low["power_pw"], self.check["pleak"] * 1e12, 0.02, "leakage !A")

    def test_energy(self):
        a = self.arc()
        leak_j = self.check["pleak"] * 2e-9  # half a 4 ns period at the !A leakage
        self.close(a["rise"]["energy_pj"][I][J], (self.check["e_rise"] - leak_j) * 1e12, 0.05,
                   "rise_power")
        # the falling output's energy is small (short-circuit less the PMOS gate charge that
        # the input pushes back into VDD): compare it against the rise's size
        diff = a["fall"]["energy_pj"][I][J] - (self.check["e_fall"] - leak_j) * 1e12
        self.assertLessEqual(abs(diff), 0.05 * abs(a["rise"]["energy_pj"][I][J]),
                             f"fall_power differs by {diff:.3g} pJ")

    def test_views(self):
        lef = ROOT / "tests/cases/lef"
        char_dir = self.tmp / "char"
        texts = []
        for n in (1, 2):
            out = self.tmp / f"lib{n}.lib"
            subprocess.run([sys.executable, str(ROOT / "char/write_liberty.py"), "--corner", CORNER,
                            "--char-dir", str(char_dir), "--lef-dir", str(lef), "--out",
                            str(out), "bx_inv_x1"], check=True, capture_output=True)
            texts.append(out.read_text())
        self.assertEqual(texts[0], texts[1])
        vdir = self.tmp / "verilog"
        subprocess.run([sys.executable, str(ROOT / "char/verilog.py"), "--char-dir",
                        str(char_dir), "--out-dir", str(vdir), "bx_inv_x1"], check=True,
                       capture_output=True)
        v = (vdir / "bx_inv_x1.v").read_text()
        rise, fall = re.search(r"\(A => Y\) = \(([^,]+), ([^)]+)\);", v).groups()

        lib = ds.parse_liberty(texts[0], "lib1.lib")
        (timing,) = ds.lib_cell(lib, "bx_inv_x1").sub("pin", "Y")[0].sub("timing")

        def middle(table):
            return ds.read_table(lib, timing.sub(table)[0]).values[I][J]

        self.assertEqual(float(rise), middle("cell_rise"))
        self.assertEqual(float(fall), middle("cell_fall"))
        # and the Liberty's own tables carry each edge where it belongs
        self.close(middle("cell_rise"), self.check["tpd_r"] * 1e9, 0.02, "lib cell_rise")
        self.close(middle("cell_fall"), self.check["tpd_f"] * 1e9, 0.02, "lib cell_fall")


if __name__ == "__main__":
    unittest.main()
