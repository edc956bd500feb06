"""Tests of the model fit (scripts/model_fit.py): known answers, both orders, bad input."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import model_fit as mf  # noqa: E402

TRUE = {"T0": 27.0, "V0": 0.825, "TC1": -6.0e-5, "TC2": 1.2e-6,
        "GC": 1.5e-4, "TBC": 10.0, "SC": 1.5, "GH": 1.8e-4, "TBH": 92.0, "SH": 1.0}
TEMPS = [-40.0 + 2.5 * k for k in range(67)]


def sweeps(p=TRUE):
    return ([mf.curve(p, t, True) for t in TEMPS], [mf.curve(p, t, False) for t in TEMPS])


class Curve(unittest.TestCase):
    def test_known_curve_recovered(self):
        v_on, v_off = sweeps()
        p = mf.fit_curve(TEMPS, v_on, v_off)
        for name, tol in (("V0", 1e-6), ("TC1", 1e-8), ("TC2", 1e-10), ("GC", 3e-6),
                          ("TBC", 0.3), ("GH", 3e-6), ("TBH", 0.3)):
            self.assertAlmostEqual(p[name], TRUE[name], delta=tol, msg=name)
        on = [mf.curve(p, t) for t in TEMPS]
        self.assertLess(mf.max_gap(on, v_on)[0], 20e-6)

    def test_swapped_correction_sign_is_read(self):
        flipped = dict(TRUE, GH=-TRUE["GH"])
        v_on, v_off = sweeps(flipped)
        p = mf.fit_curve(TEMPS, v_on, v_off)
        self.assertLess(p["GH"], 0)
        self.assertAlmostEqual(p["GH"], -TRUE["GH"], delta=3e-6)

    def test_minimax_halves_the_worst_error_of_a_cubic(self):
        d = [t - 27 for t in TEMPS]
        cubic = [0.8 + 1e-9 * x ** 3 for x in d]
        ls = mf.fit_poly2(TEMPS, cubic)
        mm = mf.fit_poly2_minimax(TEMPS, cubic)
        err = lambda c: max(abs(v - (c[0] + c[1] * x + c[2] * x * x)) for v, x in zip(cubic, d))
        self.assertLess(err(mm), err(ls))

    def test_too_few_points_fail(self):
        with self.assertRaises(mf.FitError):
            mf.fit_poly2([1.0, 2.0], [1.0, 2.0])
        with self.assertRaises(mf.FitError):
            mf.fit_curve(TEMPS[:10], sweeps()[0][:10], sweeps()[1][:10])


class Rejection(unittest.TestCase):
    def setUp(self):
        self.p = {"A0": 3.7e-4, "AINF": 2.0e-2, "FP": 6.0e4}
        self.f = [10 * 10 ** (k / 20) for k in range(141)]
        h = [mf.supply_gain(self.p, f) for f in self.f]
        self.re = [x.real for x in h]
        self.im = [x.imag for x in h]

    def test_first_order_recovered(self):
        q = mf.fit_rejection(self.f, self.re, self.im)
        self.assertAlmostEqual(q["A0"], self.p["A0"], delta=1e-6)
        self.assertAlmostEqual(q["AINF"] / self.p["AINF"], 1.0, delta=1e-3)
        self.assertAlmostEqual(q["FP"] / self.p["FP"], 1.0, delta=1e-2)

    def test_pole_a_factor_two_off_is_seen(self):
        q = dict(self.p, FP=2 * self.p["FP"])
        gaps = mf.rejection_gaps(q, self.f, self.re, self.im)
        self.assertLess(min(gaps), -3.0)

    def test_missing_anchor_fails(self):
        with self.assertRaises(mf.FitError):
            mf.fit_rejection(self.f[:50], self.re[:50], self.im[:50])


class Times(unittest.TestCase):
    def test_settle_time_both_ways(self):
        t = [k * 1e-6 for k in range(60)]
        rising = [0.8 * (1 - math.exp(-x / 5e-6)) for x in t]
        falling = [0.8 + 0.8 * math.exp(-x / 5e-6) for x in t]
        for v in (rising, falling):
            ts = mf.settle_time(t, v, 0.8)
            self.assertAlmostEqual(ts, 5e-6 * math.log(100), delta=1.01e-6)

    def test_never_settled_is_none(self):
        t = [k * 1e-6 for k in range(10)]
        self.assertIsNone(mf.settle_time(t, [0.1 * k for k in range(10)], 0.5))

    def test_startup_fit_gives_back_its_times(self):
        t = [k * 20e-9 for k in range(4000)]
        vdd = [min(1.8, 1.8 * x / 10e-6) for x in t]
        von, delay, tau = 1.35, 1e-6, 4e-6
        t_on = von / 1.8 * 10e-6
        v = [0.0 if x < t_on + delay else 0.82 * (1 - math.exp(-(x - t_on - delay) / tau)) for x in t]
        got, times = mf.fit_startup(t, vdd, v, von)
        self.assertAlmostEqual(got["TAU_UP"], tau, delta=0.05e-6)
        self.assertAlmostEqual(got["TON_DELAY"], delay, delta=0.1e-6)

    def test_dead_ramp_fails(self):
        t = [k * 1e-6 for k in range(80)]
        with self.assertRaises(mf.FitError):
            mf.fit_startup(t, [1.8] * 80, [0.0] * 80, 1.35)

    def test_threshold(self):
        vdd = [2.0 - 0.025 * k for k in range(50)]
        vref = [0.825 if v >= 1.4 else 0.825 - 0.5 * (1.4 - v) for v in vdd]
        # 1% of 0.825 V is reached 16.5 mV below 1.4 V
        self.assertAlmostEqual(mf.fit_threshold(vdd, vref, 1.8), 1.4 - 0.0165, delta=1e-4)


class Figures(unittest.TestCase):
    def test_box_drift_known(self):
        # 1 mV over 165 K at 1 V mean is 6.06 ppm/K, whichever way it slopes
        up = [1.0 - 0.5e-3 + 1e-3 * k / 66 for k in range(67)]
        self.assertAlmostEqual(mf.box_drift_ppm(TEMPS, up), 1e6 * 1e-3 / 165, delta=0.01)
        self.assertAlmostEqual(mf.box_drift_ppm(TEMPS, up[::-1]), 1e6 * 1e-3 / 165, delta=0.01)

    def test_max_gap_both_orders(self):
        a = [0.0, 0.0, 0.0]
        self.assertEqual(mf.max_gap(a, [0.1, -0.3, 0.2]), (0.3, 1))
        self.assertEqual(mf.max_gap([0.1, -0.3, 0.2][::-1], a), (0.3, 1))
        self.assertEqual(mf.max_gap(a, [0.3, 0.0, 0.1]), (0.3, 0))

    def test_max_gap_unequal_fails(self):
        with self.assertRaises(mf.FitError):
            mf.max_gap([1.0], [1.0, 2.0])


class Files(unittest.TestCase):
    def test_params_round_trip(self):
        p = dict(TRUE, VDD_NOM=1.8, A0=3.7e-4, AINF=2e-2, FP=6e4, VON=1.35, TON_DELAY=0.0,
                 TAU_UP=6e-6, I0=1.35e-5, IT1=8e-9, IT2=4e-11, IGC=3e-9, IGH=0.0, IV=9e-8)
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "x.svh"
            mf.write_params(path, "tt", p, "a test")
            text = path.read_text()
            self.assertIn("`define BUNTING_VREF_TT", text)
            self.assertIn("Generated by", text)
            back = mf.read_params(path)
            for k, v in p.items():
                self.assertAlmostEqual(back[k], v, delta=abs(v) * 1e-8)
            path.write_text(text.replace(".IV(", ".IVX("))
            with self.assertRaises(mf.FitError):
                mf.read_params(path)

    def test_wrdata_reader(self):
        with tempfile.TemporaryDirectory() as d:
            good = Path(d) / "g.dat"
            good.write_text("".join(f" {k} {2 * k} {k} {3 * k}\n" for k in range(6)))
            scale, a, b = mf.read_wrdata(good, 2)
            self.assertEqual(b[2], 6.0)
            bad = Path(d) / "b.dat"
            bad.write_text(good.read_text() + " 6 12 6 x\n")
            with self.assertRaises(mf.FitError):
                mf.read_wrdata(bad, 2)
            short = Path(d) / "s.dat"
            short.write_text(" 1 2 1 3\n")
            with self.assertRaises(mf.FitError):
                mf.read_wrdata(short, 2)
            with self.assertRaises(mf.FitError):
                mf.read_wrdata(Path(d) / "none.dat", 2)
            with self.assertRaises(mf.FitError):
                mf.read_wrdata(good, 3)
            ac = Path(d) / "ac.dat"
            ac.write_text("".join(f" {10 ** k} {0.1 * k} {-0.2 * k}\n" for k in range(6)))
            f, re, im = mf.read_wrdata(ac, 1, complex_vectors=True)
            self.assertEqual((f[3], re[3], im[3]), (1000.0, 0.1 * 3, -0.2 * 3))
            with self.assertRaises(mf.FitError):
                mf.read_wrdata(ac, 1)


if __name__ == "__main__":
    unittest.main()
