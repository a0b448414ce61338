"""Where the characteriser picks (the slowest side state, a timing sense), unequal values in
both orders; the function reader it picks with."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))
import bxchar as bc  # noqa: E402
import characterise as ch  # noqa: E402

NAND2 = {"name": "t", "kind": "comb", "ports": ["A", "B", "Y", "VDD", "VSS"],
         "inputs": ["A", "B"], "outputs": {"Y": "!(A&B)"}}
XOR2 = {"name": "t", "kind": "comb", "ports": ["A", "B", "Y", "VDD", "VSS"],
        "inputs": ["A", "B"], "outputs": {"Y": "A^B"}}


def trees(cell):
    return {o: bc.parse_function(f) for o, f in cell["outputs"].items()}


class Slowest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(ch.slowest([(0.10, "s0"), (0.12, "s1")]), "s1")
        self.assertEqual(ch.slowest([(0.12, "s1"), (0.10, "s0")]), "s1")

    def test_three(self):
        self.assertEqual(ch.slowest([(0.1, "a"), (0.3, "b"), (0.2, "c")]), "b")
        self.assertEqual(ch.slowest([(0.2, "c"), (0.1, "a"), (0.3, "b")]), "b")

    def test_tie_keeps_first(self):
        self.assertEqual(ch.slowest([(0.1, "a"), (0.1, "b")]), "a")

    def test_none(self):
        with self.assertRaises(bc.CharError):
            ch.slowest([])


class Sense(unittest.TestCase):
    def test_unate(self):
        self.assertEqual(ch.timing_sense(["fall"]), "negative_unate")
        self.assertEqual(ch.timing_sense(["rise", "rise"]), "positive_unate")
        self.assertEqual(ch.timing_sense(["rise", "fall"]), "non_unate")
        self.assertEqual(ch.timing_sense(["fall", "rise"]), "non_unate")

    def test_sensitising_nand(self):
        c = ch.sensitising(NAND2, trees(NAND2))
        self.assertEqual(c, [("Y", "A", {"B": 1}, "fall"), ("Y", "B", {"A": 1}, "fall")])

    def test_sensitising_xor(self):
        c = ch.sensitising(XOR2, trees(XOR2))
        a = [x for x in c if x[1] == "A"]
        self.assertEqual(a, [("Y", "A", {"B": 0}, "rise"), ("Y", "A", {"B": 1}, "fall")])
        self.assertEqual(ch.timing_sense([x[3] for x in a]), "non_unate")


class Function(unittest.TestCase):
    def table(self, text, pins):
        t = bc.parse_function(text)
        out = []
        for n in range(2 ** len(pins)):
            env = {p: (n >> i) & 1 for i, p in enumerate(pins)}
            out.append(int(bc.evaluate(t, env)))
        return out

    def test_forms(self):
        self.assertEqual(self.table("!A", ["A"]), [1, 0])
        self.assertEqual(self.table("A'", ["A"]), [1, 0])
        self.assertEqual(self.table("!(A&B)", ["A", "B"]), [1, 1, 1, 0])
        self.assertEqual(self.table("(A B)'", ["A", "B"]), [1, 1, 1, 0])
        self.assertEqual(self.table("A+B", ["A", "B"]), [0, 1, 1, 1])

    def test_precedence(self):
        # & above |: A | B & C is A | (B & C)
        self.assertEqual(self.table("A|B&C", ["A", "B", "C"]),
                         [0, 1, 0, 1, 0, 1, 1, 1])
        # ^ above &: A & B ^ C is A & (B ^ C)
        self.assertEqual(self.table("A&B^C", ["A", "B", "C"]),
                         [0, 0, 0, 1, 0, 1, 0, 0])

    def test_constants(self):
        self.assertTrue(bc.evaluate(bc.parse_function("1"), {}))
        self.assertFalse(bc.evaluate(bc.parse_function("0"), {}))

    def test_bad(self):
        for text in ("A&", "(A", "A)", "A#B"):
            with self.assertRaises(bc.CharError):
                bc.parse_function(text)


class Grid(unittest.TestCase):
    def test_increasing(self):
        # the Liberty writer takes the last entry as the greatest (max_transition,
        # max_capacitance)
        for g in (bc.SLEWS_NS, bc.LOADS_PF):
            self.assertEqual(len(g), 5)
            self.assertTrue(all(a < b for a, b in zip(g, g[1:])))


if __name__ == "__main__":
    unittest.main()
