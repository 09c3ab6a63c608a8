import copy
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import CYCLE_PS, Loop
from model import Gm, Vco, check_fit, load_fit, trimmed_figures
from model.fit import F_OUT, fit_path
from planning import planning_fit

COLD_LOCK_US = 30.0
WAKE_US = 1.5
WAKE_ERROR_PS = 2.0
LOCK_ERROR_PS = 2.0
BW_MIN_HZ, BW_MAX_HZ = 8e6, 12e6
PM_MIN_DEG = 55.0
FINE_COUNT_HZ = F_OUT / (8 * 188)     # one count of the 2.5 us window
SLIP_HZ = 14e6                        # a drift just past the band's reach
PCLK_PS = 10000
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


# The search is judged within one count of its fine window: a band is near enough when it lies
# no more than that farther from the target at vmid than the nearest band.
def near_enough(fit, band):
    f = vmid_frequencies(fit)
    return abs(f[band] - F_OUT) <= min(abs(x - F_OUT) for x in f) + FINE_COUNT_HZ


# BANKS SCALED TO THE FIT
# Shifts that put the whole bank just out of Gm's reach of vctrl, either way.
def out_of_range_shift(fit, sign, margin_hz=50e6):
    vco, gm = Vco(fit), Gm(fit)
    if sign > 0:
        return F_OUT - vco.f(0, gm.vmin) + margin_hz
    return F_OUT - vco.f(vco.bands - 1, gm.vmax) - margin_hz


# shift that makes an end band reach the target at this vctrl
def end_band_shift(fit, band, vctrl):
    return F_OUT - Vco(fit).f(band, vctrl)


# Bands 30 MHz apart at vmid, each tuning as the fit's search band does; the target lies
# offset_hz below band 16.
def close_bank(fit, offset_hz, step_hz=30e6):
    out = copy.deepcopy(fit)
    vco = Vco(fit)
    vmid = fit["lpf"]["vmid_v"]
    model_band = vco.search_band(vmid)
    shape = [vco.f(model_band, v) - vco.f(model_band, vmid) for v in out["vco"]["vctrl_v"]]
    out["vco"]["f_hz"] = [[F_OUT + offset_hz + (b - 16) * step_hz + d for d in shape]
                          for b in range(vco.bands)]
    return out


# drift that leaves the band just short of the target with vctrl at Gm's top
def drift_past_reach(fit, band):
    return F_OUT - Vco(fit).f(band, Gm(fit).vmax) - SLIP_HZ


# TRIM
# Bandwidth and phase margin of the loop as the trim left it, from the model.
def trim_judged(fit, band, code):
    try:
        result = trimmed_figures(fit, band, code)
    except ValueError as err:
        return False, f"Gm code {code}: {err}"
    ok = (BW_MIN_HZ <= result["bw_hz"] <= BW_MAX_HZ and result["pm_deg"] >= PM_MIN_DEG
          and result["stable"])
    return ok, (f"Gm code {code}: {result['bw_hz'] / 1e6:.2f} MHz, "
                f"{result['pm_deg']:.1f} deg")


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

    def failures(self):
        return sum(1 for _, ok, _ in self.rows if not ok)

    def print(self):
        for name, ok, detail in self.rows:
            print(f"{'ok  ' if ok else 'MISS'} {name}: {detail}", flush=True)
        print(f"failures = {self.failures()}", flush=True)


# COLD START
def settled(loop):
    p = loop.pins
    return p["locked"] or p["band_oor"] or p["step"] == 8


async def cold_start(dut, fit, limit_us=36.0, reference=True, **options):
    loop = Loop(dut, fit, **options)
    loop.reference = reference
    await loop.reset()
    if reference:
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
    return f"locked at {loop.lock_us:.2f} us in band {loop.pins['band']}"


# lock within the limit, near enough the nearest band, and the trim's loop inside the rows
def locked_well(fit, loop):
    p = loop.pins
    trim_ok, trim_text = trim_judged(fit, p["band"], p["gm_code"])
    ok = (loop.lock_us is not None and loop.lock_us <= COLD_LOCK_US and p["locked"]
          and near_enough(fit, p["band"]) and trim_ok)
    return ok, f"{lock_text(loop)}, {trim_text}"


