import json
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import minimize_scalar

import measure
import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import fit as model_fit  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model.blocks import Vco  # noqa: E402

T_VCO = 1 / measure.F_OUT
T_REF = 1 / measure.F_REF
DETCHAR_STOP = 200e-9
RESTART_STOP = 14.7e-9    # the first sample at slow comes 0.55 ns before
CODES = 64
GM_VD = [round(-0.8 + 0.1 * j, 3) for j in range(17)]    # halving the step moves no slope
GM_VO = [round(0.02 * j, 3) for j in range(61)]
LEAK_VCTRL = [round(0.2 + 0.1 * j, 3) for j in range(9)]
GM_POLE_HZ = 10e6
CMP_STEP = 0.4
CMP_STOP = 164e-9
# The varactor's slope has a flat step near vmid (about 400 MHz/V at 0.55 to 0.6 V at typ,
# 640 MHz/V either side), which a 0.2 V axis smoothed over: the model then took 693 MHz/V at the
# typ lock point against 417 MHz/V in the loop bench's own runs there.
VCO_POINTS = tuple(round(0.2 + 0.05 * k, 2) for k in range(17))
VCO_SHAPE_BANDS = (0, 31)
BANK_BANDS = (0, 1, 2, 4, 8, 15, 16, 28, 31)   # each bit alone, and where most bits are on
BANK_BITS = 5
BANK_TOL = 10e6            # largest residual of the bank's fit (Hz)
VCO_SETTLE = 0.6e-9
VCO_CYCLES = 12           # within 1 MHz of the VCO bench's 20 cycles at typ
RANGE_SHARE = 0.5          # Gm's output range ends where its full-input current halves
STANDBY_S = 100e-6
LOGIC = os.path.join(ROOT, "tests", "logic")


def deck_text(name):
    with open(os.path.join(ROOT, "benches", name + ".sp")) as f:
        return f.read()


# ROWS OF A LOG

def rows(text, prefix):
    """{name: values} of every 'row_NAME v1 v2 ...' line that a deck echoes."""
    out = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0].startswith("row_" + prefix):
            if parts[0][4:] in out:
                raise measure.MeasureError(f"row {parts[0]} is printed twice")
            try:
                out[parts[0][4:]] = np.array([float(x) for x in parts[1:]])
            except ValueError:
                raise measure.MeasureError(f"row {parts[0]} holds a value that is not a number")
    return out


def row(table, name, length):
    if name not in table:
        raise measure.MeasureError(f"no row {name}")
    values = table[name]
    if values.size != length or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"row {name} has {values.size} values, not {length} finite ones")
    return values


def worst(values):
    """The value of largest magnitude, with its sign."""
    v = measure._array("values", np.ravel(values))
    return float(v[np.argmax(np.abs(v))])


# GM

def gm_table(table):
    """Current into vctrl (A) per code against va - vb."""
    current = [row(table, f"current_c{k}", len(GM_VD)) * 1e-6 for k in range(CODES)]
    for k, c in enumerate(current):
        if not c[0] < 0 < c[-1]:
            raise measure.MeasureError(f"Gm code {k} does not source at +0.8 V and sink at -0.8 V")
    return GM_VD, [list(map(float, c)) for c in current]


def gm_lag(y_re, y_im, f_hz=GM_POLE_HZ):
    """Gm's own pole per code (s) from its transadmittance at f_hz, taken as g / (1 + j w tau):
    tau = -Im / (w Re). A lead gives a negative tau."""
    y_re, y_im = measure._array("Gm's Re y", y_re, 1), measure._array("Gm's Im y", y_im, 1)
    if y_re.size != y_im.size:
        raise measure.MeasureError(f"Gm's y: {y_re.size} real parts, {y_im.size} imaginary")
    if np.any(y_re <= 0):
        raise measure.MeasureError("Gm's transadmittance is not positive at some code")
    return [float(t) for t in -y_im / (2 * math.pi * f_hz * y_re)]


