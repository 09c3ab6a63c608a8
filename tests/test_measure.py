"""Known-answer cases for every figure the bench script computes from simulated waveforms."""
import math

import numpy as np
import pytest

import measure as m
from measure import MeasureError

T_REF = 1 / m.F_REF
VDD = 1.2
STEP = 1e-12
EDGE = 20e-12


def pulse_wave(t, rises, falls, lo=0.0, hi=VDD, edge=EDGE):
    """Trapezoid whose mid crossings fall exactly on the given times."""
    marks = sorted([(x, 1) for x in rises] + [(x, -1) for x in falls])
    first = marks[0][1]
    pts_t, pts_v = [t[0]], [lo if first == 1 else hi]
    for x, d in marks:
        a, b = (lo, hi) if d == 1 else (hi, lo)
        pts_t += [x - edge / 2, x + edge / 2]
        pts_v += [a, b]
    pts_t.append(t[-1])
    pts_v.append(pts_v[-1])
    return np.interp(t, pts_t, pts_v)


def loop_waves(errors, zero_r, zero_f, duty=0.0, t0=5e-9):
    """V_R, p1 and p1b for comparisons alternating r, f with the given errors (seconds)."""
    n = len(errors)
    t = np.arange(0, t0 + (n / 2 + 2) * T_REF, STEP)
    vr_rise = [t0 + k * T_REF for k in range(-2, n // 2 + 3)]
    vr_fall = [x + T_REF / 2 + duty for x in vr_rise]
    samples, parity = [], []
    for i, e in enumerate(errors):
        k = i // 2
        if i % 2 == 0:
            samples.append(vr_rise[k + 2] + zero_r + e)
            parity.append("r")
        else:
            samples.append(vr_fall[k + 2] + zero_f + e)
            parity.append("f")
    p1_fall = [s for s, p in zip(samples, parity) if p == "r"]
    p1b_fall = [s for s, p in zip(samples, parity) if p == "f"]
    # each phase rises again 150 ps after the other one falls (non-overlap)
    p1_rise = [s + 150e-12 for s in p1b_fall]
    p1b_rise = [s + 150e-12 for s in p1_fall]
    vr = pulse_wave(t, vr_rise, vr_fall)
    p1 = pulse_wave(t, p1_rise, p1_fall)
    p1b = pulse_wave(t, p1b_rise, p1b_fall)
    return t, p1, p1b, vr, np.array(samples)


# CROSSINGS

def test_crossings_rising_and_falling_apart():
    t = np.arange(0, 10e-9, STEP)
    v = pulse_wave(t, [1.2345e-9, 6.0e-9], [3.5e-9, 8.25e-9])
    r = m.crossings(t, v, VDD / 2, rising=True)
    f = m.crossings(t, v, VDD / 2, rising=False)
    assert np.allclose(r, [1.2345e-9, 6.0e-9], atol=1e-16, rtol=0)
    assert np.allclose(f, [3.5e-9, 8.25e-9], atol=1e-16, rtol=0)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert m.crossings(t, v, 0.6, True) == pytest.approx([1.5])
    assert m.crossings(t, v, 0.6, False) == pytest.approx([2.4])


@pytest.mark.parametrize("t,v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    (None, [0.0, 1.0]),
])
def test_crossings_refuse_bad_input(t, v):
    with pytest.raises(MeasureError):
        m.crossings(t, v, 0.5, True)


# COMPARISONS AND PHASE ERROR

ERRORS = [25e-12, 21e-12, 14e-12, 9e-12, 3e-12, -2e-12, -4e-12, -3e-12, -1e-12, 0.5e-12,
          1e-12, 0.8e-12, 0.2e-12, -0.3e-12, -0.2e-12, 0.1e-12, 0.0, 0.05e-12, -0.05e-12, 0.0]


def test_comparisons_parity_offset_and_order():
    zr, zf = 8e-12, -6e-12
    t, p1, p1b, vr, samples = loop_waves(ERRORS, zr, zf, duty=13e-12)
    c = m.comparisons(t, p1, p1b, vr, VDD)
    assert [x.parity for x in c] == ["r", "f"] * 10
    assert np.allclose([x.time for x in c], samples, atol=1e-16, rtol=0)
    zeros = {"r": zr, "f": zf}
    assert np.allclose(m.phase_errors(c, zeros), ERRORS, atol=1e-16, rtol=0)


def test_phase_error_uses_each_parity_own_zero():
    t, p1, p1b, vr, _ = loop_waves(ERRORS, 8e-12, -6e-12)
    c = m.comparisons(t, p1, p1b, vr, VDD)
    swapped = m.phase_errors(c, {"r": -6e-12, "f": 8e-12})
    assert not np.allclose(swapped, ERRORS, atol=1e-13, rtol=0)
    with pytest.raises(MeasureError):
        m.phase_errors(c, {"r": 8e-12})
    with pytest.raises(MeasureError):
        m.phase_errors(c, {"r": 8e-12, "f": math.nan})
    with pytest.raises(MeasureError):
        m.phase_errors([], {"r": 0.0, "f": 0.0})


def test_comparisons_sign_of_a_late_sample():
    t, p1, p1b, vr, _ = loop_waves([25e-12, 25e-12, 25e-12, 25e-12], 0.0, 0.0)
    c = m.comparisons(t, p1, p1b, vr, VDD)
    assert all(x.offset == pytest.approx(25e-12, abs=1e-16) for x in c)


def test_comparisons_refuse_a_missing_reference_edge():
    t, p1, p1b, vr, _ = loop_waves(ERRORS[:8], 0.0, 0.0)
    # V_R's second rising edge missing: the nearest rising edge is a period away
    rise = m.crossings(t, vr, VDD / 2, True)[3]
    vr = np.where((t > rise - 100e-12) & (t < rise + T_REF / 2 + 100e-12), 0.0, vr)
    with pytest.raises(MeasureError, match="no V_R edge"):
        m.comparisons(t, p1, p1b, vr, VDD)


def test_comparisons_refuse_a_missing_sampling_edge():
    t, p1, p1b, vr, samples = loop_waves(ERRORS[:8], 0.0, 0.0)
    p1 = np.where((t > samples[2] - 100e-12) & (t < samples[3] + 300e-12), VDD, p1)
    with pytest.raises(MeasureError, match="in a row"):
        m.comparisons(t, p1, p1b, vr, VDD)


def test_comparisons_refuse_flat_signals():
    t = np.arange(0, 5e-9, STEP)
    flat = np.zeros_like(t)
    _, p1, p1b, vr, _ = loop_waves(ERRORS[:4], 0.0, 0.0)
    with pytest.raises(MeasureError):
        m.comparisons(t, flat, flat, flat, VDD)


# FREQUENCY ERROR

def test_freq_error_over_last_16_intervals():
    # the first 20 intervals run 500 ppm fast, the next 8 run 100 ppm slow, the last 8 at 20 ppm
    periods = [m.T_CMP * (1 - 500e-6)] * 20 + [m.T_CMP * (1 + 100e-6)] * 8 + \
        [m.T_CMP * (1 + 20e-6)] * 8
    ts = np.concatenate([[1e-9], 1e-9 + np.cumsum(periods)])
    assert m.freq_error_ppm(ts) == pytest.approx(60.0, abs=1e-6)
    assert m.freq_error_ppm(ts, count=8) == pytest.approx(20.0, abs=1e-6)


def test_freq_error_sign():
    ts = 2e-9 + np.arange(17) * m.T_CMP * (1 - 40e-6)
    assert m.freq_error_ppm(ts) == pytest.approx(-40.0, abs=1e-6)


def test_freq_error_refuses_short_or_bad_input():
    with pytest.raises(MeasureError):
        m.freq_error_ppm(np.arange(16) * m.T_CMP)
    with pytest.raises(MeasureError):
        m.freq_error_ppm([])
    ts = np.arange(17) * m.T_CMP
    ts[5] = math.nan
    with pytest.raises(MeasureError):
        m.freq_error_ppm(ts)


def test_mean_period_cancels_the_parity_skew():
    # f comparisons 3 ps late of r ones, both running 250 ppm slow
    ts = np.arange(5) * m.T_CMP * (1 + 250e-6) + np.array([0, 3e-12, 0, 3e-12, 0])
    assert m.mean_period_ppm(ts) == pytest.approx(250.0, abs=1e-6)
    assert m.mean_period_ppm(ts[:4]) == pytest.approx(250.0, abs=1e-6)
    with pytest.raises(MeasureError):
        m.mean_period_ppm(ts[:2])


# SETTLING

def test_settle_against_imposed_error_last_8():
    e = [25e-12] * 10 + [1e-12, -2e-12, 0.5e-12, 3e-12, -4e-12, 0, 1e-12, 2e-12]
    assert m.settle_pct(e, 25e-12) == pytest.approx(16.0, abs=1e-9)


@pytest.mark.parametrize("tail", [
    [5e-12, 1e-12, 0, 0, 0, 0, 0, -2e-12],
    [-2e-12, 0, 0, 0, 0, 0, 1e-12, 5e-12],
    [-5e-12, 1e-12, 0, 0, 0, 0, 0, 2e-12],
    [2e-12, 0, 0, 0, 0, 0, 1e-12, -5e-12],
])
def test_settle_picks_the_largest_in_either_order(tail):
    e = [-9e-12] * 12 + tail
    assert m.settle_pct(e, 25e-12) == pytest.approx(20.0, abs=1e-9)


def test_settle_is_not_relative_to_the_first_measured_error():
    e = [-1591.5e-12] + [25e-12] * 19
    assert m.settle_pct(e, 25e-12) == pytest.approx(100.0, abs=1e-9)


def test_settle_refuses_short_or_bad_input():
    with pytest.raises(MeasureError):
        m.settle_pct([1e-12] * 7, 25e-12)
    with pytest.raises(MeasureError):
        m.settle_pct([1e-12] * 7 + [math.nan], 25e-12)
    with pytest.raises(MeasureError):
        m.settle_pct([1e-12] * 8, 0.0)


# STEP MATCH

def test_step_match_is_the_largest_gap_over_the_step():
    model = np.array([25.0, 20.0, 12.0, 5.0, 1.0, 0.0]) * 1e-12
    run = model + np.array([0.5, -1.0, 2.5, 0.0, -0.5, 0.0]) * 1e-12
    assert m.step_match_pct(run, model, 25e-12) == pytest.approx(10.0, abs=1e-9)
    assert m.step_match_pct(run, model, 12.5e-12) == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("gaps", [
    [3.0, 0, 0, 0, 0, -1.0],
    [-1.0, 0, 0, 0, 0, 3.0],
    [-3.0, 0, 0, 0, 0, 1.0],
    [1.0, 0, 0, 0, 0, -3.0],
])
def test_step_match_takes_the_largest_gap_in_either_order(gaps):
    model = np.linspace(25, 0, 6) * 1e-12
    assert m.step_match_pct(model + np.array(gaps) * 1e-12, model, 25e-12) == \
        pytest.approx(12.0, abs=1e-9)


def test_step_match_sees_a_model_of_the_wrong_sign():
    model = np.array([25.0, 15.0, 5.0, -2.0]) * 1e-12
    assert m.step_match_pct(-model, model, 25e-12) == pytest.approx(200.0, abs=1e-9)
    assert m.step_match_pct(model, model, -25e-12) == pytest.approx(0.0, abs=1e-12)


def test_step_match_refuses_short_or_bad_input():
    model = [25e-12, 10e-12, 0.0]
    with pytest.raises(MeasureError):
        m.step_match_pct([25e-12, 10e-12], model, 25e-12)
    with pytest.raises(MeasureError):
        m.step_match_pct([25e-12, math.nan, 0.0], model, 25e-12)
    with pytest.raises(MeasureError):
        m.step_match_pct(model, model, 0.0)
    with pytest.raises(MeasureError):
        m.step_match_pct(None, model, 25e-12)


# LOCK FIGURES FROM WAVEFORMS

def test_lock_figures_from_waveforms():
    zr, zf = 5e-12, -7e-12
    errors = [25e-12 * 0.8 ** k for k in range(30)]
    errors[-3] = -2.5e-12
    t, p1, p1b, vr, samples = loop_waves(errors, zr, zf, duty=4e-12)
    c = m.comparisons(t, p1, p1b, vr, VDD)
    r = m.lock_figures(c, {"r": zr, "f": zf}, 25e-12)
    # 16 intervals end on the same parity, so the duty and the two zeros cancel
    ppm = (errors[-1] - errors[-17]) / (16 * m.T_CMP) * 1e6
    assert r["freq_ppm"] == pytest.approx(abs(ppm), rel=1e-6)
    assert r["settle_pct"] == pytest.approx(100 * max(abs(e) for e in errors[-8:]) / 25e-12,
                                            rel=1e-9)
    assert r["settle_pct"] == pytest.approx(10.0, rel=1e-9)
    assert r["start_err_ps"] == pytest.approx(25.0, abs=1e-4)


# START OF THE RUN

def start_comparisons(first_err=25e-12, parity="r"):
    other = "f" if parity == "r" else "r"
    return [m.Comparison(10e-9, parity, first_err + 3e-12, 10e-9),
            m.Comparison(10e-9 + m.T_CMP, other, 0.0, 10e-9 + m.T_CMP)]


def test_start_accepts_the_intended_first_comparison():
    zero = {"r": 3e-12, "f": -1e-12}
    err = m.check_start(start_comparisons(), zero, 25e-12, "r", 10.1e-9)
    assert err == pytest.approx(25e-12, abs=1e-16)


def test_start_pair_judges_each_parity():
    zero = {"r": 3e-12, "f": -1e-12}
    comps = [m.Comparison(10e-9, "r", 27e-12, 10e-9),
             m.Comparison(10e-9 + m.T_CMP, "f", 23.5e-12, 10e-9 + m.T_CMP)]
    # errors 24 and 24.5 ps
    r, f = m.check_start(comps, zero, 25e-12, "r", 10e-9, pair=True)
    assert r == pytest.approx(24e-12, abs=1e-16)
    assert f == pytest.approx(24.5e-12, abs=1e-16)
    # errors 28 and 21 ps average 24.5 ps, but each parity is 3 and 4 ps off: refused either way
    split = [m.Comparison(10e-9, "r", 31e-12, 10e-9),
             m.Comparison(10e-9 + m.T_CMP, "f", 20e-12, 10e-9 + m.T_CMP)]
    with pytest.raises(MeasureError, match=r"first comparison's error \(r\) is 28.00"):
        m.check_start(split, zero, 25e-12, "r", 10e-9, pair=True)
    late = [comps[0], m.Comparison(10e-9 + m.T_CMP, "f", 20e-12, 10e-9 + m.T_CMP)]
    with pytest.raises(MeasureError, match=r"second comparison's error \(f\) is 21.00"):
        m.check_start(late, zero, 25e-12, "r", 10e-9, pair=True)
    # a sign slip on the second parity's zero would read 23.5 - 1 = 22.5 ps
    tight = [comps[0], m.Comparison(10e-9 + m.T_CMP, "f", 24.5e-12, 10e-9 + m.T_CMP)]
    assert m.check_start(tight, zero, 25e-12, "r", 10e-9, pair=True, tol_err=1e-12)[1] == \
        pytest.approx(25.5e-12, abs=1e-16)
    with pytest.raises(MeasureError, match="second comparison"):
        m.check_start(comps[:1], zero, 25e-12, "r", 10e-9, pair=True)
    with pytest.raises(MeasureError, match="parity"):
        m.check_start([comps[0], comps[0]], zero, 25e-12, "r", 10e-9, pair=True)


@pytest.mark.parametrize("case", ["parity", "time", "early", "late", "empty"])
def test_start_refuses_another_first_comparison(case):
    zero = {"r": 3e-12, "f": -1e-12}
    comps, parity, t_first = start_comparisons(), "r", 10e-9
    if case == "parity":
        comps = start_comparisons(parity="f")
    elif case == "time":
        t_first = 10e-9 - m.T_CMP
    elif case == "early":
        comps = start_comparisons(22.9e-12)
    elif case == "late":
        comps = start_comparisons(27.1e-12)
    elif case == "empty":
        comps = []
    with pytest.raises(MeasureError):
        m.check_start(comps, zero, 25e-12, parity, t_first)


def test_period_mean_of_a_rippled_level():
    # 0.7 V with a 20 mV sawtooth each 3.33 ns period, on uneven time points
    t = np.sort(np.concatenate([np.linspace(0, 10e-9, 3001), [1.234e-9, 5.55e-9]]))
    period = 1 / 300e6
    v = 0.7 + 0.02 * ((t / period) % 1.0)
    assert m.period_mean(t, v, 2e-9, 2e-9 + period) == pytest.approx(0.71, abs=1e-5)
    # the window's own length, not a fixed one: half a period from a period's start reads 0.705
    assert m.period_mean(t, v, period, 1.5 * period) == pytest.approx(0.705, abs=1e-5)
    # an instant read would depend on the phase; the mean does not
    assert abs(m.period_mean(t, v, 4e-9, 4e-9 + period) - m.period_mean(t, v, 2e-9, 2e-9 + period)) < 1e-5
    with pytest.raises(MeasureError, match="outside"):
        m.period_mean(t, v, 8e-9, 8e-9 + period)
    with pytest.raises(MeasureError):
        m.period_mean(t, v[:-1], 2e-9, 3e-9)
    with pytest.raises(MeasureError):
        m.period_mean(t, np.where(t > 5e-9, np.nan, v), 2e-9, 3e-9)


def test_detector_error_from_held_output():
    assert m.detector_error(0.25, 1e10) == pytest.approx(25e-12)
    assert m.detector_error(-0.25, 1e10) == pytest.approx(-25e-12)
    with pytest.raises(MeasureError):
        m.detector_error(math.nan, 1e10)
    with pytest.raises(MeasureError):
        m.detector_error(0.25, 0.0)


# VCO BANDS

def bank(n=4):
    # bands 100 MHz/V apart in width so that the narrower band of each pair is known
    rows = []
    for b in range(n):
        f06 = 18.0 + 0.5 * b
        rows.append([f06 - 0.2 - 0.05 * b, f06, f06 + 0.3 + 0.05 * b])
    return np.array(rows)


def test_band_figures_known_bank():
    f = bank()
    r = m.band_figures(f)
    assert r["fmin_ghz"] == pytest.approx(17.8)
    assert r["fmax_ghz"] == pytest.approx(19.95)
    # pair 0-1: shared 18.3 - 18.25 = 0.05 of the narrower 0.5 GHz band: 10 %
    assert r["overlap_pct"] == pytest.approx(10.0)
    assert r["reach_min_mhz"] == pytest.approx(200.0)
    assert r["kvco_min_mhz_per_v"] == pytest.approx(625.0)
    assert r["kvco_max_mhz_per_v"] == pytest.approx(1000.0)


def test_band_overlap_over_the_narrower_band_in_either_order():
    wide_first = np.array([[18.0, 18.5, 19.0], [18.8, 18.9, 19.2]])
    narrow_first = np.array([[18.0, 18.1, 18.4], [18.2, 18.7, 19.2]])
    assert m.band_figures(wide_first)["overlap_pct"] == pytest.approx(50.0)
    assert m.band_figures(narrow_first)["overlap_pct"] == pytest.approx(50.0)


def test_band_overlap_gap_is_negative():
    f = np.array([[18.0, 18.2, 18.4], [18.5, 18.7, 18.9]])
    assert m.band_figures(f)["overlap_pct"] == pytest.approx(-25.0)


def test_band_overlap_takes_the_worst_pair_in_either_order():
    f = np.array([[18.0, 18.2, 18.4], [18.3, 18.5, 18.7], [18.5, 18.7, 18.9]])
    assert m.band_figures(f)["overlap_pct"] == pytest.approx(25.0)
    g = 37.4 - f[::-1, ::-1]
    assert m.band_figures(g)["overlap_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("f,least", [
    ([[18.0, 18.3, 18.4], [18.2, 18.6, 19.0]], 100.0),
    ([[18.0, 18.1, 18.4], [18.2, 18.6, 19.0]], 100.0),
    ([[18.2, 18.6, 19.0], [18.0, 18.3, 18.4]], 100.0),
    ([[18.2, 18.6, 19.0], [18.0, 18.1, 18.4]], 100.0),
])
def test_reach_is_the_least_each_way(f, least):
    assert m.band_figures(f)["reach_min_mhz"] == pytest.approx(least)


