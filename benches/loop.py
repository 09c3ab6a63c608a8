import math
import os
import re
import sys

import numpy as np

import measure
import spice
from spice import (BANK_CYCLES, BANK_SETTLE, F_OUT, NICE_SIDE, ROOT, SUPPLIES, TMAX, T_VCO,
                   BenchError, bench_net, bits, capacitor_nodes, element_nodes, instances, log,
                   need, opts, pool, ports_of, reached, read_dat, seed, subckts, vco_freq,
                   vco_loads, xline)

# model_code imports the model package from the repository's root
sys.path.insert(0, ROOT)

F_REF = measure.F_REF
N_DIV = 32
T_REF = 1 / F_REF
T_CMP = measure.T_CMP

# LOOP BENCH
T_RAMP = 10e-9            # vcc and the control pins ramp from zero, as silicon powers up
T_SEED = 7.5e-9           # before the tank can start from numerical noise, so the seed sets its phase
T_REL = 18e-9             # dividers and NOV released from preset, once the tank's bias has settled
T_VCTRL = T_REL + 0.3e-9  # vctrl let go by the bench once the dividers have taken their first edge
T_START_HOLD = 200e-12    # nodes on MOS gate capacitance held at their start this long
START_ERR = 25e-12        # imposed against the detector's zero (DR-8)
START_TOL = 2e-12
START_PPM_MAX = 100.0
HOLD_CYCLES = 3           # Gm held while the starting error is read
HOLD_SETTLE = 2           # comparisons after the placed one that still carry the release step
STEADY = 1                # the first sampling edge after the release comes early of the train
STEADY_TOL = 2e-12
LOOP_CYCLES = 37          # with the HOLD_CYCLES held ones, the specification's 40 reference cycles
RBUF_CYCLES = 75          # the core settles in about 150 ns from its operating point
RBUF_STEP = 10e-12


# The whole loop's decks converge device currents to 1 nA, not 1 pA: 2.89 instead of 3.17 Newton
# iterations a step at typ, d32's edges within 0.07 ps and va within 10 uV of the 1 pA run at
# 16 ns (runs/lead/speed, v0 against v2)
LOOP_ABSTOL = 1e-9


# LOOP BENCH SUB-RUNS

VMID = 0.6
LOCK_STEPS = 4
LOCK_PPM = 20


def find_lock(run, subs):
    """Band (nearest at vmid, as band search with its neighbour check), the locked vctrl and the
    oscillator's fit about it, from VCO-with-loads runs at the loop's own time step. The band
    is found from two pooled rounds of short runs (every fourth band, then the three between),
    the lock point by quadratic steps on the full-length runs."""
    f_ghz = F_OUT / 1e9
    coarse = {}

    def bank(bands):
        res = pool(bands, lambda b: vco_freq(run, subs, b, VMID, settle=BANK_SETTLE,
                                             cycles=BANK_CYCLES, tag="_bank"))
        coarse.update({b: r["f_ghz"] for b, r in zip(bands, res)})
    bank(sorted(set(range(0, 32, 4)) | {31}))
    below = [b for b in coarse if coarse[b] <= f_ghz]
    b = max(below) if below else 0
    bank([x for x in range(b + 1, min(b + 4, 31)) if x not in coarse])
    below = [x for x in coarse if coarse[x] <= f_ghz]
    b = max(below) if below else 0
    if b < 31 and abs(coarse[b + 1] - f_ghz) < abs(coarse[b] - f_ghz):
        b += 1
    log("band search at vmid: " + ", ".join(f"{x} {coarse[x]:.4f}" for x in sorted(coarse))
        + f" GHz; band {b}")

    fine = {}

    def at(vs):
        vs = [round(v, 5) for v in vs if round(v, 5) not in fine]
        for v in vs:
            if not 0.15 <= v <= 1.05:
                raise BenchError(f"band {b}: 19.2 GHz needs vctrl {v:.3f} V, outside 0.2..1.0 V")
        res = pool(vs, lambda v: vco_freq(run, subs, b, v))
        fine.update({v: r["f_ghz"] * 1e9 for v, r in zip(vs, res)})

    def quadratic(centre):
        vs = sorted(fine, key=lambda v: abs(v - centre))[:3]
        return np.polyfit(np.array(vs) - centre, [fine[v] for v in vs], 2), centre

    def solve(coef, centre):
        k2, k1, f0 = coef
        roots = np.roots([k2, k1, f0 - F_OUT]) if abs(k2) > 0 else np.array([(F_OUT - f0) / k1])
        roots = [x.real for x in roots if abs(x.imag) < 1e-12]
        if not roots:
            raise BenchError(f"band {b}: the tuning curve does not reach {f_ghz} GHz")
        return centre + min(roots, key=abs)

    at([VMID - FIT_SPAN, VMID, VMID + FIT_SPAN])
    vlock = solve(*quadratic(VMID))
    for _ in range(LOCK_STEPS):
        at([vlock])
        if abs(fine[round(vlock, 5)] / F_OUT - 1) < LOCK_PPM * 1e-6:
            break
        vlock = solve(*quadratic(vlock))
    else:
        raise BenchError(f"band {b}: no vctrl within {LOCK_PPM} ppm of {f_ghz} GHz after "
                         f"{LOCK_STEPS} steps")
    vlock = round(vlock, 5)
    at([vlock - FIT_SPAN, vlock + FIT_SPAN])
    (k2, k1, f0), _ = quadratic(vlock)
    log(f"lock point: band {b}, vctrl {vlock:.4f} V, {fine[vlock] / 1e9:.6f} GHz at the loop's "
        f"time step; oscillator fit {f0 / 1e9:.6f} GHz, {k1 / 1e6:.1f} MHz/V, "
        f"{k2 / 1e6:.1f} MHz/V2")
    return b, vlock, (f0, k1, k2)


# THE LOCK POINT AFTER POWER-UP
# The loop deck powers up from zero, and its VCO runs off the lock point of the runs above for
# some time after the ramp (self-heating, the bank's switch nodes, the varactor's gate bias). The
# VCO with its loads is powered up as in the loop deck at two vctrl levels, and the loop runs hold
# vctrl and the filter where it runs at 19.2 GHz over the held comparisons.

RAMP_SPAN = 0.06          # the second power-up run below the lock point (fast ran ~2000 ppm high)
RAMP_REACH = 0.2          # most the loop's vctrl may sit from the lock point
RAMP_OUTSIDE = 0.01       # a level further than this outside the two runs gets a run of its own


def ramp_window():
    """The held comparisons of a loop run: from the steady train to the end of the hold."""
    t_a = T_REL + (STEADY + 1) * T_CMP
    return t_a, t_a + 2 * HOLD_CYCLES * T_CMP


def ramp_deck(subs, band, vctrl, vco_ic, name):
    """The VCO with its loads powered up as in the loop deck: vcc and the band pins ramped from
    zero, the tank seeded at T_SEED, div1 preset until T_REL, vctrl held, the VCO's capacitor
    nodes started where the loop deck starts them."""
    nb = len([p for p in ports_of(subs, "vco") if re.fullmatch(r"b\d+", p)])
    hi = f"pwl(0 0 {T_RAMP:.6g} {{vdd}})"
    t_a, t_b = ramp_window()
    t_stop = t_b + 2 * T_VCO
    ic = {f"xvco.{n}": v for n, v in vco_ic.items()}
    for ln in subs["vco"][1]:
        element, nodes, model = element_nodes(ln)
        if model == "cap_cmim" and nodes[0] in vco_ic:
            ic[f"xvco.{element}.1"] = vco_ic[nodes[0]]
    rows = [f"Thelva VCO with loads from power-up, band {band}, vctrl {vctrl}",
            ".include header.spice", ".include cells.spice",
            opts(TMAX, klu=True, abstol=LOOP_ABSTOL),
            "Vdd vdd 0 {vdd}", f"Vcc vcc 0 pwl(0 0 {T_RAMP:.6g} {{vcc}})",
            f"Vctl vctrl 0 {vctrl:.6g}",
            *[f"Vb{i} b{i} 0 {hi if x else 0}" for i, x in enumerate(bits(band, nb))],
            f"Vrst rst 0 pwl(0 0 {T_RAMP:.6g} {{vdd}} {T_REL:.10g} {{vdd}} "
            f"{T_REL + 10e-12:.10g} 0)",
            vco_loads(subs, rst="rst"), seed("tp", "tn", at=T_SEED)]
    rows += start_holds({n: v for n, v in ic.items() if not n.endswith(".1")})
    if ic:
        rows.append(".ic " + " ".join(f"v({n})={v:.6g}" for n, v in ic.items()))
    waves = "v(tp) v(tn)"
    rows += [f".save {waves}", ".control", "set num_threads=1", "set numdgt=12",
             "set wr_singlescale", "set wr_vecnames",
             f"tran {TMAX:.4g} {t_stop:.10g} 0 {TMAX:.4g} uic", f"wrdata {name}.dat {waves}",
             "let t_end = time[length(time)-1]", "print t_end", "quit", ".endc", ".end", ""]
    return "\n".join(rows), t_stop


def ramp_freq(run, subs, band, vctrl, vlock, vco_ic):
    name = f"ramp_b{band}_v{vctrl:.5f}".replace(".", "p")
    text, t_stop = ramp_deck(subs, band, vctrl, held_at(vco_ic, vlock, vctrl), name)
    figs = run.ngspice(name, text)
    need(figs, ["t_end"], name)
    reached(name, figs["t_end"], t_stop)
    d = read_dat(os.path.join(run.dir, name + ".dat"))
    return window_freq(d["time"], d["v(tp)"] - d["v(tn)"], *ramp_window())


def window_freq(t, vd, t_a, t_b):
    """Mean frequency of vd's rising zero crossings from t_a to t_b."""
    up = measure.crossings(t, vd, 0.0, True)
    up = up[(up >= t_a) & (up <= t_b)]
    if len(up) < 3:
        raise BenchError(f"{len(up)} VCO cycles between {t_a * 1e9:.2f} and {t_b * 1e9:.2f} ns")
    return (len(up) - 1) / (up[-1] - up[0])


def lock_after_ramp(fit, vlock, points, f_target=F_OUT):
    """The vctrl at which the powered-up VCO runs at f_target: the lock point's fit plus the
    power-up offset, taken as linear in vctrl through the two runs."""
    f0, k1, k2 = fit
    f_fit = lambda v: f0 + k1 * (v - vlock) + k2 * (v - vlock) ** 2
    (va, fa), (vb, fb) = points
    da, db = fa - f_fit(va), fb - f_fit(vb)
    s = (db - da) / (vb - va)
    # f_fit(v) + da + s (v - va) = f_target, a quadratic in x = v - vlock
    c = f0 + da - s * (va - vlock) - f_target
    roots = np.roots([k2, k1 + s, c]) if k2 else np.array([-c / (k1 + s)])
    roots = [x.real for x in roots if abs(x.imag) < 1e-12 and abs(x.real) <= RAMP_REACH]
    if not roots:
        raise BenchError(f"no vctrl within {RAMP_REACH} V of the lock point {vlock:.4f} V runs "
                         f"at {f_target / 1e9:.4f} GHz after power-up ({fa / 1e9:.6f} GHz at "
                         f"{va:.4f} V, {fb / 1e9:.6f} GHz at {vb:.4f} V)")
    return round(vlock + min(roots, key=abs), 5)