def output_range(vo, source, sink, v_ref):
    """vctrl range over which a full input still gives RANGE_SHARE of its current at v_ref, the
    narrowest over the codes given (rows of sourced and sunk current against vo)."""
    vo = measure._array("vctrl axis", vo, 3)
    low, high = -math.inf, math.inf
    for i_up, i_down in zip(source, sink):
        i_up, i_down = np.asarray(i_up, float), -np.asarray(i_down, float)
        for current, side in ((i_up, "high"), (i_down, "low")):
            at_ref = float(np.interp(v_ref, vo, current))
            if at_ref <= 0:
                raise measure.MeasureError(f"Gm gives no current at {v_ref} V on its {side} side")
            good = current >= RANGE_SHARE * at_ref
            start = int(np.argmin(np.abs(vo - v_ref)))
            if side == "high":
                j = start
                while j + 1 < vo.size and good[j + 1]:
                    j += 1
                edge = vo[j] if j + 1 == vo.size else _cross(vo, current, RANGE_SHARE * at_ref, j)
                high = min(high, edge)
            else:
                j = start
                while j - 1 >= 0 and good[j - 1]:
                    j -= 1
                edge = vo[j] if j == 0 else _cross(vo, current, RANGE_SHARE * at_ref, j - 1)
                low = max(low, edge)
    if not low < v_ref < high:
        raise measure.MeasureError(f"Gm's output range {low:.3f} to {high:.3f} V misses {v_ref} V")
    return float(low), float(high)


def gm_offset(table, code, gm, kt):
    """Gm's static phase offset (s) at `code`: its zero-input current into vctrl over
    LEAK_VCTRL (row offset_cCODE, uA) over Gm and K_t, the value of largest magnitude."""
    if not (gm > 0 and kt > 0):
        raise measure.MeasureError(f"Gm's offset needs a positive Gm and K_t ({gm}, {kt})")
    current = row(table, f"offset_c{code}", len(LEAK_VCTRL)) * 1e-6
    return worst(current) / gm / kt


def _cross(x, y, level, i):
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


# DETECTOR

def hold_levels(t, st, least):
    """(start, end) of every stretch where the timing level st holds still for at least
    `least` seconds."""
    moving = np.concatenate([[False], np.diff(st) != 0])
    out, begin = [], 0
    for i in np.nonzero(moving)[0].tolist() + [len(t)]:
        end = i - 1
        if end > begin and t[end] - t[begin] >= least:
            out.append((t[begin], t[end]))
        begin = i
    return out


def detector_levels(t, vr, p1, p1b, va, vb, st, vdd, period=T_REF):
    """Per timing level: each master's sampling time against V_R (s) and the slaves after the
    level's last full update (V). A rising sample is timed against the nearest rising mid-crossing
    of V_R, a falling one against half a period after it, so V_R's duty error shows in the
    falling parity."""
    t = measure._array("time", t, 10)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, vr, p1, p1b, va, vb, st = (np.asarray(x, float)[keep] for x in (t, vr, p1, p1b, va, vb, st))
    rises = measure.crossings(t, vr, vdd / 2, rising=True)
    if rises.size < 2:
        raise measure.MeasureError("V_R has no rising edges")
    out = []
    for begin, end in hold_levels(t, st, 2.5 * period):
        row_level = []
        for phase, slave, shift in ((p1, va, 0.0), (p1b, vb, period / 2)):
            falls = measure.crossings(t, phase, vdd / 2, rising=False)
            falls = falls[(falls > begin + period) & (falls < end)]
            if falls.size < 2:
                raise measure.MeasureError(f"fewer than two samples in the level at "
                                           f"{begin * 1e9:.1f} ns")
            sample = falls[-2]
            edge = rises[np.argmin(np.abs(rises + shift - sample))] + shift
            if abs(sample - edge) > period / 4:
                raise measure.MeasureError(f"the sample at {sample * 1e9:.3f} ns has no V_R edge "
                                           "within a quarter period")
            row_level += [sample - edge, float(np.interp(falls[-1] - 5e-12, t, slave))]
        out.append(row_level)
    if len(out) < 7:
        raise measure.MeasureError(f"{len(out)} timing levels, not at least 7")
    return np.array(out)