def test_reach_falls_when_a_band_tunes_down():
    f = np.array([[18.0, 18.4, 18.8], [18.8, 18.6, 18.4]])
    assert m.band_figures(f)["reach_min_mhz"] == pytest.approx(-200.0)


@pytest.mark.parametrize("f", [
    None, [], [[18.0, 18.2, 18.4]], [[18.0, 18.2], [18.3, 18.5]],
    [[18.0, math.nan, 18.4], [18.3, 18.5, 18.7]], [[18.0, 18.0, 18.0], [18.3, 18.5, 18.7]],
])
def test_band_figures_refuse_bad_input(f):
    with pytest.raises(MeasureError):
        m.band_figures(f)


def test_swing_near_the_output_frequency():
    assert m.swing_near([18.0, 19.1, 19.3, 20.0], [300, 520, 480, 200]) == 480
    assert m.swing_near([18.0, 20.0], [300, 200]) == 200
    with pytest.raises(MeasureError):
        m.swing_near([18.0, 19.2], [300])


def test_kvco_between_two_points():
    assert m.kvco_at(0.6, 19.1e9, 0.7, 19.18e9) == pytest.approx(800e6)
    assert m.kvco_at(0.7, 19.18e9, 0.6, 19.1e9) == pytest.approx(800e6)
    with pytest.raises(MeasureError):
        m.kvco_at(0.6, 19.1e9, 0.6, 19.2e9)


