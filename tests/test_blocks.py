import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


# ROWS
def test_rows_read_each_named_row():
    text = "junk\nrow_current_c0 -1 0 2.5\nrow_current_c1 -2 0 5\nrow_sink_c0 3\n"
    table = blocks.rows(text, "current")
    assert sorted(table) == ["current_c0", "current_c1"]
    assert table["current_c1"].tolist() == [-2, 0, 5]


def test_rows_refuse_a_repeated_or_garbled_row():
    with pytest.raises(MeasureError):
        blocks.rows("row_a 1 2\nrow_a 3 4\n", "")
    with pytest.raises(MeasureError):
        blocks.rows("row_a 1 nope\n", "")
    with pytest.raises(MeasureError):
        blocks.row({"a": np.array([1.0, 2.0])}, "a", 3)
    with pytest.raises(MeasureError):
        blocks.row({}, "a", 2)


def test_worst_keeps_the_sign_in_either_order():
    assert blocks.worst([1.0, -3.0, 2.0]) == -3.0
    assert blocks.worst([2.0, -3.0, 1.0]) == -3.0
    assert blocks.worst([-1.0, 4.0, -3.0]) == 4.0
    with pytest.raises(MeasureError):
        blocks.worst([])


# GM
def gm_rows(scale=1.0):
    return {f"current_c{k}": np.array([20.0 * (1 + k / 16) * scale * v for v in blocks.GM_VD])
            for k in range(blocks.CODES)}


def test_gm_table_in_amperes_per_code():
    vd, current = blocks.gm_table(gm_rows())
    assert vd[0] == -0.8 and vd[-1] == 0.8 and len(vd) == 17
    assert current[16][-1] == pytest.approx(2 * 20e-6 * 0.8)
    assert current[0][0] == pytest.approx(-20e-6 * 0.8)


def test_gm_table_refuses_a_missing_code_or_a_reversed_sign():
    table = gm_rows()
    del table["current_c40"]
    with pytest.raises(MeasureError):
        blocks.gm_table(table)
    with pytest.raises(MeasureError):
        blocks.gm_table(gm_rows(scale=-1.0))


def offset_rows(code, current_ua):
    return {f"offset_c{code}": np.array(current_ua, float)}


def test_gm_offset_is_the_current_over_gm_and_kt():
    table = offset_rows(13, [0.2, 0.1, 0.0, -0.1, -0.2, -0.3, -0.4, -0.5, -0.55])
    assert blocks.gm_offset(table, 13, 50e-6, 10e9) == pytest.approx(-1.1e-12)
    assert blocks.gm_offset(table, 13, 100e-6, 10e9) == pytest.approx(-0.55e-12)
    assert blocks.gm_offset(table, 13, 50e-6, 5e9) == pytest.approx(-2.2e-12)


def test_gm_offset_keeps_the_worst_with_its_sign_in_either_order():
    values = [0.9, 0.1, 0.0, -0.1, -0.2, -0.3, -0.4, -0.5, -0.6]
    for row in (values, values[::-1]):
        assert blocks.gm_offset(offset_rows(5, row), 5, 50e-6, 10e9) == pytest.approx(1.8e-12)
    flipped = [-v for v in values]
    assert blocks.gm_offset(offset_rows(5, flipped), 5, 50e-6, 10e9) == pytest.approx(-1.8e-12)


def test_gm_offset_reads_the_trimmed_code_only():
    table = {**offset_rows(12, [5.0] * 9), **offset_rows(13, [0.1] * 9)}
    assert blocks.gm_offset(table, 13, 50e-6, 10e9) == pytest.approx(0.2e-12)


def test_gm_offset_refuses_a_missing_short_or_garbled_row():
    with pytest.raises(MeasureError):
        blocks.gm_offset(offset_rows(12, [0.1] * 9), 13, 50e-6, 10e9)
    with pytest.raises(MeasureError):
        blocks.gm_offset(offset_rows(13, [0.1] * 8), 13, 50e-6, 10e9)
    with pytest.raises(MeasureError):
        blocks.gm_offset(offset_rows(13, [0.1] * 8 + [float("nan")]), 13, 50e-6, 10e9)
    with pytest.raises(MeasureError):
        blocks.gm_offset(offset_rows(13, [0.1] * 9), 13, 0.0, 10e9)
    with pytest.raises(MeasureError):
        blocks.gm_offset(offset_rows(13, [0.1] * 9), 13, 50e-6, -10e9)