def detector_fit(levels, vdd, span=30e-12, tol=0.1):
    """Each parity's slope (twice its master's slope, V/s), zero and linear range, and the
    common level, from the timing levels (x_rise, va, x_fall, vb). The common level is the
    slaves' value where va = vb, so both zeros sit there on their own parity's time axis."""
    levels = np.asarray(levels, float)
    if levels.ndim != 2 or levels.shape[1] != 4 or levels.shape[0] < 7:
        raise measure.MeasureError("detector levels: need at least 7 rows of 4 values")
    levels = levels[np.argsort(levels[:, 0])]
    xr, va, xf, vb = levels.T
    d = va - vb
    cross = np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) < 0)[0]
    exact = np.nonzero(d == 0)[0]
    if cross.size + exact.size != 1:
        raise measure.MeasureError(f"va - vb crosses zero {cross.size + exact.size} times over "
                                   "the sweep")
    if exact.size:
        i, share = min(exact[0], len(d) - 2), float(exact[0] == len(d) - 1)
    else:
        i = cross[0]
        share = d[i] / (d[i] - d[i + 1])
    vcm = va[i] + share * (va[i + 1] - va[i])
    sides = {}
    for p, x, y, sign in (("rise", xr, va, 1), ("fall", xf, vb, -1)):
        order = np.argsort(x)
        x, sample = x[order], sign * (y[order] - vcm)
        line = measure.detector_fit(x, sample, span, tol)
        slope, zero, linear = line["slope"], line["zero"], line["range"]
        if slope <= 0:
            raise measure.MeasureError(f"the {p} sample does not follow its edge (slope "
                                       f"{slope:.3g} V/s)")
        if linear <= 0:
            raise measure.MeasureError(f"the {p} sample leaves its line at the first level "
                                       "beside the zero")
        limit = min(vcm, vdd - vcm)
        found = []
        for j in (0, len(x) - 1):
            offset = x[j] - zero
            if abs(offset) > linear and np.sign(sample[j]) == np.sign(offset):
                found.append(saturation(2 * slope, linear, offset, sample[j], limit))
        sides[p] = {"kt_v_per_s": float(2 * slope), "zero_s": float(zero),
                    "linear_s": float(linear), "saturation_v": float(min(found) if found else limit)}
    return sides, float(vcm)


def saturation(kt, linear, offset, sample, limit):
    """Limit of the master sample about vcm such that the model's saturating curve passes
    through a sample far from the zero: offset (s) from the zero and sample (V) about vcm."""
    slope, x, y = kt / 2, abs(offset), abs(sample)
    edge = slope * linear
    if x <= linear:
        raise measure.MeasureError("the far sample lies inside the linear range")
    if y >= edge + slope * (x - linear):
        return limit
    if y <= edge:
        return edge * 1.001

    def curve(s):
        knee = s - edge
        return edge + knee * math.tanh(slope * (x - linear) / knee)
    low, high = edge * (1 + 1e-9), limit
    if curve(high) < y:
        return limit
    for _ in range(100):
        mid = (low + high) / 2
        low, high = (mid, high) if curve(mid) < y else (low, mid)
    return (low + high) / 2


# STANDBY

def droop_near(rows_na, v_lock, span=0.1):
    """Worst current into vctrl (with its sign) within span of the lock point, over the rows
    given on the LEAK_VCTRL axis."""
    points = [v_lock - span, v_lock, v_lock + span]
    return worst([np.interp(v, LEAK_VCTRL, r) for r in rows_na for v in points])


# COMPARATOR

def comparator_ratio(d_pos, d_neg, step=CMP_STEP):
    """alpha and the offset (V) from where out falls after a +step and a -step."""
    for name, v in (("d_fall_pos_v", d_pos), ("d_fall_neg_v", d_neg)):
        if v is None or not math.isfinite(v):
            raise measure.MeasureError(f"cmp: no value for {name}")
    a_pos, a_neg = d_pos / step, d_neg / -step
    alpha = (a_pos + a_neg) / 2
    if not 0 < alpha < 1:
        raise measure.MeasureError(f"cmp: alpha {alpha:.3f} is outside 0 to 1")
    return alpha, (a_pos - a_neg) / 2 * step


