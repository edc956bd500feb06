"""Fit the real-number model's parameters to the transistors' data.

Pure functions, used by scripts/model_bench.py (the `model` bench and
`make model`) and tested by tests/py/test_model_fit.py. Inputs are the data
files that benches/model.sp writes with ngspice's wrdata; every reader fails
on a missing file, a short file or a line it cannot parse.

The model's equations are in model/bunting_vref.sv and doc/datasheet.md:
  V(T)  = V0 + TC1 dT + TC2 dT^2 - en (GC SC sp((TBC - T)/SC) + GH SH sp((T - TBH)/SH))
  H(s)  = AINF + (A0 - AINF) / (1 + s / (2 pi FP))
  start-up: 0 below VON, then 1 - exp(-(t - t(VON) - TON_DELAY) / TAU_UP)
  IDD   = I0 + IT1 dT + IT2 dT^2 + IV u + en (IGC SC sp_c + IGH SH sp_h)
"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plotdata  # noqa: E402

T0 = 27.0            # C, centre of the polynomials
T_SPLIT = 50.0       # C, cold correction fitted below, hot above
BAND = 0.01          # settled: within 1% of the final value

# parameter order of the generated files, with units for their comments
PARAMS = [
    ("VDD_NOM", "V", "supply of the fit"),
    ("T0", "C", "centre of the polynomials"),
    ("V0", "V", "first-order curve at T0"),
    ("TC1", "V/K", "linear term"),
    ("TC2", "V/K^2", "quadratic term"),
    ("GC", "V/K", "cold correction slope"),
    ("TBC", "C", "cold breakpoint"),
    ("SC", "K", "cold onset width"),
    ("GH", "V/K", "hot correction slope"),
    ("TBH", "C", "hot breakpoint"),
    ("SH", "K", "hot onset width"),
    ("A0", "V/V", "DC supply gain"),
    ("AINF", "V/V", "supply gain above the pole"),
    ("FP", "Hz", "supply pole"),
    ("VON", "V", "start threshold"),
    ("TON_DELAY", "s", "delay from VON to the settle"),
    ("TAU_UP", "s", "settling time constant"),
    ("I0", "A", "supply current at T0"),
    ("IT1", "A/K", "linear term"),
    ("IT2", "A/K^2", "quadratic term"),
    ("IGC", "A/K", "cold correction current slope"),
    ("IGH", "A/K", "hot correction current slope"),
    ("IV", "A/V", "supply slope"),
]


class FitError(Exception):
    """Data that a fit cannot use."""


# ---- readers ---------------------------------------------------------------

def read_wrdata(path, vectors, min_rows=5, complex_vectors=False):
    """[scale, v1, v2, ...] of an ngspice wrdata file (scripts/plotdata.py reads it);
    a complex vector gives its real and imaginary parts."""
    try:
        scale, values = plotdata.read_wrdata(str(path), vectors, min_rows, complex_vectors)
    except plotdata.DataError as error:
        raise FitError(str(error)) from None
    return [scale, *values]


# ---- small linear algebra ---------------------------------------------------

def solve(a, b):
    """Solve a x = b by Gaussian elimination with partial pivoting."""
    n = len(b)
    m = [list(map(float, a[i])) + [float(b[i])] for i in range(n)]
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        if abs(m[p][c]) < 1e-300:
            raise FitError("singular least-squares system")
        m[c], m[p] = m[p], m[c]
        for r in range(n):
            if r != c:
                f = m[r][c] / m[c][c]
                for k in range(c, n + 1):
                    m[r][k] -= f * m[c][k]
    return [m[i][n] / m[i][i] for i in range(n)]


def least_squares(basis, y):
    """Coefficients of the basis columns that best fit y (normal equations)."""
    n = len(basis)
    a = [[sum(p * q for p, q in zip(basis[i], basis[j])) for j in range(n)] for i in range(n)]
    b = [sum(p * q for p, q in zip(basis[i], y)) for i in range(n)]
    return solve(a, b)


# ---- the model's pieces ------------------------------------------------------

def softplus(x):
    return x if x > 40.0 else math.log1p(math.exp(x))


def onset_cold(t, tb, s):
    return s * softplus((tb - t) / s)


def onset_hot(t, tb, s):
    return s * softplus((t - tb) / s)


def curve(p, t, en=True):
    dt = t - p["T0"]
    v = p["V0"] + p["TC1"] * dt + p["TC2"] * dt * dt
    if en:
        v -= p["GC"] * onset_cold(t, p["TBC"], p["SC"]) + p["GH"] * onset_hot(t, p["TBH"], p["SH"])
    return v


def supply_gain(p, f):
    """Complex supply gain of the first-order rejection at f (Hz)."""
    return p["AINF"] + (p["A0"] - p["AINF"]) / complex(1.0, f / p["FP"])


# ---- fits ------------------------------------------------------------------

def fit_poly2(temps, values, t0=T0):
    """Offset, linear and quadratic terms about t0 (least squares)."""
    if len(temps) != len(values) or len(temps) < 3:
        raise FitError("polynomial fit needs at least three points")
    d = [t - t0 for t in temps]
    return least_squares([[1.0] * len(d), d, [x * x for x in d]], values)


def fit_poly2_minimax(temps, values, t0=T0, rounds=200):
    """Offset, linear and quadratic terms about t0 with the least largest error.

    Lawson's iteration: weighted least squares, each weight multiplied by its
    point's error, converges to the minimax (Chebyshev) fit. The curve has
    more than a quadratic's bend, and the model is judged on its largest gap.
    """
    if len(temps) != len(values) or len(temps) < 4:
        raise FitError("minimax fit needs at least four points")
    d = [t - t0 for t in temps]
    basis = [[1.0] * len(d), d, [x * x for x in d]]
    w = [1.0 / len(d)] * len(d)
    for _ in range(rounds):
        sq = [math.sqrt(x) for x in w]
        c = least_squares([[b * q for b, q in zip(col, sq)] for col in basis],
                          [v * q for v, q in zip(values, sq)])
        r = [abs(v - (c[0] + c[1] * x + c[2] * x * x)) for v, x in zip(values, d)]
        total = sum(a * b for a, b in zip(w, r))
        if total == 0.0:
            break
        w = [a * b / total for a, b in zip(w, r)]
    return c


def fit_onset(temps, excess, kind, tb_range, s_range):
    """Slope g, breakpoint and width of one smoothed onset fitted to `excess`.

    For each breakpoint and width on a grid the slope is linear least squares;
    the grid is refined twice about the best point. Returns (g, tb, s, rms).
    """
    shape = onset_cold if kind == "cold" else onset_hot

    def score(tb, s):
        f = [shape(t, tb, s) for t in temps]
        ff = sum(x * x for x in f)
        if ff == 0.0:
            return None
        g = sum(x * y for x, y in zip(f, excess)) / ff
        r = sum((y - g * x) ** 2 for x, y in zip(f, excess))
        return r, g

    best = None
    tb_lo, tb_hi = tb_range
    s_lo, s_hi = s_range
    tb_step, s_step = 1.0, 0.5
    for _ in range(3):
        tb = tb_lo
        while tb <= tb_hi + 1e-9:
            s = s_lo
            while s <= s_hi + 1e-9:
                got = score(tb, s)
                if got and (best is None or got[0] < best[0]):
                    best = (got[0], got[1], tb, s)
                s += s_step
            tb += tb_step
        _, _, tb_best, s_best = best
        tb_lo, tb_hi = tb_best - 2 * tb_step, tb_best + 2 * tb_step
        s_lo, s_hi = max(0.1, s_best - 2 * s_step), s_best + 2 * s_step
        tb_step, s_step = tb_step / 5, s_step / 5
    r, g, tb, s = best
    return g, tb, s, math.sqrt(r / len(temps))


def fit_curve(temps, v_on, v_off, t0=T0):
    """The first-order curve from CCEN low, the two corrections from the difference."""
    if len(temps) != len(v_on) or len(temps) != len(v_off):
        raise FitError("temperature sweeps of unequal length")
    v0, tc1, tc2 = fit_poly2_minimax(temps, v_off, t0)
    # the corrections are what CCEN high takes off the CCEN-low sweep
    excess = [a - b for a, b in zip(v_off, v_on)]
    cold = [(t, e) for t, e in zip(temps, excess) if t < T_SPLIT]
    hot = [(t, e) for t, e in zip(temps, excess) if t >= T_SPLIT]
    if len(cold) < 5 or len(hot) < 5:
        raise FitError("temperature sweep does not reach both breakpoints")
    lo, hi = min(temps), max(temps)
    gc, tbc, sc, _ = fit_onset([t for t, _ in cold], [e for _, e in cold], "cold", (lo, T_SPLIT), (0.5, 15.0))
    gh, tbh, sh, _ = fit_onset([t for t, _ in hot], [e for _, e in hot], "hot", (T_SPLIT, hi), (0.5, 15.0))
    return {"T0": t0, "V0": v0, "TC1": tc1, "TC2": tc2,
            "GC": gc, "TBC": tbc, "SC": sc, "GH": gh, "TBH": tbh, "SH": sh}


def fit_rejection(freqs, re, im, f_anchor=1e4):
    """First-order supply gain: DC gain, the sweep's peak, and 10 kHz.

    A0 is the gain at the lowest frequency; |AINF| is the largest gain of the
    sweep, with A0's sign, so that above its pole the model never under-states
    the supply ripple; FP (bisection on log f; |H| falls as FP rises) makes the
    model's gain at f_anchor, where the specification sets the rejection,
    equal to the transistors'. A first-order curve cannot follow the
    transistors' peak and fall above it: above the peak the model stays on it.
    """
    if not (len(freqs) == len(re) == len(im)) or len(freqs) < 10:
        raise FitError("ac sweep too short")
    mags = [abs(complex(a, b)) for a, b in zip(re, im)]
    a0 = re[0]
    if abs(im[0]) > 0.1 * abs(a0):
        raise FitError("ac sweep starts above the supply gain's first corner")
    peak = max(mags)
    ainf = math.copysign(peak, a0)
    k = min(range(len(freqs)), key=lambda i: abs(math.log(freqs[i] / f_anchor)))
    if abs(math.log(freqs[k] / f_anchor)) > 0.01:
        raise FitError(f"ac sweep has no point at {f_anchor} Hz")
    target = mags[k]
    if not abs(a0) < target < peak:
        raise FitError("gain at the anchor is not between the DC gain and the peak")
    lo, hi = math.log(freqs[0] * 1e-3), math.log(freqs[-1] * 1e3)
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if abs(supply_gain({"A0": a0, "AINF": ainf, "FP": math.exp(mid)}, freqs[k])) > target:
            lo = mid
        else:
            hi = mid
    return {"A0": a0, "AINF": ainf, "FP": math.exp(0.5 * (lo + hi))}


def rejection_gaps(p, freqs, re, im):
    """Model gain over the transistors' in dB at each frequency of the sweep."""
    return [20 * math.log10(abs(supply_gain(p, f)) / abs(complex(a, b)))
            for f, a, b in zip(freqs, re, im)]


