import math

import cocotb
from cocotb.triggers import FallingEdge, Timer

from model import Plant

CYCLE_PS = 13333                 # one clk_log period, eight comparisons
COMPARISONS = 8
READ_PS = 10                     # outputs are read this long after the clk_log edge
PINS_PS = 12333                  # comparator and /8 state pins move 1 ns before the next edge
QUALIFY_CYCLES = 5               # ckdiv: clk_log rises on the 18th V_R edge, four to a cycle
WAKE_CYCLES = 12                 # 150 ns from pdc low to the release
REFERENCE_STROBE = 2             # strobes after the comparator takes pol and hold_ref
RESIDUAL_STROBE = 8
WINDOW_CYCLES = 2                # hold_ref low from pol's toggle to the residual


class ReversedStep(Plant):
    # A pol swap that takes a VCO cycle away instead of adding one (the runt of DR-6). A d32
    # edge that is already due cannot come earlier, so the cycle is taken from the edge after
    # it.
    reverse = False

    def set(self, **inputs):
        next_edge = self.next_edge
        super().set(**inputs)
        if self.next_edge != next_edge:
            self.next_edge = next_edge - 1
            if self.next_edge - self.theta < 1:
                self.next_edge += 1
                self.reverse = True

    def edge(self, record):
        if not self.reverse:
            super().edge(record)
            return
        super().edge(record)
        self.step_edge = self.edges
        self.step_updates = 0
        self.next_edge -= 1
        self.reverse = False


def value(signal):
    v = signal.value
    return int(v) if v.is_resolvable else None


