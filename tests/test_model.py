import copy
import json
import math
import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import model  # noqa: E402
from model import plant  # noqa: E402
from model.__main__ import main  # noqa: E402

# TEST LOOP
# K_t 0.75e10 V/s on both parities (SR_R 3.75 V/ns), linear to 40 ps, 0.3 V saturation;
# r 0.29; slave delay 0.3 ns; Gm codes 0.04 mS x 1.062^k, compressed as 1.5 V x tanh(vd / 1.5 V);
# 32 bands 75 MHz apart, band 16 at 19.2 GHz at 0.6 V, K_VCO 500 MHz/V; R 2 kohm, C 45 pF,
# C2 0.5 pF; restart within +-100 ps.
KT = 0.75e10
GM_LOW = 0.04e-3
GM_STEP = 1.062
KVCO = 500e6
R, C, C2 = 2e3, 45e-12, 0.5e-12
RETENTION = 0.29
DELAY = 0.3e-9


def gm_of(code):
    return GM_LOW * GM_STEP ** code


def make_fit(kt=KT, kvco=KVCO, retention=RETENTION, delay=DELAY, bands=32, kvco_of_band=None):
    vd = [round(-0.8 + 0.05 * j, 3) for j in range(33)]
    current = [[1.5 * gm_of(k) * math.tanh(v / 1.5) for v in vd] for k in range(32)]
    vctrl = [0.2, 0.6, 1.0]
    slopes = kvco_of_band or [kvco] * bands
    f = [[19.2e9 + 75e6 * (b - bands // 2) + slopes[b] * (v - 0.6) for v in vctrl]
         for b in range(bands)]
    side = {"kt_v_per_s": kt, "zero_s": 0.0, "linear_s": 40e-12, "saturation_v": 0.3}
    return {"corner": "test",
            "dspd": {"vcm_v": 0.6, "retention": retention, "slave_delay_s": delay,
                     "rise": dict(side), "fall": dict(side)},
            "gm": {"vd_v": vd, "current_a": current, "vctrl_min_v": 0.2, "vctrl_max_v": 1.0,
                   "cout_f": 0.0, "hold_leak_a": 0.75e-9, "lag_s": [0.0] * 32,
                   "gout_s": [0.0] * 32},
            "lpf": {"r_ohm": R, "c_f": C, "c2_f": C2, "vmid_v": 0.6},
            "vco": {"vctrl_v": vctrl, "f_hz": f},
            "restart": {"error_min_s": -100e-12, "error_max_s": 100e-12},
            "standby": {"vctrl_slope_v_per_s": -2e3},
            "cmp": {"alpha": 0.25, "offset_v": 0.0}}


# DETECTOR
def test_holds_flat_at_10mhz_for_the_papers_values():
    # 250 MHz reference, C1 100 fF, C3 40 fF
    r = 40 / 140
    at_10 = 20 * math.log10(abs(model.detector_response(10e6, r, 250e6)))
    at_100 = 20 * math.log10(abs(model.detector_response(100e6, r, 250e6)))
    assert abs(at_10) < 1.0
    assert at_100 < -1.0
    assert abs(model.detector_response(0.0, r, 250e6)) == pytest.approx(1.0)


def test_holds_with_retention_swapped_are_not_flat():
    r = 100 / 140
    assert 20 * math.log10(abs(model.detector_response(10e6, r, 250e6))) < -1.0


def test_detector_sample_follows_each_edge():
    det = model.Detector(model.check_fit(make_fit()))
    # rising edge at 0, falling edge at one comparison; 10 ps late reads +K_t/2 x 10 ps on C1
    assert det.reference(10e-12) == pytest.approx(KT / 2 * 10e-12)
    assert det.reference(model.T_CMP + 10e-12) == pytest.approx(-KT / 2 * 10e-12)
    assert det.output(10e-12) == pytest.approx(KT * 10e-12)
    assert det.reference(model.T_CMP / 2) == pytest.approx(0.3, rel=0.02)


# LOOP BY HAND
def test_low_loop_matches_the_type_two_formulas():
    # C 4.5 nF and R 316 ohm put the loop near 0.4 MHz, where the sampling is negligible:
    #   A = K_t Gm K_VCO / f_out,  L(s) = A (1 + s R C) / (s^2 C)
    #   wn = sqrt(A / C),  zeta = R / 2 sqrt(A C)
    #   f_3dB = fn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1))
    #   wc^2 = (A^2 R^2 + sqrt(A^4 R^4 + 4 A^2 / C^2)) / 2
    #   PM = atan(wc R C) - atan(wc R C C2 / (C + C2)) - wc (T/2 + r T / (1 - r) + d)
    r_low, c_low = 316.0, 4.5e-9
    fit = make_fit()
    fit["lpf"].update(r_ohm=r_low, c_f=c_low)
    result = model.figures(model.loop_at(fit, 16, 0))

    a = KT * gm_of(0) * KVCO / model.F_OUT
    wn = math.sqrt(a / c_low)
    zeta = r_low / 2 * math.sqrt(a * c_low)
    bw = wn / (2 * math.pi) * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    wc = math.sqrt((a ** 2 * r_low ** 2 + math.sqrt(a ** 4 * r_low ** 4 + 4 * a ** 2 / c_low ** 2)) / 2)
    delay = model.T_REF / 2 + RETENTION / (1 - RETENTION) * model.T_REF + DELAY
    series = c_low * C2 / (c_low + C2)
    pm = math.degrees(math.atan(wc * r_low * c_low) - math.atan(wc * r_low * series) - wc * delay)

    assert result["stable"]
    assert result["bw_hz"] == pytest.approx(bw, rel=0.015)
    assert result["crossover_hz"] == pytest.approx(wc / (2 * math.pi), rel=0.005)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.2)


def test_planning_loop_at_10mhz():
    # R 2 kohm, C 45 pF, C2 0.5 pF, the holds and slave pole with a 0.6 ns slave delay, Gm set
    # for exactly 10 MHz: PM about 63.6 deg, 60.4 deg with R and C 10 % low, crossover 6.6 MHz
    fit = make_fit(delay=0.6e-9)
    base = model.loop_at(fit, 16, 0)
    gm = brentq(lambda g: model.figures(replace(base, gm=g))["bw_hz"] - 10e6, 2e-5, 5e-4,
                xtol=1e-10)
    nominal = model.figures(replace(base, gm=gm))
    low = model.figures(replace(base, gm=gm, r=0.9 * R, c=0.9 * C))
    assert nominal["pm_deg"] == pytest.approx(63.6, abs=1.0)
    assert low["pm_deg"] == pytest.approx(60.4, abs=1.0)
    assert nominal["crossover_hz"] == pytest.approx(6.6e6, abs=0.2e6)
    assert gm * KT * KVCO == pytest.approx(1.05e-4 * 0.75e10 * 500e6, rel=0.03)


@pytest.mark.parametrize("kt, kvco, scale, gm", [(1.0e10, 780e6, 1.1, 0.047e-3),
                                                  (0.5e10, 369e6, 0.9, 0.231e-3)])
def test_gm_range_for_a_10mhz_loop(kt, kvco, scale, gm):
    # the ends of the Gm range: K_t 0.5 to 1.0e10 V/s, K_VCO 369 to 780 MHz/V, R and C +-10 %
    base = replace(model.loop_at(make_fit(kt=kt, kvco=kvco, delay=0.6e-9), 16, 0),
                   r=scale * R, c=scale * C)
    needed = brentq(lambda g: model.figures(replace(base, gm=g))["bw_hz"] - 10e6, 1e-5, 1e-3,
                    xtol=1e-10)
    assert needed == pytest.approx(gm, rel=0.03)


def test_trim_picks_the_code_nearest_10mhz():
    fit = make_fit()
    code, bw = model.trim_code(fit, 16)
    assert code == 16
    assert bw == pytest.approx(9.76e6, rel=0.01)
    below = model.figures(model.loop_at(fit, 16, code - 1))["bw_hz"]
    above = model.figures(model.loop_at(fit, 16, code + 1))["bw_hz"]
    assert below < bw < above and below < 10e6 < above
    assert abs(math.log(bw / 10e6)) <= min(abs(math.log(below / 10e6)), abs(math.log(above / 10e6)))


# GM'S POLE AND OUTPUT CONDUCTANCE
@pytest.mark.parametrize("lag", [1e-9, 2e-9])
def test_gm_pole_takes_its_phase_at_the_crossover(lag):
    # one pole at 1 / (2 pi 1 ns) takes atan(2 pi 6.6 MHz x 1 ns) = 2.375 deg and 0.09 % of the
    # gain at 6.6 MHz; at 2 ns 4.741 deg and 0.34 %
    by_hand = {1e-9: (-2.375, 0.99914), 2e-9: (-4.741, 0.99658)}
    base = model.loop_at(make_fit(), 16, 16)
    ratio = (model.loop.gain(model.open_loop(replace(base, lag=lag)), 6.6e6)
             / model.loop.gain(model.open_loop(base), 6.6e6))
    assert math.degrees(np.angle(ratio)) == pytest.approx(by_hand[lag][0], abs=0.005)
    assert abs(ratio) == pytest.approx(by_hand[lag][1], abs=1e-4)


def test_gm_output_conductance_sits_across_c2():
    # 10 uS beside C2 0.5 pF and 2 kohm + 45 pF, at 1 kHz: Y = 10 uS + j 0.2859 uS, so
    # |Z| = 99.96 kohm at -1.6375 deg, where the filter alone is 3.54 Mohm at -90 deg
    from model.loop import plant_matrices
    a, b, c = plant_matrices(replace(model.loop_at(make_fit(), 16, 16), gout=10e-6))
    z = np.linalg.solve(2j * math.pi * 1e3 * np.eye(len(b)) - a, b)[0]
    assert abs(z) == pytest.approx(99.96e3, rel=2e-4)
    assert math.degrees(np.angle(z)) == pytest.approx(-1.6375, abs=0.001)


def test_gm_pole_and_conductance_are_the_codes_own():
    fit = make_fit()
    fit["gm"]["lag_s"][16] = 0.8e-9
    fit["gm"]["gout_s"][16] = 5e-6
    fit["gm"]["lag_s"][17] = -0.3e-9
    loops = [model.loop_at(fit, 16, k) for k in (15, 16, 17)]
    assert [(x.lag, x.gout) for x in loops] == [(0.0, 0.0), (0.8e-9, 5e-6), (0.0, 0.0)]
    pm = [model.figures(x)["pm_deg"] for x in (replace(loops[1], lag=0.0), loops[1])]
    assert pm[1] == pytest.approx(pm[0] - 1.9, abs=0.1)


@pytest.mark.parametrize("key, value", [("lag_s", [0.0] * 31), ("gout_s", [-1e-6] + [0.0] * 31),
                                        ("lag_s", [2e-9] * 31 + [2e-6]), ("gout_s", None)])
def test_gm_pole_rows_are_checked(key, value):
    fit = make_fit()
    fit["gm"][key] = value
    with pytest.raises(model.FitError):
        model.check_fit(fit)


@pytest.mark.parametrize("kvco_of_band", [[780e6, 600e6, 500e6, 369e6], [369e6, 500e6, 600e6, 780e6]])
def test_margin_takes_the_worst_band_in_either_order(kvco_of_band):
    fit = make_fit(bands=4, kvco_of_band=kvco_of_band)
    margin, band, _, code = model.code_margin(fit)
    codes = [model.trim_code(fit, b, v)[0] for b in range(4) for v in (0.2, 0.6, 1.0)]
    assert margin == min(min(k, 31 - k) for k in codes)
    assert kvco_of_band[band] == 780e6
    assert code == min(codes)


# TIME DOMAIN
def test_plant_small_step_matches_the_z_domain_loop():
    fit = make_fit()
    errors = model.phase_step(fit, 16, 16, 5e-12, 80)
    linear = model.linear_phase_step(model.loop_at(fit, 16, 16), 5e-12, 80)
    assert errors[0] == pytest.approx(5e-12, abs=1e-15)
    assert np.max(np.abs(errors - linear)) < 0.01 * 5e-12
    assert errors[25] < 0.5e-12 and errors[40] < 0


# the loop bench's start: slaves at the step's level, Gm held until `held` comparison times
def held_plant_step(fit, step, held, comparisons):
    sim = model.Plant(fit)
    place = sim.start_locked(16, 16, phase_s=step)
    sim.slave = [sim.detector.edge(0, place + step), -sim.detector.edge(1, place + step)]
    sim.set(hold=True)
    errors = [e for _, e in sim.advance(held)["errors"]]
    sim.set(hold=False)
    while len(errors) < comparisons:
        errors += [e for _, e in sim.advance(1)["errors"]]
    # the plant's first edge comes two comparisons in
    release = (held - 2) * model.T_CMP - place - step
    return np.array(errors[:comparisons]) - place, release


@pytest.mark.parametrize("held", [8, 1])
def test_held_step_matches_the_plant(held):
    fit = make_fit()
    errors, release = held_plant_step(fit, 5e-12, held, 60)
    step = model.held_phase_step(model.loop_at(fit, 16, 16), 5e-12, 60, release)
    assert np.max(np.abs(errors - step)) < 1e-3 * 5e-12
    # a release before the first comparison has already moved it
    assert step[0] == pytest.approx(5e-12, abs=1e-18) if release > 0 else step[0] < 4.9e-12
    assert step[20] < 0.6 * 5e-12


def test_held_step_stays_while_gm_holds():
    loop = model.loop_at(make_fit(), 16, 16)
    assert np.all(model.held_phase_step(loop, 5e-12, 12, 1.0) == pytest.approx(5e-12, abs=1e-18))
    # twice the detector's slope is a faster loop
    fast = model.held_phase_step(replace(loop, kt=2 * loop.kt), 5e-12, 20, 0.0)
    assert fast[10] < model.held_phase_step(loop, 5e-12, 20, 0.0)[10] - 0.5e-12


def test_unequal_parities_and_a_long_slave_delay():
    # rise 0.6e10 V/s with its zero at +6 ps, fall 0.9e10 V/s at -2 ps: both settle at the
    # slope-weighted place (0.6 x 6 - 0.9 x 2) / 1.5 = 1.2 ps, and the z-domain loop takes the
    # mean slope
    fit = make_fit()
    fit["dspd"]["rise"].update(kt_v_per_s=0.6e10, zero_s=6e-12)
    fit["dspd"]["fall"].update(kt_v_per_s=0.9e10, zero_s=-2e-12)
    assert model.Plant(fit).lock_place(16) == pytest.approx(1.2e-12, abs=1e-16)
    errors = model.phase_step(fit, 16, 16, 5e-12, 80)
    linear = model.linear_phase_step(model.loop_at(fit, 16, 16), 5e-12, 80)
    assert np.max(np.abs(errors - linear)) < 0.02 * 5e-12

    # a slave update 2 ns after its sample lands after the next comparison
    fit = make_fit(delay=2e-9)
    errors = model.phase_step(fit, 16, 16, 5e-12, 80)
    linear = model.linear_phase_step(model.loop_at(fit, 16, 16), 5e-12, 80)
    assert np.max(np.abs(errors - linear)) < 0.01 * 5e-12


def test_trim_step_is_one_vco_cycle_late_and_corrected():
    sim = model.Plant(make_fit())
    sim.start_locked(16, 16)
    sim.advance(100)
    plant.step_pol(sim)
    assert sim.parity == 1
    out = sim.advance(400)
    errors = [e for _, e in out["errors"]]
    assert errors[0] == pytest.approx(model.T_VCO, abs=0.05e-12)
    assert errors[20] < 20e-12
    assert abs(errors[-1]) < 1e-12
    strobes = dict((index, (bit, sign)) for index, bit, sign in out["cmp"])
    assert sorted(strobes)[:3] == [1, 3, 5]
    assert strobes[plant.REFERENCE_STROBE][1] == 1


def test_frequency_step_ramps_at_the_offset_and_settles():
    errors = model.frequency_step(make_fit(), 16, 16, 10e6, 600)
    assert errors[1] - errors[0] == pytest.approx(-model.T_CMP * 10e6 / model.F_OUT, rel=0.03)
    assert errors.min() < -5e-12
    assert np.max(np.abs(errors[-50:])) < 0.1e-12


def test_sar_on_the_plant_lands_within_one_code():
    fit = make_fit()
    alpha = plant.trim_alpha(fit, 16, 10e6)
    assert 0.3 < alpha < 0.6
    for kt, kvco in ((0.5e10, KVCO), (1.0e10, KVCO), (KT, 780e6)):
        other = make_fit(kt=kt, kvco=kvco)
        other["cmp"]["alpha"] = alpha
        target, _ = model.trim_code(other, 16)
        code, _ = plant.sar_trim(other, 16)
        assert abs(code - target) <= 1, (kt, kvco, code, target)


# The residual depends on the loop gain alone while K_VCO is constant. On a band whose K_VCO
# rises above its lock point, the step's vctrl excursion reaches the steeper part of the curve,
# so the same code reads a faster loop than its small-signal bandwidth.
def test_residual_follows_k_vco_along_the_step():
    lower = KVCO / GM_STEP ** 12
    assert plant.residual_ratio(make_fit(kvco=lower), 16, 28) == pytest.approx(
        plant.residual_ratio(make_fit(), 16, 16), abs=0.002)

    convex = make_fit()
    convex["vco"]["vctrl_v"] = [0.2, 0.4, 0.6, 0.8, 1.0]
    convex["vco"]["f_hz"] = [[19.2e9 + 75e6 * (b - 16) + KVCO * (v - 0.6) for v in
                              convex["vco"]["vctrl_v"]] for b in range(32)]
    convex["vco"]["f_hz"][16] = [19.2e9 + KVCO * (v - 0.4) + 1.5e9 * (v - 0.4) ** 2
                                 for v in convex["vco"]["vctrl_v"]]
    vco = model.Vco(convex)
    tangent = vco.kvco(16, vco.lock_vctrl(16))
    code, _ = model.trim_code(convex, 16)
    assert model.trim_code(make_fit(kvco=tangent), 16)[0] == code
    straight = plant.residual_ratio(make_fit(kvco=tangent), 16, code)
    assert plant.residual_ratio(convex, 16, code) < straight - 0.2


def test_plant_outputs_and_inputs():
    sim = model.Plant(make_fit())
    out = sim.advance(8)
    for key in ("t_s", "vctrl", "f_vco_hz", "phase_err_s", "d32_edges", "va", "vb", "cmp",
                "comparisons", "clk_log_edges"):
        assert key in out
    assert out["t_s"] == pytest.approx(8 * model.T_CMP)
    with pytest.raises(KeyError):
        sim.set(gain=3)
    with pytest.raises(ValueError):
        sim.set(band=32)


def test_reference_loss_stops_comparisons_and_the_logic_clock():
    sim = model.Plant(make_fit())
    sim.start_locked(16, 16)
    sim.advance(64)
    sim.set(ref_on=False)
    out = sim.advance(600)
    assert out["comparisons"] == 0 and out["clk_log_edges"] == 0
    assert out["d32_edges"] > 500
    sim.set(ref_on=True)
    assert sim.advance(32)["clk_log_edges"] == 0
    assert sim.advance(64)["clk_log_edges"] == 8


def test_standby_and_hold_move_vctrl_at_the_fitted_rates():
    sim = model.Plant(make_fit())
    sim.start_locked(16, 16)
    sim.set(hold=True)
    v0 = sim.advance(1)["vctrl"]
    v1 = sim.advance(6000)["vctrl"]
    assert (v1 - v0) / (6000 * model.T_CMP) == pytest.approx(0.75e-9 / (C + C2), rel=0.01)
    sim.set(pd=True)
    out = sim.advance(60000)
    assert out["d32_edges"] == 0 and out["f_vco_hz"] == 0
    assert (out["vctrl"] - v1) / (60000 * model.T_CMP) == pytest.approx(-2e3, rel=0.01)


def test_preset_holds_vmid():
    sim = model.Plant(make_fit())
    sim.set(hold=False, preset=True, gm_code=31)
    assert sim.advance(600)["vctrl"] == 0.6


def test_aligned_restart_lands_within_the_spread():
    for seed in range(8):
        sim = model.Plant(make_fit(), seed=seed)
        sim.start_locked(16, 16)
        sim.advance(100)
        sim.set(hold=True)
        sim.set(release=True)
        out = sim.advance(8)
        assert out["d32_edges"] >= 1
        first = out["errors"][0]
        assert first[0] == 0
        assert -100e-12 <= first[1] <= 100e-12
    sim.restart_error = 80e-12
    sim.set(release=False)
    sim.set(release=True)
    assert sim.advance(8)["errors"][0][1] == pytest.approx(80e-12, abs=1e-15)


def test_wake_within_the_limit():
    fit = make_fit()
    fit["standby"]["vctrl_slope_v_per_s"] = -22.0
    worst = max(plant.wake_time(fit, 16, 16, 100e-6, e) for e in (-150e-12, 0.0, 150e-12))
    assert 0.2e-6 < worst < 1.0e-6


# FIT
def drop(fit, path):
    node = fit
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]