def ramp_lock(run, subs, band, vlock, fit, vco_ic):
    """Two power-up runs, and a third at the level they point to where that lies more than
    RAMP_OUTSIDE beyond them; the level from the two runs nearest it."""
    points = {}

    def at(vs):
        fs = pool(vs, lambda v: ramp_freq(run, subs, band, v, vlock, vco_ic))
        points.update(zip(vs, fs))
        near = sorted(points, key=lambda v: abs(v - guess))[:2] if points.keys() - set(vs) \
            else vs
        return lock_after_ramp(fit, vlock, [(v, points[v]) for v in near])
    guess = vlock
    vrun = at([vlock, round(vlock - RAMP_SPAN, 5)])
    if max(min(points) - vrun, vrun - max(points)) > RAMP_OUTSIDE:
        guess = vrun
        vrun = at([vrun])
    t_a, t_b = ramp_window()
    log(f"after power-up ({t_a * 1e9:.2f} to {t_b * 1e9:.2f} ns) the VCO with its loads runs "
        + ", ".join(f"{f / 1e9:.6f} GHz ({(f / F_OUT - 1) * 1e6:.0f} ppm) at {v:.4f} V"
                    for v, f in sorted(points.items(), reverse=True))
        + f"; the loop runs hold vctrl at {vrun:.5f} V")
    return vrun, points[vlock]


# The first update after the release brings the masters' power-up samples (va at 0.84 V at
# slow), and with r about 0.3 three updates left vb 35 mV short of its level at 25 ps there,
# so K_t read 11 % low and the held loop's detector 2.8 ps over its comparisons.
ZERO_CYCLES = 5
ZERO_GUESS = 100e-12      # the masters lag V_R's fast edges, so the zero sits late of the edge
ZERO_SPAN = 100e-12       # (about 150 ps at typ, 200 ps at slow)
ZERO_RUNS = 6
ZERO_TOL = 1e-12


def held_reading(loop, name, start, phase, **deck):
    """A run with Gm held: each parity's offset and va, vb after ZERO_CYCLES reference cycles."""
    t_stop = T_REL + (ZERO_CYCLES + 0.3) * T_REF
    mid = loop.run.vdd / 2
    ic = loop.start_ic(start["vlock"], start["rbuf"], phase, {"va": mid, "vb": mid})
    _, d = loop.simulate(name, t_stop, band=start["band"], gcode=start["gcode"], phase_deg=phase,
                         t_rel=T_REL, t_hold=1.0, ic=ic, **deck)
    comps = loop_comparisons(d, loop.run.vdd, T_REL, max_offset=T_REF)
    late = [c for c in comps if c.time > t_stop - 1.2 * T_REF]
    tau = {}
    for parity in ("r", "f"):
        mine = [c.offset for c in late if c.parity == parity]
        if not mine:
            raise BenchError(f"{name}: no comparison of parity {parity} in the last cycle")
        tau[parity] = mine[-1]
    va, vb = held_level(d, "v(xdut.va)", t_stop), held_level(d, "v(xdut.vb)", t_stop)
    log(f"{name}: tau_r {tau['r'] * 1e12:.2f} ps, tau_f {tau['f'] * 1e12:.2f} ps, "
        f"va {va:.4f} V, vb {vb:.4f} V")
    return tau, va, vb


def zero_runs(loop, start, first, offset=START_ERR, **deck):
    """The detector's zero, Gm held. Two readings run side by side, the reference's edge
    ZERO_GUESS and ZERO_GUESS + ZERO_SPAN early of the first sampling instant, then secant steps
    until a reading falls within ZERO_TOL of va = vb. Both parities move together with the reference's delay, so each has its
    own offset at the zero. The readings also give the slaves' levels for an imposed error (the
    loop run starts them there, so two held updates show that error and nothing of the slaves'
    start)."""
    from concurrent.futures import ThreadPoolExecutor
    phase = lambda shift: -360 * F_REF * shift
    # a later reference edge shortens the offset
    s0 = (first.time - first.edge) % T_REF
    shifts = [s0 - ZERO_GUESS, s0 - ZERO_GUESS - ZERO_SPAN]
    with ThreadPoolExecutor(2) as ex:
        readings = list(ex.map(lambda k: held_reading(loop, f"zero{k + 1}", start,
                                                      phase(shifts[k]), **deck), range(2)))
    while True:
        # the secant through the two readings nearest va = vb
        order = sorted(range(len(readings)), key=lambda k: abs(readings[k][1] - readings[k][2]))
        pair = [readings[k] for k in order[:2]]
        (t1, va1, vb1), (t2, va2, vb2) = pair
        dt = t2["r"] - t1["r"]
        if abs(dt) < 0.1e-12:
            raise BenchError(f"zero runs: two readings only {dt * 1e12:.2f} ps apart")
        ka, kb = (va2 - va1) / dt, (vb2 - vb1) / dt
        kt = ka - kb
        if kt <= 0:
            raise BenchError(f"zero runs: va - vb falls as the divider's edge comes later "
                             f"(K_t {kt / 1e9:.3f} V/ns)")
        tau, va, vb = pair[0]
        to_zero = -(va - vb) / kt
        if abs(to_zero) < ZERO_TOL:
            break
        if len(readings) >= ZERO_RUNS:
            raise BenchError(f"zero runs: still {to_zero * 1e12:.2f} ps from va = vb after "
                             f"{ZERO_RUNS} readings")
        # the next delay by the secant on the delay itself: V_R's start-up drift makes the late
        # offsets follow the delay less than one for one
        s1, s2 = shifts[order[0]], shifts[order[1]]
        dv1, dv2 = va1 - vb1, va2 - vb2
        shift = s1 - dv1 * (s1 - s2) / (dv1 - dv2)
        shifts.append(shift)
        readings.append(held_reading(loop, f"zero{len(readings) + 1}", start, phase(shift),
                                     **deck))
    zero = {p: tau[p] + to_zero for p in ("r", "f")}
    v0 = {"va": va + ka * to_zero, "vb": vb + kb * to_zero}

    # one more reading at the imposed start: the characteristic is not straight over 25 ps (at
    # typ va - vb read 8 % over the zero's slope there), so the slaves' start levels and the
    # held check take the secant from the zero to it
    s1, s2 = shifts[order[0]], shifts[order[1]]
    per_shift = (t1["r"] - t2["r"]) / (s1 - s2)
    shift = s1 + (zero["r"] + offset - t1["r"]) / per_shift
    tau_s, va_s, vb_s = held_reading(loop, "zero_start", start, phase(shift), **deck)
    err_s = np.mean([tau_s[p] - zero[p] for p in ("r", "f")])
    if abs(err_s - offset) > ZERO_SPAN / 4:
        raise BenchError(f"zero runs: the start's reading came {err_s * 1e12:.2f} ps from the "
                         f"zero, not {offset * 1e12:.0f} ps")
    levels = {"va": (v0["va"], (va_s - v0["va"]) / err_s), "vb": (v0["vb"], (vb_s - v0["vb"]) / err_s)}
    kt_start = levels["va"][1] - levels["vb"][1]
    log(f"detector zero on the loop: K_t {kt / 1e9:.3f} V/ns, tau_r {zero['r'] * 1e12:.2f} ps, "
        f"tau_f {zero['f'] * 1e12:.2f} ps, va {v0['va']:.4f} V, vb {v0['vb']:.4f} V "
        f"({len(readings)} readings); at {err_s * 1e12:.2f} ps va - vb reads "
        f"{(va_s - vb_s) * 1e3:.1f} mV, {kt_start / 1e9:.3f} V/ns from the zero")
    return kt, zero, levels


def slaves_at(levels, error):
    return {n: v + k * error for n, (v, k) in levels.items()}


def run_slaves(start, offset, drift):
    """The slaves' start in a loop run: their levels for `offset`, less their move while the
    supplies ramp."""
    return {n: v - (drift or {}).get(n, 0.0) for n, v in slaves_at(start["levels"], offset).items()}


def pre_slaves(loop):
    mid = PRE_SLAVES * loop.run.vdd
    return {"va": mid, "vb": mid}


VCTRL_STEP = 0.05
AC_LAG = 1e7              # Gm's lag and the capacitance at vctrl, near the loop's own band
AC_GOUT = 1e4             # Gm's output conductance, where its capacitance adds only Im
AC_PROBE = 2e8            # the filter's R and its own C2, where wRC is over 100


def vco_held_nodes(run, subs, band, vlock):
    """The VCO's capacitor nodes that sit at a level of vdd or vctrl alone (the varactor's gate
    bias and the nodes that follow vctrl through the varactor's bias resistors), from the
    operating point of the VCO with its loads at two vcc levels and two vctrl levels. vdd is up
    from the start of a loop deck, so these nodes start there: {node: (level at vlock, change
    per volt of vctrl)}."""
    nodes = [n for n in capacitor_nodes(subs, "vco")]
    nb = len([p for p in ports_of(subs, "vco") if re.fullmatch(r"b\d+", p)])
    rows = [f"Thelva VCO nodes held by vdd, band {band}", ".include header.spice",
            ".include cells.spice", "Vdd vdd 0 {vdd}", "Vcc vcc 0 {vcc}",
            f"Vctl vctrl 0 dc {vlock:.6g} ac 1",
            *[f"Vb{i} b{i} 0 {{{v}*vdd}}" for i, v in enumerate(bits(band, nb))],
            vco_loads(subs), ".control", "set num_threads=1", "set numdgt=12",
            f"ac lin 1 {AC_LAG:.6g} {AC_LAG:.6g}",
            f"let c_vco = -imag(i(Vctl)) / {2 * math.pi * AC_LAG:.10g}", "print c_vco"]
    steps = [("a", None), ("b", f"alter Vcc = {0.9 * run.vcc:.6g}"),
             ("c", f"alter Vctl dc = {vlock - VCTRL_STEP:.6g}")]
    for tag, change in steps:
        rows += ([change] if change else []) + ["op"]
        for k, n in enumerate(nodes):
            rows += [f"let {tag}{k} = v(xvco.{n})", f"print {tag}{k}"]
    rows += ["quit", ".endc", ".end", ""]
    figs = run.ngspice("vco_nodes", "\n".join(rows))
    held = {}
    for k, n in enumerate(nodes):
        a, b, c = (measure.figure(figs, f"{t}{k}", "vco_nodes") for t in "abc")
        if abs(a - b) < 1e-3 and abs(a) > 10e-3:
            held[n] = (a, (a - c) / VCTRL_STEP)
    c_vco = measure.figure(figs, "c_vco", "vco_nodes")
    log("VCO nodes held by vdd or vctrl: " + ", ".join(
        f"{n} {v:.4f} V ({k:+.2f} V/V of vctrl)" for n, (v, k) in held.items())
        + f"; {c_vco * 1e15:.0f} fF at vctrl")
    return held, c_vco


def held_at(held, vlock, vctrl):
    """The held nodes' levels with vctrl at `vctrl`."""
    return {n: v + k * (vctrl - vlock) for n, (v, k) in held.items()}




