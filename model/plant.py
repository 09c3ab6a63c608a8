import math
from collections import deque

import numpy as np

from .blocks import Detector, Gm, Vco
from .fit import DIVIDE, T_CMP, T_REF, check_fit
from .loop import figures, loop_at

QUALIFY_EDGES = 16       # V_R falling edges ckdiv waits for before clk_log runs
LOGIC_DIVIDE = 8         # comparisons per clk_log cycle
REFERENCE_STROBE = 3     # the first strobe after both slaves have taken the step
RESIDUAL_STROBE = 15     # the last strobe two clk_log cycles after the comparator takes pol
SETTLE = 480             # comparisons (0.8 us) before each trim step
INPUTS = ("band", "gm_code", "hold", "preset", "pol", "pd", "release", "ref_on")


class Plant:
    def __init__(self, fit, seed=1):
        fit = check_fit(fit)
        self.fit = fit
        self.detector, self.gm, self.vco = Detector(fit), Gm(fit), Vco(fit)
        self.r, self.c = fit["lpf"]["r_ohm"], fit["lpf"]["c_f"]
        self.c2 = fit["lpf"]["c2_f"] + fit["gm"]["cout_f"]
        self.vmid = fit["lpf"]["vmid_v"]
        self.tau = self.r * self.c * self.c2 / (self.c + self.c2)
        self.droop_current = fit["standby"]["vctrl_slope_v_per_s"] * (self.c + self.c2)
        self.alpha, self.cmp_offset = fit["cmp"]["alpha"], fit["cmp"]["offset_v"]
        self.restart_spread = (fit["restart"]["error_min_s"], fit["restart"]["error_max_s"])
        self.rng = np.random.default_rng(seed)
        self.restart_error = None      # when set, the next restart uses it instead of a draw

        self.inputs = dict(band=self.vco.bands // 2, gm_code=self.gm.codes // 2, hold=True,
                           preset=True, pol=0, pd=False, release=False, ref_on=True)

        # STATE
        self.k = 0                        # comparisons so far
        self.t = 0.0
        self.vctrl = self.vc = self.vmid
        self.theta = 0.0                  # VCO cycles
        self.next_edge = float(DIVIDE)    # VCO phase of the next d32 rising edge
        self.running = True               # dividers out of preset
        self.restart_at = None
        self.release_waiting = False
        self.parity = 0                   # 0: next sample on C1 (va), 1: on C2 (vb)
        self.slave = [0.0, 0.0]           # va and vb about vcm
        self.pending = deque()            # slave updates due: time, parity, sample, edge number
        self.frozen_vr = None
        self.error = math.nan
        self.edges = 0
        self.step_edge = 0                # last edge before the latest pol change
        self.step_updates = 0
        self.ref_v, self.ref_sign = 0.0, 1
        self.qualify = QUALIFY_EDGES      # V_R falling edges until clk_log runs

    # LOGIC INPUTS
    def set(self, **inputs):
        for name in inputs:
            if name not in INPUTS:
                raise KeyError(f"unknown input '{name}': the inputs are {', '.join(INPUTS)}")
        if "band" in inputs and not 0 <= int(inputs["band"]) < self.vco.bands:
            raise ValueError(f"band {inputs['band']} is outside 0..{self.vco.bands - 1}")
        if "gm_code" in inputs and not 0 <= int(inputs["gm_code"]) < self.gm.codes:
            raise ValueError(f"gm_code {inputs['gm_code']} is outside 0..{self.gm.codes - 1}")
        old = dict(self.inputs)
        for name, value in inputs.items():
            self.inputs[name] = int(value) if name in ("band", "gm_code", "pol") else bool(value)
        new = self.inputs

        if new["pol"] != old["pol"] and self.running and not new["pd"]:
            self.next_edge += 1
            self.step_edge, self.step_updates = self.edges, 0

        if new["pd"] and not old["pd"]:
            self.running, self.restart_at = False, None
            self.pending.clear()
        if new["release"] and not old["release"]:
            if new["pd"]:
                self.release_waiting = True
            else:
                self.restart()
        if old["pd"] and not new["pd"] and self.release_waiting:
            self.release_waiting = False
            self.restart()

        if old["ref_on"] and not new["ref_on"]:
            self.frozen_vr = self.detector.reference(self.t)
        if new["ref_on"] and not old["ref_on"]:
            self.frozen_vr = None
            self.qualify = QUALIFY_EDGES
        if new["preset"]:
            self.vctrl = self.vc = self.vmid

    # aligned restart of the dividers and NOV
    def restart(self):
        self.running = False
        self.pending.clear()
        first = self.k + 2 + (self.k % 2)
        place = self.lock_place(self.inputs["gm_code"])
        if self.restart_error is None:
            spread = self.rng.uniform(*self.restart_spread)
        else:
            spread, self.restart_error = self.restart_error, None
        self.restart_at = first * T_CMP + place + spread

    # one error for both parities, where Gm gives no current
    def lock_place(self, gm_code):
        return self.detector.lock_error(self.gm.zero_input(gm_code))

    def start_locked(self, band, gm_code, phase_s=0.0, freq_hz=0.0):
        vctrl = self.vco.lock_vctrl(band)
        if vctrl is None:
            raise ValueError(f"band {band} cannot lock")
        self.inputs.update(band=band, gm_code=gm_code, hold=False, preset=False, pd=False,
                           release=True, ref_on=True)
        self.vctrl = self.vc = vctrl + freq_hz / self.vco.kvco(band, vctrl)
        place = self.lock_place(gm_code)
        self.slave = [self.detector.edge(0, place), -self.detector.edge(1, place)]
        self.pending.clear()
        self.running, self.restart_at, self.parity = True, None, 0
        self.frozen_vr, self.qualify = None, 0
        first = (self.k + 2 + (self.k % 2)) * T_CMP + place + phase_s
        self.theta = 0.0
        self.next_edge = self.vco.f(band, self.vctrl) * (first - self.t)
        self.step_edge, self.step_updates = self.edges, 0
        return place

    # LOOP FILTER
    # Exact for the constant current between slave updates: the charge on C and C2 ramps, and
    # d = vctrl - v_C settles to i R C / (C + C2) with tau = R (C series C2).
    def filter(self, i, h):
        if self.inputs["preset"]:
            return self.vmid, self.vmid, self.vmid
        total = self.c + self.c2
        q = self.c2 * self.vctrl + self.c * self.vc
        d0 = self.vctrl - self.vc
        d_end = i * self.r * self.c / total
        decay = math.exp(-h / self.tau)
        d = d_end + (d0 - d_end) * decay
        d_mean = d_end + (d0 - d_end) * (self.tau / h) * (1 - decay) if h > 0 else d0
        q_end, q_mean = q + i * h, q + i * h / 2
        return ((q_end + self.c * d) / total, (q_end - self.c2 * d) / total,
                (q_mean + self.c * d_mean) / total)

    def current(self):
        if self.inputs["pd"]:
            return self.droop_current
        if self.inputs["hold"]:
            return self.gm.leak
        i = self.gm.current(self.inputs["gm_code"], self.slave[0] - self.slave[1])
        if (self.vctrl >= self.gm.vmax and i > 0) or (self.vctrl <= self.gm.vmin and i < 0):
            return 0.0
        return i

    def frequency(self, v):
        return 0.0 if self.inputs["pd"] else self.vco.f(self.inputs["band"], v)

    def move(self, t, i):
        h = t - self.t
        self.vctrl, self.vc, v_mean = self.filter(i, h)
        self.theta += self.frequency(v_mean) * h
        self.t = t

    # DETECTOR
    def edge(self, record):
        parity, t = self.parity, self.t
        if self.inputs["ref_on"]:
            nearest = round((t - parity * T_CMP) / T_REF) * T_REF + parity * T_CMP
            self.error = t - nearest
            master = self.detector.reference(t)
        else:
            master = self.frozen_vr
        record["errors"].append((parity, self.error if self.inputs["ref_on"] else math.nan))
        record["d32_edges"] += 1
        self.edges += 1
        self.pending.append((t + self.detector.delay, parity, master, self.edges))
        self.next_edge += DIVIDE
        self.parity ^= 1

    # charge sharing into the slave, then the comparator's strobe (after vb's update only)
    def update(self, record):
        _, parity, master, number = self.pending.popleft()
        r = self.detector.retention
        self.slave[parity] = r * self.slave[parity] + (1 - r) * master
        vd = self.slave[0] - self.slave[1]
        index = 0
        if number > self.step_edge:
            self.step_updates += 1
            index = self.step_updates
            if index == REFERENCE_STROBE:
                self.ref_v, self.ref_sign = self.alpha * vd, int(vd > 0)
        if parity == 1:
            record["cmp"].append((index, int(vd > self.ref_v + self.cmp_offset), self.ref_sign))
            record["strobes"].append(vd)

    # next d32 edge before t_stop, by Newton on the VCO phase
    def edge_time(self, i, t_stop):
        h = t_stop - self.t
        _, _, v_mean = self.filter(i, h)
        theta_stop = self.theta + self.frequency(v_mean) * h
        if theta_stop < self.next_edge:
            return None
        t = self.t + h * (self.next_edge - self.theta) / (theta_stop - self.theta)
        for _ in range(3):
            v_end, _, v_mean = self.filter(i, t - self.t)
            theta = self.theta + self.frequency(v_mean) * (t - self.t)
            t += (self.next_edge - theta) / self.frequency(v_end)
            t = min(max(t, self.t), t_stop)
        return t

    # TIME
    def advance(self, n):
        if int(n) != n or n < 0:
            raise ValueError(f"advance takes a whole number of comparisons, not {n!r}")
        n = int(n)
        record = {"errors": [], "cmp": [], "strobes": [], "d32_edges": 0}
        t_end = (self.k + n) * T_CMP
        while True:
            t_stop, event = t_end, None
            if self.pending and self.pending[0][0] <= t_stop:
                t_stop, event = self.pending[0][0], "update"
            if self.restart_at is not None and self.restart_at <= t_stop:
                t_stop, event = self.restart_at, "restart"
            i = self.current()
            if self.running and not self.inputs["pd"]:
                t_edge = self.edge_time(i, t_stop)
                if t_edge is not None:
                    self.move(t_edge, i)
                    self.theta = self.next_edge
                    self.edge(record)
                    continue
            self.move(t_stop, i)
            if event == "update":
                self.update(record)
            elif event == "restart":
                self.running, self.restart_at, self.parity = True, None, 0
                self.next_edge = self.theta
                self.edge(record)
            else:
                break

        comparisons = clk_log = 0
        for k in range(self.k, self.k + n):
            if not self.inputs["ref_on"]:
                continue
            comparisons += 1
            if k % 2 and self.qualify:
                self.qualify -= 1
            elif k % LOGIC_DIVIDE == 0 and not self.qualify:
                clk_log += 1
        self.k += n
        self.t = t_end

        return {"t_s": self.t, "vctrl": self.vctrl, "f_vco_hz": self.frequency(self.vctrl),
                "phase_err_s": self.error, "d32_edges": record["d32_edges"],
                "va": self.detector.vcm + self.slave[0], "vb": self.detector.vcm + self.slave[1],
                "cmp": record["cmp"], "strobes": record["strobes"], "comparisons": comparisons,
                "clk_log_edges": clk_log,
                "errors": record["errors"]}