def put(fit, path, value):
    node = fit
    for key in path[:-1]:
        node = node[key]
    node[path[-1]] = value


@pytest.mark.parametrize("path", [
    ("dspd", "retention"), ("dspd", "slave_delay_s"), ("dspd", "rise", "kt_v_per_s"),
    ("dspd", "fall", "zero_s"), ("gm", "current_a"), ("gm", "cout_f"), ("gm", "hold_leak_a"),
    ("gm", "lag_s"), ("gm", "gout_s"),
    ("lpf", "r_ohm"), ("lpf", "c2_f"), ("vco", "f_hz"), ("restart", "error_max_s"),
    ("standby", "vctrl_slope_v_per_s"), ("cmp", "alpha"), ("vco",)])
def test_missing_fit_key_raises(path):
    fit = make_fit()
    drop(fit, path)
    with pytest.raises(model.FitError):
        model.check_fit(fit)
    with pytest.raises(model.FitError):
        model.Plant(fit)


@pytest.mark.parametrize("path, value", [
    (("dspd", "retention"), "0.29"), (("dspd", "retention"), 0.71 * 2), (("lpf", "c_f"), float("nan")),
    (("lpf", "r_ohm"), -2e3), (("dspd", "rise", "saturation_v"), 0.1), (("vco", "vctrl_v"), [0.2, 1.0, 0.6]),
    (("gm", "vd_v"), [0.1, 0.2, 0.3]), (("cmp", "alpha"), True), (("restart", "error_min_s"), 1e-9)])