def gm_per_code(run, subs, vlock):
    """Gm of every code at the locked vctrl (input +-10 mV about vdd/2), with its lag, output
    conductance and capacitance; the filter's R, C and its own C2 from its port; all at the
    corner."""
    gp = ports_of(subs, "gm")
    nb = len([p for p in gp if re.fullmatch(r"c\d+", p)])
    w = 2 * math.pi * AC_PROBE
    # A picoamp shunt on each node: without it Gm's operating point at fast needed source
    # stepping, met a singular matrix, and landed on other states at some codes (9.9 uS at
    # code 0 against 33.0 uS, 49.9 at code 1); every figure read here is microamps or more.
    rows = ["Thelva Gm per code at the locked vctrl", ".include header.spice",
            ".include cells.spice", ".options reltol=1e-4 rshunt=1e12",
            "Vdd vdd 0 {vdd}", "Vcc vcc 0 {vcc}", "Vcm cm 0 {vdd/2}",
            "Vd d 0 dc 0 ac 0", "Ea va cm d 0 0.5", "Eb vb cm d 0 -0.5",
            *[f"Vc{i} c{i} 0 0" for i in range(nb)],
            xline("Xbias", "bias", ports_of(subs, "bias"),
                  lambda p: {"pd": "0", "vss": "0"}.get(p, p)),
            xline("Xg", "gm", gp, lambda p: {"hold": "0", "vctrl": "o", "vss": "0"}.get(p, p)),
            f"Vo o 0 dc {vlock:.6g} ac 0",
            "* the filter alone, from its port",
            f"Vf f 0 dc {vlock:.6g} ac 1",
            xline("Xf", "lpf", ports_of(subs, "lpf"),
                  lambda p: {"vctrl": "f", "preset": "0", "vmid": "fm", "vss": "0"}.get(p, p)),
            "Vfm fm 0 0.6",
            ".control", "set num_threads=1", "set numdgt=12",
            "ac lin 1 1e3 1e3", "let c_lpf = -imag(i(Vf)) / (2 * pi * 1e3)", "print c_lpf",
            "destroy all",
            f"ac lin 1 {AC_PROBE:.6g} {AC_PROBE:.6g}", "let r_lpf = -1 / real(i(Vf))",
            "let yim_lpf = -imag(i(Vf))", "print r_lpf", "print yim_lpf", "destroy all",
            "alter Vf acmag = 0"]
    for k in range(2 ** nb):
        rows += [f"alter Vc{i} dc = {x * run.vdd:.4g}" for i, x in enumerate(bits(k, nb))]
        rows += ["dc Vd -0.01 0.01 0.01", f"let gm{k}_ms = (i(Vo)[2] - i(Vo)[0]) / 0.02 * 1000",
                 f"print gm{k}_ms", "destroy all",
                 "alter Vd acmag = 1", "alter Vo acmag = 0",
                 f"ac lin 1 {AC_LAG:.6g} {AC_LAG:.6g}",
                 f"let re{k} = real(i(Vo))", f"let im{k} = imag(i(Vo))",
                 f"print re{k}", f"print im{k}", "destroy all",
                 "alter Vd acmag = 0", "alter Vo acmag = 1",
                 f"ac lin 1 {AC_GOUT:.6g} {AC_GOUT:.6g}", f"let gout{k} = -real(i(Vo))",
                 f"print gout{k}", "destroy all",
                 f"ac lin 1 {AC_LAG:.6g} {AC_LAG:.6g}",
                 f"let cout{k} = -imag(i(Vo)) / {2 * math.pi * AC_LAG:.10g}",
                 f"print cout{k}", "destroy all", "alter Vo acmag = 0"]
    rows += ["quit", ".endc", ".end", ""]
    figs = run.ngspice("gm_codes", "\n".join(rows))
    get = lambda name: measure.figure(figs, name, "gm_codes")
    gm = {k: get(f"gm{k}_ms") * 1e-3 for k in range(2 ** nb)}
    if not all(g > 0 for g in gm.values()) and not all(g < 0 for g in gm.values()):
        raise BenchError("gm_codes: Gm changes sign between codes")
    sign = 1 if gm[0] > 0 else -1
    r, c_total, y_im = get("r_lpf"), get("c_lpf"), get("yim_lpf")
    c2 = (y_im + 1 / (w * r * r * c_total)) / w
    table = {"gm": {k: abs(g) for k, g in gm.items()}, "r": r, "c": c_total - c2, "c2": c2}
    table["gout"] = {k: get(f"gout{k}") for k in gm}
    table["cout"] = {k: get(f"cout{k}") for k in gm}
    table["lag"] = {k: gm_lag(sign * get(f"re{k}"), sign * get(f"im{k}"), AC_LAG) for k in gm}
    return table, nb


def gm_lag(re, im, f):
    """A single pole's time constant from Gm's transadmittance at f (its real part positive)."""
    if re <= 0:
        raise BenchError(f"gm_codes: Gm's transadmittance at {f / 1e6:.0f} MHz has turned over "
                         f"({re * 1e3:.4f} + j{im * 1e3:.4f} mS)")
    return max(0.0, -im / re) / (2 * math.pi * f)


class GmTable:
    """Gm per code as the model's trim reads it."""

    def __init__(self, table):
        self.table = table
        self.codes = len(table["gm"])

    def slope(self, code):
        return self.table["gm"][code]

    def lag(self, code):
        return self.table["lag"][code]

    def gout(self, code):
        return self.table["gout"][code]


def model_code(start, table, c_vco, retention, delay):
    """The Gm code that the model's trim gives for a 10 MHz loop, the model fitted from this
    bench's own measurements at the corner: K_t from the zero runs, K_VCO from the lock point's
    fit, and Gm, the filter, C2, the slaves' retention and delay from the block decks."""
    from model.loop import trim, figures
    from dataclasses import replace
    gm = GmTable(table)
    base = model_loop(start, table, c_vco, retention, delay, None)
    # C2 takes the code's own output capacitance
    best, bw = None, None
    for _ in range(3):
        k = best if best is not None else gm.codes // 2
        found, bw = trim(replace(base, c2=base.c2 + table["cout"][k]), gm)
        if found == best:
            break
        best = found
    fig = figures(model_loop(start, table, c_vco, retention, delay, best))
    return best, bw, fig["pm_deg"]


def model_loop(start, table, c_vco, retention, delay, code):
    """The model's linear loop at a Gm code (None: Gm and its own C2, pole and conductance left
    out, for the trim)."""
    from model.loop import Loop
    base = Loop(kt=abs(start["kt"]), gm=0.0, kvco=start["kvco"], r=table["r"], c=table["c"],
                c2=c_vco + table["c2"], retention=retention, delay=delay)
    if code is None:
        return base
    from dataclasses import replace
    return replace(base, c2=base.c2 + table["cout"][code], gm=table["gm"][code],
                   lag=table["lag"][code], gout=table["gout"][code])


def rbuf_state(run, subs):
    """rbuf's settled cycle, from rbuf with its loads (the detector's masters and ckdiv) started
    at its operating point: every node of rbuf over the last reference cycle, so that a loop deck
    can start it at the point of its cycle that the deck's reference phase gives. Starting the
    bias nodes at their cycle's mean instead leaves a transient that moved V_R's rising and
    falling edges by -8 and +9 ps against a run at another phase."""
    held = capacitor_nodes(subs, "rbuf")
    if not held:
        return {}
    rp = ports_of(subs, "rbuf")
    inner = []
    for ln in subs["rbuf"][1]:
        _, nodes, _ = element_nodes(ln)
        inner += [n for n in nodes if n not in rp and n not in SUPPLIES and n not in inner]
    waves = {n: f"v(xrbuf.{n})" for n in inner}
    waves.update(ref_in="v(ref_in)", vr="v(vr)")
    rows = ["Thelva rbuf with its loads, settled", ".include header.spice", ".include cells.spice",
            opts(RBUF_STEP), "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}",
            f"Vref ref_src 0 sin(0 0.4 {F_REF:.6g})", "Rref ref_src ref_in 50",
            xline("Xrbuf", "rbuf", rp, lambda p: {"pd": "0", "vss": "0"}.get(p, p)),
            xline("Xdspd", "dspd", ports_of(subs, "dspd"),
                  lambda p: {"p1": "hi", "p1x": "0", "p1b": "0", "p1bx": "hi", "p2a": "0",
                             "p2b": "0", "vss": "0"}.get(p, p)),
            xline("Xckdiv", "ckdiv", ports_of(subs, "ckdiv"),
                  lambda p: {"pd": "0", "requal": "0", "vss": "0"}.get(p, p))]
    t_stop = RBUF_CYCLES * T_REF
    rows += [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames",
             f"tran {RBUF_STEP:.4g} {t_stop:.10g} 0 {RBUF_STEP:.4g}",
             "wrdata rbuf_state.dat " + " ".join(waves.values()),
             "let t_end = time[length(time)-1]", 'print t_end',
             "quit", ".endc", ".end", ""]
    figs = run.ngspice("rbuf_state", "\n".join(rows))
    need(figs, ["t_end"], "rbuf_state")
    reached("rbuf_state", figs["t_end"], t_stop)
    d = read_dat(os.path.join(run.dir, "rbuf_state.dat"))
    t = d["time"]
    last = t >= t[-1] - T_REF - 2 * RBUF_STEP
    before = (t >= t[-1] - 6 * T_REF) & (t < t[-1] - 5 * T_REF)
    coupled = set()
    for ln in subs["rbuf"][1]:
        name, nodes, model = element_nodes(ln)
        if (model == "cap_cmim" or name.startswith("c")) and "ref_in" in nodes[:2]:
            coupled.update(n for n in nodes[:2] if n != "ref_in")
    means = {}
    for n in held:
        v = measure.column(d, f"v(xrbuf.{n})")
        if n in coupled:
            v = v - d["v(ref_in)"]
        elif np.ptp(v[last]) > 0.2:
            continue
        drift = np.mean(v[last]) - np.mean(v[before])
        if abs(drift) > 2e-3:
            raise BenchError(f"rbuf_state: node {n} still moves {drift * 1e3:.1f} mV in five "
                             f"reference cycles after {RBUF_CYCLES} cycles")
        means[n] = float(np.mean(v[last]))
    log("rbuf settled: " + ", ".join(f"{n} {v:.4f} V" for n, v in means.items())
        + (" (across the input coupling: " + ", ".join(sorted(coupled)) + ")" if coupled else ""))
    return {"t": t[last], "waves": {n: measure.column(d, w)[last] for n, w in waves.items()}}


def rbuf_at(cycle, phase_deg, after=0.0):
    """rbuf's nodes `after` past the point of its settled cycle where the reference (a sine of
    phase 0 at t = 0 in the settling run) has the phase that a deck's reference has at its
    t = 0."""
    if not cycle:
        return {}
    t = cycle["t"]
    if t[-1] - t[0] < T_REF:
        raise BenchError("rbuf_state: less than one reference cycle kept")
    t_k = t[0] + (math.radians(phase_deg) / (2 * math.pi * F_REF) + after - t[0]) % T_REF
    return {n: float(np.interp(t_k, t, w)) for n, w in cycle["waves"].items()}


HOLD_POINTS = 26


def start_holds(levels, tracks=None):
    """Deck lines that hold nodes at their start for T_START_HOLD through 1 ohm switches. Under
    uic a node on MOS gate capacitance alone leaves its .ic at the first time point (rbuf's bias
    nodes jumped by up to 0.7 V and took 7 to 12 ns to come back), so each is held: `levels`
    {node: volts} at a level, `tracks` {node: [(t, volts)]} along its settled cycle."""
    rows = [f"Vstarth starth 0 pwl(0 1 {T_START_HOLD:.6g} 1 {T_START_HOLD + 10e-12:.6g} 0)",
            ".model startsw sw(vt=0.5 vh=0.1 ron=1 roff=1e15)"]
    for k, (n, v) in enumerate(levels.items()):
        rows += [f"Vsth{k} sth{k} 0 {v:.6g}", f"Ssth{k} {n} sth{k} starth 0 startsw"]
    for k, (n, points) in enumerate((tracks or {}).items()):
        wave = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        rows += [f"Vstt{k} stt{k} 0 pwl({wave})", f"Sstt{k} {n} stt{k} starth 0 startsw"]
    return rows