# DETECTOR FIT

def tanh_curve(x0, gain, width_below, width_above, x):
    u = x - x0
    w = np.where(u < 0, width_below, width_above)
    return gain * w * np.tanh(u / w)


def linear_limit(tol=0.1):
    # tanh(u)/u falls to 1 - tol at u = 0.5615 for tol = 0.1
    lo, hi = 1e-6, 3.0
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if math.tanh(mid) / mid > 1 - tol else (lo, mid)
    return lo


def test_detector_fit_slope_zero_and_range():
    x = np.arange(-60e-12, 60.01e-12, 0.25e-12)
    y = tanh_curve(7.3e-12, 1.0e10, 40e-12, 40e-12, x)
    r = m.detector_fit(x, y, span=1e-12)
    assert r["zero"] == pytest.approx(7.3e-12, abs=1e-15)
    assert r["slope"] == pytest.approx(1.0e10, rel=1e-3)
    assert r["range"] == pytest.approx(40e-12 * linear_limit(), abs=0.3e-12)


@pytest.mark.parametrize("below,above", [(20e-12, 60e-12), (60e-12, 20e-12)])
def test_detector_fit_range_is_the_narrower_side(below, above):
    x = np.arange(-80e-12, 80.01e-12, 0.25e-12)
    y = tanh_curve(-3e-12, -2.0e10, below, above, x)
    r = m.detector_fit(x, y, span=1e-12)
    assert r["slope"] == pytest.approx(-2.0e10, rel=1e-3)
    assert r["zero"] == pytest.approx(-3e-12, abs=1e-15)
    assert r["range"] == pytest.approx(20e-12 * linear_limit(), abs=0.3e-12)
    assert r["range_below"] == pytest.approx(below * linear_limit(), abs=0.3e-12)
    assert r["range_above"] == pytest.approx(above * linear_limit(), abs=0.3e-12)


