"""Range occupation and largest step of V_s1, and the sample file rules."""

import unittest
from pathlib import Path

import numpy as np

from model.spectrum import MeasureError
from model.steps import measure, read_samples

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"
VFS = 0.9


def flat(length=300, level=0.45):
    return np.full(length, level)


class Measure(unittest.TestCase):
    def test_step_across_the_discard_edge_is_ignored(self):
        vs1 = flat()
        vs1[256:] += 0.1
        vs1[280:] += 0.01
        figures = measure(vs1, VFS)
        self.assertAlmostEqual(figures["largest_step"], 0.01 / VFS)
        self.assertEqual(figures["step_index"], 280)

    def test_first_step_after_the_discard_is_counted(self):
        vs1 = flat()
        vs1[257:] += 0.1
        vs1[280:] += 0.01
        figures = measure(vs1, VFS)
        self.assertAlmostEqual(figures["largest_step"], 0.1 / VFS)
        self.assertEqual(figures["step_index"], 257)

    def test_largest_step_early_and_late(self):
        early = flat()
        early[270:] -= 0.05
        early[290:] += 0.02
        late = flat()
        late[270:] += 0.02
        late[290:] -= 0.05
        self.assertEqual(measure(early, VFS)["step_index"], 270)
        self.assertEqual(measure(late, VFS)["step_index"], 290)
        self.assertAlmostEqual(measure(late, VFS)["largest_step"], 0.05 / VFS)

    def test_lowest_and_highest_in_both_orders(self):
        # extremes on the first and the last sample kept
        low_first = flat()
        low_first[256] = 0.30
        low_first[299] = 0.62
        high_first = flat()
        high_first[256] = 0.62
        high_first[299] = 0.30
        for vs1 in (low_first, high_first):
            figures = measure(vs1, VFS)
            self.assertEqual((figures["vs1_min"], figures["vs1_max"]), (0.30, 0.62))
            self.assertAlmostEqual(figures["range_occupation"], 0.32 / VFS)

    def test_start_up_is_left_out_of_the_range(self):
        vs1 = flat()
        vs1[255] = 0.0
        self.assertEqual(measure(vs1, VFS)["vs1_min"], 0.45)

    def test_refusals(self):
        self.assertEqual(measure(flat(258), VFS)["step_index"], 257)
        cases = [
            ((flat(257), VFS), "fewer than two"),
            ((flat(), 0.0), "vfs"),
            ((flat(), -VFS), "vfs"),
            ((flat(), VFS, -1), "discard"),
            ((np.append(flat(), np.nan), VFS), r"vs1\[300\] is nan"),
            ((np.append(flat(), np.inf), VFS), r"vs1\[300\] is inf"),
            ((flat(), float("nan")), "vfs"),
        ]
        for arguments, message in cases:
            with self.subTest(message), self.assertRaisesRegex(MeasureError, message):
                measure(*arguments)


class Files(unittest.TestCase):
    def test_one_and_two_columns(self):
        for name in ("samples_one_column.txt", "samples_two_columns.txt"):
            self.assertEqual(read_samples(CASES / name).tolist(), [0.45, 0.461, 0.438])

    def test_refusals(self):
        cases = [
            ("samples_empty.txt", "no data lines"),
            ("samples_garbled.txt", "txt:2: '0.4.61' is not a number"),
            ("samples_inf.txt", "txt:2: 'inf' is not a finite number"),
            ("samples_mixed_columns.txt", "txt:2: 1 columns after 2"),
            ("samples_time_falls.txt", "txt:3: time does not increase"),
            ("samples_absent.txt", "cannot be read"),
        ]
        for name, message in cases:
            with self.subTest(name), self.assertRaisesRegex(MeasureError, name.split(".")[0] + ".*" + message):
                read_samples(CASES / name)


if __name__ == "__main__":
    unittest.main()