# RESTART

def restart_spread(offsets, zero, widen=T_VCO / 2):
    """First sampling instant's error against the locked place, per pol' state, widened by
    half a VCO cycle each way because one tank phase is run."""
    errors = [o - zero for o in measure._array("restart offsets", offsets, 1)]
    return min(errors) - widen, max(errors) + widen


# VCO

def vco_table(f_vmid, shape, vmid, points=VCO_POINTS):
    """Every band's frequency on a vctrl axis, by the tank's own equation: 1/f^2 is
    4 pi^2 L (C0 + C_band + C_var(vctrl)), so each band's own 1/f^2 at vmid plus the varactor's
    share, 1/f^2(v) - 1/f^2(vmid), taken from the bands in `shape` ({band: {vctrl: f}}) and
    interpolated between them by band."""
    f_vmid = measure._array("band frequencies at vmid", f_vmid, 2)
    axis = sorted(set([round(v, 5) for v in points if abs(v - vmid) > 0.02] + [round(vmid, 5)]))
    bands = sorted(shape)
    if len(bands) < 2:
        raise measure.MeasureError("the varactor's share needs at least two bands")
    share = []
    for b in bands:
        if not 0 <= b < f_vmid.size:
            raise measure.MeasureError(f"band {b} is outside the bank")
        base = 1 / f_vmid[b] ** 2
        row_b = []
        for v in axis:
            if abs(v - round(vmid, 5)) < 1e-9:
                row_b.append(0.0)
                continue
            if v not in shape[b] or not shape[b][v] > 0:
                raise measure.MeasureError(f"band {b} has no frequency at {v} V")
            row_b.append(1 / shape[b][v] ** 2 - base)
        share.append(row_b)
    share = np.array(share)
    table = []
    for b in range(f_vmid.size):
        s = [float(np.interp(b, bands, share[:, j])) for j in range(len(axis))]
        table.append([float(1 / math.sqrt(1 / f_vmid[b] ** 2 + x)) for x in s])
    return axis, table, share


def bank_fit(f_bands, bits=BANK_BITS, tol=BANK_TOL):
    """Every band's frequency at one vctrl from the bands run ({band: f}), by the tank's own
    equation with the coil's series loss: w^2 + (R/L)^2 = 1/(L C), where C is the fixed
    capacitance plus that of each bank bit that is on. (R/L)^2 is searched, the rest is least
    squares. The fit is refused where it misses a band run by more than tol."""
    if not isinstance(f_bands, dict) or not f_bands:
        raise measure.MeasureError("no band frequencies for the bank's fit")
    if any(isinstance(b, bool) or not isinstance(b, int) for b in f_bands):
        raise measure.MeasureError("a band of the bank's fit is not a band number")
    bands = sorted(f_bands)
    f = measure._array("band frequencies", [f_bands[b] for b in bands], bits + 2)
    if np.any(f <= 0) or any(not 0 <= b < 2 ** bits for b in bands):
        raise measure.MeasureError("a band of the bank's fit is outside the bank or not running")
    on = lambda b: [1.0] + [float(b >> i & 1) for i in range(bits)]
    a = np.array([on(b) for b in bands])
    if np.linalg.matrix_rank(a) < bits + 1:
        raise measure.MeasureError("the bands run do not set every bank bit apart")
    w2 = (2 * math.pi * f) ** 2
    scale = w2.min()

    def solve(loss):
        y = 1 / (w2 + loss * scale)
        coef = np.linalg.lstsq(a, y, rcond=None)[0]
        return coef, float(np.sum(((a @ coef - y) / y) ** 2))
    loss = minimize_scalar(lambda s: solve(s)[1], bounds=(-0.5, 0.5), method="bounded",
                           options={"xatol": 1e-12}).x
    coef = solve(loss)[0]
    inverse = np.array([on(b) for b in range(2 ** bits)]) @ coef
    square = 1 / inverse - loss * scale
    if np.any(inverse <= 0) or np.any(square <= 0):
        raise measure.MeasureError("the bank's fit gives a band no frequency")
    table = np.sqrt(square) / (2 * math.pi)
    miss = max(abs(table[b] - f_bands[b]) for b in bands)
    if miss > tol:
        raise measure.MeasureError(f"the bank's fit misses a band run by {miss / 1e6:.1f} MHz")
    return [float(x) for x in table], float(miss)