@pytest.mark.parametrize("x,y", [
    (None, [0.0] * 6),
    ([], []),
    ([0, 1, 2, 3, 4, 5], [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]),
    ([0, 1, 2, 3, 4, 5], [-1, -0.5, 0.5, math.nan, 1, 1.5]),
    ([0, 1, 2, 3, 4], [-1, 1, -1, 1, 2]),
    ([0, 2, 1, 3, 4, 5], [-2, -1, 0.5, 1, 2, 3]),
])
def test_detector_fit_refuses_bad_input(x, y):
    with pytest.raises(MeasureError):
        m.detector_fit(x, y, span=1.5)


# RUN FIGURES AND COLUMNS

def test_figure_and_column_refuse_missing_values():
    with pytest.raises(MeasureError, match="K_t"):
        m.figure({"zero": 1.0}, "K_t", "detpath")
    with pytest.raises(MeasureError):
        m.figure({"K_t": math.nan}, "K_t")
    with pytest.raises(MeasureError, match="v\\(xdut.vr\\)"):
        m.column({"time": np.zeros(3)}, "v(xdut.vr)")
    assert m.figure({"K_t": 2.5}, "K_t") == 2.5


# DETECTOR SLAVES

def slave_wave(retention, delay, step, partial=0.5, period=1 / 300e6, t_step=15.1e-9):
    t = np.arange(0, 60e-9, 2e-12)
    p1 = np.where((t % period) < period / 2, 1.2, 0.0)
    falls = np.arange(period / 2, 60e-9, period)
    slave = np.full(t.shape, 0.55)
    value = 0.55
    for k, tf in enumerate(falls[falls > t_step]):
        master = 0.55 + step * (partial if k == 0 else 1.0)
        new = retention * value + (1 - retention) * master
        ramp = np.clip((t - (tf + delay)) / 40e-12 + 0.5, 0, 1)
        slave = np.where(t >= tf + delay - 20e-12, value + (new - value) * ramp, slave)
        value = new
    return t, p1, slave