def rehold_rows(t_on, levels, tracks):
    """Deck lines for holding nodes again from t_on for T_START_HOLD, as start_holds does at
    t = 0: level sources Vrhl<k> (dc) for `levels`, track sources Vrht<k> (pwl) for `tracks`,
    all at 0 until the bench alters them (and Vreh's timing) at a pause before t_on."""
    rows = [f"Vreh reh 0 pwl({rehold_wave(t_on)})"]
    for k, n in enumerate(levels):
        rows += [f"Vrhl{k} rhl{k} 0 dc 0", f"Srhl{k} {n} rhl{k} reh 0 startsw"]
    for k, n in enumerate(tracks):
        rows += [f"Vrht{k} rht{k} 0 pwl(0 0 1 0)", f"Srht{k} {n} rht{k} reh 0 startsw"]
    return rows


def rehold_wave(t_on):
    return (f"0 0 {t_on:.10g} 0 {t_on + 1e-12:.10g} 1 {t_on + T_START_HOLD:.10g} 1 "
            f"{t_on + T_START_HOLD + 10e-12:.10g} 0")


def rehold_commands(t_on, levels, tracks):
    """alter commands that set rehold_rows' sources: the hold from t_on, levels [volts], tracks
    [[(t, volts)]], in the order the rows were written."""
    out = [f"alter @vreh[pwl] = [ {rehold_wave(t_on)} ]"]
    out += [f"alter vrhl{k} dc = {v:.6g}" for k, v in enumerate(levels)]
    out += ["alter @vrht{}[pwl] = [ {} ]".format(k, " ".join(f"{t:.10g} {v:.6g}" for t, v in pts))
            for k, pts in enumerate(tracks)]
    return out


def rbuf_tracks(cycle, phase_deg, t0=0.0):
    """Each inner node of rbuf along its settled cycle over the start hold, from the deck's
    reference phase. Holding the input coupling's far side at a fixed level instead left it
    off its cycle by the ripple across the coupling (+-34 mV a cycle at typ), which moves
    V_R's two edges apart for the coupling's 15 ns."""
    if not cycle:
        return {}
    span = T_START_HOLD + 50e-12
    steps = [t0 + span * k / (HOLD_POINTS - 1) for k in range(HOLD_POINTS)]
    points = [rbuf_at(cycle, phase_deg, s) for s in steps]
    inner = [n for n in cycle["waves"] if n not in ("ref_in", "vr")]
    return {n: [(s, p[n]) for s, p in zip(steps, points)] for n in inner}


# LOOP DECK

LOOP_WAVES = ("v(xdut.d32)", "v(xdut.p1)", "v(xdut.p1b)", "v(xdut.vr)", "v(xdut.va)", "v(xdut.vb)",
              "v(vctrl)", "v(tp)", "v(tn)")


