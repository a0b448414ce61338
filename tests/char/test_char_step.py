"""The characteriser's time step has converged: one sweep deck of bx_inv_x1 (A->Y, slew 0.06 ns,
the five loads) at typ_1p20V_25C, run at the characteriser's maximum step and at a step ten times
finer, gives delays and transitions that agree within 5 % or 2 ps."""

import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402
import characterise as ch  # noqa: E402

CORNER = "typ_1p20V_25C"
SLEW = 1  # 0.06 ns
REL, ABS_PS = 0.05, 2.0


def agree(coarse_ps, fine_ps):
    """Within 5 % of the finer figure or within 2 ps of it."""
    diff = abs(coarse_ps - fine_ps)
    return diff <= ABS_PS or diff <= REL * abs(fine_ps)


def sweep_deck(netlist):
    cell = bc.load_cell("bx_inv_x1")
    deck = ch.Deck(cell, CORNER, netlist, f"A->Y slew {bc.SLEWS_NS[SLEW]:g} ns")
    tags = []
    for k, load in enumerate(bc.LOADS_PF):
        drive, times = ch.two_edge_drive(cell, "A", {}, bc.SLEWS_NS[SLEW], ch.hold_ns(bc.LOADS_PF))
        deck.add_copy(k, drive, {"Y": load})
        tags.append(ch.edge_measures(deck, k, "A", "Y", times, "fall"))
    return deck, times[2], tags


def figures(measures, tags):
    """(load index, output edge, figure) -> ps, read as the characteriser reads them."""
    vdd = bc.CORNERS[CORNER]["vdd"]
    out = {}
    for k, names in enumerate(tags):
        for tag, edge, window in names.values():
            e = ch.read_edge(measures, vdd, tag, edge, window, bc.LOADS_PF[k], 0.0,
                             f"load {bc.LOADS_PF[k]:g} pF")
            out[(k, edge, "delay")] = e["delay_ns"] * 1e3
            out[(k, edge, "transition")] = e["transition_ns"] * 1e3
    return out


class Bar(unittest.TestCase):
    def test_just_inside_and_past(self):
        for a, b in ((22.0, 20.0), (20.0, 22.0)):
            self.assertTrue(agree(a, b))           # 2.0 ps
        self.assertFalse(agree(22.01, 20.0))       # 2.01 ps and 10 %
        self.assertFalse(agree(20.0, 22.01))
        self.assertTrue(agree(104.9, 100.0))       # 4.9 % though 4.9 ps
        self.assertFalse(agree(105.1, 100.0))      # 5.1 % and 5.1 ps
        self.assertFalse(agree(100.0, 105.3))

    def test_figures_refuse_a_missing_measure(self):
        _, _, tags = sweep_deck(ROOT / "tests/cases/bx_inv_x1.spice")
        with self.assertRaises(KeyError):
            figures({}, tags)


class Step(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.tmp = Path(tempfile.mkdtemp(prefix="bxstep_"))
        netlist = ROOT / "tests/cases/bx_inv_x1.spice"
        cls.runs = {}
        for name, step in (("coarse", bc.TMAX_PS), ("fine", bc.TMAX_PS / 10)):
            deck, tstop, tags = sweep_deck(netlist)
            m = bc.run_deck(cls.tmp / name, deck.finish(tstop, step), deck.meas)
            cls.runs[name] = figures(m, tags)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.tmp, ignore_errors=True)

    def test_converged(self):
        coarse, fine = self.runs["coarse"], self.runs["fine"]
        self.assertEqual(len(fine), 2 * 2 * len(bc.LOADS_PF))
        off = [f"{edge} {what} at {bc.LOADS_PF[k]:g} pF: {coarse[k, edge, what]:.2f} ps at "
               f"{bc.TMAX_PS:g} ps step, {fine[k, edge, what]:.2f} ps at {bc.TMAX_PS / 10:g} ps"
               for (k, edge, what) in sorted(fine) if not agree(coarse[k, edge, what],
                                                                fine[k, edge, what])]
        self.assertEqual(off, [])


if __name__ == "__main__":
    unittest.main()
