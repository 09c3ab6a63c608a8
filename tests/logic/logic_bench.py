import copy
import os

import cocotb
from cocotb.clock import Clock

from harness import CYCLE_PS, Loop
from model import Plant, Vco, check_fit, load_fit
from model.fit import F_OUT, fit_path
from planning import planning_fit

COLD_LOCK_US = 30.0
WAKE_US = 1.5
WAKE_ERROR_PS = 2.0
STEP_NAMES = {1: "power-up", 2: "search", 3: "close", 4: "acquire", 5: "trim", 6: "lock",
              7: "locked"}


def cycles(us):
    return round(us * 1e6 / CYCLE_PS)


# FITS
CORNERS = ("typ", "slow", "fast")


def bench_fit():
    if os.path.isfile(fit_path("typ")):
        return load_fit("typ"), "fit_typ.json"
    return check_fit(planning_fit()), "planning figures (no fit written yet)"


# a cold start for each corner's fit, and one on the planning fit for the corners without one
def cold_start_fits():
    fits = [(f"cold start at {c} (fit_{c}.json)", load_fit(c)) for c in CORNERS
            if os.path.isfile(fit_path(c))]
    missing = [c for c in CORNERS if not os.path.isfile(fit_path(c))]
    if missing:
        fits.append((f"cold start on the planning fit (no fit for {', '.join(missing)})",
                     check_fit(planning_fit())))
    return fits


def vmid_frequencies(fit):
    vco = Vco(fit)
    return [vco.f(b, fit["lpf"]["vmid_v"]) for b in range(vco.bands)]


def band_step(fit):
    f = vmid_frequencies(fit)
    return (f[-1] - f[0]) / (len(f) - 1)


def shifted(fit, shift_hz):
    out = copy.deepcopy(fit)
    out["vco"]["f_hz"] = [[f + shift_hz for f in row] for row in out["vco"]["f_hz"]]
    return out


def restart_at(fit, error_s):
    out = copy.deepcopy(fit)
    out["restart"]["error_min_s"] = out["restart"]["error_max_s"] = error_s
    return out


def nearest_bands(fit):
    f = vmid_frequencies(fit)
    order = sorted(range(len(f)), key=lambda b: abs(f[b] - F_OUT))
    return order[:2]


# TRIM FROM A LOCKED START
# The plant alone, locked at each trial code, stepped by pol and read two logic cycles later,
# decided bit by bit as the trim does.
def too_slow(fit, band, code):
    plant = Plant(fit)
    plant.start_locked(band, code)
    plant.advance(160)
    plant.set(pol=1)
    plant.advance(8)
    _, q, sign = plant.advance(8)["cmp"][-1]
    return q if sign else 1 - q


def locked_trim(fit, band):
    codes = len(fit["gm"]["current_a"])
    code = 0
    for bit in reversed(range(codes.bit_length() - 1)):
        if too_slow(fit, band, code | 1 << bit):
            code |= 1 << bit
    return code


# RESULTS
class Results:
    def __init__(self):
        self.rows = []

    def add(self, name, ok, detail, loop=None):
        if loop is not None and loop.faults:
            ok = False
            detail += "; " + "; ".join(loop.faults[:3])
        self.rows.append((name, ok, detail))
        cocotb.log.info("%s %s: %s", "ok  " if ok else "MISS", name, detail)

    def print(self):
        for name, ok, detail in self.rows:
            print(f"{'ok  ' if ok else 'MISS'} {name}: {detail}", flush=True)
        print(f"failures = {sum(1 for _, ok, _ in self.rows if not ok)}", flush=True)


# COLD START
def settled(loop):
    p = loop.pins
    return p["locked"] or p["band_oor"] or p["step"] == 8


async def cold_start(dut, fit, limit_us=36.0, **options):
    loop = Loop(dut, fit, **options)
    await loop.reset()
    await loop.run(cycles(limit_us), until=settled)
    loop.lock_us = loop.time_us() if loop.pins["locked"] else None
    return loop


async def registers_agree(loop):
    band = await loop.read_register(0)
    gm = await loop.read_register(1)
    status = await loop.read_register(2)
    p = loop.pins
    expected = (p["trim_done"] << 4 | p["band_oor"] << 3 | p["ref_lost"] << 2 | p["lol"] << 1
                | p["locked"])
    return band == p["band"] and gm == p["gm_code"] and status == expected


def lock_text(loop):
    if loop.lock_us is None:
        return f"no lock (step {loop.pins['step']}, band {loop.pins['band']})"
    return (f"locked at {loop.lock_us:.2f} us, band {loop.pins['band']}, "
            f"Gm code {loop.pins['gm_code']}")