# THE LOGIC AROUND THE MODEL

def logic_corner(fit_file, rundir):
    """lock_us, wake_us, gm_code and band from the RTL around the model on this fit."""
    os.makedirs(rundir, exist_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["make", "-s", "-C", LOGIC, "corner", f"FIT={os.path.abspath(fit_file)}",
                        f"RUN={os.path.abspath(rundir)}"], env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(os.path.join(rundir, "logic_corner.log"), "w") as f:
        f.write(out)
    figs = {}
    for line in out.splitlines():
        m = re.match(r"^\s*(lock_us|wake_us|gm_code|band)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            figs[m.group(1)] = float(m.group(2))
    if p.returncode != 0 or len(figs) != 4:
        raise measure.MeasureError(f"the logic around the model did not run through (exit "
                                   f"{p.returncode}) [{rundir}/logic_corner.log]")
    return figs


# BENCH

class Jobs:
    """Block decks at the corner, run through the bench's pool."""

    def __init__(self, run):
        self.run = run
        self.count = 0

    def deck(self, name, text=None):
        self.count += 1
        return self.run.ngspice(name, text if text is not None else deck_text(name))

    def log_text(self, name):
        with open(os.path.join(self.run.dir, name + ".log")) as f:
            return f.read()


def restart_deck(pol):
    """benches/restart_first.sp with pol' held at `pol`."""
    text = deck_text("restart_first")
    if text.count(".param pol=0\n") != 1:
        raise measure.MeasureError("benches/restart_first.sp no longer sets .param pol=0")
    return text.replace(".param pol=0\n", f".param pol={pol}\n")


def fit_corner(run):
    """Runs the block decks at the run's corner and returns the fit and its side figures."""
    jobs = Jobs(run)
    subs = spice.subckts(open(os.path.join(run.dir, "cells.spice")).read())
    vdd = run.vdd

    # the passives and the VCO's load first: vmid sets the VCO's points
    droop, lpf = spice.pool(["droop", "lpf"], jobs.deck)
    vmid = measure.figure(droop, "vmid_v", "droop")
    vmid_point = round(vmid, 5)

    def vco(band, v):
        jobs.count += 1
        return spice.vco_freq(run, subs, band, v, settle=VCO_SETTLE,
                              cycles=VCO_CYCLES)["f_ghz"] * 1e9

    # longest runs first, so the pool does not end on one of them
    calls = [("restart0", lambda: jobs.deck("restart_pol0", restart_deck(0))),
             ("restart1", lambda: jobs.deck("restart_pol1", restart_deck(1))),
             ("dspd_step", lambda: jobs.deck("dspd_step")),
             ("detchar", lambda: jobs.deck("detchar")),
             ("gm_fit", lambda: jobs.deck("gm_fit")),
             ("gm_pole", lambda: jobs.deck("gm_pole")),
             ("cmp_fit", lambda: jobs.deck("cmp_fit"))]
    vco_jobs = [(b, vmid_point) for b in BANK_BANDS]
    vco_jobs += [(b, v) for b in VCO_SHAPE_BANDS for v in VCO_POINTS if abs(v - vmid) > 0.02]
    calls += [(job, (lambda j=job: vco(*j))) for job in vco_jobs]
    done = dict(zip([name for name, _ in calls], spice.pool([fn for _, fn in calls],
                                                            lambda fn: fn())))

    # DETECTOR
    d = spice.read_dat(os.path.join(run.dir, "detchar.dat"))
    spice.reached("detchar", measure.figure(done["detchar"], "t_end", "detchar"), DETCHAR_STOP)
    columns = [measure.column(d, n) for n in ("time", "v(vr)", "v(p1)", "v(p1b)", "v(va)", "v(vb)",
                                              "v(st)")]
    levels = detector_levels(*columns, vdd)
    sides, vcm = detector_fit(levels, vdd)

    # SLAVES
    d = spice.read_dat(os.path.join(run.dir, "dspd_step.dat"))
    t = measure.column(d, "time")
    spice.reached("dspd_step", t[-1], measure.STEP_STOP)
    slaves = {}
    for name, p1, slave in (("va", "v(p1)", "v(va)"), ("vb", "v(p1b)", "v(vb)")):
        for when, t_step in zip(("low", "high"), measure.STEP_TIMES):
            slaves[(name, when)] = measure.retention_delay(t, measure.column(d, p1),
                                                           measure.column(d, slave), vdd, t_step)
    retention = float(np.mean([slaves[(n, "low")][0] for n in ("va", "vb")]))
    retention_high = float(np.mean([slaves[(n, "high")][0] for n in ("va", "vb")]))
    delay = float(np.mean([slaves[(n, "low")][1] for n in ("va", "vb")]))

    # GM
    gm_rows = rows(jobs.log_text("gm_fit"), "")
    vd, current = gm_table(gm_rows)
    source = [row(gm_rows, f"source_c{k}", len(GM_VO)) for k in (0, 63)]
    sink = [row(gm_rows, f"sink_c{k}", len(GM_VO)) for k in (0, 63)]
    vmin, vmax = output_range(GM_VO, source, sink, vmid)
    gm_figs = done["gm_fit"]
    cout = max(measure.figure(gm_figs, f"cout_ff_c{k}", "gm_fit") for k in (0, 32, 63)) * 1e-15
    hold = [row(gm_rows, f"hold_leak_{v}", len(LEAK_VCTRL)) for v in ("-0.8", "0", "0.8")]
    pole_rows = rows(jobs.log_text("gm_pole"), "")
    lag = gm_lag(row(pole_rows, "y_re_us", CODES), row(pole_rows, "y_im_us", CODES))
    gout = [float(x) * 1e-6 for x in row(pole_rows, "gout_us", CODES)]
    hold_leak = worst(np.concatenate(hold)) * 1e-9

    # FILTER, VCO LOAD, STANDBY
    r = measure.figure(lpf, "r_kohm", "lpf") * 1e3
    c = measure.figure(lpf, "c_pf", "lpf") * 1e-12
    c2_lpf = measure.figure(lpf, "c2_pf", "lpf") * 1e-12
    c_vco = measure.figure(droop, "vco_vctrl_ff", "droop") * 1e-15
    droop_rows = rows(jobs.log_text("droop"), "standby")
    hot = [row(droop_rows, f"standby_hot_b{b}", len(LEAK_VCTRL)) for b in (0, 31)]
    cool = [row(droop_rows, f"standby_b{b}", len(LEAK_VCTRL)) for b in (0, 31)]
    c_total = c + c2_lpf + c_vco + cout

    # VCO
    run_vmid = {b: done[(b, vmid_point)] for b in BANK_BANDS}
    fitted, bank_miss = bank_fit(run_vmid)
    f_vmid = [run_vmid.get(b, f) for b, f in enumerate(fitted)]
    spice.log(f"bank's fit at vmid: {len(run_vmid)} bands run, largest residual "
              f"{bank_miss / 1e6:.2f} MHz")
    shape = {b: {v: done[(b, v)] for v in VCO_POINTS if (b, v) in done} for b in VCO_SHAPE_BANDS}
    for b in VCO_SHAPE_BANDS:
        shape[b][vmid_point] = f_vmid[b]
    axis, table, share = vco_table(f_vmid, shape, vmid)
    spread = np.ptp(share, axis=0) / np.maximum(np.max(np.abs(share), axis=0), 1e-30)
    spice.log("varactor share of 1/f^2 across bands " + ", ".join(map(str, VCO_SHAPE_BANDS)) + ": "
              + ", ".join(f"{v:.2f} V {s * 100:.1f} %" for v, s in zip(axis, spread)))

    # standby droop near the lock point of the band search's band
    vco_model = Vco({"vco": {"vctrl_v": axis, "f_hz": table}})
    v_lock = vco_model.lock_vctrl(vco_model.search_band(vmid))
    if v_lock is None:
        raise measure.MeasureError("the band search's band does not reach 19.2 GHz")
    slope_hot = droop_near(hot, v_lock) * 1e-9 / c_total
    slope_corner = droop_near(cool, v_lock) * 1e-9 / c_total

    # RESTART
    offsets = []
    for pol in (0, 1):
        f = done[f"restart{pol}"]
        t_p1 = measure.figure(f, "t_p1_s", f"restart pol {pol}")
        t_vr = measure.figure(f, "t_vr_s", f"restart pol {pol}")
        spice.reached(f"restart_pol{pol}", measure.figure(f, "t_end", f"restart pol {pol}"),
                      RESTART_STOP)
        offsets.append(t_p1 - t_vr)
    k = [sides[p]["kt_v_per_s"] for p in ("rise", "fall")]
    place = (k[0] * sides["rise"]["zero_s"] + k[1] * sides["fall"]["zero_s"]) / sum(k)
    error_min, error_max = restart_spread(offsets, place)

    # COMPARATOR
    cf = done["cmp_fit"]
    checks = {"out_start_pos_v": True, "out_end_pos_v": False, "out_start_neg_v": True,
              "out_end_neg_v": False}
    for name, high in checks.items():
        v = measure.figure(cf, name, "cmp_fit")
        if (v > vdd / 2) != high:
            raise measure.MeasureError(f"cmp_fit: {name} is {v:.3f} V, a wrong decision")
    measure.figure(cf, "t_end", "cmp_fit")
    spice.reached("cmp_fit", cf["t_end"], CMP_STOP)
    alpha, offset = comparator_ratio(measure.figure(cf, "d_fall_pos_v", "cmp_fit"),
                                     measure.figure(cf, "d_fall_neg_v", "cmp_fit"))
    spice.reached("dspd_step", measure.figure(done["dspd_step"], "t_end", "dspd_step"),
                  measure.STEP_STOP)

    fit = {
        "corner": run.corner,
        "dspd": {"vcm_v": vcm, "retention": retention, "slave_delay_s": delay,
                 "rise": sides["rise"], "fall": sides["fall"]},
        "gm": {"vd_v": vd, "current_a": current, "vctrl_min_v": vmin, "vctrl_max_v": vmax,
               "cout_f": cout, "hold_leak_a": hold_leak, "lag_s": lag, "gout_s": gout},
        "lpf": {"r_ohm": r, "c_f": c, "c2_f": c2_lpf + c_vco, "vmid_v": vmid},
        "vco": {"vctrl_v": axis, "f_hz": table},
        "restart": {"error_min_s": error_min, "error_max_s": error_max},
        "standby": {"vctrl_slope_v_per_s": slope_hot},
        "cmp": {"alpha": alpha, "offset_v": offset},
    }
    side_figures = {"retention_hold_ref_high": retention_high, "c2_lpf_f": c2_lpf,
                    "c_vco_f": c_vco, "standby_slope_corner_v_per_s": slope_corner,
                    "restart_offsets_s": offsets, "lock_place_s": place,
                    "runs": jobs.count, "bank_miss_hz": bank_miss}
    model_fit.check_fit(fit)
    return fit, side_figures


def core_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def cmd_blocks(run, save=False):
    start, cpu = time.time(), core_minutes()
    run.nice = spice.NICE_SIDE
    try:
        fit, side = fit_corner(run)
    except measure.MeasureError as err:
        raise spice.BenchError(f"blocks: {err}") from None
    fit_file = os.path.join(run.dir, "fit.json")
    with open(fit_file, "w") as f:
        json.dump(fit, f, indent=1)
    spice.log(f"fit written to {fit_file}; {side['runs']} ngspice runs in "
              f"{time.time() - start:.0f} s, {core_minutes() - cpu:.1f} core-minutes")
    if save:
        command = f"python3 benches/blocks.py --corner {run.corner} --save"
        saved = dict(fit, generator=command)
        path = model_fit.fit_path(run.corner)
        with open(path, "w") as f:
            json.dump(saved, f, indent=1)
        spice.log(f"fit saved to {path}")

    # MODEL AROUND THE LOGIC'S TRIM
    try:
        logic = logic_corner(fit_file, os.path.join(run.dir, "logic"))
        result = model_loop.corner_figures(fit)
        vco = Vco(model_fit.check_fit(fit))
        band, code = int(logic["band"]), int(logic["gm_code"])
        vctrl = vco.lock_vctrl(band)
        if vctrl is None:
            raise spice.BenchError(f"band {band} does not reach {measure.F_OUT / 1e9:.2f} GHz")
        loop = model_loop.loop_at(fit, band, code, vctrl)
        figures = model_loop.figures(loop)
        offset = gm_offset(rows(Jobs(run).log_text("gm_fit"), "offset"), code, loop.gm, loop.kt)
    except (model_fit.FitError, ValueError, measure.MeasureError) as err:
        raise spice.BenchError(f"blocks model: {err}") from None

    spice.log(f"model's own 10 MHz code in band {result['band']}: {result['gm_code']} "
              f"({result['bw_hz'] / 1e6:.3f} MHz); code margin least at band "
              f"{result['margin_band']}, vctrl {result['margin_vctrl_v']:.3f} V, code "
              f"{result['margin_code']}")
    print(f"bw_mhz = {figures['bw_hz'] / 1e6:.3f}")
    print(f"pm_deg = {figures['pm_deg']:.2f}")
    print(f"lock_us = {logic['lock_us']:.3f}")
    print(f"wake_us = {logic['wake_us']:.3f}")
    print(f"margin_codes = {result['margin_codes']}")
    print(f"gm_code = {code}")
    print(f"band = {band}")
    print(f"crossover_mhz = {figures['crossover_hz'] / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {loop.kvco / 1e6:.1f}")
    print(f"kt_v_per_ns = {loop.kt / 1e9:.4f}")
    print(f"gm_ms = {loop.gm * 1e3:.4f}")
    spice.log(f"Gm's offset at code {code}: {offset * 1e12:+.3f} ps at its worst over vctrl "
              f"{LEAK_VCTRL[0]} to {LEAK_VCTRL[-1]} V")
    print(f"gm_offset_ps = {abs(offset) * 1e12:.3f}")
    print(f"retention = {fit['dspd']['retention']:.4f}")
    print(f"retention_hold_ref_high = {side['retention_hold_ref_high']:.4f}")
    print(f"slave_delay_ns = {fit['dspd']['slave_delay_s'] * 1e9:.4f}")
    print(f"alpha = {fit['cmp']['alpha']:.4f}")
    print(f"c2_pf = {loop.c2 * 1e12:.4f}")
    print(f"c2_gm_pf = {fit['gm']['cout_f'] * 1e12:.4f}")
    print(f"c2_vco_pf = {side['c_vco_f'] * 1e12:.4f}")
    print(f"c2_lpf_pf = {side['c2_lpf_f'] * 1e12:.4f}")
    print(f"gm_lag_ns = {loop.lag * 1e9:.4f}")
    print(f"gm_rout_kohm = {1e-3 / loop.gout if loop.gout > 0 else math.inf:.1f}")
    print(f"restart_min_ps = {fit['restart']['error_min_s'] * 1e12:.1f}")
    print(f"restart_max_ps = {fit['restart']['error_max_s'] * 1e12:.1f}")
    print(f"droop_mv_per_100us = {fit['standby']['vctrl_slope_v_per_s'] * STANDBY_S * 1e3:.4f}")
    print(f"runs = {side['runs']}")
    spice.log(f"blocks at {run.corner}: {core_minutes() - cpu:.1f} core-minutes with the logic")


def main(argv):
    save = "--save" in argv
    args = [a for a in argv if a != "--save"]
    try:
        cmd_blocks(spice.bench_run(args), save=save)
    except (spice.BenchError, measure.MeasureError) as err:
        spice.log(f"bench error: {err}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
