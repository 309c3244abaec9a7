"""Root locus of the loop denominator and its stability picture."""

import os
import tempfile
import unittest

import numpy as np
import sympy
from PIL import Image

from model import locus, loop


A1 = 0.1253
C1 = 0.4938


class PolynomialTest(unittest.TestCase):
    def test_matches_hand_expansion(self):
        a1, c1, a2, kq = sympy.symbols("a1 c1 a2 kq")
        for values in ({a1: 0.1253, c1: 0.4938, a2: 0.3368, kq: 3.47}, {a1: 0.3, c1: 0.7, a2: 0.05, kq: 8.2}):
            fir = values[a1] * values[c1] * values[kq] / 4
            plain = values[a1] * values[c1] * values[kq]
            linear = 2 - values[a2] * values[kq]
            cases = {
                loop.FIR_TAPS: [1, -linear, 1 - values[a2] * values[kq] + fir, fir, fir, fir],
                loop.NOFIR_TAPS: [1, -linear, 1 - values[a2] * values[kq] + plain],
            }
            for taps, expected in cases.items():
                polynomial = locus.denominator(taps)
                self.assertEqual(polynomial.degree(), len(expected) - 1)
                symbolic = [float(coefficient.subs(values)) for coefficient in polynomial.all_coeffs()]
                numeric = locus.coefficients(values[a1], values[c1], values[a2], values[kq], taps)
                np.testing.assert_allclose(symbolic, expected, rtol=1e-12, atol=1e-12)
                np.testing.assert_allclose(numeric, expected, rtol=1e-12, atol=1e-12)


class StabilityTest(unittest.TestCase):
    def test_second_order_against_jury(self):
        # Jury on z^2 + b z + c: 1 + b + c = a1 c1 kq holds for any kq > 0, so the edge is the
        # first of c = -1 and 1 - b + c = 0.
        product = A1 * C1
        for a2 in (0.3, 0.6):
            expected = min(2 / (a2 - product), 4 / (2 * a2 - product))
            intervals = locus.stable_intervals(A1, C1, a2, kq_max=20, taps=loop.NOFIR_TAPS)
            self.assertEqual(len(intervals), 1)
            self.assertEqual(intervals[0][0], 0.0)
            self.assertAlmostEqual(intervals[0][1], expected, delta=1e-4)

    def test_just_past_the_edge(self):
        # F(-1) = 0 for four taps, so a root crosses z = -1 at kq = 2 / a2.
        edge = locus.instability_kq(A1, C1, locus.PAPER_A2)
        self.assertAlmostEqual(edge, 2 / locus.PAPER_A2, delta=1e-5)
        self.assertLess(locus.largest_root(A1, C1, locus.PAPER_A2, edge - 1e-4), 1.0)
        self.assertGreater(locus.largest_root(A1, C1, locus.PAPER_A2, edge + 1e-4), 1.0)

        with self.assertRaisesRegex(ValueError, "does not end below kq_max"):
            locus.instability_kq(A1, C1, locus.PAPER_A2, kq_max=edge - 0.01)

    def test_lower_edge_below_two_and_a_half_a1_c1(self):
        # Just above kq = 0 the double root at z = 1 moves inward only for a2 > 2.5 a1 c1 (0.1547).
        intervals = locus.stable_intervals(A1, C1, 0.15)
        self.assertGreater(intervals[0][0], 0.0)
        with self.assertRaisesRegex(ValueError, "no stable interval starts near kq = 0"):
            locus.instability_kq(A1, C1, 0.15)
        self.assertEqual(locus.stable_intervals(A1, C1, 0.16)[0][0], 0.0)

    def test_garbled_input(self):
        with self.assertRaises(ValueError):
            locus.largest_root(A1, C1, float("nan"), 1.0)
        with self.assertRaises(ValueError):
            locus.stable_intervals(A1, C1, 0.3, kq_max=-1.0)
        with self.assertRaises(ValueError):
            locus.largest_root(A1, C1, np.ones(3), np.ones(4))
        with self.assertRaises(ValueError):
            locus.stable_intervals(A1, C1, np.ones((2, 2)))

    def test_grid_matches_single_points(self):
        a2 = np.array([[0.2], [0.5]])
        kq = np.array([[1.0, 4.5, 9.0]])
        grid = locus.largest_root(A1, C1, a2, kq)
        self.assertEqual(grid.shape, (2, 3))
        self.assertAlmostEqual(grid[1, 2], locus.largest_root(A1, C1, 0.5, 9.0), places=12)


class PictureTest(unittest.TestCase):
    def test_png_names_its_generator(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "locus.png")
            locus.picture(path, marks=[(locus.PAPER_KQ, locus.PAPER_A2), (3.0, 0.3368)])
            with Image.open(path) as image:
                image.load()
                self.assertEqual(image.format, "PNG")
                self.assertEqual(image.info["Software"], "python -m model.figures")

    def test_mark_outside_the_range_is_refused(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "outside.png")
            for mark in ((12.0, 0.3), (3.0, 1.2)):
                with self.subTest(mark=mark), self.assertRaisesRegex(ValueError, "outside the plotted range"):
                    locus.picture(path, marks=[(locus.PAPER_KQ, locus.PAPER_A2), mark])
            self.assertFalse(os.path.exists(path))


if __name__ == "__main__":
    unittest.main()