async def case_cold_start(dut, fit, results, name):
    expected_code = locked_trim(fit, nearest_bands(fit)[0])
    loop = await cold_start(dut, fit)
    await loop.run(cycles(4.0))
    error = loop.phase_error_ps()
    regs = await registers_agree(loop)
    ok = (loop.lock_us is not None and loop.lock_us <= COLD_LOCK_US and loop.pins["locked"]
          and loop.pins["band"] == nearest_bands(fit)[0] and abs(error) < 5 and regs
          and abs(loop.pins["gm_code"] - expected_code) <= 1)
    results.add(name, ok, f"{lock_text(loop)} (locked start {expected_code}), error "
                f"{error:+.2f} ps 4 us later, registers {'agree' if regs else 'DISAGREE'}", loop)


async def case_shifted(dut, fit, results, fraction):
    shifted_fit = shifted(fit, fraction * band_step(fit))
    loop = await cold_start(dut, shifted_fit)
    expected = locked_trim(shifted_fit, loop.pins["band"])
    ok = (loop.lock_us is not None and loop.lock_us <= COLD_LOCK_US
          and loop.pins["band"] in nearest_bands(shifted_fit)
          and abs(loop.pins["gm_code"] - expected) <= 1)
    results.add(f"VCO shifted by {fraction:+.2f} band step", ok,
                f"{lock_text(loop)} (locked start {expected})", loop)


async def case_release_phase(dut, fit, results, error_s, expected_code):
    loop = await cold_start(dut, restart_at(fit, error_s))
    code = loop.pins["gm_code"]
    ok = (loop.lock_us is not None and loop.lock_us <= COLD_LOCK_US
          and abs(code - expected_code) <= 1)
    results.add(f"release phase {error_s * 1e12:+.0f} ps", ok,
                f"{lock_text(loop)} (locked start {expected_code})", loop)


# ACQUIRE TIME-OUT
# The searched band is left with no tuning, 70 MHz above the target, and its lower neighbour is
# moved to 100 MHz below it, so the search still ends in the stuck band and every acquire window
# reads at least two counts off.
def stuck_band(fit):
    out = copy.deepcopy(fit)
    band = nearest_bands(fit)[0]
    vco = Vco(fit)
    out["vco"]["f_hz"][band] = [F_OUT + 70e6 + 1e3 * v for v in out["vco"]["vctrl_v"]]
    lower = vco.f(band - 1, fit["lpf"]["vmid_v"]) - (F_OUT - 100e6)
    out["vco"]["f_hz"][band - 1] = [f - lower for f in out["vco"]["f_hz"][band - 1]]
    return out, band


async def case_acquire_timeout(dut, fit, results):
    stuck_fit, band = stuck_band(fit)
    loop = Loop(dut, stuck_fit)
    await loop.reset()
    steps = []
    for _ in range(cycles(40.0)):
        await loop.step()
        if not steps or steps[-1] != loop.pins["step"]:
            steps.append(loop.pins["step"])
        if settled(loop):
            break
    loop.lock_us = loop.time_us() if loop.pins["locked"] else None
    expected = locked_trim(stuck_fit, band - 1)
    other_band = steps[:6] == [1, 2, 3, 4, 3, 4]
    ok = (other_band and loop.lock_us is not None and loop.lock_us <= COLD_LOCK_US
          and loop.pins["band"] == band - 1 and abs(loop.pins["gm_code"] - expected) <= 1)
    results.add(f"acquire time-out in band {band} (no tuning), band {band - 1} next", ok,
                f"{'other band tried' if other_band else 'steps ' + str(steps)}, "
                f"{lock_text(loop)} (locked start {expected})", loop)


async def case_out_of_range(dut, fit, results, shift_hz):
    loop = await cold_start(dut, shifted(fit, shift_hz))
    status = await loop.read_register(2)
    end = 0 if shift_hz > 0 else 31
    ok = (loop.pins["band_oor"] and loop.pins["step"] == 9 and not loop.pins["locked"]
          and loop.pins["band"] == end and status is not None and status & 0x08)
    await loop.run(cycles(2.0))
    ok = ok and loop.pins["step"] == 9 and loop.pins["hold"]
    results.add(f"VCO out of range by {shift_hz / 1e9:+.1f} GHz", ok,
                f"band_oor {loop.pins['band_oor']} at {loop.time_us():.2f} us, band "
                f"{loop.pins['band']}, step {loop.pins['step']}", loop)