async def case_cold_start(dut, fit, results, name):
    loop = await cold_start(dut, fit)
    await loop.run(cycles(4.0))
    ok, text = locked_well(fit, loop)
    place = loop.plant.lock_place(loop.pins["gm_code"]) * 1e12
    error = loop.phase_error_ps()
    regs = await registers_agree(loop)
    ok = ok and abs(error - place) <= LOCK_ERROR_PS and regs
    results.add(name, ok, f"{text}, error {error:+.2f} ps 4 us later against the lock place "
                f"{place:+.2f} ps, registers {'agree' if regs else 'DISAGREE'}", loop)


async def case_shifted(dut, fit, results, fraction):
    shifted_fit = shifted(fit, fraction * band_step(fit))
    loop = await cold_start(dut, shifted_fit)
    ok, text = locked_well(shifted_fit, loop)
    results.add(f"VCO shifted by {fraction:+.2f} band step", ok, text, loop)


async def case_release_phase(dut, fit, results, error_s):
    released_fit = restart_at(fit, error_s)
    loop = await cold_start(dut, released_fit)
    ok, text = locked_well(released_fit, loop)
    results.add(f"release phase {error_s * 1e12:+.0f} ps", ok, text, loop)


# BAND SEARCH ON A CLOSE BANK
# With bands 30 MHz apart a trial up to one coarse count fast is kept, so the band below the
# search's result can be the nearest.
async def case_close_bank(dut, fit, results, corner, offset_hz):
    bank = close_bank(fit, offset_hz)
    loop = await cold_start(dut, bank)
    ok, text = locked_well(bank, loop)
    results.add(f"bank with 30 MHz steps at {corner}, target {offset_hz / 1e6:.0f} MHz below "
                f"band 16 (nearest {nearest_bands(bank)[0]})", ok, text, loop)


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
    other_band = steps[:6] == [1, 2, 3, 4, 3, 4]
    trim_ok, trim_text = trim_judged(stuck_fit, loop.pins["band"], loop.pins["gm_code"])
    ok = (other_band and loop.lock_us is not None and loop.lock_us <= COLD_LOCK_US
          and loop.pins["band"] == band - 1 and trim_ok)
    results.add(f"acquire time-out in band {band} (no tuning), band {band - 1} next", ok,
                f"{'other band tried' if other_band else 'steps ' + str(steps)}, "
                f"{lock_text(loop)}, {trim_text}", loop)


# OUT OF RANGE
async def case_out_of_range(dut, fit, results, corner, sign):
    shift = out_of_range_shift(fit, sign)
    loop = await cold_start(dut, shifted(fit, shift))
    status = await loop.read_register(2)
    end = 0 if sign > 0 else 31
    ok = (loop.pins["band_oor"] and loop.pins["step"] == 9 and not loop.pins["locked"]
          and loop.pins["band"] == end and status is not None and status & 0x08)
    await loop.run(cycles(2.0))
    ok = ok and loop.pins["step"] == 9 and loop.pins["hold"] and loop.pins["rst"]
    results.add(f"bank at {corner} shifted {shift / 1e9:+.3f} GHz, past Gm's reach of vctrl",
                ok, f"band_oor {loop.pins['band_oor']} at {loop.time_us():.2f} us, band "
                f"{loop.pins['band']}, step {loop.pins['step']}", loop)


# An end band that reaches the target inside vctrl 0.2 to 1.0 V must lock, not flag.
async def case_end_band_reaches(dut, fit, results, corner, band, vctrl):
    shift = end_band_shift(fit, band, vctrl)
    shifted_fit = shifted(fit, shift)
    loop = await cold_start(dut, shifted_fit)
    ok, text = locked_well(shifted_fit, loop)
    ok = ok and not loop.pins["band_oor"] and loop.pins["band"] == band
    results.add(f"bank at {corner} shifted {shift / 1e9:+.3f} GHz, band {band} reaching at "
                f"{vctrl:.2f} V", ok, f"{text}, band_oor {loop.pins['band_oor']}", loop)


async def case_trim_path(dut, fit, results, name, **options):
    loop = await cold_start(dut, fit, **options)
    ok, text = locked_well(fit, loop)
    results.add(name, ok, text, loop)


# DRIFT AT A FIXED BAND
# The VCO moves while locked until the band falls just short of the target with vctrl at Gm's
# top, as over temperature. The ramp is slow enough for the loop to follow until vctrl pins, so
# that only then does it slip, by about one cycle a window.
DRIFT_STEPS = 40
DRIFT_STEP_US = 0.25