class Loop:
    """What every deck of the loop bench shares: the loop's netlist, its starting state and the
    sources on its control pins."""

    def __init__(self, run, subs):
        self.run, self.subs = run, subs
        if "thelva" not in subs:
            raise BenchError("thelva.spice holds no subcircuit thelva")
        self.ports = ports_of(subs, "thelva")
        self.band_bits = len([p for p in self.ports if re.fullmatch(r"b\d+", p)])
        self.gm_bits = len([p for p in self.ports if re.fullmatch(r"g\d+", p)])
        for ln in subs["thelva"][1]:
            name, nodes, model = element_nodes(ln)
            ports = ports_of(subs, model) if model in subs else nodes
            if len(nodes) != len(ports):
                raise BenchError(f"thelva: {name} has {len(nodes)} nodes, {model} has "
                                 f"{len(ports)} ports ({' '.join(ports)})")
        self.inst = {}
        self.vco_ic, self.vlock, self.rbuf = {}, 0.0, {}
        for cell in ("rbuf", "lpf", "dspd", "vco"):
            found = instances(subs, "thelva", cell)
            if len(found) != 1:
                raise BenchError(f"thelva holds {len(found)} instances of {cell}, not one")
            self.inst[cell] = found[0]

    def top(self, cell, node):
        """Deck name of `node` of the thelva instance of `cell`."""
        inst, nets = self.inst[cell]
        if node in nets:
            net = nets[node]
            return bench_net(net) if net in self.ports else f"xdut.{net}"
        return f"xdut.{inst}.{node}"

    def start_ic(self, vlock, rbuf, phase_deg, slaves=None, vcap=None):
        """Node voltages at t = 0: vctrl held at vlock by the bench until T_VCTRL, the filter's
        capacitor at vcap (default vlock), rbuf at the point of its settled cycle that the
        reference's phase gives, the slaves and their masters at the given levels."""
        # uic leaves a node without a capacitor at 0 V (the slave switches' PMOS gates among
        # them), so for the first few ps a slave shares with its master: the master starts at
        # the slave's level
        ic = self.detector_levels(slaves or {})
        ic.update(self.filter_ic(vlock, vcap))
        for n, v in rbuf_at(rbuf, phase_deg).items():
            ic[self.top("rbuf", n)] = v
        self.cmim_inner(ic, ("rbuf", "dspd"))
        return ic

    def filter_ic(self, vctrl, vcap=None):
        ic = {self.top("lpf", "vctrl"): vctrl}
        for n in capacitor_nodes(self.subs, "lpf"):
            ic[self.top("lpf", n)] = vctrl if vcap is None else vcap
        self.cmim_inner(ic, ("lpf",))
        return ic

    def cmim_inner(self, ic, cells):
        # uic starts each cap_cmim from its inner node (behind 55 mohm), so that node is set too
        for cell in cells:
            inst, _ = self.inst[cell]
            for ln in self.subs[cell][1]:
                name, nodes, model = element_nodes(ln)
                plus = self.top(cell, nodes[0]) if model == "cap_cmim" else None
                if plus in ic:
                    ic[f"xdut.{inst}.{name}.1"] = ic[plus]

    def dspd_held(self):
        """The slaves and their masters, on MOS gate capacitance as well as their capacitors."""
        out = []
        for slave, masters in self.slave_masters().items():
            out += [self.top("dspd", slave)] + [self.top("dspd", m) for m in masters]
        return out

    def slave_masters(self):
        """dspd's master node behind each slave port (va, vb): the other side of the MOS
        switches on the slave."""
        ports = set(ports_of(self.subs, "dspd"))
        out = {"va": [], "vb": []}
        for ln in self.subs["dspd"][1]:
            name, nodes, model = element_nodes(ln)
            if model and "mos" in model and len(nodes) == 4:
                for slave in out:
                    if slave in (nodes[0], nodes[2]):
                        other = nodes[2] if nodes[0] == slave else nodes[0]
                        if other not in ports and other not in out[slave]:
                            out[slave].append(other)
        if not out["va"] or not out["vb"]:
            raise BenchError("dspd: no switch found between a master and va or vb")
        return out

    def sources(self, band, gcode, t_rel, t_hold, standby=False, alterable=False):
        hi = lambda: f"pwl(0 0 {T_RAMP:.6g} {{vdd}})"
        step = lambda t, up: (f"pwl(0 0 {T_RAMP:.6g} {{vdd}} {t:.10g} {{vdd}} {t + 10e-12:.10g} 0)"
                              if not up else
                              f"pwl(0 0 {t:.10g} 0 {t + 10e-12:.10g} {{vdd}})")
        level = lambda on: hi() if on else "0"
        bb, gb = bits(band, self.band_bits), bits(gcode, self.gm_bits)
        drive = {f"b{i}": level(x) for i, x in enumerate(bb)}
        # a code that the bench sets at a pause is a pwl from the start (alter takes its points)
        glevel = (lambda on: f"pwl(0 0 {T_RAMP:.6g} {self.run.vdd * on:.6g})") if alterable \
            else level
        drive.update({f"g{i}": glevel(x) for i, x in enumerate(gb)})
        if standby:
            drive.update(pdc=hi(), pdr=hi(), rst=hi(), rel="0", hold=hi(), requal=hi())
        else:
            # hold is high from the start, so that Gm cannot move vctrl while the supplies ramp
            drive.update(pdc="0", pdr="0", rst=step(t_rel, False), rel=step(t_rel, True),
                         hold=f"pwl(0 {{vdd}} {t_hold:.10g} {{vdd}} {t_hold + 10e-12:.10g} 0)",
                         requal="0")
        drive.update(preset="0", pol="0", gate="0", crst=hi(), hold_ref="0")
        rows, open_ports = [], []
        for p in self.ports:
            if p in drive:
                rows.append(f"V{p} {p} 0 {drive[p]}")
            elif p not in ("ref_in", "vdd", "vcc", "vss"):
                open_ports.append(p)
        return rows, open_ports

    def xdut(self):
        return xline("Xdut", "thelva", self.ports, bench_net)

    def deck(self, name, band, gcode, phase_deg, t_rel, t_hold, t_stop, ic, power_from=None,
             cells="cells.spice", tmax=TMAX, check_at=None, pause_at=None, rehold_at=None):
        """pause_at: the deck stops there, makes {name}_pause.ok and takes the bench's commands
        (pipe mode). rehold_at: the slaves, their masters and rbuf's inner nodes are held again
        from then for T_START_HOLD, at levels and along tracks that the bench sets by alter."""
        rows = [f"Thelva whole loop: {name}",
                ".include header.spice", f".include {cells}", ".include thelva.spice",
                opts(tmax, klu=True, abstol=LOOP_ABSTOL),
                "* vdd is up from the start, so rbuf starts at the state its .ic gives (a ramp",
                "* would couple its bias capacitors away from it); vcc ramps, as the CML chain",
                "* needs to reach a defined preset",
                "Vdd vdd 0 {vdd}",
                f"Vcc vcc 0 pwl(0 0 {T_RAMP:.6g} {{vcc}})",
                f"Vref ref_src 0 sin(0 0.4 {F_REF:.6g} 0 0 {phase_deg:.6f})",
                "Rref ref_src ref_in 50"]
        src, open_ports = self.sources(band, gcode, t_rel, t_hold, alterable=pause_at is not None)
        rows += src + [self.xdut(), "* the converter's clock load", "Cop outp 0 100f",
                       "Con outn 0 100f",
                       "* vctrl held at its locked value until the control lines have settled: at",
                       "* the start the filter's own preset switch can conduct towards vmid",
                       f"Vlock vlock 0 {ic['vctrl']:.6g}", "Slock vctrl vlock lock 0 locksw",
                       f"Vlockg lock 0 pwl(0 1 {T_VCTRL:.10g} 1 {T_VCTRL + 10e-12:.10g} 0)",
                       ".model locksw sw(vt=0.5 vh=0.1 ron=10 roff=1e15)",
                       "* the tank seeded as its tail comes up: a charge at a tank .ic would drain",
                       "* away while the supplies ramp, and a tank that starts from numerical noise",
                       "* takes a phase that any change elsewhere in the deck moves",
                       seed("tp", "tn", at=T_SEED)]
        held = {n: ic[n] for n in self.dspd_held() if n in ic}
        if cells == "cells.spice":
            inst, _ = self.inst["vco"]
            levels = held_at(self.vco_ic, self.vlock, ic["vctrl"])
            for n, v in levels.items():
                ic[f"xdut.{inst}.{n}"] = v
                held[f"xdut.{inst}.{n}"] = v
            for ln in self.subs["vco"][1]:
                element, nodes, model = element_nodes(ln)
                if model == "cap_cmim" and nodes[0] in levels:
                    ic[f"xdut.{inst}.{element}.1"] = levels[nodes[0]]
        tracks = {self.top("rbuf", n): points
                  for n, points in rbuf_tracks(self.rbuf, phase_deg).items()}
        rows += start_holds(held, tracks)
        if rehold_at is not None:
            rows += rehold_rows(rehold_at, self.dspd_held(), list(tracks))
        rows.append(".ic " + " ".join(f"v({n})={v:.6g}" for n, v in ic.items()))
        # only what the bench reads is kept: every node of a 150 ns run would hold 6 GB
        rows.append(".save " + " ".join(LOOP_WAVES) + " vdd#branch vcc#branch")
        rows += [".control", "set num_threads=1", "set numdgt=12", "set wr_singlescale", "set wr_vecnames"]
        if pause_at is not None:
            rows += [f"stop when time > {pause_at:.10g}",
                     f"tran {tmax:.4g} {t_stop:.10g} 0 {tmax:.4g} uic",
                     f"shell touch {name}_pause.ok", ".endc", ".end", ""]
            return "\n".join(rows), open_ports
        if check_at is not None:
            # the start's waveforms are written at check_at for the bench to judge while the run
            # goes on
            rows += [f"stop when time > {check_at:.10g}",
                     f"tran {tmax:.4g} {t_stop:.10g} 0 {tmax:.4g} uic",
                     f"wrdata {name}_start.dat " + " ".join(LOOP_WAVES),
                     f"shell touch {name}_start.ok", "delete all", "resume"]
        else:
            rows.append(f"tran {tmax:.4g} {t_stop:.10g} 0 {tmax:.4g} uic")
        rows += self.closing(name, t_stop, power_from) + [".endc",
                 ".end", ""]
        return "\n".join(rows), open_ports

    def closing(self, name, t_stop, power_from=None):
        """Control lines that end a loop run: the supply power over its last comparisons, the
        waveforms the bench reads and the time reached."""
        rows = []
        if power_from is not None:
            rows += [f"meas tran idd avg i(Vdd) from={power_from:.6g} to={t_stop:.6g}",
                     f"meas tran icc avg i(Vcc) from={power_from:.6g} to={t_stop:.6g}",
                     f"let power_mw = -(idd*{self.run.vdd} + icc*{self.run.vcc})*1000",
                     "print power_mw"]
        return rows + [f"wrdata {name}.dat " + " ".join(LOOP_WAVES),
                       "let t_end = time[length(time)-1]", "print t_end", "quit"]

    def detector_levels(self, slaves):
        """{deck node: volts} for the slaves and, at each slave's level, its masters."""
        masters = self.slave_masters()
        out = {}
        for n, v in slaves.items():
            out[self.top("dspd", n)] = v
            for m in masters[n]:
                out[self.top("dspd", m)] = v
        return out

    def simulate(self, name, t_stop, check=None, **kw):
        """check = (t, fn): fn gets the waveforms up to t while the run goes on, and the run is
        stopped when it raises."""
        text, open_ports = self.deck(name, t_stop=t_stop, check_at=check and check[0], **kw)
        open_ports = [p for p in open_ports if p not in ("outp", "outn", "tp", "tn", "vctrl")]
        if open_ports:
            log(f"{name}: thelva ports left to their own nets: {' '.join(open_ports)}")
        watch = None
        if check:
            ok = os.path.join(self.run.dir, f"{name}_start.ok")
            if os.path.exists(ok):
                os.remove(ok)
            watch = (ok, lambda: check[1](read_dat(os.path.join(self.run.dir,
                                                                f"{name}_start.dat"))))
        figs = self.run.ngspice(name, text, watch=watch)
        need(figs, ["t_end"], name)
        reached(name, figs["t_end"], t_stop)
        return figs, read_dat(os.path.join(self.run.dir, name + ".dat"))

    def split_supplies(self):
        """thelva with each instance's vdd and vcc on nets of their own, brought out as ports,
        so that the deck reads every block's supply current: (subcircuit text, {instance:
        [(supply, port)]})."""
        lines, taps = [], {}
        for ln in self.subs["thelva"][1]:
            name, nodes, model = element_nodes(ln)
            if model not in self.subs:
                lines.append(ln)
                continue
            ports = ports_of(self.subs, model)
            nets = list(nodes)
            for k, p in enumerate(ports):
                if p in ("vdd", "vcc") and nodes[k] == p:
                    nets[k] = f"{p}_{name}"
                    taps.setdefault(name, []).append((p, nets[k]))
            params = [x for x in ln.split() if "=" in x]
            lines.append(" ".join([name] + nets + [model] + params))
        extra = [port for pairs in taps.values() for _, port in pairs]
        text = "\n".join([f".subckt thelva_split {' '.join(self.ports + extra)}", *lines,
                          ".ends thelva_split", ""])
        return text, taps

    STANDBY_STOP = 60e-9
    STANDBY_WINDOW = 10e-9
    STANDBY_AGREE = 0.02
    STANDBY_TRIES = 3

    def standby(self, band, gcode, vlock):
        """A transient into standby: vcc ramped from zero, every standby line set, the
        reference running, vctrl and the filter started at vlock on C, no shunt on any node. A
        charge-held vctrl has no operating point, so there is none. Each block's current is read
        through its own supply nets over the last two windows, which must agree within
        STANDBY_AGREE; the run is lengthened while they do not."""
        text, taps = self.split_supplies()
        with open(os.path.join(self.run.dir, "thelva_split.spice"), "w") as f:
            f.write(text)
        src, _ = self.sources(band, gcode, 0, 0, standby=True)
        ports = self.ports + [port for pairs in taps.values() for _, port in pairs]
        meters = [f"Vm_{port} {supply} {port} 0" for pairs in taps.values()
                  for supply, port in pairs]
        ic = self.filter_ic(vlock, vlock)
        t_stop = self.STANDBY_STOP
        for attempt in range(self.STANDBY_TRIES):
            windows = [(t_stop - 2 * self.STANDBY_WINDOW, t_stop - self.STANDBY_WINDOW),
                       (t_stop - self.STANDBY_WINDOW, t_stop)]
            rows = ["Thelva standby, a transient into it", ".include header.spice",
                    ".include cells.spice", ".include thelva_split.spice",
                    opts(20e-12, klu=True),
                    "Vdd vdd 0 {vdd}", f"Vcc vcc 0 pwl(0 0 {T_RAMP:.6g} {{vcc}})",
                    f"Vref ref_src 0 sin(0 0.4 {F_REF:.6g})", "Rref ref_src ref_in 50"]
            rows += src + meters + [xline("Xdut", "thelva_split", ports, bench_net),
                                    "Cop outp 0 100f", "Con outn 0 100f",
                                    ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in ic.items()),
                                    ".control", "set num_threads=1", "set numdgt=12",
                                    f"tran 1p {t_stop:.10g} 0 20p uic"]
            for k, (a, b) in enumerate(windows):
                for port in [p for pairs in taps.values() for _, p in pairs]:
                    rows += [f"meas tran w{k}_{port} avg i(Vm_{port}) from={a:.6g} to={b:.6g}",
                             f"print w{k}_{port}"]
            rows += [f"meas tran vctrl_early avg v(vctrl) from={windows[0][0]:.6g} "
                     f"to={windows[0][1]:.6g}", "print vctrl_early",
                     f"meas tran vctrl_end avg v(vctrl) from={windows[1][0]:.6g} to={t_stop:.6g}",
                     "print vctrl_end",
                     "let t_end = time[length(time)-1]", "print t_end",
                     "quit", ".endc", ".end", ""]
            name = f"standby{attempt + 1}"
            st = self.run.ngspice(name, "\n".join(rows))
            need(st, ["t_end", "vctrl_early", "vctrl_end"], name)
            reached(name, st["t_end"], t_stop)
            blocks, totals = {}, [0.0, 0.0]
            for inst, pairs in taps.items():
                ua = []
                for k in range(2):
                    ua.append(sum(measure.figure(st, f"w{k}_{port}", name) for _, port in pairs)
                              * 1e6)
                    totals[k] += ua[k]
                blocks[inst[1:] if inst.startswith("x") else inst] = ua[1]
            if abs(totals[1] - totals[0]) <= self.STANDBY_AGREE * abs(totals[1]):
                break
            log(f"{name}: standby {totals[0]:.2f} and {totals[1]:.2f} uA over the last two "
                f"windows of {t_stop * 1e9:.0f} ns differ by more than "
                f"{self.STANDBY_AGREE * 100:.0f} %; a longer run")
            t_stop *= 2
        else:
            raise BenchError(f"standby: still {totals[0]:.2f} and {totals[1]:.2f} uA over the last "
                             f"two windows of {t_stop / 2 * 1e9:.0f} ns")
        log("standby by block (uA): " + ", ".join(f"{b} {ua:.3f}" for b, ua in blocks.items())
            + f"; vctrl {st['vctrl_end']:.4f} V from {vlock:.4f} V at the start (the supplies' "
            "ramp couples onto it)")
        # held on C: its move from one window to the next
        drift = (st["vctrl_end"] - st["vctrl_early"]) / self.STANDBY_WINDOW
        return {"total": totals[1], "blocks": blocks, "vctrl": st["vctrl_end"], "drift": drift}


def loop_comparisons(d, vdd, t_from, max_offset=None):
    keep = d["time"] >= t_from
    col = lambda n: measure.column(d, n)[keep]
    return measure.comparisons(col("time"), col("v(xdut.p1)"), col("v(xdut.p1b)"),
                               col("v(xdut.vr)"), vdd, max_offset)


def value_at(d, name, t):
    return float(np.interp(t, d["time"], measure.column(d, name)))


def held_level(d, name, t_end):
    """A slave's level as its mean over the reference period before t_end. Between updates the
    slaves move by up to 20 mV with the masters' switching (2 ps at K_t), so a reading at one
    instant depends on where in the period it falls, and the zero runs and the loop run read at
    different points of it."""
    return measure.period_mean(d["time"], measure.column(d, name), t_end - T_REF, t_end)


def pre_run(loop, name, start, vhold, count=STEADY + 5, **deck):
    """A short run with Gm held, vctrl and the filter at vhold: the first comparison of the
    steady train and how far the slaves moved from their start while the supplies ramped (the
    loop runs start them that much apart). With count = STEADY + 5 or more the train's
    steadiness is checked too."""
    t_stop = T_REL + (count + 0.5) * T_CMP
    mid = PRE_SLAVES * loop.run.vdd
    ic = loop.start_ic(vhold, start["rbuf"], 0.0, pre_slaves(loop))
    _, d = loop.simulate(name, t_stop, band=start["band"], gcode=start["gcode"], phase_deg=0.0,
                         t_rel=T_REL, t_hold=1.0, ic=ic, **deck)
    before = (d["time"] >= T_REL - 1e-9) & (d["time"] < T_REL)
    swing = np.ptp(measure.column(d, "v(tp)")[before] - measure.column(d, "v(tn)")[before])
    if swing < 0.1:
        raise BenchError(f"{name}: the VCO is not running at the release ({T_REL * 1e9:.0f} ns): "
                         f"the tank swings {swing * 1e3:.0f} mV; its tail bias is not up yet")
    comps = loop_comparisons(d, loop.run.vdd, T_REL, max_offset=T_REF)
    if count >= STEADY + 5:
        first = steady_comparison(comps, name)
    elif len(comps) < STEADY + 1:
        raise BenchError(f"{name}: {len(comps)} comparisons after the release: the dividers or "
                         "NOV did not run")
    else:
        first = comps[STEADY]
        log(f"{name}: comparisons from {comps[0].time * 1e9:.4f} ns ({comps[0].parity}), "
            f"comparison {STEADY} at {first.time * 1e9:.4f} ns ({first.parity})")
    drift = {n: value_at(d, f"v(xdut.{n})", T_REL - 0.1e-9) - mid for n in ("va", "vb")}
    log(f"{name}: slaves moved " + ", ".join(f"{n} {v * 1e3:.1f} mV" for n, v in drift.items())
        + " by the release")
    return dict(first=first, d=d, drift=drift)


