import os

import cocotb
import numpy as np

from harness import CYCLE_PS
from logic_bench import (COLD_LOCK_US, WAKE_ERROR_PS, WAKE_US, cold_start, cycles, near_enough,
                         nearest_bands, trim_judged)
from model import load_fit

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STANDBY_US = 100.0
WAKES = 64
SETTLED_US = 1.0        # the error must stay inside the bound this long to count as settled
WATCH_US = 10.0


class Cases:
    def __init__(self):
        self.failures = 0

    def add(self, name, ok, detail):
        self.failures += not ok
        cocotb.log.info("%s %s: %s", "ok  " if ok else "MISS", name, detail)


# ONE WAKE
# Returns the time from the pin's fall to the end of the last cycle with a comparison outside
# the bound (of the first cycle with a comparison when none is), or None when the error has not
# stayed inside the bound for SETTLED_US within WATCH_US.
async def wake(loop, restart_error_s, place_s):
    dut = loop.dut
    dut.standby.value = 1
    entered = await loop.run(cycles(2.0), until=lambda l: l.pins["pdr"] == 1)
    if not entered:
        raise RuntimeError(f"standby not entered at cycle {loop.cycle}")
    await loop.stand_still(cycles(STANDBY_US))

    loop.plant.restart_error = restart_error_s
    dut.standby.value = 0
    start = loop.cycle
    first = last_out = None
    searched = False
    for _ in range(cycles(WATCH_US)):
        await loop.step()
        searched = searched or loop.pins["step"] == 2
        elapsed = (loop.cycle - start) * CYCLE_PS * 1e-6
        errors = [e for _, e in loop.out["errors"]]
        if errors and first is None:
            first = elapsed
        if any(not abs(e - place_s) <= WAKE_ERROR_PS * 1e-12 for e in errors):
            last_out = elapsed
        mark = last_out if last_out is not None else first
        if mark is not None and elapsed - mark >= SETTLED_US:
            return mark, searched
    return None, searched


# CORNER
@cocotb.test()
async def corner_bench(dut):
    path = os.environ.get("FIT", "")
    if not path:
        raise RuntimeError("no fit: make corner FIT=path/to/fit.json")
    fit = load_fit(os.path.join(ROOT, path))
    codes = len(fit["gm"]["current_a"])
    if codes != 2 ** len(dut.gm_code):
        raise RuntimeError(f"the fit has {codes} Gm codes and the logic "
                           f"{2 ** len(dut.gm_code)}: build it with GM_BITS to match")
    cocotb.log.info("corner bench, fit %s (corner %s)", path, fit["corner"])
    cases = Cases()

    # COLD START
    loop = await cold_start(dut, fit)
    if loop.lock_us is None:
        raise RuntimeError(f"the cold start did not lock (step {loop.pins['step']}, "
                           f"band {loop.pins['band']}, band_oor {loop.pins['band_oor']})")
    band, code = loop.pins["band"], loop.pins["gm_code"]
    trim_ok, trim_text = trim_judged(fit, band, code)
    cases.add("cold start", loop.lock_us <= COLD_LOCK_US and near_enough(fit, band) and trim_ok
              and not loop.faults,
              f"locked at {loop.lock_us:.2f} us, band {band} (nearest at vmid "
              f"{nearest_bands(fit)[0]}), {trim_text}"
              + "".join(f"; {f}" for f in loop.faults[:3]))
    await loop.run(cycles(4.0))

    # WAKES
    earlier = len(loop.faults)
    place = loop.plant.lock_place(code)
    errors = np.linspace(fit["restart"]["error_min_s"], fit["restart"]["error_max_s"], WAKES)
    worst, worst_error, searched, unsettled = 0.0, None, False, 0
    for error in errors:
        settled, search = await wake(loop, float(error), place)
        searched = searched or search
        if settled is None:
            unsettled += 1
            continue
        if worst_error is None or settled > worst:
            worst, worst_error = settled, float(error)
        relocked = await loop.run(cycles(8.0), until=lambda l: l.pins["locked"])
        if not relocked:
            raise RuntimeError(f"no relock after the wake from {error * 1e12:+.0f} ps")
    if unsettled:
        raise RuntimeError(f"{unsettled} of {WAKES} wakes did not settle within {WATCH_US} us")
    kept = loop.pins["band"] == band and loop.pins["gm_code"] == code
    cases.add(f"wake from {WAKES} restart phases after {STANDBY_US:.0f} us of standby",
              worst <= WAKE_US and kept and not searched and len(loop.faults) == earlier,
              f"worst {worst:.3f} us (restart error {worst_error * 1e12:+.1f} ps), codes "
              f"{'kept' if kept else 'CHANGED'}, {'searched' if searched else 'no search'}"
              + "".join(f"; {f}" for f in loop.faults[earlier:earlier + 3]))

    print(f"lock_us = {loop.lock_us:.3f}", flush=True)
    print(f"wake_us = {worst:.3f}", flush=True)
    print(f"gm_code = {code}", flush=True)
    print(f"band = {band}", flush=True)
    print(f"failures = {cases.failures}", flush=True)