def edge_rows(low, high, current=30.0):
    vo = np.array(blocks.GM_VO)
    source = current * np.clip((high + 0.1 - vo) / 0.1, 0, 1)    # halves at high + 0.05
    sink = -current * np.clip((vo - (low - 0.1)) / 0.1, 0, 1)    # halves at low - 0.05
    return source, sink


def test_output_range_ends_where_the_current_halves():
    source, sink = edge_rows(0.25, 0.95)
    low, high = blocks.output_range(blocks.GM_VO, [source], [sink], 0.6)
    assert low == pytest.approx(0.20, abs=1e-6)
    assert high == pytest.approx(1.00, abs=1e-6)


def test_output_range_takes_the_narrowest_code_in_either_order():
    a, b = edge_rows(0.25, 0.95), edge_rows(0.35, 0.85, current=300.0)
    for first, second in ((a, b), (b, a)):
        low, high = blocks.output_range(blocks.GM_VO, [first[0], second[0]],
                                        [first[1], second[1]], 0.6)
        assert low == pytest.approx(0.30, abs=1e-6)
        assert high == pytest.approx(0.90, abs=1e-6)


def test_output_range_refuses_a_dead_side():
    source, sink = edge_rows(0.25, 0.95)
    with pytest.raises(MeasureError):
        blocks.output_range(blocks.GM_VO, [source], [-sink], 0.6)


# DETECTOR
OFFSETS = np.array([-150, -100, -70, -45, -25, -12, 0, 12, 25, 45, 70, 100, 150]) * 1e-12


def master(x, slope, linear=40e-12, limit=0.15):
    edge = slope * linear
    if abs(x) <= linear:
        return slope * x
    return math.copysign(edge + (limit - edge) * math.tanh(slope * (abs(x) - linear)
                                                           / (limit - edge)), x)


def detector_rows(kr=3e9, kf=2e9, zero=40e-12, duty=6e-12, vcm=0.62):
    rows = []
    for offset in OFFSETS:
        xr, xf = zero + offset, zero + duty + offset
        rows.append([xr, vcm + master(offset, kr), xf, vcm - master(offset, kf)])
    return np.array(rows)


def test_detector_fit_per_parity():
    sides, vcm = blocks.detector_fit(detector_rows(), 1.2)
    assert vcm == pytest.approx(0.62, abs=1e-6)
    assert sides["rise"]["kt_v_per_s"] == pytest.approx(6e9, rel=1e-3)
    assert sides["fall"]["kt_v_per_s"] == pytest.approx(4e9, rel=1e-3)
    assert sides["rise"]["zero_s"] == pytest.approx(40e-12, abs=0.01e-12)
    assert sides["fall"]["zero_s"] == pytest.approx(46e-12, abs=0.01e-12)
    assert sides["rise"]["linear_s"] == pytest.approx(45e-12)
    assert sides["fall"]["linear_s"] == pytest.approx(70e-12)
    assert sides["rise"]["saturation_v"] == pytest.approx(0.15, rel=0.01)
    assert sides["fall"]["saturation_v"] == pytest.approx(0.15, rel=0.01)


def test_detector_fit_in_either_row_order_and_with_the_slopes_swapped():
    rows = detector_rows(kr=2e9, kf=3e9)[::-1]
    sides, _ = blocks.detector_fit(rows, 1.2)
    assert sides["rise"]["kt_v_per_s"] == pytest.approx(4e9, rel=1e-3)
    assert sides["fall"]["kt_v_per_s"] == pytest.approx(6e9, rel=1e-3)


def test_detector_fit_refuses_a_reversed_or_short_sweep():
    rows = detector_rows()
    with pytest.raises(MeasureError):
        blocks.detector_fit(rows[:, [0, 3, 2, 1]], 1.2)
    with pytest.raises(MeasureError):
        blocks.detector_fit(rows[:5], 1.2)
    with pytest.raises(MeasureError):
        blocks.detector_fit(rows[:, :3], 1.2)