async def drift_slowly(loop, fit, drift_hz):
    for k in range(1, DRIFT_STEPS + 1):
        loop.plant.vco = Vco(shifted(fit, drift_hz * k / DRIFT_STEPS))
        if await loop.run(cycles(DRIFT_STEP_US), until=lambda l: l.pins["lol"]):
            return True
    return await loop.run(cycles(16.0), until=lambda l: l.pins["lol"])


async def case_drift(dut, fit, results, corner, no_rerun):
    loop = await cold_start(dut, fit)
    name = f"drift past the band's reach at {corner}" + (", re-run forbidden" if no_rerun else "")
    if loop.lock_us is None:
        results.add(name, False, lock_text(loop), loop)
        return
    if no_rerun:
        await loop.write_register(3, 0x01)
    await loop.run(cycles(1.0))
    band = loop.pins["band"]
    drift = drift_past_reach(fit, band)
    drifted = shifted(fit, drift)
    name += f" ({drift / 1e6:+.0f} MHz)"

    drift_start = loop.time_us()
    lost = await drift_slowly(loop, fit, drift)
    lost_us = loop.time_us() - drift_start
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
        trim_ok, trim_text = trim_judged(drifted, p["band"], p["gm_code"])
        ok = lost and searched and p["locked"] and p["band"] != band and trim_ok
    ok = ok and status is not None and status & 0x02
    text = (f"lol {'set' if lost else 'NOT SET'}"
            + (f" {lost_us:.2f} us after the ramp's start" if lost else "")
            + f", {'searched again' if searched else 'no search'}, band {band} to {p['band']}, "
            f"step {p['step']}, locked {p['locked']}, status 0x{status or 0:02x}")
    if not no_rerun:
        text += f", {trim_text}"

    # a host restart from the halt clears lol and runs the cold start
    if no_rerun:
        await loop.write_register(3, 0x03)
        restarted = await loop.run(cycles(36.0), until=lambda l: l.pins["locked"])
        status = await loop.read_register(2)
        ok = (ok and restarted and loop.pins["band"] != band and status is not None
              and not status & 0x02)
        text += f", after a host restart locked {restarted} in band {loop.pins['band']}"
    results.add(name, ok, text, loop)


# REFERENCE LOSS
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
    searched, relocked = await relock(loop, 12.0)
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


async def relock(loop, limit_us):
    searched = unlocked = False
    for i in range(cycles(limit_us)):
        await loop.step()
        searched = searched or loop.pins["step"] == 2
        unlocked = unlocked or not loop.pins["locked"]
        if unlocked and loop.pins["locked"]:
            return searched, (i + 1) * CYCLE_PS * 1e-6
    return searched, None


# The reference stops in standby and the pin falls: clk_log never returns, and the watchdog
# must see it with the VCO and dividers stopped.
async def case_reference_lost_in_standby(dut, fit, results):
    name = "reference stopped in standby, pin released"
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add(name, False, lock_text(loop), loop)
        return
    await loop.run(cycles(2.0))
    band, code = loop.pins["band"], loop.pins["gm_code"]

    dut.standby.value = 1
    await loop.run(cycles(1.0), until=lambda l: l.pins["pdr"] == 1)
    loop.reference = False
    await loop.run(cycles(1.0))
    dut.standby.value = 0
    await loop.run(cycles(3.0))
    status_lost = await loop.read_register(2)
    held = loop.pins["hold"] == 1

    loop.reference = True
    searched, relocked = await relock(loop, 12.0)
    status_after = await loop.read_register(2)
    intact = loop.pins["band"] == band and loop.pins["gm_code"] == code
    flagged = status_lost is not None and status_lost & 0x06 == 0x06
    ok = (flagged and held and intact and not searched and relocked is not None
          and status_after is not None and status_after & 0x04)
    results.add(name, ok, f"status 3 us after the pin 0x{status_lost or 0:02x}, hold "
                f"{'kept' if held else 'LOST'}, codes {'intact' if intact else 'CHANGED'}, "
                f"{'searched again' if searched else 'no search'}, relocked "
                f"{relocked if relocked is None else f'{relocked:.2f} us'} after return", loop)