def crossing(xs, ys, level, rising=True, start=0):
    """First x at or after index start where ys crosses level, interpolated."""
    for k in range(max(1, start), len(xs)):
        a, b = ys[k - 1], ys[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return xs[k - 1] + (level - a) * (xs[k] - xs[k - 1]) / (b - a)
    return None


def settle_time(times, values, final, band=BAND):
    """Time after which values stay within band of final (None if never)."""
    last_out = None
    for k, (t, v) in enumerate(zip(times, values)):
        if abs(v - final) > band * abs(final):
            last_out = k
    if last_out is None:
        return times[0]
    if last_out == len(times) - 1:
        return None
    return times[last_out + 1]


def fit_threshold(vdd, vref, vdd_nom, band=BAND):
    """Lowest supply of a downward sweep above which VREF is within band of its
    value at vdd_nom: the supply where the reference starts to be accurate."""
    pts = sorted(zip(vdd, vref))
    if pts[0][0] > vdd_nom or pts[-1][0] < vdd_nom:
        raise FitError("supply sweep does not span the corner supply")
    ref = min(pts, key=lambda p: abs(p[0] - vdd_nom))[1]
    von = None
    for v, r in reversed(pts):
        if abs(r - ref) > band * abs(ref):
            break
        von = v
    if von is None or von == pts[0][0]:
        raise FitError("supply sweep does not reach the start threshold")
    # interpolate between the last accurate point and the one below it
    below = max(p for p in pts if p[0] < von)
    above = min(p for p in pts if p[0] >= von)
    lim = ref * (1 - band) if below[1] < ref else ref * (1 + band)
    if above[1] == below[1]:
        return von
    x = below[0] + (lim - below[1]) * (above[0] - below[0]) / (above[1] - below[1])
    return min(max(x, below[0]), above[0])


def fit_startup(times, vdd, vref, von):
    """Delay and time constant that give the transistors' 50% and 1% times."""
    final = vref[-1]
    if not 0.5 < final < 1.2:
        raise FitError(f"ramp ends at VREF {final} V: the reference did not start")
    t50 = crossing(times, vref, 0.5 * final)
    t1 = settle_time(times, vref, final)
    t_on = crossing(times, vdd, von)
    if t50 is None or t1 is None or t_on is None:
        raise FitError("ramp run has no 50% crossing, no settle or no threshold crossing")
    tau = (t1 - t50) / math.log(50.0)
    t_start = t50 - tau * math.log(2.0)
    delay = t_start - t_on
    if delay < 0.0:
        # the transistors start before the accurate threshold: no delay, and the
        # time constant alone gives the 1% time
        delay = 0.0
        tau = (t1 - t_on) / math.log(100.0)
    return {"TON_DELAY": delay, "TAU_UP": tau}, {"t50": t50, "t_settle": t1, "t_von": t_on}


def fit_current(temps, i_on, i_off, p, vdd, idd, lo=1.7, hi=1.95):
    """Supply current: minimax polynomial from CCEN low (leakage bends it up at
    the hot end), the correction currents on the
    curve's onsets, and the supply slope over the specification's range."""
    i0, it1, it2 = fit_poly2_minimax(temps, i_off, p["T0"])
    extra = [a - b for a, b in zip(i_on, i_off)]
    fc = [onset_cold(t, p["TBC"], p["SC"]) for t in temps]
    fh = [onset_hot(t, p["TBH"], p["SH"]) for t in temps]
    igc, igh = least_squares([fc, fh], extra)
    pts = [(v, i) for v, i in zip(vdd, idd) if lo - 1e-9 <= v <= hi + 1e-9]
    if len(pts) < 3:
        raise FitError("supply sweep has too few points in the supply range")
    _, iv = least_squares([[1.0] * len(pts), [v for v, _ in pts]], [i for _, i in pts])
    return {"I0": i0, "IT1": it1, "IT2": it2, "IGC": igc, "IGH": igh, "IV": iv}


# ---- figures -----------------------------------------------------------------

def box_drift_ppm(temps, values):
    """Box-method drift: (max - min) / (mean * span) in ppm/K, as benches/measure/drift.ctl."""
    if len(temps) != len(values) or len(values) < 2:
        raise FitError("drift needs a sweep")
    span = max(temps) - min(temps)
    if span < 1.0:
        raise FitError("drift sweep spans less than 1 K")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * span) * 1e6