def detector_wave(shift=40e-12, slope=3e9):
    period = 1 / 300e6
    t = np.arange(0, 12 * 4 * period + 7 * period, 2e-12)
    st = np.zeros(t.shape)
    va, vb = np.full(t.shape, 0.6), np.full(t.shape, 0.6)
    for k, offset in enumerate(OFFSETS):
        begin = 0 if k == 0 else (3 + 4 * k) * period
        end = (7 + 4 * k) * period
        here = (t >= begin) & (t < end)
        st[here] = offset
        settle = here & (t >= begin + 1.5 * period)
        va[settle], vb[settle] = 0.6 + slope * (offset + shift - 40e-12), 0.6 - 2e9 * offset
    vr = 0.6 + 0.6 * np.sin(2 * np.pi * 300e6 * t)                 # rising mid-crossing at 0
    phase = 2 * np.pi * 300e6 * (t - shift - st)
    p1 = 0.6 * (1 + np.tanh(40 * np.sin(phase - np.pi)))          # falls shift + st after V_R
    p1b = 0.6 * (1 - np.tanh(40 * np.sin(phase - np.pi)))
    return t, vr, p1, p1b, va, vb, st * 1e12


def test_detector_levels_time_each_sample_against_its_edge():
    levels = blocks.detector_levels(*detector_wave(), 1.2)
    assert levels.shape == (13, 4)
    assert levels[:, 0] == pytest.approx(OFFSETS + 40e-12, abs=0.5e-12)
    assert levels[:, 2] == pytest.approx(OFFSETS + 40e-12, abs=0.5e-12)
    assert levels[6, 1] == pytest.approx(0.6, abs=1e-6)
    assert levels[12, 1] == pytest.approx(0.6 + 3e9 * 150e-12, abs=1e-6)
    assert levels[12, 3] == pytest.approx(0.6 - 2e9 * 150e-12, abs=1e-6)


def test_detector_levels_refuse_a_missing_reference():
    t, vr, p1, p1b, va, vb, st = detector_wave()
    with pytest.raises(MeasureError):
        blocks.detector_levels(t, np.zeros(t.shape), p1, p1b, va, vb, st, 1.2)


def test_saturation_recovers_the_model_curve():
    kt, linear, limit = 8e9, 40e-12, 0.6
    for s in (0.25, 0.4):
        edge = kt / 2 * linear
        x = 150e-12
        y = edge + (s - edge) * math.tanh(kt / 2 * (x - linear) / (s - edge))
        assert blocks.saturation(kt, linear, x, y, limit) == pytest.approx(s, rel=1e-6)
        assert blocks.saturation(kt, linear, -x, -y, limit) == pytest.approx(s, rel=1e-6)
    with pytest.raises(MeasureError):
        blocks.saturation(kt, linear, 20e-12, 0.1, limit)


# STANDBY
def test_droop_near_the_lock_point_keeps_the_worst_with_its_sign():
    rising = np.linspace(4.0, -0.4, 9)          # nA on 0.2 to 1.0 V
    flat = np.full(9, 0.05)
    for rows in ([rising, flat], [flat, rising]):
        assert blocks.droop_near(rows, 0.6) == pytest.approx(4.0 - 4.4 * (0.5 - 0.2) / 0.8)
        assert blocks.droop_near(rows, 0.9) == pytest.approx(4.0 - 4.4 * (0.8 - 0.2) / 0.8)
    assert blocks.droop_near([-rising], 0.3) == pytest.approx(-4.0)


# GM'S POLE
def test_gm_lag_of_one_pole_by_hand():
    # 0.1 mS behind one pole at 1 ns, at 10 MHz: w tau = 0.06283, so
    # y = 0.1 mS / (1 + 0.003948) - j 0.1 mS x 0.06283 / 1.003948 = 99.607 - j 6.2584 uS
    lag = blocks.gm_lag([99.607, 99.607], [-6.2584, 6.2584])
    assert lag[0] == pytest.approx(1.0e-9, rel=1e-4)
    assert lag[1] == pytest.approx(-1.0e-9, rel=1e-4)
    assert blocks.gm_lag([99.607], [-6.2584], f_hz=20e6)[0] == pytest.approx(0.5e-9, rel=1e-4)


@pytest.mark.parametrize("y_re, y_im", [(None, [-1.0]), ([1.0, float("nan")], [-1.0, -1.0]),
                                        ([1.0, 2.0], [-1.0]), ([-99.6], [6.26]), ([0.0], [-1.0])])
def test_gm_lag_refuses_a_missing_or_wrong_reading(y_re, y_im):
    with pytest.raises(MeasureError):
        blocks.gm_lag(y_re, y_im)


# COMPARATOR
def test_comparator_ratio_and_offset_signs():
    alpha, offset = blocks.comparator_ratio(0.4 * 0.25 + 0.005, -0.4 * 0.25 + 0.005)
    assert alpha == pytest.approx(0.25)
    assert offset == pytest.approx(0.005)
    alpha, offset = blocks.comparator_ratio(0.4 * 0.25 - 0.005, -0.4 * 0.25 - 0.005)
    assert offset == pytest.approx(-0.005)
    with pytest.raises(MeasureError):
        blocks.comparator_ratio(None, -0.1)
    with pytest.raises(MeasureError):
        blocks.comparator_ratio(-0.1, 0.1)


