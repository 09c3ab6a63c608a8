import math
from dataclasses import dataclass, replace
from functools import lru_cache

import control
import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from .blocks import Detector, Gm, Vco
from .fit import F_OUT, F_REF, T_CMP, check_fit

BW_TARGET = 10e6


@dataclass(frozen=True)
class Loop:
    kt: float          # V/s, va - vb per second of timing error
    gm: float          # S
    kvco: float        # Hz/V
    r: float           # ohm
    c: float           # F
    c2: float          # F, with Gm's output capacitance
    retention: float
    delay: float       # s, sample to slave update
    lag: float = 0.0   # s, Gm's own pole (1 / (2 pi f_p))
    gout: float = 0.0  # S, Gm's output conductance at vctrl


def loop_at(fit, band, code, vctrl=None, vco=None):
    fit = check_fit(fit)
    vco = vco or Vco(fit)
    if vctrl is None:
        vctrl = vco.lock_vctrl(band)
        if vctrl is None:
            raise ValueError(f"band {band} does not reach {F_OUT / 1e9:.2f} GHz")
    gm = Gm(fit)
    return Loop(kt=Detector(fit).kt, gm=gm.slope(code), kvco=vco.kvco(band, vctrl),
                r=fit["lpf"]["r_ohm"], c=fit["lpf"]["c_f"],
                c2=fit["lpf"]["c2_f"] + fit["gm"]["cout_f"],
                retention=fit["dspd"]["retention"], delay=fit["dspd"]["slave_delay_s"],
                lag=gm.lag(code), gout=gm.gout(code))


# One hold per parity at f_ref with its slave pole and update delay, normalised to 1 at DC.
def detector_response(f_hz, retention, f_ref_hz=F_REF, delay_s=0.0):
    f = np.asarray(f_hz, dtype=float)
    s = 2j * np.pi * f
    period = 1.0 / f_ref_hz
    hold = np.exp(-s * period / 2) * np.sinc(f * period)
    slave = (1 - retention) / (1 - retention * np.exp(-s * period))
    return hold * slave * np.exp(-s * delay_s)


# Filter and VCO from Gm's current to the divider's timing: x = (vctrl, v_C, VCO cycles), with
# Gm's output conductance across C2. With a lag, Gm's current is a state ahead of them, driven
# through its pole: x = (i, vctrl, v_C, VCO cycles).
def plant_matrices(loop):
    a = np.array([[-(1 / loop.r + loop.gout) / loop.c2, 1 / (loop.r * loop.c2), 0],
                  [1 / (loop.r * loop.c), -1 / (loop.r * loop.c), 0],
                  [loop.kvco, 0, 0]])
    b = np.array([1 / loop.c2, 0, 0])
    c = np.array([0, 0, -1 / F_OUT])
    if loop.lag <= 0:
        return a, b, c
    pole = 1 / loop.lag
    a4 = np.zeros((4, 4))
    a4[0, 0], a4[1:, 0], a4[1:, 1:] = -pole, b, a
    return a4, np.array([pole, 0, 0, 0]), np.append(0.0, c)


def hold_integrals(a, b, h):
    n = len(b)
    m = np.zeros((n + 1, n + 1))
    m[:n, :n], m[:n, n] = a * h, b * h
    e = expm(m)
    return e[:n, :n], e[:n, n]


# The sampled loop at the comparison rate. Comparison k updates its own parity's slave,
# s_k = r s_(k-2) + (1 - r) kt/2 e_k, and va - vb = s_k + s_(k-1) drives Gm from
# t_k + delay to t_(k+1) + delay.
def open_loop(loop):
    r, half = loop.retention, (1 - loop.retention) * loop.kt / 2
    detector = control.tf([half, half, 0], [1, 0, -r], T_CMP)

    a, b, c = plant_matrices(loop)
    whole, fraction = divmod(loop.delay, T_CMP)
    phi, _ = hold_integrals(a, b, T_CMP)
    phi_late, gamma_late = hold_integrals(a, b, T_CMP - fraction)
    _, gamma_early = hold_integrals(a, b, fraction)
    n = len(b)
    ad = np.zeros((n + 1, n + 1))
    ad[:n, :n], ad[:n, n] = phi, phi_late @ gamma_early
    bd = np.append(gamma_late, 1.0).reshape(-1, 1)
    cd = np.append(-c, 0.0).reshape(1, -1)
    plant = control.ss(ad, bd, cd, [[0.0]], T_CMP)
    for _ in range(int(whole)):
        plant = plant * control.tf([1], [1, 0], T_CMP)

    return control.ss(detector) * loop.gm * plant