async def case_reference_absent_at_power_up(dut, fit, results):
    loop = await cold_start(dut, fit, reference=False)
    await loop.run(cycles(3.0))
    status_lost = await loop.read_register(2)
    held = loop.pins["hold"] == 1

    loop.reference = True
    start = loop.cycle
    await loop.run(cycles(36.0), until=settled)
    loop.lock_us = (loop.cycle - start) * CYCLE_PS * 1e-6 if loop.pins["locked"] else None
    ok, text = locked_well(fit, loop)
    status_after = await loop.read_register(2)
    flagged = status_lost is not None and status_lost & 0x06 == 0x06
    ok = ok and flagged and held and status_after is not None and status_after & 0x04
    results.add("reference absent at power-up for 3 us", ok,
                f"status 0x{status_lost or 0:02x}, hold {'kept' if held else 'LOST'}; after "
                f"its return {text}, status 0x{status_after or 0:02x}", loop)


async def case_reference_lost_out_of_range(dut, fit, results):
    name = "reference stopped in the out-of-range stop"
    loop = await cold_start(dut, shifted(fit, out_of_range_shift(fit, +1)))
    if not loop.pins["band_oor"]:
        results.add(name, False, f"no band_oor (step {loop.pins['step']})", loop)
        return
    loop.reference = False
    await loop.run(cycles(3.0))
    status_lost = await loop.read_register(2)
    held = loop.pins["hold"] == 1

    loop.reference = True
    await loop.run(cycles(2.0), until=lambda l: l.pins["step"] != 9)
    await loop.run(cycles(36.0), until=lambda l: l.pins["step"] == 9)
    status_after = await loop.read_register(2)
    flagged = status_lost is not None and status_lost & 0x0e == 0x0e
    ok = (flagged and held and loop.pins["step"] == 9 and status_after is not None
          and status_after & 0x0c == 0x0c)
    results.add(name, ok, f"status while stopped 0x{status_lost or 0:02x}, hold "
                f"{'kept' if held else 'LOST'}; after its return step {loop.pins['step']}, "
                f"status 0x{status_after or 0:02x}", loop)


# RESTART
# A restart loads the Gm start code, so a wake or a reference recovery soon after it must run
# the whole cold start rather than restart from that code.
async def case_restart_then(dut, fit, results, interruption):
    name = f"host restart while locked, then {interruption} within 1 us"
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add(name, False, lock_text(loop), loop)
        return
    await loop.run(cycles(1.0))
    await loop.write_register(3, 0x02)
    await loop.run(cycles(0.5))
    cleared = loop.pins["trim_done"] == 0

    if interruption == "standby":
        dut.standby.value = 1
        await loop.run(cycles(1.0), until=lambda l: l.pins["pdr"] == 1)
        await loop.run(cycles(1.0))
        dut.standby.value = 0
    else:
        loop.reference = False
        await loop.run(cycles(10.0))
        loop.reference = True

    start = loop.cycle
    searched = False
    for _ in range(cycles(36.0)):
        await loop.step()
        searched = searched or loop.pins["step"] == 2
        if settled(loop):
            break
    loop.lock_us = (loop.cycle - start) * CYCLE_PS * 1e-6 if loop.pins["locked"] else None
    ok, text = locked_well(fit, loop)
    ok = ok and cleared and searched
    results.add(name, ok, f"trim_done {'cleared' if cleared else 'STILL SET'} by the restart, "
                f"{'searched' if searched else 'NO SEARCH'}, {text}", loop)