# RESTART
def test_restart_spread_against_the_locked_place_in_either_order():
    half = blocks.T_VCO / 2
    for offsets in ([100e-12, 50e-12], [50e-12, 100e-12]):
        low, high = blocks.restart_spread(offsets, 60e-12)
        assert low == pytest.approx(-10e-12 - half)
        assert high == pytest.approx(40e-12 + half)
    with pytest.raises(MeasureError):
        blocks.restart_spread([], 0.0)


# VCO
def tank(band, v, spread=0.0):
    inductance, c0, unit = 200e-12, 250e-15, 3.0e-15
    varactor = 40e-15 * v * (1 + spread * band / 31)
    return 1 / (2 * math.pi * math.sqrt(inductance * (c0 + unit * band + varactor)))


def test_vco_table_follows_the_tank_equation():
    vmid = 0.6
    f_vmid = [tank(b, vmid) for b in range(32)]
    shape = {b: {v: tank(b, v) for v in (0.2, 0.4, 0.6, 0.8, 1.0)} for b in (0, 16, 31)}
    axis, table, _ = blocks.vco_table(f_vmid, shape, vmid, points=(0.2, 0.4, 0.8, 1.0))
    assert axis == [0.2, 0.4, 0.6, 0.8, 1.0]
    for b in (0, 7, 23, 31):
        for v, f in zip(axis, table[b]):
            assert f == pytest.approx(tank(b, v), rel=1e-9)


def test_vco_table_interpolates_a_band_dependent_varactor():
    vmid = 0.57
    f_vmid = [tank(b, vmid, 0.2) for b in range(32)]
    shape = {b: {v: tank(b, v, 0.2) for v in (0.2, 0.4, 0.8, 1.0)} for b in (0, 31)}
    for b in shape:
        shape[b][vmid] = f_vmid[b]
    axis, table, _ = blocks.vco_table(f_vmid, shape, vmid, points=(0.2, 0.4, 0.8, 1.0))
    assert axis == [0.2, 0.4, 0.57, 0.8, 1.0]
    assert table[16][0] == pytest.approx(tank(16, 0.2, 0.2), rel=2e-4)
    assert table[16][0] != pytest.approx(tank(16, 0.2), rel=2e-4)


def test_vco_table_refuses_a_missing_point():
    f_vmid = [tank(b, 0.6) for b in range(32)]
    shape = {b: {v: tank(b, v) for v in (0.2, 0.4, 0.6, 0.8)} for b in (0, 31)}
    with pytest.raises(MeasureError):
        blocks.vco_table(f_vmid, shape, 0.6, points=(0.2, 0.4, 0.8, 1.0))
    with pytest.raises(MeasureError):
        blocks.vco_table(f_vmid, {0: shape[0]}, 0.6)


# BANK
BANK_CAPS = [3.1e-15, 5.9e-15, 12.2e-15, 23.8e-15, 48.3e-15]   # not quite binary


def lossy_tank(band, r=5.0, inductance=200e-12, c0=250e-15):
    c = c0 + sum(BANK_CAPS[i] for i in range(5) if band >> i & 1)
    return math.sqrt(1 / (inductance * c) - (r / inductance) ** 2) / (2 * math.pi)


@pytest.mark.parametrize("r", [0.0, 5.0, 8.0])
def test_bank_fit_gives_every_band_of_a_lossy_tank(r):
    table, miss = blocks.bank_fit({b: lossy_tank(b, r) for b in blocks.BANK_BANDS})
    assert len(table) == 32
    for b in range(32):
        assert table[b] == pytest.approx(lossy_tank(b, r), abs=1e3)
    assert miss < 1e3


def test_bank_fit_is_not_the_lossless_sum_of_bits():
    # the loss bends 1/f^2 away from a sum over bits by tens of MHz at band 31
    table, _ = blocks.bank_fit({b: lossy_tank(b) for b in blocks.BANK_BANDS})
    inverse = {b: 1 / lossy_tank(b) ** 2 for b in (0, 1, 2, 4, 8, 16)}
    added = inverse[0] + sum(inverse[1 << i] - inverse[0] for i in range(5))
    assert abs(1 / math.sqrt(added) - table[31]) > 20e6
    assert table[31] == pytest.approx(lossy_tank(31), abs=1e3)