def gain(system, f_hz):
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float)) * T_CMP)
    a, b, c, d = (np.asarray(m, dtype=complex) for m in (system.A, system.B, system.C, system.D))
    shifted = z[:, None, None] * np.eye(len(a)) - a
    h = (c @ np.linalg.solve(shifted, np.broadcast_to(b, (len(z),) + b.shape)))[:, 0, 0] + d[0, 0]
    return h if np.ndim(f_hz) else h[0]


GRID = np.logspace(4, math.log10(0.45 / T_CMP / 2), 600)


# The loop gain is linear in Gm and in K_VCO (the VCO's phase feeds nothing back), so one response
# at 1 S and 1 Hz/V serves every code and band that share Gm's pole and conductance.
@lru_cache(maxsize=512)
def unit_response(loop):
    system = open_loop(replace(loop, gm=1.0, kvco=1.0))
    return system, gain(system, GRID)


def figures(loop):
    system, unit_grid = unit_response(replace(loop, gm=1.0, kvco=1.0))
    return scaled_figures(system, unit_grid, loop.gm * loop.kvco)


def scaled_figures(system, unit_grid, gm):
    mag = gm * np.abs(unit_grid)
    above = np.nonzero(mag >= 1)[0]
    if len(above) == 0 or above[-1] + 1 >= len(GRID):
        raise ValueError(f"no gain crossover below {GRID[-1] / 1e6:.0f} MHz")
    i = above[-1]
    fc = brentq(lambda f: gm * abs(gain(system, f)) - 1, GRID[i], GRID[i + 1], xtol=1.0)
    pm = 180 + math.degrees(np.angle(gain(system, fc)))
    pm = (pm + 180) % 360 - 180

    def closed(f):
        ol = gm * gain(system, f)
        return np.abs(ol / (1 + ol))

    low = np.nonzero(closed(GRID) < 1 / math.sqrt(2))[0]
    if len(low) == 0 or low[0] == 0:
        raise ValueError("no closed-loop -3 dB point in range")
    j = low[0]
    bw = brentq(lambda f: closed(f) - 1 / math.sqrt(2), GRID[j - 1], GRID[j], xtol=1.0)
    poles = np.linalg.eigvals(system.A - gm * system.B @ system.C)
    return {"bw_hz": bw, "pm_deg": pm, "crossover_hz": fc, "stable": bool(np.all(abs(poles) < 1))}


# The loop as the logic left it: a band locked at 19.2 GHz with the code its trim chose.
def trimmed_figures(fit, band, code):
    return figures(loop_at(fit, band, code))


def trim_code(fit, band, vctrl=None, bw_hz=BW_TARGET):
    fit = check_fit(fit)
    return trim(loop_at(fit, band, 0, vctrl), Gm(fit), bw_hz)