@pytest.mark.parametrize("retention,delay,step", [(0.3, 0.5e-9, 0.1), (0.45, 0.25e-9, -0.1)])
def test_retention_and_delay_of_a_slave(retention, delay, step):
    t, p1, slave = slave_wave(retention, delay, step)
    r, d = m.retention_delay(t, p1, slave, 1.2, 15.1e-9)
    assert r == pytest.approx(retention, abs=1e-3)
    assert d == pytest.approx(delay, abs=3e-12)


def test_retention_takes_a_repeated_time_point():
    t, p1, slave = slave_wave(0.3, 0.5e-9, 0.1)
    t, p1, slave = (np.insert(x, 5000, x[5000]) for x in (t, p1, slave))
    r, _ = m.retention_delay(t, p1, slave, 1.2, 15.1e-9)
    assert r == pytest.approx(0.3, abs=1e-3)


def test_retention_refuses_a_still_slave():
    t, p1, _ = slave_wave(0.3, 0.5e-9, 0.1)
    with pytest.raises(MeasureError):
        m.retention_delay(t, p1, np.full(t.shape, 0.6), 1.2, 15.1e-9)
    with pytest.raises(MeasureError):
        m.retention_delay(t, p1, np.full(t.shape, 0.6), 1.2, 55e-9)