@pytest.mark.parametrize("band,error", [(15, 40e6), (15, -40e6), (28, 40e6), (0, -40e6)])
def test_bank_fit_refuses_a_band_off_the_tank(band, error):
    f = {b: lossy_tank(b) for b in blocks.BANK_BANDS}
    f[band] += error
    with pytest.raises(MeasureError, match="misses a band"):
        blocks.bank_fit(f)
    with pytest.raises(MeasureError, match="misses a band"):
        blocks.bank_fit(dict(reversed(list(f.items()))))


def test_bank_fit_refuses_missing_or_garbled_bands():
    f = {b: lossy_tank(b) for b in blocks.BANK_BANDS}
    with pytest.raises(MeasureError):
        blocks.bank_fit({b: f[b] for b in (0, 1, 2, 4, 8, 16)})
    with pytest.raises(MeasureError, match="bit apart"):
        blocks.bank_fit({b: lossy_tank(b) for b in (0, 1, 2, 4, 7, 24, 25, 31)})
    with pytest.raises(MeasureError):
        blocks.bank_fit(dict(f, **{"15": lossy_tank(15)}))
    with pytest.raises(MeasureError):
        blocks.bank_fit({**f, 15: float("nan")})
    with pytest.raises(MeasureError):
        blocks.bank_fit({**f, 32: lossy_tank(0)})
    with pytest.raises(MeasureError):
        blocks.bank_fit({})


# DECKS AGAINST THE BENCH
def deck_lines(name):
    return blocks.deck_text(name).replace("\n+", " ").splitlines()


def test_dspd_step_deck_steps_where_the_bench_reads():
    lev = next(ln for ln in deck_lines("dspd_step") if ln.startswith("Vlev "))
    times = [float(x.rstrip("n")) * 1e-9 for x in lev.split("PWL(")[1].split()[0::2]]
    assert times[2] == pytest.approx(measure.STEP_TIMES[0])
    assert times[4] == pytest.approx(measure.STEP_TIMES[1])
    tran = next(ln for ln in deck_lines("dspd_step") if ln.startswith("tran "))
    assert float(tran.split()[2].rstrip("n")) * 1e-9 == pytest.approx(measure.STEP_STOP)


def test_detchar_and_gm_decks_match_the_bench():
    tran = [ln for ln in deck_lines("detchar") if ln.startswith("tran ")][-1]
    assert float(tran.split()[2].rstrip("n")) * 1e-9 == pytest.approx(blocks.DETCHAR_STOP)
    st = next(ln for ln in deck_lines("detchar") if ln.startswith("Vst "))
    levels = [float(x) for x in st.split("PWL(")[1].rstrip(")").split()[1::2]]
    assert sorted(set(levels)) == [-150, -100, -70, -45, -25, -12, 0, 12, 25, 45, 70, 100, 150]
    sweep = next(ln for ln in deck_lines("gm_fit") if ln.strip().startswith("dc Vd "))
    low, high, step = (float(x) for x in sweep.split()[2:5])
    assert blocks.GM_VD == pytest.approx(list(np.arange(low, high + step / 2, step)))
    lines = deck_lines("gm_fit")
    at = next(i for i, ln in enumerate(lines) if "echo row_offset_c" in ln)
    sweep = next(ln for ln in reversed(lines[:at]) if ln.strip().startswith("dc Vo "))
    low, high, step = (float(x) for x in sweep.split()[2:5])
    assert blocks.LEAK_VCTRL == pytest.approx(list(np.arange(low, high + step / 2, step)))


def test_restart_deck_holds_pol_and_stops_where_the_bench_reads():
    for pol in (0, 1):
        text = blocks.restart_deck(pol)
        assert f".param pol={pol}\n" in text and f".param pol={1 - pol}\n" not in text
        assert "echo t_p1_s" in text and "echo t_vr_s" in text and "echo t_end" in text
    tran = next(ln for ln in deck_lines("restart_first") if ln.startswith("tran "))
    assert float(tran.split()[2].rstrip("n")) * 1e-9 == pytest.approx(blocks.RESTART_STOP)


def test_detector_fit_refuses_a_sample_off_its_line_beside_the_zero():
    rows = detector_rows()
    near = np.argmin(np.abs(rows[:, 0] - 52e-12))          # the level 12 ps after the zero
    rows[near, 1] = 0.62 + 2 * 3e9 * 12e-12
    with pytest.raises(MeasureError):
        blocks.detector_fit(rows, 1.2)