def trim(base, gm, bw_hz=BW_TARGET):
    bw = {}

    # a code whose loop gain stays under 1 from the grid's start counts as no bandwidth
    def bandwidth(k):
        if k not in bw:
            system, unit_grid = unit_response(replace(base, gm=1.0, kvco=1.0, lag=gm.lag(k),
                                                      gout=gm.gout(k)))
            scale = gm.slope(k) * base.kvco
            weak = scale * abs(unit_grid[0]) < 1
            bw[k] = 0.0 if weak else scaled_figures(system, unit_grid, scale)["bw_hz"]
        return bw[k]

    # the bandwidth rises with the code, so bisect, then take the nearer neighbour
    low, high = 0, gm.codes - 1
    if bandwidth(low) >= bw_hz:
        return low, bandwidth(low)
    if bandwidth(high) <= bw_hz:
        return high, bandwidth(high)
    while high - low > 1:
        mid = (low + high) // 2
        if bandwidth(mid) < bw_hz:
            low = mid
        else:
            high = mid
    best = min((low, high), key=lambda k: abs(math.log(bandwidth(k) / bw_hz)))
    return best, bandwidth(best)


# Every band locked at each of the VCO table's voltages inside Gm's output range.
def code_margin(fit, bw_hz=BW_TARGET):
    fit = check_fit(fit)
    vco, gm = Vco(fit), Gm(fit)
    points = [v for v in vco.vctrl if gm.vmin <= v <= gm.vmax]
    worst = None
    for band in range(vco.bands):
        for v in points:
            code, _ = trim(loop_at(fit, band, 0, v, vco), gm, bw_hz)
            margin = min(code, gm.codes - 1 - code)
            if worst is None or margin < worst[0]:
                worst = (margin, band, float(v), code)
    return worst


def corner_figures(fit, bw_hz=BW_TARGET):
    fit = check_fit(fit)
    vco = Vco(fit)
    band = vco.search_band(fit["lpf"]["vmid_v"])
    vctrl = vco.lock_vctrl(band)
    if vctrl is None:
        raise ValueError(f"the band search's band {band} does not reach {F_OUT / 1e9:.2f} GHz")
    code, _ = trim_code(fit, band, vctrl, bw_hz)
    loop = loop_at(fit, band, code, vctrl)
    result = figures(loop)
    margin, worst_band, worst_vctrl, worst_code = code_margin(fit, bw_hz)
    return {"band": band, "vctrl_v": vctrl, "kvco_hz_per_v": loop.kvco, "gm_code": code,
            "gm_s": loop.gm, "bw_hz": result["bw_hz"], "pm_deg": result["pm_deg"],
            "crossover_hz": result["crossover_hz"], "margin_codes": margin,
            "margin_band": worst_band, "margin_vctrl_v": worst_vctrl, "margin_code": worst_code}


def linear_phase_step(loop, step_s, comparisons):
    sensitivity = control.feedback(control.ss([], [], [], [[1.0]], T_CMP), open_loop(loop))
    times = np.arange(comparisons) * T_CMP
    return step_s * control.step_response(sensitivity, times).outputs


# The loop bench's start: both slaves already hold the step's level (the bench starts them
# there), and Gm drives vctrl only from release_s, counted from comparison 0 (negative when it
# runs before it). Comparison k at k T_CMP has the error e_k = step - (VCO cycles) / f_out;
# its slave takes r s + (1 - r) kt/2 e_k at k T_CMP + delay, and Gm's current is gm (va - vb)
# between updates. Exact for the linear loop between events.
def held_phase_step(loop, step_s, comparisons, release_s=0.0):
    a, b, c = plant_matrices(loop)
    x = np.zeros(len(b))
    half = loop.kt / 2
    slave = [half * step_s, half * step_s]
    r = loop.retention
    events = [(k * T_CMP, 0, k) for k in range(comparisons)]
    events += [(k * T_CMP + loop.delay, 1, k) for k in range(comparisons)]
    events.append((release_s, 2, -1))
    t = min(0.0, release_s)
    on, errors = False, []
    for t_event, kind, k in sorted(events):
        u = loop.gm * (slave[0] + slave[1]) if on else 0.0
        if t_event > t:
            phi, gamma = hold_integrals(a, b, t_event - t)
            x = phi @ x + gamma * u
            t = t_event
        if kind == 0:
            errors.append(step_s + c @ x)
        elif kind == 1:
            slave[k % 2] = r * slave[k % 2] + (1 - r) * half * errors[k]
        else:
            on = True
    return np.array(errors)