PRE_SLAVES = 0.75         # slaves and masters of the pre-run near the zero's level


def steady_comparison(comps, name):
    """The first comparison of the steady train, STEADY after the first one; the train must hold
    its intervals from there."""
    if len(comps) < STEADY + 5:
        raise BenchError(f"{name}: {len(comps)} comparisons after the release: the dividers or "
                         "NOV did not run")
    steps = np.diff([c.time for c in comps])
    log(f"{name}: comparisons from {comps[0].time * 1e9:.4f} ns ({comps[0].parity}), intervals "
        + " ".join(f"{x * 1e12:.1f}" for x in steps) + " ps")
    # r-to-f and f-to-r intervals differ by the two flops' skew, so like is compared with like
    if abs(steps[STEADY + 2] - steps[STEADY]) > STEADY_TOL:
        raise BenchError(f"{name}: the comparisons are not steady from number {STEADY}: "
                         f"intervals {steps[STEADY] * 1e12:.1f} and "
                         f"{steps[STEADY + 2] * 1e12:.1f} ps")
    return comps[STEADY]


def reference_phase(first, zero, offset, settled=None):
    """The reference's phase that puts its edge of the first comparison's parity `offset`
    early of that parity's zero. With `settled` (V_R's settled edges at the pre-run's phase),
    the edge is taken from rbuf's settled cycle, where the placed run finds it: in a pre-run
    at an arbitrary phase the masters can switch across V_R's edges and move them (-38 to
    -68 ps in the fitted pre-run at slow in the clean-clone CI run of 87a5e6d)."""
    edge = first.edge
    if settled:
        edge = first.edge - edge_shift(first, settled)
        log(f"the pre-run's V_R edge sits {(first.edge - edge) * 1e12:+.2f} ps from its settled "
            "cycle")
    shift = (first.time - zero[first.parity] - offset - edge) % T_REF
    if shift > T_REF / 2:
        shift -= T_REF
    log(f"reference delayed by {shift * 1e12:.1f} ps for a {offset * 1e12:.0f} ps start")
    return -360 * F_REF * shift


def closed_loop(loop, name, start, first, phase, offset, hold_cycles, cycles, vhold, vcap=None,
                drift=None):
    """The loop from `first` with Gm held for `hold_cycles` reference cycles, then `cycles` more,
    vctrl held at vhold until T_VCTRL and the filter starting at vcap (default vhold); the
    slaves start `drift` apart from their levels for `offset`, so the ramp leaves them there.
    Fails when the first comparison is not the intended one, when either parity's first error
    is more than START_TOL from `offset`, or when the held loop runs off frequency. The start is
    checked on the waveforms written at the end of the hold, so a run that fails it stops
    there."""
    zero = start["zero"]
    t_hold = first.time + hold_cycles * T_REF - 0.2e-9
    t_stop = first.time + (hold_cycles + cycles) * T_REF - T_CMP / 2
    slaves = run_slaves(start, offset, drift)
    ic = loop.start_ic(vhold, start["rbuf"], phase, slaves, vcap)
    t_check = (t_hold if hold_cycles else first.time + T_CMP) + 0.1e-9
    settled = settled_edges(start["rbuf"], phase, loop.run.vdd)

    def check(d):
        comps = loop_comparisons(d, loop.run.vdd, T_REL)
        write_phase(loop, name, comps, zero)
        return start_checks(name, comps, d, start, first, offset, hold_cycles, t_hold, settled)
    figs, d = loop.simulate(name, t_stop, band=start["band"], gcode=start["gcode"],
                            phase_deg=phase, t_rel=T_REL, t_hold=t_hold, ic=ic,
                            check=(t_check, check))
    comps = loop_comparisons(d, loop.run.vdd, T_REL)
    write_phase(loop, name, comps, zero)
    checks = start_checks(name, comps, d, start, first, offset, hold_cycles, t_hold, settled)
    # the run's own comparisons are the steady train from `first`; those before it (STEADY of
    # them) come before the placed start
    return run_result(name, comps[STEADY:], d, figs, checks, zero, hold_cycles, cycles, t_hold,
                      None)


def run_result(name, train, d, figs, checks, zero, hold_cycles, cycles, t_hold, power_from):
    """A loop run's comparisons from the placed one (exactly two a reference cycle), its
    waveforms and start checks, and with a hold the largest error after the release."""
    count = 2 * (hold_cycles + cycles)
    if len(train) != count:
        raise BenchError(f"{name}: {len(train)} comparisons from the placed one, not {count}")
    out = {"comps": train, "d": d, "figs": figs, "t_hold": t_hold, "power_from": power_from}
    out.update(checks)
    if hold_cycles:
        after = [c for c in train if c.time > t_hold]
        err = measure.phase_errors(after, zero)
        out["release_err"] = float(err[np.argmax(np.abs(err))])
    return out


# THE PLACED RUN (TYP)
# The whole loop starts as soon as vctrl's level is known, with the reference at phase 0, Gm's
# code at 0 and Gm held. At T_CODE, before the release, it takes the trimmed code (as the
# sequencer sets it while Gm holds). At T_PLACE it has run a few comparisons on its own dividers:
# the reference is moved so that the next comparison of the steady train starts START_ERR from
# the detector's zero, and rbuf, the slaves and their masters are held again for T_START_HOLD at
# their states for that phase and error, as a deck started at that phase holds them at t = 0.
# The run's own edges place it, and no separate transistor pre-run is needed.
T_CODE = T_REL - 2e-9
T_PLACE = T_REL + 5e-9
T_REHOLD = T_PLACE + 5e-12  # the deck's re-hold, moved at the pause to T_MARGIN before the placed one
T_PAUSED = T_PLACE + 20e-12 # the pause's own time point falls within TMAX of T_PLACE
T_MARGIN = 1.25e-9          # from the re-hold's end to the placed comparison


def next_comparison(comps, t_from):
    """The first comparison of the steady train due at t_from or later, from the last two
    steady comparisons seen (each parity repeats every reference period): (time, parity)."""
    steady = comps[STEADY:]
    if len(steady) < 2:
        raise BenchError(f"{len(steady)} steady comparisons before the placement, not 2: the "
                         "dividers or NOV did not run")
    due = sorted((c.time + k * T_REF, c.parity) for c in steady[-2:] for k in (1, 2, 3))
    return next(x for x in due if x[0] >= t_from)


def placed_loop(loop, name, start, ready, offset, hold_cycles, cycles, vhold, **deck):
    """A loop run in one deck (see THE PLACED RUN). `ready` gives the start (zero, slave levels,
    Gm code) once loop_start has it; the checks are closed_loop's. deck: cells and tmax of a
    fitted run."""
    run, vdd = loop.run, loop.run.vdd
    tank = deck.get("cells", "cells.spice") == "cells.spice"
    ic = loop.start_ic(vhold, start["rbuf"], 0.0, pre_slaves(loop))
    t_upper = T_PAUSED + T_START_HOLD + T_MARGIN + T_CMP + (hold_cycles + cycles) * T_REF
    text, open_ports = loop.deck(name, band=start["band"], gcode=0, phase_deg=0.0, t_rel=T_REL,
                                 t_hold=1.0, t_stop=t_upper, ic=ic, pause_at=T_CODE,
                                 rehold_at=T_REHOLD, **deck)
    open_ports = [p for p in open_ports if p not in ("outp", "outn", "tp", "tn", "vctrl")]
    if open_ports:
        log(f"{name}: thelva ports left to their own nets: {' '.join(open_ports)}")
    waves = " ".join(LOOP_WAVES)
    state = {}

    def set_code():
        st = ready.result()
        t1 = T_CODE + 5e-12
        cmds = ["delete all"]
        for i, b in enumerate(bits(st["gcode"], loop.gm_bits)):
            cmds.append(f"alter @vg{i}[pwl] = [ 0 0 {T_RAMP:.6g} 0 {t1:.10g} 0 "
                        f"{t1 + 50e-12:.10g} {vdd * b:.6g} ]")
        log(f"{name}: Gm code {st['gcode']} set at {T_CODE * 1e9:.1f} ns")
        return cmds + [f"stop when time > {T_PLACE:.10g}", "resume",
                       f"wrdata {name}_place.dat {waves}", f"shell touch {name}_place.ok"]

    def place():
        st = ready.result()
        d = read_dat(os.path.join(run.dir, f"{name}_place.dat"))
        # before the placement the sampling instants fall anywhere in V_R's period
        comps = loop_comparisons(d, vdd, T_REL, max_offset=T_REF)
        # the re-hold ends T_MARGIN before the placed comparison, so that V_R's edge has settled
        # and no comparison falls between them (at slow one that came 0.4 ns after the re-hold
        # took a V_R edge 27 ps off and left vb 25 mV off three reference cycles later)
        t_first, parity = next_comparison(comps, T_PAUSED + T_START_HOLD + T_MARGIN)
        t_on = t_first - T_MARGIN - T_START_HOLD
        settled0 = settled_edges(st["rbuf"], 0.0, vdd)
        first = measure.Comparison(t_first, parity, math.nan, settled0[parity])
        phase = reference_phase(first, st["zero"], offset)
        t_hold = t_first + hold_cycles * T_REF - 0.2e-9
        t_stop = t_first + (hold_cycles + cycles) * T_REF - T_CMP / 2
        t_check = (t_hold if hold_cycles else t_first + T_CMP) + 0.1e-9
        power_from = t_stop - measure.FREQ_COUNT * T_CMP
        level = loop.detector_levels(slaves_at(st["levels"], offset))
        tracks = rbuf_tracks(st["rbuf"], phase, t_on)
        log(f"{name}: comparisons from {comps[0].time * 1e9:.4f} ns before the placement; "
            f"comparison at {t_first * 1e9:.4f} ns ({parity}) placed, reference phase "
            f"{phase:.3f} deg from {T_PLACE * 1e9:.1f} ns")
        state.update(first=first, phase=phase, t_hold=t_hold, t_stop=t_stop,
                     power_from=power_from, settled=settled_edges(st["rbuf"], phase, vdd))
        cmds = ["delete all", f"alter @vref[sin] = [ 0 0.4 {F_REF:.6g} 0 0 {phase:.6f} ]"]
        cmds += rehold_commands(t_on, [level[n] for n in loop.dspd_held()],
                                list(tracks.values()))
        cmds += [f"alter @vhold[pwl] = [ 0 {vdd:.6g} {t_hold:.10g} {vdd:.6g} "
                 f"{t_hold + 10e-12:.10g} 0 ]",
                 f"stop when time > {t_check:.10g}", "resume",
                 f"wrdata {name}_start.dat {waves}", f"shell touch {name}_start.ok",
                 "delete all", f"stop when time > {t_stop:.10g}", "resume"]
        return cmds + loop.closing(name, t_stop, power_from)

    def placed(d):
        comps = loop_comparisons(d, vdd, T_REL, max_offset=T_REF)
        train = [c for c in comps if c.time > state["first"].time - T_CMP / 2]
        write_phase(loop, name, train, start["zero"])
        return train

    def check():
        d = read_dat(os.path.join(run.dir, f"{name}_start.dat"))
        start_checks(name, placed(d), d, start, state["first"], offset, hold_cycles,
                     state["t_hold"], state["settled"], tank, skip=0)
        return []

    figs = run.ngspice(name, text, talk=[(f"{name}_pause.ok", set_code),
                                         (f"{name}_place.ok", place),
                                         (f"{name}_start.ok", check)])
    need(figs, ["t_end"], name)
    reached(name, figs["t_end"], state["t_stop"])
    d = read_dat(os.path.join(run.dir, name + ".dat"))
    train = placed(d)
    checks = start_checks(name, train, d, start, state["first"], offset, hold_cycles,
                          state["t_hold"], state["settled"], tank, skip=0)
    return run_result(name, train, d, figs, checks, start["zero"], hold_cycles, cycles,
                      state["t_hold"], state["power_from"])


