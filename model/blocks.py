import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from .fit import F_OUT, T_CMP, T_REF

GRID_STEP = 1e-3


def saturating(x, slope, linear, saturation):
    edge = slope * linear
    if abs(x) <= linear:
        return slope * x
    knee = saturation - edge
    return math.copysign(edge + knee * math.tanh(slope * (abs(x) - linear) / knee), x)


class Detector:
    def __init__(self, fit):
        dspd = fit["dspd"]
        self.vcm = dspd["vcm_v"]
        self.retention = dspd["retention"]
        self.delay = dspd["slave_delay_s"]
        self.sides = [dspd["rise"], dspd["fall"]]
        self.kt = (dspd["rise"]["kt_v_per_s"] + dspd["fall"]["kt_v_per_s"]) / 2

    def edge(self, parity, tau):
        side = self.sides[parity]
        return saturating(tau - side["zero_s"], side["kt_v_per_s"] / 2, side["linear_s"],
                          side["saturation_v"])

    # V_R about vcm at time t: rising edges at even multiples of T_CMP, falling at odd ones
    def reference(self, t):
        phase = (t + T_CMP / 2) % T_REF - T_CMP / 2
        if phase < T_CMP / 2:
            return self.edge(0, phase)
        return -self.edge(1, phase - T_CMP)

    def output(self, error):
        return self.edge(0, error) + self.edge(1, error)

    def lock_error(self, vd=0.0):
        low, high = -T_CMP / 2, T_CMP / 2
        if not self.output(low) < vd < self.output(high):
            return (self.sides[0]["zero_s"] + self.sides[1]["zero_s"]) / 2
        return brentq(lambda e: self.output(e) - vd, low, high, xtol=1e-16)


class Gm:
    def __init__(self, fit):
        gm = fit["gm"]
        self.vd = np.array(gm["vd_v"])
        self.table = [np.array(r) for r in gm["current_a"]]
        self.codes = len(self.table)
        self.vmin, self.vmax = gm["vctrl_min_v"], gm["vctrl_max_v"]
        self.cout = gm["cout_f"]
        self.leak = gm["hold_leak_a"]
        self.lags = gm["lag_s"]
        self.gouts = gm["gout_s"]

    # a measured lead is taken as no lag, which only costs phase margin
    def lag(self, code):
        return max(self.lags[code], 0.0)

    def gout(self, code):
        return self.gouts[code]

    def current(self, code, vd):
        return float(np.interp(vd, self.vd, self.table[code]))

    def zero_input(self, code):
        current = self.table[code]
        if not current[0] < 0 < current[-1]:
            return 0.0
        return brentq(lambda v: self.current(code, v), self.vd[0], self.vd[-1], xtol=1e-9)

    def slope(self, code, vd=None):
        vd = self.zero_input(code) if vd is None else vd
        h = 0.01
        return (self.current(code, vd + h) - self.current(code, vd - h)) / (2 * h)


class Vco:
    def __init__(self, fit):
        vco = fit["vco"]
        self.vctrl = np.array(vco["vctrl_v"])
        self.bands = len(vco["f_hz"])
        self.curves = [PchipInterpolator(self.vctrl, f) for f in vco["f_hz"]]
        self.grid = np.arange(self.vctrl[0] - 0.5, self.vctrl[-1] + 0.5 + GRID_STEP / 2, GRID_STEP)
        self.f_grid = [self.extended(b, self.grid) for b in range(self.bands)]

    # beyond the table the end slopes carry on straight, so a stray vctrl cannot fold the curve
    def extended(self, band, v):
        curve = self.curves[band]
        low, high = self.vctrl[0], self.vctrl[-1]
        inside = curve(np.clip(v, low, high))
        below = curve(low, 1) * np.minimum(v - low, 0)
        above = curve(high, 1) * np.maximum(v - high, 0)
        return inside + below + above

    def f(self, band, v):
        return float(np.interp(v, self.grid, self.f_grid[band]))

    def kvco(self, band, v):
        low, high = self.vctrl[0], self.vctrl[-1]
        return float(self.curves[band](min(max(v, low), high), 1))

    def lock_vctrl(self, band, f=F_OUT):
        low, high = self.vctrl[0], self.vctrl[-1]
        curve = self.curves[band]
        if (curve(low) - f) * (curve(high) - f) > 0:
            return None
        return brentq(lambda v: float(curve(v)) - f, low, high, xtol=1e-9)

    def search_band(self, vmid, f=F_OUT):
        return min(range(self.bands), key=lambda b: abs(self.f(b, vmid) - f))
