"""Short tests of the mismatch record's statistics (scripts/mismatch.py)."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import mismatch  # noqa: E402


class Statistics(unittest.TestCase):
    def test_sigma_known(self):
        # 2, 4, 4, 4, 5, 5, 7, 9: mean 5, sample sigma sqrt(32/7)
        m, s = mismatch.mean_sigma([2, 4, 4, 4, 5, 5, 7, 9])
        self.assertAlmostEqual(m, 5.0)
        self.assertAlmostEqual(s, (32 / 7) ** 0.5, places=9)

    def test_sigma_needs_two(self):
        with self.assertRaises(ValueError):
            mismatch.mean_sigma([1.0])

    def test_worst_either_side_both_orders(self):
        # the low outlier is farther from the mean than the high one, in either order
        self.assertEqual(mismatch.worst_from_mean([800.0, 801.0, 790.0, 803.0]), (2, 790.0))
        self.assertEqual(mismatch.worst_from_mean([803.0, 790.0, 801.0, 800.0]), (1, 790.0))
        # and a high outlier the other way round
        self.assertEqual(mismatch.worst_from_mean([800.0, 812.0, 799.0, 798.0]), (1, 812.0))

    def test_percentile(self):
        v = list(range(1, 101))  # 1..100
        self.assertAlmostEqual(mismatch.percentile(v, 50), 50.5)
        self.assertAlmostEqual(mismatch.percentile(v, 95), 95.05)
        self.assertAlmostEqual(mismatch.percentile(list(reversed(v)), 95), 95.05)
        with self.assertRaises(ValueError):
            mismatch.percentile([], 50)

    def test_figure_missing_or_garbled(self):
        with tempfile.TemporaryDirectory() as d:
            log = os.path.join(d, "run.log")
            with open(log, "w") as f:
                f.write("vref_mv = 812.5\n")
            self.assertAlmostEqual(mismatch.figure_of(log, "vref_mv"), 812.5)
            with self.assertRaises(ValueError):
                mismatch.figure_of(log, "tc_ppm")
            with open(log, "w") as f:
                f.write("vref_mv = abc\n")
            with self.assertRaises(ValueError):
                mismatch.figure_of(log, "vref_mv")


if __name__ == "__main__":
    unittest.main()