async def case_trim_path(dut, fit, results, name, expected_code, **options):
    loop = await cold_start(dut, fit, **options)
    code = loop.pins["gm_code"]
    ok = loop.lock_us is not None and abs(code - expected_code) <= 1
    results.add(name, ok, f"{lock_text(loop)} (locked start {expected_code})", loop)


# DRIFT AT A FIXED BAND
# The VCO moves while locked by more than a band reaches, as over temperature.
async def case_drift(dut, fit, results, drift_hz, no_rerun):
    name = (f"VCO drift {drift_hz / 1e6:+.0f} MHz while locked"
            + (", re-run forbidden" if no_rerun else ""))
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add(name, False, lock_text(loop), loop)
        return
    if no_rerun:
        await loop.write_register(3, 0x01)
    await loop.run(cycles(1.0))
    band = loop.pins["band"]

    loop.plant.vco = Vco(shifted(fit, drift_hz))
    lost = await loop.run(cycles(8.0), until=lambda l: l.pins["lol"])
    searched = False
    for _ in range(cycles(36.0)):
        await loop.step()
        searched = searched or loop.pins["step"] == 2
        if loop.pins["locked"] or (no_rerun and loop.pins["step"] == 8):
            break
    await loop.run(cycles(1.0))
    status = await loop.read_register(2)
    p = loop.pins
    if no_rerun:
        ok = lost and not searched and p["step"] == 8 and not p["locked"]
    else:
        ok = lost and searched and p["locked"] and p["band"] != band
    ok = ok and status is not None and status & 0x02
    text = (f"lol {'set' if lost else 'NOT SET'}, {'searched again' if searched else 'no search'}"
            f", band {band} to {p['band']}, step {p['step']}, locked {p['locked']}, "
            f"status 0x{status or 0:02x}")

    # a host restart from the halt clears lol and runs the cold start
    if no_rerun:
        await loop.write_register(3, 0x03)
        restarted = await loop.run(cycles(36.0), until=lambda l: l.pins["locked"])
        status = await loop.read_register(2)
        ok = (ok and restarted and loop.pins["band"] != band and status is not None
              and not status & 0x02)
        text += f", after a host restart locked {restarted} in band {loop.pins['band']}"
    results.add(name, ok, text, loop)


async def case_reference_loss(dut, fit, results):
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add("reference stopped 10 us while locked", False, lock_text(loop), loop)
        return
    await loop.run(cycles(2.0))
    band, code = loop.pins["band"], loop.pins["gm_code"]

    loop.reference = False
    await loop.run(cycles(1.0))
    held = loop.pins["hold"] == 1
    status_lost = await loop.read_register(2)
    await loop.run(cycles(9.0))
    held = held and loop.pins["hold"] == 1

    # locked stays as it was while clk_log is stopped; it must fall before it counts again
    loop.reference = True
    searched = False
    unlocked = False
    relocked = None
    for i in range(cycles(12.0)):
        await loop.step()
        searched = searched or loop.pins["step"] == 2
        unlocked = unlocked or not loop.pins["locked"]
        if unlocked and loop.pins["locked"]:
            relocked = (i + 1) * CYCLE_PS * 1e-6
            break
    status_after = await loop.read_register(2)
    intact = loop.pins["band"] == band and loop.pins["gm_code"] == code

    flagged = status_lost is not None and status_lost & 0x06 == 0x06
    ok = (held and flagged and intact and not searched and relocked is not None
          and status_after is not None and status_after & 0x04 and loop.pins["trim_done"])
    results.add("reference stopped 10 us while locked", ok,
                f"hold {'kept' if held else 'LOST'}, status while lost 0x{status_lost or 0:02x}, "
                f"codes {'intact' if intact else 'CHANGED'}, "
                f"{'searched again' if searched else 'no search'}, "
                f"relocked {relocked if relocked is None else f'{relocked:.2f} us'} after return",
                loop)


