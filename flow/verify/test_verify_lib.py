#!/usr/bin/env python3
"""Unit tests of the verifier's own logic (no simulation): python3 -m unittest flow/verify/test_verify_lib.py"""
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import damage  # noqa: E402
import verify_lib as v  # noqa: E402

TAB = ([0.01, 0.1, 1.0], [0.001, 0.01, 0.1], [[1, 2, 3], [4, 5, 6], [7, 8, 9]])


class Logic(unittest.TestCase):
    def test_evaluate(self):
        f = "A0*!S+A1*S"
        for a0 in (0, 1):
            for a1 in (0, 1):
                for s in (0, 1):
                    self.assertEqual(v.evaluate(f, dict(A0=a0, A1=a1, S=s)), bool(a1 if s else a0))
        self.assertTrue(v.evaluate("!(A&B)|C", dict(A=1, B=0, C=0)))
        self.assertFalse(v.evaluate("A B'", dict(A=1, B=1)))

    def test_events_tristate(self):
        cell = {"inputs": ["A", "TE_B"]}
        out = {"name": "Z", "function": "A", "three_state": "TE_B"}
        kinds = sorted((e[0], e[2], e[3]) for e in v.events(cell, out))
        # A moves Z only when enabled; TE_B enables on its fall, disables on its rise, for each A
        self.assertEqual(kinds, [("A", False, "comb"), ("A", True, "comb"),
                                 ("TE_B", False, "enable"), ("TE_B", False, "enable"),
                                 ("TE_B", True, "disable"), ("TE_B", True, "disable")])

    def test_table_event(self):
        self.assertTrue(v.table_event("disable", "cell_rise", False, None))   # 0 -> Z
        self.assertFalse(v.table_event("disable", "cell_rise", True, None))
        self.assertTrue(v.table_event("enable", "cell_fall", None, False))    # Z -> 0
        self.assertTrue(v.table_event("comb", "rise_transition", False, True))


class Points(unittest.TestCase):
    def test_seeded_points(self):
        a = v.seeded_points(7, "cell arc", TAB)
        self.assertEqual(a, v.seeded_points(7, "cell arc", TAB))  # fixed by the seed
        (_, (s, c)), (_, (s2, c2)) = a
        self.assertEqual((s, c), (0.1, 0.01))                     # the only inner entry of a 3x3
        self.assertIn(s2, (0.01, 1.0))
        self.assertIn(c2, (0.001, 0.1))


class Tolerance(unittest.TestCase):
    def test_factor_of_two_caught(self):
        for typ in v.TOL:
            for ref in (0.05, 1.0):
                self.assertFalse(v.judge(2 * ref, ref, typ)[0], typ)
                self.assertFalse(v.judge(ref / 2, ref, typ)[0], typ)
                self.assertTrue(v.judge(ref, ref, typ)[0], typ)

    def test_just_past_and_inside(self):
        for typ, pts in (("cell_rise", [(1.0, 1.02, 0.0), (2.0, 1.97, 0.0)]),
                         ("power", [(0.01, 0.011, 0.02), (-0.03, -0.028, 0.05)])):
            f = damage.factors(pts, typ, shift=typ == "power")
            for (side, name), k in f.items():
                ok = all(v.judge(lib + k if typ == "power" else lib * k, sim, typ, off)[0] for lib, sim, off in pts)
                self.assertEqual(ok, name == "inside", (typ, side, name))

    def test_power_judged_on_the_edge_energy(self):
        # an entry of a third of its edge's supply energy (C V^2 / 2 twice it): doubled, halved
        # or of the other sign, caught; a falling edge's entry below zero, compared the same way
        for lib, off in ((0.01, 0.02), (-0.01, 0.03)):
            self.assertTrue(v.judge(lib, lib, "power", off)[0])
            for bad in (2 * lib, lib / 2, -lib):
                self.assertFalse(v.judge(bad, lib, "power", off)[0], (lib, bad))


if __name__ == "__main__":
    unittest.main()