def max_gap(a, b):
    """Largest |a - b| over paired points, and its index."""
    if len(a) != len(b) or not a:
        raise FitError("gap needs two sweeps of equal, non-zero length")
    gaps = [abs(x - y) for x, y in zip(a, b)]
    k = max(range(len(gaps)), key=gaps.__getitem__)
    return gaps[k], k


# ---- parameter files ------------------------------------------------------------

def macro_name(corner):
    return "BUNTING_VREF_" + corner.upper()


def write_params(path, corner, p, source):
    """A SystemVerilog include that defines the corner's parameter list."""
    missing = [name for name, _, _ in PARAMS if name not in p]
    if missing:
        raise FitError(f"parameters missing: {missing}")
    lines = [
        f"// BUNTING-VREF model parameters at corner {corner}.",
        "// Generated by scripts/model_fit.py through scripts/model_bench.py (`make model`,",
        f"// the `model` bench of signoff/bunting_vref.toml) from {source}.",
        "// Do not edit: rerun `make model`.",
        "//",
    ]
    for name, unit, about in PARAMS:
        lines.append(f"//   {name:<9} {p[name]: .9e} {unit:<6} {about}")
    body = [f'.CORNER("{corner}")'] + [f".{name}({p[name]:.9e})" for name, _, _ in PARAMS]
    lines.append(f"`define {macro_name(corner)} \\")
    tail = ", \\"
    for k, item in enumerate(body):
        lines.append("    " + item + (tail if k < len(body) - 1 else ""))
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter list of a generated file, as a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    p = {}
    for line in path.read_text().splitlines():
        line = line.strip().rstrip("\\").strip().rstrip(",")
        if line.startswith(".") and "(" in line and not line.startswith(".CORNER"):
            name, value = line[1:].split("(", 1)
            try:
                p[name] = float(value.rstrip(")"))
            except ValueError:
                raise FitError(f"{path}: not a number: {line!r}")
    missing = [name for name, _, _ in PARAMS if name not in p]
    if missing:
        raise FitError(f"{path}: parameters missing: {missing}")
    return p