# The logic's pins closed around the plant, one clk_log cycle at a time.
class Loop:
    def __init__(self, dut, fit, seed=1, pol_delay=0, reversed_step=False):
        self.dut = dut
        self.plant = (ReversedStep if reversed_step else Plant)(fit, seed)
        self.pol_delay = pol_delay
        self.cycle = 0
        self.reference = True
        self.ready = False
        self.edges_seen = 0
        self.gated = 0
        self.pins = {}
        self.out = None
        self.faults = []
        self.since_pdc_low = 10**9
        self.pol_cycle = None
        self.cmpo_pin = 0
        self.ref_sign_pin = 0
        self.sent = (0, 1)             # pol and hold_ref as the comparator last got them
        self.arrival = None            # comparison at which a change reaches the comparator
        self.cell_pol, self.cell_hold = 0, 1
        self.strobes = 0               # strobes since the comparator took its hold_ref
        self.held = None               # its reference and ref_sign
        self.last_strobe = None

    # PINS
    def read(self):
        d = self.dut
        names = ("band", "gm_code", "pdc", "pdr", "rst", "rel", "hold", "preset", "pol", "gate",
                 "crst", "requal", "hold_ref")
        pins = {n: value(getattr(d, n)) for n in names}
        pins["locked"] = value(d.u_sequencer.locked)
        pins["lol"] = value(d.u_sequencer.lol)
        pins["ref_lost"] = value(d.u_sequencer.ref_lost)
        pins["band_oor"] = value(d.u_sequencer.band_oor)
        pins["trim_done"] = value(d.u_sequencer.trim_done)
        pins["step"] = value(d.u_sequencer.step)
        for n, v in pins.items():
            if v is None:
                self.fault(f"{n} unknown")
                pins[n] = 0
        return pins

    def fault(self, text):
        if len(self.faults) < 20:
            self.faults.append(f"cycle {self.cycle}: {text}")

    # ORDER OF THE RELEASE AND OF STANDBY ENTRY
    def check_order(self, old, new):
        if new["pdc"]:
            self.since_pdc_low = 0
        else:
            self.since_pdc_low += 1
        if not old["rel"] and new["rel"]:
            if new["rst"]:
                self.fault("NOV released with the dividers still in preset")
            if not new["hold"]:
                self.fault("NOV released with Gm already on")
            if self.since_pdc_low < WAKE_CYCLES:
                self.fault(f"release {self.since_pdc_low} cycles after pdc fell")
        if old["hold"] and not new["hold"] and (new["rst"] or not new["rel"] or new["pdc"]):
            self.fault("Gm released before the dividers and NOV")
        if not old["rst"] and new["rst"] and new["rel"]:
            self.fault("dividers preset with NOV running")
        if not old["pdc"] and new["pdc"] and (not new["hold"] or not new["rst"]):
            self.fault("pdc raised before hold and the divider preset")
        if not old["pdr"] and new["pdr"] and not new["pdc"]:
            self.fault("pdr raised before pdc")
        if old["pol"] != new["pol"]:
            self.pol_cycle = self.cycle
            if not (old["hold_ref"] and not new["hold_ref"]):
                self.fault("pol stepped without hold_ref falling on the same edge")
        if not old["hold_ref"] and new["hold_ref"] and self.pol_cycle is not None:
            if self.cycle - self.pol_cycle != WINDOW_CYCLES:
                self.fault(f"hold_ref rose {self.cycle - self.pol_cycle} cycles after pol")

    # CKDIV
    # It clears on pdr or requal, and lets clk_log run once 18 V_R edges have passed.
    def clk_log_runs(self, pins):
        if pins.get("pdr") or pins.get("requal"):
            self.ready, self.edges_seen = False, 0
            return False
        if not self.reference:
            return False
        if not self.ready:
            self.edges_seen += 1
            self.ready = self.edges_seen >= QUALIFY_CYCLES
            return False
        return True

    # PLANT
    # pol and hold_ref reach the comparator pol_delay comparisons after the edge that sent them.
    # While a change is on its way the plant is stepped a comparison at a time, so that the
    # comparator takes it on the strobe's fall after the next C1 sample.
    def drive_plant(self, pins):
        ref_on = self.reference and not pins["pdr"]
        common = dict(band=pins["band"], gm_code=pins["gm_code"], hold=bool(pins["hold"]),
                      preset=bool(pins["preset"]), pd=bool(pins["pdc"]),
                      release=not pins["rst"], ref_on=ref_on)
        self.plant.set(**common)
        if (pins["pol"], pins["hold_ref"]) != self.sent:
            self.sent = (pins["pol"], pins["hold_ref"])
            self.arrival = self.plant.k + self.pol_delay

        total = {"d32_edges": 0, "cmp": [], "strobes": [], "errors": []}
        done = 0
        while done < COMPARISONS:
            retime = self.retimes()
            n = 1 if self.arrival is not None else COMPARISONS - done
            out = self.plant.advance(n)
            for key in total:
                total[key] += out[key]
            self.compare(out["strobes"])
            done += n
            if retime:
                self.take()
        out.update(total)
        return out

    # CMP
    # It takes pol and hold_ref on the fall of the strobe after a C1 sample, so its polr reaches
    # the divider for the next C2 sample. Once its hold_ref is low it takes its reference from
    # the second strobe (vb's slave has then taken the step twice and va's once), decides from the
    # third on, and out follows; ref_sign is the third strobe's decision. The decision of the last
    # strobe before hold_ref rises, the eighth, is kept until the next window.
    def retimes(self):
        p = self.plant
        return (self.arrival is not None and p.k >= self.arrival and p.running
                and not p.inputs["pd"] and p.parity == 0)

    def take(self):
        self.arrival = None
        pol, hold = self.sent
        if pol != self.cell_pol:
            self.cell_pol = pol
            self.plant.set(pol=pol)
        if hold and not self.cell_hold and self.last_strobe != RESIDUAL_STROBE:
            self.fault(f"residual kept from strobe {self.last_strobe} of the window, "
                       f"not {RESIDUAL_STROBE}")
        if not hold and self.cell_hold:
            self.strobes, self.held, self.last_strobe = 0, None, None
        self.cell_hold = hold

    def compare(self, strobes):
        for vd in strobes:
            if self.cell_hold:
                continue
            self.strobes += 1
            if self.strobes == REFERENCE_STROBE:
                self.held = (self.plant.alpha * vd, None)
            elif self.strobes > REFERENCE_STROBE:
                ref_v, sign = self.held
                q = int(vd > ref_v + self.plant.cmp_offset)
                if sign is None:
                    sign = q
                    self.held = (ref_v, sign)
                self.cmpo_pin, self.ref_sign_pin = (q if sign else 1 - q), sign
                self.last_strobe = self.strobes

    # /8 OF D32
    # Transitions of a /8 state bit over the interval's d32 edges, spread evenly.
    @staticmethod
    def transitions(start, edges):
        moves = []
        for j in range(1, edges + 1):
            before, after = ((start + j - 1) >> 2) & 1, ((start + j) >> 2) & 1
            if before != after:
                moves.append((READ_PS + round((j - 0.5) * (PINS_PS - READ_PS) / edges), after))
        return moves

    # ONE CLK_LOG CYCLE
    async def step(self):
        d = self.dut
        runs = self.clk_log_runs(self.pins)
        if runs:
            d.clk_log.value = 1
        await Timer(READ_PS, unit="ps")

        new = self.read()
        if self.pins:
            self.check_order(self.pins, new)
        self.pins = new
        out = self.drive_plant(new)
        self.out = out

        schedule = []
        if runs:
            schedule.append((CYCLE_PS // 2, d.clk_log, 0))
        if new["crst"]:
            self.gated = 0
            d.cclk.value = 0
        elif new["gate"]:
            edges = out["d32_edges"]
            schedule += [(t, d.cclk, v) for t, v in self.transitions(self.gated, edges)]
            self.gated += edges

        schedule.append((PINS_PS, d.cmpo, self.cmpo_pin))
        schedule.append((PINS_PS, d.ref_sign, self.ref_sign_pin))
        schedule.append((PINS_PS, d.q, self.gated & 7))
        schedule.sort(key=lambda e: e[0])

        now = READ_PS
        for t, signal, v in schedule:
            if t > now:
                await Timer(t - now, unit="ps")
                now = t
            signal.value = v
        await Timer(CYCLE_PS - now, unit="ps")
        self.cycle += 1

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    # STANDBY WITH CLK_LOG STOPPED
    # While rbuf is down no clock reaches the logic, so the plant is stepped in one piece.
    async def stand_still(self, cycles):
        if not self.pins.get("pdr"):
            raise RuntimeError("stand_still needs rbuf in standby")
        out = self.plant.advance(COMPARISONS * cycles)
        if out["d32_edges"]:
            self.fault(f"{out['d32_edges']} d32 edges in standby")
        await Timer(CYCLE_PS * cycles, unit="ps")
        self.cycle += cycles

    # RESET AND HOST
    async def reset(self):
        d = self.dut
        for name, v in (("clk_log", 0), ("cclk", 0), ("q", 0), ("cmpo", 0),
                        ("ref_sign", 0), ("standby", 0), ("addr", 0), ("wdata", 0), ("we", 0)):
            getattr(d, name).value = v
        d.por_n.value = 0
        await Timer(20, unit="ns")
        d.por_n.value = 1
        await self.step()

    # The host port is driven while the loop keeps stepping, because the watchdog sees clk_log
    # stop within a few pclk periods.
    async def read_register(self, address):
        d = self.dut
        d.addr.value = address
        for _ in range(3):
            await self.step()
        return value(d.rdata)

    async def write_register(self, address, data, writes=1):
        task = cocotb.start_soon(self.host_write(address, data, writes))
        while not task.done():
            await self.step()

    # we is high over exactly `writes` pclk rising edges
    async def host_write(self, address, data, writes):
        d = self.dut
        await FallingEdge(d.pclk)
        d.addr.value = address
        d.wdata.value = data
        d.we.value = 1
        for _ in range(writes):
            await FallingEdge(d.pclk)
        d.we.value = 0

    def time_us(self):
        return self.cycle * CYCLE_PS * 1e-6

    def phase_error_ps(self):
        e = self.out["phase_err_s"] if self.out else math.nan
        return e * 1e12