# HOST REQUESTS
async def case_double_restart(dut, fit, results):
    name = "two restart writes within one clk_log cycle"
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add(name, False, lock_text(loop), loop)
        return

    # Both pclk rising edges must fall between two clk_log rising edges, so the first must come
    # within 3.3 ns of a step's start. The phase walks by 3.3 ns a cycle.
    await RisingEdge(dut.pclk)
    origin = get_sim_time(unit="ps")
    ahead = None
    for _ in range(6):
        ahead = (origin - get_sim_time(unit="ps")) % PCLK_PS
        if 500 <= ahead <= CYCLE_PS - PCLK_PS - 500:
            break
        await loop.step()

    async def burst():
        dut.addr.value = 3
        dut.wdata.value = 0x02
        dut.we.value = 1
        await Timer(ahead + PCLK_PS + PCLK_PS // 2, unit="ps")
        dut.we.value = 0

    task = cocotb.start_soon(burst())
    while not task.done():
        await loop.step()
    searched = await loop.run(cycles(2.0), until=lambda l: l.pins["step"] == 2)
    relocked = await loop.run(cycles(36.0), until=lambda l: l.pins["locked"])
    results.add(name, searched and relocked,
                f"writes {ahead / 1e3:.1f} and {(ahead + PCLK_PS) / 1e3:.1f} ns after a clk_log "
                f"edge, {'searched' if searched else 'NO RESTART'}, relocked {relocked}", loop)


# The restart is written while the reference is away, so it reaches clk_log in the cycle of the
# loss; ref_lost and lol must stay set.
async def case_restart_with_loss(dut, fit, results):
    name = "restart in the cycle of a reference loss"
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        results.add(name, False, lock_text(loop), loop)
        return
    loop.reference = False
    await loop.run(cycles(2.0))
    await loop.write_register(3, 0x02)
    await loop.run(cycles(1.0))
    loop.reference = True

    searched, relocked = await relock(loop, 36.0)
    status = await loop.read_register(2)
    flagged = status is not None and status & 0x06 == 0x06
    ok = flagged and searched and relocked is not None
    results.add(name, ok, f"{'searched' if searched else 'NO SEARCH'}, locked "
                f"{loop.pins['locked']}, status 0x{status or 0:02x}", loop)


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
    ok = (worst <= WAKE_ERROR_PS and kept and not searched and loop.pins["locked"]
          and not loop.pins["lol"])
    spread = f"{min(starts):+.0f} to {max(starts):+.0f} ps" if starts else "none"
    latency = f"{min(latencies):.2f} to {max(latencies):.2f} us" if latencies else "none"
    results.add(f"wake from {wakes} restart phases", ok,
                f"worst error {worst:.2f} ps at {WAKE_US} us after wake, first errors {spread}, "
                f"Gm released {latency} after the pin, codes {'kept' if kept else 'CHANGED'}, "
                f"{'searched' if searched else 'no search'}, relocked {loop.pins['locked']}, "
                f"lol {loop.pins['lol']}", loop)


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
    Clock(dut.pclk, PCLK_PS, unit="ps").start()
    results = Results()

    # EACH CORNER'S BANK
    for name, each in starts:
        corner = each["corner"]
        await case_cold_start(dut, each, results, name)
        for delay in (0, 2):
            await case_trim_path(dut, each, results, f"trim at {corner}, pol path delay "
                                 f"{delay * 1.667:.2f} ns", pol_delay=delay)
        for sign in (+1, -1):
            await case_out_of_range(dut, each, results, corner, sign)
        await case_end_band_reaches(dut, each, results, corner, 0, 0.3)
        await case_end_band_reaches(dut, each, results, corner, Vco(each).bands - 1, 0.9)
        for offset in (5e6, 25e6):
            await case_close_bank(dut, each, results, corner, offset)
        await case_drift(dut, each, results, corner, no_rerun=False)

    # THE BENCH'S FIT
    for fraction in (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95):
        await case_shifted(dut, fit, results, fraction)
    for i in range(16):
        await case_release_phase(dut, fit, results, (-150 + 20 * i) * 1e-12)
    await case_acquire_timeout(dut, fit, results)
    await case_trim_path(dut, fit, results, "trim step -52 ps", reversed_step=True)
    for delay in (0, 1, 2):
        await case_trim_path(dut, fit, results, f"pol path delay {delay * 1.667:.2f} ns",
                             pol_delay=delay)
    await case_drift(dut, fit, results, fit["corner"], no_rerun=True)
    await case_reference_loss(dut, fit, results)
    await case_reference_lost_in_standby(dut, fit, results)
    await case_reference_absent_at_power_up(dut, fit, results)
    await case_reference_lost_out_of_range(dut, fit, results)
    for interruption in ("standby", "a 10 us reference loss"):
        await case_restart_then(dut, fit, results, interruption)
    await case_double_restart(dut, fit, results)
    await case_restart_with_loss(dut, fit, results)
    for step in STEP_NAMES:
        await case_standby_at(dut, fit, results, step)
    await case_wake_phases(dut, fit, results, 64)

    results.print()
    assert results.failures() == 0, f"{results.failures()} of {len(results.rows)} cases missed"