# STEP RESPONSES
# errors less the locked place
def settling_errors(plant, comparisons):
    place = plant.lock_place(plant.inputs["gm_code"])
    errors = []
    while len(errors) < comparisons:
        found = plant.advance(max(comparisons - len(errors), 1))["errors"]
        errors += [e - place for _, e in found]
    return np.array(errors[:comparisons])


def phase_step(fit, band, gm_code, step_s, comparisons):
    plant = Plant(fit)
    plant.start_locked(band, gm_code, phase_s=step_s)
    return settling_errors(plant, comparisons)


def frequency_step(fit, band, gm_code, step_hz, comparisons):
    plant = Plant(fit)
    plant.start_locked(band, gm_code, freq_hz=step_hz)
    return settling_errors(plant, comparisons)


# GM TRIM
# The comparator takes pol on the fall of the strobe that follows a C1 sample, so the swap
# reaches the divider for the next C2 sample.
def step_pol(plant):
    plant.advance(2 if plant.parity else 1)
    if plant.parity != 1:
        raise ValueError("the plant is not in lock: a C2 sample did not follow the C1 sample")
    plant.set(pol=plant.inputs["pol"] ^ 1)


# residual over reference after one pol step
def residual_ratio(fit, band, gm_code):
    plant = Plant(fit)
    plant.start_locked(band, gm_code)
    plant.advance(SETTLE)
    step_pol(plant)
    seen = {}
    while RESIDUAL_STROBE not in seen:
        for index, _, _ in plant.advance(1)["cmp"]:
            seen[index] = plant.slave[0] - plant.slave[1]
    return seen[RESIDUAL_STROBE] / seen[REFERENCE_STROBE]


