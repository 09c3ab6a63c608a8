import math
from collections import namedtuple

import numpy as np

F_OUT = 19.2e9
F_REF = 300e6
T_CMP = 1 / (2 * F_REF)
VCTRL_POINTS = (0.2, 0.6, 1.0)
FREQ_COUNT = 16
SETTLE_COUNT = 8
STEP_TIMES = (8.1e-9, 45.383e-9)   # dspd_step's level steps (end of each edge)
STEP_STOP = 70.33e-9
STEP_UPDATES = 5

Comparison = namedtuple("Comparison", "time parity offset edge")


class MeasureError(Exception):
    pass


def _array(name, x, least=1):
    if x is None:
        raise MeasureError(f"{name} is missing")
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < least:
        raise MeasureError(f"{name}: need at least {least} values, got {a.size}")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name} holds NaN or inf")
    return a


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name} (columns: {', '.join(sorted(data))})")
    return data[name]


def figure(figs, name, what=""):
    if name not in figs:
        raise MeasureError(f"{what or 'run'}: no value for {name}")
    v = float(figs[name])
    if not math.isfinite(v):
        raise MeasureError(f"{what or 'run'}: {name} is {v}")
    return v


# CROSSINGS

def crossings(t, v, level, rising):
    """Times where v crosses level in the given direction, linearly interpolated."""
    t = _array("time", t, 2)
    v = _array("signal", v, 2)
    if t.size != v.size:
        raise MeasureError(f"time and signal differ in length ({t.size}, {v.size})")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    a, b = v[:-1] - level, v[1:] - level
    if rising:
        idx = np.nonzero((a < 0) & (b >= 0))[0]
    else:
        idx = np.nonzero((a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


# COMPARISONS

def comparisons(t, p1, p1b, vr, vdd, max_offset=None):
    """Every sampling instant in time order with its parity and its offset from V_R.

    A p1 fall holds V_R's rising edge (parity 'r'), a p1b fall its falling edge (parity 'f').
    The offset is the sampling instant less the nearest V_R edge of that direction.
    """
    if max_offset is None:
        max_offset = 1 / (4 * F_REF)
    mid = vdd / 2
    s_r = crossings(t, p1, mid, rising=False)
    s_f = crossings(t, p1b, mid, rising=False)
    vr_r = crossings(t, vr, mid, rising=True)
    vr_f = crossings(t, vr, mid, rising=False)
    if s_r.size == 0 or s_f.size == 0:
        raise MeasureError("no sampling instant: p1 or p1b never falls")
    if vr_r.size == 0 or vr_f.size == 0:
        raise MeasureError("V_R has no rising or no falling edge")
    events = sorted([(x, "r") for x in s_r] + [(x, "f") for x in s_f])
    out = []
    for ts, parity in events:
        edges = vr_r if parity == "r" else vr_f
        edge = edges[np.argmin(np.abs(edges - ts))]
        if abs(ts - edge) > max_offset:
            raise MeasureError(f"the sampling instant at {ts * 1e9:.4f} ns ({parity}) has no V_R "
                               f"edge within {max_offset * 1e12:.0f} ps")
        out.append(Comparison(ts, parity, ts - edge, edge))
    for a, b in zip(out, out[1:]):
        if a.parity == b.parity:
            raise MeasureError(f"two {a.parity} comparisons in a row at {a.time * 1e9:.4f} and "
                               f"{b.time * 1e9:.4f} ns: a sampling edge is missing")
    return out


def phase_errors(comps, zero):
    """Each comparison's error against its own parity's zero (seconds)."""
    if not comps:
        raise MeasureError("no comparisons")
    for p in ("r", "f"):
        if p not in zero or not math.isfinite(zero[p]):
            raise MeasureError(f"no detector zero for parity {p}")
    return np.array([c.offset - zero[c.parity] for c in comps])


def freq_error_ppm(times, count=FREQ_COUNT, t_cmp=T_CMP):
    """Mean comparison period over the last `count` intervals against t_cmp, signed (ppm)."""
    ts = _array("comparison times", times, count + 1)
    return ((ts[-1] - ts[-1 - count]) / count / t_cmp - 1) * 1e6


def mean_period_ppm(times, t_cmp=T_CMP):
    """Mean comparison period against t_cmp over an even number of intervals, so that both ends
    are of one parity and a skew between p1 and p1b cancels (ppm)."""
    ts = _array("comparison times", times, 3)
    n = (ts.size - 1) // 2 * 2
    return ((ts[n] - ts[0]) / n / t_cmp - 1) * 1e6


def settle_pct(errors, imposed, count=SETTLE_COUNT):
    """Largest error of the last `count` comparisons as a share of the imposed start error."""
    e = _array("phase errors", errors, count)
    if not imposed or not math.isfinite(imposed):
        raise MeasureError("no imposed starting error")
    return float(np.max(np.abs(e[-count:])) / abs(imposed) * 100)


def lock_figures(comps, zero, imposed):
    """freq_ppm over the last 16 comparison intervals, settle_pct over the last 8 errors."""
    err = phase_errors(comps, zero)
    return {"freq_ppm": abs(freq_error_ppm([c.time for c in comps], FREQ_COUNT)),
            "settle_pct": settle_pct(err, imposed, SETTLE_COUNT),
            "start_err_ps": err[0] * 1e12}


def step_match_pct(measured, modelled, step):
    """Largest gap between a run's errors and the model's, comparison by comparison, as a share
    of the step (%)."""
    m = _array("measured errors", measured)
    x = _array("model errors", modelled)
    if m.size != x.size:
        raise MeasureError(f"{m.size} measured errors against {x.size} from the model")
    if not step or not math.isfinite(step):
        raise MeasureError("no step")
    return float(np.max(np.abs(m - x)) / abs(step) * 100)


def check_start(comps, zero, imposed, parity, t_first, tol_err=2e-12, tol_time=None,
                pair=False):
    """The first comparison must be the intended one, at its error within tol_err of imposed.
    With pair, the next comparison (of the other parity) must be within tol_err of imposed too,
    and both errors are returned: V_R's duty can part the two parities after a start, and
    their mean would hide it."""
    if tol_time is None:
        tol_time = T_CMP / 4
    if not comps or (pair and len(comps) < 2):
        raise MeasureError("no comparisons" if not comps else "no second comparison")
    c = comps[0]
    if c.parity != parity:
        raise MeasureError(f"the first comparison is of parity {c.parity}, not {parity}")
    if abs(c.time - t_first) > tol_time:
        raise MeasureError(f"the first comparison is at {c.time * 1e9:.4f} ns, not near "
                           f"{t_first * 1e9:.4f} ns")
    picked = [c]
    if pair:
        if comps[1].parity == c.parity:
            raise MeasureError("the second comparison has the first one's parity")
        picked.append(comps[1])
    errors = []
    for k, n in enumerate(picked):
        err = n.offset - zero[n.parity]
        if abs(err - imposed) > tol_err:
            what = "first" if k == 0 else "second"
            raise MeasureError(f"the {what} comparison's error ({n.parity}) is "
                               f"{err * 1e12:.2f} ps, more than {tol_err * 1e12:.1f} ps from the "
                               f"imposed {imposed * 1e12:.1f} ps")
        errors.append(err)
    return tuple(errors) if pair else errors[0]


def period_mean(t, v, t_a, t_b):
    """Time average of v from t_a to t_b, trapezoidal on the simulator's own points."""
    t = _array("time", t, 2)
    v = _array("signal", v, 2)
    if t.size != v.size:
        raise MeasureError(f"time and signal differ in length ({t.size}, {v.size})")
    if not t[0] <= t_a < t_b <= t[-1]:
        raise MeasureError(f"the window {t_a * 1e9:.3f} to {t_b * 1e9:.3f} ns lies outside the "
                           f"waveform ({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    inside = (t > t_a) & (t < t_b)
    ts = np.concatenate([[t_a], t[inside], [t_b]])
    vs = np.concatenate([[np.interp(t_a, t, v)], v[inside], [np.interp(t_b, t, v)]])
    return float(np.sum((vs[1:] + vs[:-1]) / 2 * np.diff(ts)) / (t_b - t_a))


def detector_error(va_minus_vb, kt):
    """Timing error shown by the held detector: kt is d(va - vb)/d(offset) at the zero."""
    if not math.isfinite(va_minus_vb):
        raise MeasureError("va - vb is not a number")
    if not kt or not math.isfinite(kt):
        raise MeasureError("no detector slope K_t")
    return va_minus_vb / kt


# VCO BANDS

def band_figures(freq_ghz):
    """Bank figures from an array (bands x 3) of GHz at vctrl 0.2, 0.6 and 1.0 V."""
    if freq_ghz is None:
        raise MeasureError("no band frequencies")
    f = np.asarray(freq_ghz, dtype=float)
    if f.ndim != 2 or f.shape[1] != 3 or f.shape[0] < 2:
        raise MeasureError(f"band frequencies: need bands x 3 values, got shape {f.shape}")
    if not np.all(np.isfinite(f)):
        raise MeasureError("band frequencies hold NaN or inf")
    lo = np.minimum(f[:, 0], f[:, 2])
    hi = np.maximum(f[:, 0], f[:, 2])
    overlap = []
    for b in range(len(f) - 1):
        shared = min(hi[b], hi[b + 1]) - max(lo[b], lo[b + 1])
        narrower = min(hi[b] - lo[b], hi[b + 1] - lo[b + 1])
        if narrower <= 0:
            raise MeasureError(f"band {b} or {b + 1} does not tune")
        overlap.append(100 * shared / narrower)
    down = f[:, 1] - f[:, 0]
    up = f[:, 2] - f[:, 1]
    reach = np.minimum(down, up) * 1e3
    kvco = (f[:, 2] - f[:, 0]) / (VCTRL_POINTS[2] - VCTRL_POINTS[0]) * 1e3
    return {"fmin_ghz": float(lo.min()), "fmax_ghz": float(hi.max()),
            "overlap_pct": float(min(overlap)), "reach_min_mhz": float(reach.min()),
            "kvco_min_mhz_per_v": float(kvco.min()), "kvco_max_mhz_per_v": float(kvco.max())}


def swing_near(freq_ghz, swing_mvpp, target_ghz=F_OUT / 1e9, window_ghz=0.4):
    """Least output swing of the points within window_ghz of the target, else of all points."""
    f = _array("frequencies", np.ravel(freq_ghz))
    s = _array("swings", np.ravel(swing_mvpp))
    if f.size != s.size:
        raise MeasureError("frequencies and swings differ in length")
    near = np.abs(f - target_ghz) < window_ghz
    return float(s[near].min() if near.any() else s.min())


def kvco_at(v0, f0, v1, f1):
    """Local gain (Hz/V) between two tuning points."""
    if v1 == v0:
        raise MeasureError("K_VCO needs two distinct vctrl points")
    return (f1 - f0) / (v1 - v0)


# DETECTOR FIT

def detector_fit(offsets, volts, span=5e-12, tol=0.1):
    """Slope (V/s), zero (s) and linear range either side of the zero (s) of one parity.

    The slope is a least-squares fit within span of the zero; the linear range ends where the
    output first departs from that line by more than tol of its own value.
    """
    x = _array("offsets", offsets, 5)
    y = _array("detector output", volts, 5)
    if x.size != y.size:
        raise MeasureError("offsets and detector output differ in length")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("offsets must increase")
    s = np.sign(y)
    changes = np.nonzero(s[:-1] * s[1:] < 0)[0]
    exact = np.nonzero(y == 0)[0]
    if changes.size + exact.size == 0:
        raise MeasureError("the detector output never crosses zero")
    if changes.size + exact.size > 1:
        raise MeasureError("the detector output crosses zero more than once")
    if exact.size:
        zero = x[exact[0]]
    else:
        i = changes[0]
        zero = x[i] - y[i] * (x[i + 1] - x[i]) / (y[i + 1] - y[i])
    near = np.abs(x - zero) <= span
    if near.sum() < 3:
        raise MeasureError(f"fewer than 3 points within {span * 1e12:.1f} ps of the zero")
    slope = np.polyfit(x[near] - zero, y[near], 1)[0]

    def extent(side):
        idx = np.nonzero(side * (x - zero) > 0)[0]
        idx = idx[np.argsort(side * (x[idx] - zero))]
        reach = 0.0
        for i in idx:
            line = slope * (x[i] - zero)
            if abs(y[i] - line) > tol * abs(line):
                break
            reach = abs(x[i] - zero)
        return reach
    below, above = extent(-1), extent(+1)
    return {"slope": float(slope), "zero": float(zero), "range_below": below,
            "range_above": above, "range": min(below, above)}


# DETECTOR SLAVES

def step_samples(t, p1, slave, vdd, t_step, count):
    """The slave just before each sampling instant (p1 fall) after a level step, and those
    instants."""
    falls = crossings(t, p1, vdd / 2, rising=False)
    falls = falls[falls > t_step]
    if falls.size < count + 1:
        raise MeasureError(f"{falls.size} sampling instants after the step, not {count + 1}")
    falls = falls[:count + 1]
    return falls, np.interp(falls - 5e-12, t, slave)


def retention_delay(t, p1, slave, vdd, t_step, count=STEP_UPDATES):
    """Charge-sharing retention and the update delay of one slave after a level step.

    v[k] is the slave before the (k+1)th sample after the step; the first sample may have
    tracked only part of the step, so the ratio is taken over the later updates, where
    v[k+1] - v[k] falls by the retention each time. The delay runs from the second sample to
    the slave's crossing halfway through its update."""
    t = _array("time", t, 10)
    keep = np.concatenate([[True], np.diff(t) > 0])   # ngspice repeats a breakpoint's time
    t, p1, slave = t[keep], np.asarray(p1)[keep], np.asarray(slave)[keep]
    falls, v = step_samples(t, p1, slave, vdd, t_step, count + 1)
    d = np.diff(v)[1:]
    if np.any(d == 0) or np.any(np.sign(d) != np.sign(d[0])):
        raise MeasureError("the slave does not move one way after the step")
    if abs(d[0]) < 1e-4:
        raise MeasureError(f"the slave moves only {abs(d[0]) * 1e3:.3f} mV on an update")
    ratios = d[1:] / d[:-1]
    retention = float(np.exp(np.mean(np.log(ratios))))
    if not 0 < retention < 1:
        raise MeasureError(f"retention {retention:.3f} is outside 0 to 1")
    half = (v[1] + v[2]) / 2
    window = (t > falls[1]) & (t < falls[2])
    cross = crossings(t[window], slave[window], half, rising=bool(v[2] > v[1]))
    if cross.size == 0:
        raise MeasureError("the slave never crosses half its update")
    return retention, float(cross[0] - falls[1])