def write_phase(loop, name, comps, zero):
    with open(os.path.join(loop.run.dir, f"{name}_phase.txt"), "w") as f:
        f.write("# comparison time_ns parity phase_error_ps (of its parity's zero)\n")
        for k, c in enumerate(comps):
            f.write(f"{k} {c.time * 1e9:.6f} {c.parity} {(c.offset - zero[c.parity]) * 1e12:.4f}\n")


def settled_edges(cycle, phase_deg, vdd):
    """V_R's rising and falling edges in rbuf's settled cycle, as times within a reference
    period of a deck whose reference has phase_deg at t = 0."""
    if not cycle:
        return {}
    t, v = cycle["t"], cycle["waves"]["vr"]
    t_phase = math.radians(phase_deg) / (2 * math.pi * F_REF)
    out = {}
    for parity, rising in (("r", True), ("f", False)):
        edges = measure.crossings(t, v, vdd / 2, rising)
        if len(edges) == 0:
            raise BenchError(f"rbuf_state: V_R has no {'rising' if rising else 'falling'} edge")
        out[parity] = (edges[0] - t_phase) % T_REF
    return out


def edge_shift(comp, settled):
    """How far the V_R edge that a comparison took sits from V_R's settled edge."""
    return (comp.edge - settled[comp.parity] + T_REF / 2) % T_REF - T_REF / 2


def start_checks(name, comps, d, start, first, offset, hold_cycles, t_hold, settled, tank=True,
                 skip=STEADY):
    out = {}
    train = comps[skip:]
    try:
        out["start_err"] = measure.check_start(train, start["zero"], offset, first.parity,
                                               first.time, START_TOL, pair=True)
    except measure.MeasureError as e:
        raise BenchError(f"{name}: {e}")
    out["vr_shift"] = {c.parity: edge_shift(c, settled) for c in train[:2]} if settled else {}
    log(f"{name}: first errors " + ", ".join(f"{c.parity} {e * 1e12:.2f} ps"
                                             for c, e in zip(train, out["start_err"]))
        + f" for {offset * 1e12:.0f} ps; V_R's first edges from its settled cycle "
        + ", ".join(f"{p} {v * 1e12:+.2f} ps" for p, v in out["vr_shift"].items()))
    if hold_cycles:
        held = [c for c in train if c.time < t_hold]
        # the first intervals after the release carry the dividers' own start step
        judged = held[HOLD_SETTLE:]
        out["start_ppm"] = measure.mean_period_ppm([c.time for c in judged])
        out["tank_ppm"] = math.nan
        if tank:
            vd = measure.column(d, "v(tp)") - measure.column(d, "v(tn)")
            f_tank = window_freq(d["time"], vd, judged[0].time, t_hold)
            out["tank_ppm"] = (f_tank / F_OUT - 1) * 1e6
        err = measure.phase_errors(held, start["zero"])
        out["hold_drift"] = {}
        for parity in ("r", "f"):
            mine = [(c.time, e) for c, e in zip(held, err) if c.parity == parity]
            out["hold_drift"][parity] = (mine[-1][1] - mine[0][1]) / \
                ((mine[-1][0] - mine[0][0]) / T_REF)
        log(f"{name}: over the hold d32 runs {out['start_ppm']:.1f} ppm and the tank "
            f"{out['tank_ppm']:.1f} ppm from comparison {HOLD_SETTLE}; the error drifts "
            + ", ".join(f"{p} {v * 1e12:+.2f}" for p, v in out["hold_drift"].items())
            + " ps a reference cycle")
        for what, ppm in (("comparisons", out["start_ppm"]), ("tank", out["tank_ppm"])):
            if not math.isnan(ppm) and abs(ppm) > START_PPM_MAX:
                raise BenchError(f"{name}: the {what} run {ppm:.0f} ppm off while Gm holds, "
                                 f"more than {START_PPM_MAX:.0f} ppm (the locked vctrl does not "
                                 "hold the loop)")
        # the detector against the comparisons that it holds over the same reference period
        dv = held_level(d, "v(xdut.va)", t_hold) - held_level(d, "v(xdut.vb)", t_hold)
        kt_start = start["levels"]["va"][1] - start["levels"]["vb"][1]
        out["det_err"] = measure.detector_error(dv, kt_start)
        seen = [e for c, e in zip(held, err) if c.time > t_hold - T_REF]
        out["held_err"] = float(np.mean(seen))
        if abs(out["det_err"] - out["held_err"]) > START_TOL:
            raise BenchError(f"{name}: va - vb = {dv * 1e3:.2f} mV over the hold's last reference "
                             f"period shows {out['det_err'] * 1e12:.2f} ps where its comparisons "
                             f"show {out['held_err'] * 1e12:.2f} ps, more than "
                             f"{START_TOL * 1e12:.0f} ps apart (the detector's zero does not hold "
                             "on the transistors)")
    return out


def loop_start(run, subs, loop, cells, launch=None):
    """Sub-runs at the corner that every loop run starts from: the lock point, the VCO's state
    after power-up, Gm per code, rbuf's settled state, the oscillator's fit, the first
    comparison on transistors, the detector's zero, and the Gm code for a 10 MHz loop. The zero
    is an offset between the sampling edge and V_R, set by rbuf, NOV and the detector alone, so
    it is found with the oscillator and dividers fitted (no 19.2 GHz node, FIT_TMAX steps) while
    the VCO's power-up runs and the transistor pre-run go on beside it. With launch (typ), there
    is no pre-run: launch(start) starts the whole run as soon as vctrl's level is known, and the
    run takes the Gm code and the zero at its pauses."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(3) as ex:
        settled = ex.submit(rbuf_state, run, subs)
        band, vlock, (f0, k1, k2) = find_lock(run, subs)
        codes = ex.submit(gm_per_code, run, subs, vlock)
        rbuf = settled.result()
        loop.rbuf = rbuf
        start = dict(band=band, vlock=vlock, kvco=k1, gcode=0, rbuf=rbuf)
        with open(os.path.join(run.dir, "cells_zero.spice"), "w") as f:
            f.write(fitted_cells(cells, subs, f0, k1, k2, vlock, T_RISE_ZERO))
        fit = dict(cells="cells_zero.spice", tmax=FIT_TMAX)

        def detector_zero():
            first_fit = pre_run(loop, "pre_zero", start, vlock, **fit)["first"]
            return zero_runs(loop, start, first_fit, **fit)
        zeros = ex.submit(detector_zero)
        slaves = ex.submit(slave_update, run)
        held, c_vco = vco_held_nodes(run, subs, band, vlock)
        loop.vco_ic, loop.vlock = held, vlock
        vrun, f_ramp = ramp_lock(run, subs, band, vlock, (f0, k1, k2), held)
        start.update(vrun=vrun, f_ramp=f_ramp)
        if launch:
            launch(start)
            pre = None
        else:
            pre = pre_run(loop, "pre", start, vrun, count=STEADY + 1)
        kt, zero, levels = zeros.result()
        table, _ = codes.result()
        retention, delay = slaves.result()
    start.update(kt=kt)
    gcode, bw, pm = model_code(start, table, c_vco, retention, delay)
    start["model"] = model_loop(start, table, c_vco, retention, delay, gcode)
    log(f"Gm code {gcode}: {table['gm'][gcode] * 1e3:.4f} mS, the model's bandwidth "
        f"{bw / 1e6:.2f} MHz, phase margin {pm:.1f} deg (K_t {abs(kt) / 1e9:.3f} V/ns, K_VCO "
        f"{k1 / 1e6:.1f} MHz/V, R {table['r'] / 1e3:.3f} kohm, C {table['c'] * 1e12:.2f} pF, "
        f"C2 {(c_vco + table['c2'] + table['cout'][gcode]) * 1e12:.3f} pF, Gm's lag "
        f"{table['lag'][gcode] * 1e12:.0f} ps, retention {retention:.3f}, slave delay "
        f"{delay * 1e12:.0f} ps)")
    start.update(zero=zero, levels=levels, gcode=gcode, bw=bw,
                 settled=settled_edges(rbuf, 0.0, run.vdd), fit=(f0, k1, k2))
    if pre:
        t_rise = rise_time(pre["d"], run.vdd, T_REL)
        log(f"pre: d32 20-80 % rise time {t_rise * 1e12:.1f} ps")
        start.update(first=pre["first"], t_rise=t_rise, drift=pre["drift"])
    return start


def slave_update(run):
    """The slaves' retention and update delay from benches/dspd_step.sp at the corner."""
    with open(os.path.join(ROOT, "benches", "dspd_step.sp")) as f:
        figs = run.ngspice("dspd_step", f.read())
    need(figs, ["t_end"], "dspd_step")
    reached("dspd_step", figs["t_end"], measure.STEP_STOP)
    d = read_dat(os.path.join(run.dir, "dspd_step.dat"))
    t = measure.column(d, "time")
    found = [measure.retention_delay(t, measure.column(d, p1), measure.column(d, slave), run.vdd,
                                     measure.STEP_TIMES[0])
             for p1, slave in (("v(p1)", "v(va)"), ("v(p1b)", "v(vb)"))]
    return float(np.mean([r for r, _ in found])), float(np.mean([dl for _, dl in found]))


def print_start(start):
    print(f"band = {start['band']}")
    print(f"gm_code = {start['gcode']}")
    print(f"kt_v_per_ns = {start['kt'] / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {start['kvco'] / 1e6:.1f}")
    print(f"model_bw_mhz = {start['bw'] / 1e6:.3f}")
    print(f"vctrl_lock_v = {start['vlock']:.5f}")
    print(f"vctrl_run_v = {start['vrun']:.5f}")
    print(f"ramp_ppm = {(start['f_ramp'] / F_OUT - 1) * 1e6:.1f}")


def cmd_loop(run):
    spice.LEAD = run.corner == "typ"
    run.nice = 0 if spice.LEAD else NICE_SIDE
    run.cycles = run.cycles or LOOP_CYCLES
    cells = open(os.path.join(run.dir, "cells.spice")).read()
    subs = subckts(cells + "\n" + open(os.path.join(run.dir, "thelva.spice")).read())
    loop = Loop(run, subs)
    if run.corner == "typ":
        loop_typ(run, subs, loop, cells)
    else:
        loop_two_runs(run, subs, loop, cells, loop_start(run, subs, loop, cells))