# alpha for the target, interpolated in log bandwidth between the codes around it
def trim_alpha(fit, band, bw_hz):
    fit = check_fit(fit)
    gm = Gm(fit)
    bandwidths = [figures(loop_at(fit, band, k))["bw_hz"] for k in range(gm.codes)]
    high = next((k for k, bw in enumerate(bandwidths) if bw >= bw_hz), None)
    if high in (None, 0):
        raise ValueError(f"no two codes bracket {bw_hz / 1e6:.1f} MHz in band {band}")
    low = high - 1
    share = math.log(bw_hz / bandwidths[low]) / math.log(bandwidths[high] / bandwidths[low])
    ratios = [residual_ratio(fit, band, k) for k in (low, high)]
    return ratios[0] + share * (ratios[1] - ratios[0])


# a bit stays while the residual exceeds alpha times the reference (the loop is too slow)
def sar_trim(fit, band, seed=1):
    plant = Plant(fit, seed)
    bits = max(1, math.ceil(math.log2(plant.gm.codes)))
    code = 0
    plant.start_locked(band, 0)
    decisions = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if trial >= plant.gm.codes:
            continue
        plant.set(gm_code=trial)
        plant.advance(SETTLE)
        step_pol(plant)
        decision = None
        while decision is None:
            for index, out, sign in plant.advance(1)["cmp"]:
                if index == RESIDUAL_STROBE:
                    decision = out == sign
        decisions.append(decision)
        if decision:
            code = trial
    return code, decisions


