"""Short tests of the bench time report (scripts/bench_times.py)."""
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import bench_times  # noqa: E402


def make_run(top, bench, run, start, seconds, log=True):
    folder = os.path.join(top, "spec", bench, run)
    os.makedirs(folder)
    deck = os.path.join(folder, "run.sp")
    open(deck, "w").close()
    os.utime(deck, (start, start))
    if log:
        path = os.path.join(folder, "run.log")
        open(path, "w").close()
        os.utime(path, (start + seconds, start + seconds))


class BenchTimes(unittest.TestCase):
    def test_sums_runs_of_each_bench(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "drift", "tt", 1000.0, 120.0)
            make_run(top, "drift", "ss_cold", 5000.0, 30.0)
            make_run(top, "iq", "tt", 2000.0, 6.0)
            times = bench_times.bench_times(top)
            self.assertEqual(times["drift"], (2, 150.0))
            self.assertEqual(times["iq"], (1, 6.0))

    def test_command_bench_folders_count(self):
        # a command bench leaves its netlist first and its data in a folder of its own
        with tempfile.TemporaryDirectory() as top:
            folder = os.path.join(top, "spec", "model", "tt")
            os.makedirs(os.path.join(folder, "tt"))
            for path, t in ((os.path.join(folder, "cells.spice"), 100.0),
                            (os.path.join(folder, "tt", "fit.dat"), 340.0),
                            (os.path.join(folder, "bunting_vref_tt.svh"), 400.0)):
                open(path, "w").close()
                os.utime(path, (t, t))
            self.assertEqual(bench_times.bench_times(top)["model"], (1, 300.0))

    def test_run_without_log_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "drift", "tt", 1000.0, 120.0)
            make_run(top, "drift", "ff_hot", 1000.0, 10.0, log=False)
            with self.assertRaises(SystemExit):
                bench_times.bench_times(top)

    def test_no_run_folders_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(SystemExit):
                bench_times.bench_times(top)
            os.makedirs(os.path.join(top, "spec", "drift"))
            with self.assertRaises(SystemExit):
                bench_times.bench_times(top)


if __name__ == "__main__":
    unittest.main()