def test_garbled_fit_value_raises(path, value):
    fit = make_fit()
    put(fit, path, value)
    with pytest.raises(model.FitError):
        model.check_fit(fit)


def test_generator_is_kept_and_must_name_a_command():
    fit = make_fit()
    fit["generator"] = "python3 benches/blocks.py --corner test --save"
    assert model.check_fit(fit)["generator"] == fit["generator"]
    for value in ("", 3, None):
        fit["generator"] = value
        with pytest.raises(model.FitError):
            model.check_fit(fit)


def test_ragged_table_raises():
    fit = make_fit()
    fit["gm"]["current_a"][5] = fit["gm"]["current_a"][5][:-1]
    with pytest.raises(model.FitError):
        model.check_fit(fit)


# COMMAND
def test_command_without_a_fit_fails_plainly():
    done = subprocess.run([sys.executable, "-m", "model", "nosuchcorner"], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0
    assert "no fit" in done.stderr and "fit_nosuchcorner.json" in done.stderr
    assert "=" not in done.stdout


def command(capsys, *args):
    code = main(list(args))
    printed = capsys.readouterr()
    return subprocess.CompletedProcess(args, code, printed.out, printed.err)


def test_command_prints_the_corner(tmp_path, capsys):
    path = tmp_path / "fit_test.json"
    path.write_text(json.dumps(make_fit(bands=4, kvco_of_band=[500e6] * 4)))
    done = command(capsys, str(path))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["band"]) == 2
    assert int(figures["gm_code"]) == 16
    assert float(figures["bw_mhz"]) == pytest.approx(9.76, abs=0.02)
    assert float(figures["pm_deg"]) == pytest.approx(64.8, abs=0.2)
    assert int(figures["margin_codes"]) == 15


def test_broken_fit_file_fails(tmp_path, capsys):
    path = tmp_path / "fit_bad.json"
    path.write_text("{\"dspd\": ")
    done = command(capsys, str(path))
    assert done.returncode != 0 and "not JSON" in done.stderr
    fit = copy.deepcopy(make_fit())
    del fit["lpf"]["c_f"]
    path.write_text(json.dumps(fit))
    done = command(capsys, str(path))
    assert done.returncode != 0 and "lpf.c_f" in done.stderr


def test_trim_takes_the_top_code_where_no_code_reaches_unity_gain():
    from model.loop import trim
    fit = model.check_fit(make_fit(kvco=1e2))
    code, bandwidth = trim(model.loop_at(fit, 16, 0), model.Gm(fit))
    assert (code, bandwidth) == (31, 0.0)