# WAKE
# The time runs from the reference's return to the last comparison outside the bound.
def wake_time(fit, band, gm_code, standby_s, restart_error_s, bound_s=2e-12, limit_s=3e-6):
    fit = check_fit(fit)
    plant = Plant(fit)
    plant.start_locked(band, gm_code)
    plant.advance(SETTLE)

    # standby entry
    plant.set(hold=True)
    plant.advance(LOGIC_DIVIDE)
    plant.set(release=False, pd=True)
    plant.advance(LOGIC_DIVIDE)
    plant.set(ref_on=False)
    plant.advance(round(standby_s / T_CMP))

    # wake
    plant.set(ref_on=True)
    start = plant.t
    while not plant.advance(1)["clk_log_edges"]:
        pass
    plant.advance(LOGIC_DIVIDE)
    plant.set(pd=False)
    plant.advance(round(150e-9 / T_CMP))
    plant.restart_error = restart_error_s
    plant.set(release=True)
    plant.advance(LOGIC_DIVIDE)
    plant.set(hold=False)

    # settling
    place = plant.lock_place(gm_code)
    first = last_out = None
    while plant.t - start < limit_s:
        for _, error in plant.advance(1)["errors"]:
            first = plant.t if first is None else first
            if not abs(error - place) <= bound_s:
                last_out = plant.t
    if first is None or plant.t - (last_out or first) < 1e-6:
        raise ValueError("the loop had not settled within the bound 1 us before the limit")
    return (last_out or first) - start


# restart errors spread evenly over the measured spread
def worst_wake(fit, band, gm_code, standby_s=100e-6, phases=64):
    fit = check_fit(fit)
    errors = np.linspace(fit["restart"]["error_min_s"], fit["restart"]["error_max_s"], phases)
    return max((wake_time(fit, band, gm_code, standby_s, e), float(e)) for e in errors)