def loop_typ(run, subs, loop, cells):
    """Every block on transistors: Gm held for HOLD_CYCLES reference cycles, then run.cycles.
    The run starts once vctrl's level is known and is placed at its own pauses."""
    from concurrent.futures import Future, ThreadPoolExecutor
    ready, box = Future(), {}
    with ThreadPoolExecutor(2) as ex:
        def launch(start):
            box["run"] = ex.submit(placed_loop, loop, "loop", start, ready, START_ERR,
                                   HOLD_CYCLES, run.cycles, start["vrun"])
        try:
            start = loop_start(run, subs, loop, cells, launch=launch)
        except BaseException as e:
            ready.set_exception(e)
            raise
        ready.set_result(start)
        held = ex.submit(loop.standby, start["band"], start["gcode"], start["vlock"])
        r = box["run"].result()
        standby = held.result()
    # the start's figures first, so that a short run by hand (--cycles) shows them
    print_start(start)
    print_run_start(r)
    print(f"release_err_ps = {r['release_err'] * 1e12:.3f}")
    for block, ua in standby["blocks"].items():
        print(f"standby_{block}_ua = {ua:.3f}")
    print(f"standby_vctrl_v = {standby['vctrl']:.5f}")
    print(f"standby_vctrl_mv_per_us = {standby['drift'] * 1e-3:.4f}")
    print(f"standby_ua = {standby['total']:.3f}")
    print(f"power_mw = {measure.figure(r['figs'], 'power_mw', 'loop'):.3f}")
    end = r["d"]["time"] >= r["power_from"]
    print(f"vctrl_end_v = {float(np.mean(measure.column(r['d'], 'v(vctrl)')[end])):.5f}")
    lock = measure.lock_figures(r["comps"], start["zero"], START_ERR)
    print(f"freq_ppm = {lock['freq_ppm']:.2f}")
    print(f"settle_pct = {lock['settle_pct']:.2f}")
    print(f"step_match_pct = {step_match(loop, 'loop', r, start, START_ERR):.2f}")


def print_run_start(r):
    for parity, err in zip(("first", "second"), r["start_err"]):
        print(f"start_err_{parity}_ps = {err * 1e12:.3f}")
    for parity, shift in r["vr_shift"].items():
        print(f"vr_start_{parity}_ps = {shift * 1e12:.3f}")
    if "start_ppm" in r:
        print(f"start_ppm = {r['start_ppm']:.1f}")
        if not math.isnan(r["tank_ppm"]):
            print(f"hold_tank_ppm = {r['tank_ppm']:.1f}")
        for parity, drift in r["hold_drift"].items():
            print(f"hold_drift_{parity}_ps = {drift * 1e12:.3f}")
        print(f"start_det_err_ps = {r['det_err'] * 1e12:.3f}")
        print(f"start_held_err_ps = {r['held_err'] * 1e12:.3f}")


def step_match(loop, name, r, start, step):
    """A run's errors against the model's from the same start (the slaves at the step, Gm
    released when the run releases it), written to NAME_model.txt; the largest gap in % of the
    step."""
    from model.loop import held_phase_step
    err = measure.phase_errors(r["comps"], start["zero"])
    modelled = held_phase_step(start["model"], step, len(err), r["t_hold"] - r["comps"][0].time)
    with open(os.path.join(loop.run.dir, f"{name}_model.txt"), "w") as f:
        f.write("# comparison time_ns run_ps model_ps\n")
        for k, (c, e, x) in enumerate(zip(r["comps"], err, modelled)):
            f.write(f"{k} {c.time * 1e9:.6f} {e * 1e12:.4f} {x * 1e12:.4f}\n")
    pct = measure.step_match_pct(err, modelled, step)
    worst = int(np.argmax(np.abs(err - modelled)))
    log(f"{name} against the model: largest gap {pct:.1f} % of {step * 1e12:.0f} ps at comparison "
        f"{worst} ({err[worst] * 1e12:.2f} against {modelled[worst] * 1e12:.2f} ps)")
    return pct


# TWO-RUN FORM (SLOW AND FAST)

FIT_TMAX = 5e-12          # no 19.2 GHz node in the settling run
T_RISE_ZERO = 40e-12      # d16's rise in the zero runs; tspc2 and NOV regenerate the edges
FIT_SPAN = 0.1            # vctrl either side of the lock point for the oscillator's fit
TEN_CYCLES = 10
TEN_OFFSET = 10e-12
FITTED = ("vco", "coil", "obuf", "div1", "polsw", "div2", "c2c")


def rise_time(d, vdd, t_from):
    """Mean 20-80 % rise time of d32 after t_from."""
    keep = d["time"] >= t_from
    t, v = d["time"][keep], measure.column(d, "v(xdut.d32)")[keep]
    lo = measure.crossings(t, v, 0.2 * vdd, True)
    hi = measure.crossings(t, v, 0.8 * vdd, True)
    rises = [h - lo[lo < h][-1] for h in hi if np.any(lo < h)]
    if not rises:
        raise BenchError("no rising edge of d32 to fit")
    return float(np.mean(rises))


def fitted_cells(cells, subs, f0, k1, k2, vlock, t_rise):
    """The cells text with the oscillator and the CML dividers as one phase integrator from
    vctrl to d16 edges. The phase (in d32 cycles) is passed down the chain as a voltage; div1
    takes its zero at the release, c2c turns it into d16 edges of rise time t_rise, and the
    transistor tspc2 makes d32 from them, so NOV sees d32 edges of their own shape and duty."""
    need_ports = {"vco": ["vctrl", "tp", "tn", "ct", "vss"], "coil": ["ct", "vss"],
                  "obuf": ["outp", "outn", "vcc"], "div1": ["tp", "rst", "d2p", "d2n", "vss"],
                  "polsw": ["d2p", "d2n", "d2sp", "d2sn", "vss"],
                  "div2": ["inp", "inn", "outp", "outn", "vss"],
                  "c2c": ["inp", "d16", "vdd", "vss"]}
    for cell, names in need_ports.items():
        miss = [n for n in names if n not in ports_of(subs, cell)]
        if miss:
            raise BenchError(f"the fitted {cell} needs port(s) {', '.join(miss)}")
    slope = 1.386 / (2 * math.pi * F_REF * 4 * t_rise)
    head = {}
    for ln in cells.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() in FITTED:
            head[t[1].lower()] = ln.split("$")[0].split(";")[0].strip()
    body = {
        "vco": [f"Bf vss ph I = ({f0:.10g} + {k1:.10g}*(v(vctrl,vss)-{vlock:.6g}) + "
                f"{k2:.10g}*(v(vctrl,vss)-{vlock:.6g})^2) / {N_DIV}",
                "Cph ph vss 1", "Rph ph vss 1e15", "Btp tp vss V = v(ph)", "Btn tn vss V = 0",
                "Rct ct vss 1k"],
        "coil": ["Rct ct vss 1meg"],
        "obuf": ["Rp outp vcc 1k", "Rn outn vcc 1k"],
        "div1": ["Sh tp h rst vss fitsw", "Ch h vss 1p", "Bp d2p vss V = v(tp) - v(h)",
                 "Bn d2n vss V = 0", ".model fitsw sw(vt=0.5 vh=0.01 ron=1 roff=1e15)"],
        "polsw": ["Bp d2sp vss V = v(d2p)", "Bn d2sn vss V = v(d2n)"],
        "div2": ["Bp outp vss V = v(inp)", "Bn outn vss V = v(inn)"],
        "c2c": [f"Bo d16 vss V = v(vdd,vss)*(0.5 + 0.5*tanh("
                f"{slope:.6g}*sin(6.283185307*(2*v(inp,vss) - 0.25))))"],
    }
    out = [drop_subckts(cells, FITTED)]
    for cell in FITTED:
        out += [head[cell], *body[cell], f".ends {cell}"]
    return "\n".join(out) + "\n"


def drop_subckts(text, names):
    out, skip = [], False
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1].lower() in names:
            skip = True
        if not skip:
            out.append(ln)
        if skip and t and t[0].lower() == ".ends":
            skip = False
    return "\n".join(out)


def loop_two_runs(run, subs, loop, cells, start):
    """The settling run with the oscillator and dividers fitted, every other block on transistors;
    then ten reference cycles on transistors alone, started in lock with a 10 ps offset."""
    f0, k1, k2 = start["fit"]
    roots = np.roots([k2, k1, f0 - F_OUT]) if k2 else np.array([(F_OUT - f0) / k1])
    roots = [x.real for x in roots if abs(x.imag) < 1e-12 and abs(x.real) < 2 * FIT_SPAN]
    if not roots:
        raise BenchError("the oscillator fit does not reach 19.2 GHz near the lock point")
    v_fit = start["vlock"] + min(roots, key=abs)

    # the fitted lock point carried into the transistors' power-up state, as at typ; vctrl is
    # held at the pre-run's level until T_VCTRL, so the run takes the pre-run's first edges
    v_ten = round(v_fit + start["vrun"] - start["vlock"], 5)
    first_t = start["first"]
    phase_t = reference_phase(first_t, start["zero"], TEN_OFFSET, start["settled"])

    # ten cycles on transistors, beside the settling run
    def ten_cycles():
        return closed_loop(loop, "ten", start, first_t, phase_t, TEN_OFFSET, 0, TEN_CYCLES,
                           start["vrun"], vcap=v_ten, drift=start["drift"])
    from concurrent.futures import Future, ThreadPoolExecutor
    side = ThreadPoolExecutor(1)
    transistors = side.submit(ten_cycles)

    # settling run, placed at its own pause as the typ run is: a fitted pre-run's masters switch
    # across V_R's edges and move them, so an edge read there misplaced the start
    with open(os.path.join(run.dir, "cells_fit.spice"), "w") as f:
        f.write(fitted_cells(cells, subs, f0, k1, k2, start["vlock"], start["t_rise"]))
    ready = Future()
    ready.set_result(start)
    r = placed_loop(loop, "loop", start, ready, START_ERR, HOLD_CYCLES, run.cycles,
                    start["vlock"], cells="cells_fit.spice", tmax=FIT_TMAX)
    lock = measure.lock_figures(r["comps"], start["zero"], START_ERR)
    log(f"settling run (oscillator and dividers fitted, {run.cycles} cycles): freq_ppm "
        f"{lock['freq_ppm']:.2f}, settle_pct {lock['settle_pct']:.2f}, start_ppm "
        f"{r['start_ppm']:.1f}")

    ten = transistors.result()
    side.shutdown()
    err = measure.phase_errors(ten["comps"], start["zero"])
    ten_ppm = measure.freq_error_ppm([c.time for c in ten["comps"]])
    corr = int(np.sign((err[0] - np.mean(err[-2:])) * err[0]))
    log(f"ten-cycle transistor run from the fitted vctrl {v_fit:.5f} V: {len(err)} comparisons, "
        f"error {err[0] * 1e12:.2f} -> {np.mean(err[-2:]) * 1e12:.2f} ps, {ten_ppm:.1f} ppm")

    print_start(start)
    print(f"vctrl_fit_v = {v_fit:.5f}")
    print_run_start(r)
    print(f"freq_ppm = {lock['freq_ppm']:.2f}")
    print(f"settle_pct = {lock['settle_pct']:.2f}")
    settle_match = step_match(loop, "loop", r, start, START_ERR)
    ten_match = step_match(loop, "ten", ten, start, TEN_OFFSET)
    print(f"step_match_settle_pct = {settle_match:.2f}")
    print(f"step_match_ten_pct = {ten_match:.2f}")
    print(f"step_match_pct = {max(settle_match, ten_match):.2f}")
    print(f"cmp_count = {len(err)}")
    print(f"corr_sign = {corr}")
    print(f"ten_ppm = {abs(ten_ppm):.2f}")