# STANDBY
async def case_standby_at(dut, fit, results, step):
    loop = Loop(dut, fit)
    await loop.reset()
    reached = await loop.run(cycles(36.0), until=lambda l: l.pins["step"] == step)
    name = f"standby at {STEP_NAMES[step]}"
    if not reached:
        results.add(name, False, f"step {step} never reached", loop)
        return
    if step != 3:
        await loop.run(20)
    trim_done = loop.pins["trim_done"]
    band, code = loop.pins["band"], loop.pins["gm_code"]

    dut.standby.value = 1
    entered = await loop.run(cycles(2.0), until=lambda l: l.pins["pdr"] == 1)
    await loop.run(cycles(2.0))
    dut.standby.value = 0

    wake_cycle = loop.cycle
    searched = False
    limit = cycles(36.0 if not trim_done else 10.0)
    for _ in range(limit):
        await loop.step()
        searched = searched or loop.pins["step"] == 2
        if loop.pins["locked"]:
            break
    locked_us = (loop.cycle - wake_cycle) * CYCLE_PS * 1e-6 if loop.pins["locked"] else None
    kept = loop.pins["band"] == band and loop.pins["gm_code"] == code
    if trim_done:
        ok = entered and not searched and kept and locked_us is not None
        path = "restart from held codes"
    else:
        ok = entered and searched and locked_us is not None and locked_us <= COLD_LOCK_US
        path = "whole cold start"
    results.add(name, ok, f"trim_done {trim_done}, {path}: "
                f"{'searched' if searched else 'no search'}, "
                f"locked {'never' if locked_us is None else f'{locked_us:.2f} us'} after wake",
                loop)


async def case_wake_phases(dut, fit, results, wakes):
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add(f"wake from {wakes} restart phases", False, lock_text(loop), loop)
        return
    await loop.run(cycles(4.0))
    band, code = loop.pins["band"], loop.pins["gm_code"]
    locked_error = loop.phase_error_ps()

    worst, starts, latencies, searched = 0.0, [], [], False
    for _ in range(wakes):
        dut.standby.value = 1
        await loop.run(cycles(1.0))
        dut.standby.value = 0

        start = None
        released = None
        for i in range(cycles(WAKE_US)):
            await loop.step()
            searched = searched or loop.pins["step"] == 2
            if start is None and loop.pins["rel"] and not loop.pins["rst"]:
                start = loop.phase_error_ps()
            if released is None and not loop.pins["hold"]:
                released = (i + 1) * CYCLE_PS * 1e-6
        if start is not None:
            starts.append(start)
        if released is not None:
            latencies.append(released)
        worst = max(worst, abs(loop.phase_error_ps() - locked_error))
        if released is None:
            worst = float("inf")

    await loop.run(cycles(8.0), until=lambda l: l.pins["locked"])
    kept = loop.pins["band"] == band and loop.pins["gm_code"] == code
    ok = worst <= WAKE_ERROR_PS and kept and not searched and loop.pins["locked"]
    spread = f"{min(starts):+.0f} to {max(starts):+.0f} ps" if starts else "none"
    latency = f"{min(latencies):.2f} to {max(latencies):.2f} us" if latencies else "none"
    results.add(f"wake from {wakes} restart phases", ok,
                f"worst error {worst:.2f} ps at {WAKE_US} us after wake, first errors {spread}, "
                f"Gm released {latency} after the pin, codes {'kept' if kept else 'CHANGED'}, "
                f"{'searched' if searched else 'no search'}, relocked {loop.pins['locked']}",
                loop)


# BENCH
@cocotb.test()
async def logic_bench(dut):
    fit, source = bench_fit()
    starts = cold_start_fits()
    for name, each in [(source, fit)] + starts:
        codes = len(each["gm"]["current_a"])
        if codes != 2 ** len(dut.gm_code):
            raise RuntimeError(f"{name}: the fit has {codes} Gm codes and the logic "
                               f"{2 ** len(dut.gm_code)}: build it with GM_BITS to match")
    print(f"logic bench around the model, fit: {source}", flush=True)
    Clock(dut.pclk, 10, unit="ns").start()
    results = Results()

    for name, each in starts:
        await case_cold_start(dut, each, results, name)
    expected_code = locked_trim(fit, nearest_bands(fit)[0])
    for fraction in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95):
        await case_shifted(dut, fit, results, fraction)
    for i in range(16):
        await case_release_phase(dut, fit, results, (-150 + 20 * i) * 1e-12, expected_code)
    await case_acquire_timeout(dut, fit, results)
    for shift in (1.6e9, -1.6e9):
        await case_out_of_range(dut, fit, results, shift)
    await case_trim_path(dut, fit, results, "trim step -52 ps", expected_code,
                         reversed_step=True)
    for delay in (0, 1, 2):
        await case_trim_path(dut, fit, results, f"pol path delay {delay * 1.667:.2f} ns",
                             expected_code, pol_delay=delay)
    for no_rerun in (False, True):
        await case_drift(dut, fit, results, -280e6, no_rerun)
    await case_reference_loss(dut, fit, results)
    for step in STEP_NAMES:
        await case_standby_at(dut, fit, results, step)
    await case_wake_phases(dut, fit, results, 64)

    results.print()
