# Thelva logic

The logic is synthesisable SystemVerilog on clk_log (75 MHz, the reference divided by four by
ckdiv). Two other clocks reach it: cclk with the /8 state q[2:0] from the gated TSPC /8 of d32,
and the host's pclk, which must run whenever the logic is powered (20 to 200 MHz). Every
crossing passes a synchroniser. The ungated /8 (wclk) is no longer used, because it stops with
the VCO and the dividers. The sequence
and its budgets are the architecture's (Sequence); this note gives what the RTL adds to them.

| file | block |
|---|---|
| thelva_logic.sv | top: synchronisers into clk_log, the pins that more than one domain drives |
| sequencer.sv | power-up, band search, close, acquire, Gm trim, lock, loss of lock, standby, wake |
| window_count.sv | gate and crst of the /8, the cclk edge counter, the count in d32 periods |
| watchdog.sv | reference watchdog on pclk |
| regs.sv | host registers on pclk |
| request_sync.sv | host request (restart, clear) into clk_log, held until taken |
| sync_bit.sv, reset_sync.sv | two-flop synchroniser, per-domain reset |

The Gm code width is the parameter GM_BITS (default 6) of thelva_logic, sequencer and regs.

## Pins

| pin | dir | meaning |
|---|---|---|
| por_n | in | power-on reset, low active, asynchronous |
| clk_log, pclk | in | logic clock, host clock |
| cclk, q[2:0] | in | tspc8: gated count clock (q2) and its state |
| cmpo, ref_sign | in | cmp: residual beyond alpha of the reference, kept from the last strobe before hold_ref rises until the next trim step; sign of the reference |
| standby | in | host standby request |
| addr[3:0], wdata[7:0], we | in | host register port on pclk |
| band[4:0] | out | VCO bank code b4..b0 (frequency rises with the code) |
| gm_code | out | Gm code, GM_BITS wide |
| pdc | out | standby of the VCO, Gm cells and bias lines |
| pdr | out | standby of rbuf and ckdiv; standby and the sequencer's request, so the pin alone clears it |
| rst | out | divider preset (div1 to tspc2, polsw) |
| rel | out | NOV release, high to run |
| hold | out | Gm output high-Z; also forced by the watchdog |
| preset | out | vctrl tied to vmid |
| pol | out | trim step, taken by cmp on its strobe and passed to polsw; each change adds one VCO cycle |
| gate, crst | out | tspc8 count gate and clear |
| requal | out | ckdiv requalify, a pulse of five pclk periods after a reference loss |
| hold_ref | out | cmp auto-zeroes while high; it falls with pol and rises two cycles later, the window in which cmp takes its reference and residual |
| rdata[7:0] | out | register read data, combinational from addr |

Every output has a defined value from the moment por_n is low, with no clock running.

## Normal sequence

Counts are clk_log cycles (13.33 ns). A count window holds the gate open for W cycles, so the
target is exactly 8 W d32 periods. The count is 8 (cclk edges) - 8 q2 + q, read three cycles
after the gate closes, when the counter is static.

| step | cycles | what the logic does |
|---|---|---|
| power-up | 75 | pdc low, preset, hold and rst high, Gm code at mid scale |
| band search | about 870 | rst low, so the dividers run. Each bit from 4 down sets a trial code, settles for 8 and counts over 75. The bit stays when the count is not above target. The result is then counted over 188, and so is its neighbour on the target's side (below when the result reads high, above when it reads low). The nearer of the two is kept |
| close | 5 | rst high for 4, then rst low and rel high on one clk_log edge, which ckdiv places after a V_R falling edge. Preset and hold fall on the next edge |
| acquire | up to 2 windows of 75 | Acquired at a count within 1. After two misses the other bracketing band is tried once (vctrl back to vmid for 75, then close again). A second time-out is a loss of lock. An end band on the far side of the target sets band_oor instead (Special cases) |
| Gm trim | GM_BITS x 67 | trim_done is cleared with the start code. Each bit from the MSB sets a trial code with hold_ref high and settles for 60. Then pol toggles and hold_ref falls on the same edge, and hold_ref rises two cycles later. cmpo is read as it stands three cycles after pol, and the bit stays when it says the loop is still too slow. trim_done is set when the LSB is decided |
| lock | 3 windows of 150 | locked after three windows whose summed error stays within 1 |

With the corner fits this takes 25.64 us from reset, or 22.91 us when the result's count is
exactly on target and no neighbour is counted.

The search only needs the result and one neighbour. A bit that stays runs at most one coarse
count (32 MHz) fast, and a bit that goes runs fast for certain, so the nearest band is the
result, the band above it or the band below it. The count of the result in the 2.5 us window
tells which side of the target it lies on, and the neighbour on the other side is farther still,
because the frequency rises with the code. Counting both neighbours would cost another 2.7 us of
the 30 us budget and pick the same band to within one fine count (12.8 MHz).

The acquire time-out is two windows (2.2 us from the close) rather than the 4 us that the
architecture's Sequence allows for the close. At code 32 the model's loop holds the VCO within
1 MHz of 19.2 GHz at most 0.57 us after the close, from 50 to 125 MHz off either way and for
release errors of -150 to +150 ps. This was run with the planning fit and with the fits of the
block benches at typ, slow and fast (0.50, 0.33, 0.31 and 0.57 us). Every first window reads
within 1 there, and the second window is the first to start after the slowest acquisition. A
band that still reads more than 1 off is taken as one that cannot reach the target. A longer
time-out would only delay the other band: with four windows the bench's time-out case locked at
31.44 us, because the time-out and the 1 us return to vmid come on top of a normal cold start.
With two it locks at 28.95 us (29.23 us with the search of the previous build).

The residual must be taken two logic cycles after the step reaches the divider, whatever the
path from the logic. The comparator therefore times the trim from its own strobe, which follows
each update of vb's slave. It takes pol and hold_ref on the strobe's fall after a C1 sample and
passes the retimed pol (polr) to the crossing switch, so the step reaches the divider for the
next C2 sample. Its reference comes from the second strobe after that, once vb's slave has taken
the step twice and va's once, and its residual from the last strobe before hold_ref rises. With
hold_ref low for exactly two cycles that is the eighth strobe, two logic cycles after the step.
The comparator keeps that decision on cmpo until the next trim step, and the logic reads it
three cycles after pol.

The trim's plausibility check uses ref_sign. The first bit records the sign of its reference. A
later bit whose reference has the other sign is stepped again once, and a second disagreement is
taken as the new sign. Since cmpo is already taken in the direction of the reference, a step of
either sign gives the same decisions. The comparator gives no magnitude, so the 0.5 to 1.5 window
on the reference cannot be checked by the logic.

## Special cases

- Out of range: a search that ends at band 0 reading fast or at band 31 reading slow still
  closes the loop there, since that band may reach the target anywhere in vctrl's range. Only
  when its acquire times out is band_oor set, and the sequencer stops with hold, preset and rst
  high. The other bracketing band is not tried, because it lies farther out.
- Loss of lock: the lock windows abut in d32 periods (each gap is a whole number of clk_log
  cycles), so their errors are summed. In lock the sum stays within 1 however long the loop
  runs. A sum of 2 or more sets lol (sticky) and clears locked, so a loop that slips one cycle
  in many windows is caught. Before locked, such a window restarts the count of good windows,
  and a second one in a row, or eight windows in all, is a loss of lock. Eight cycles later the
  whole cold start runs again, once per host restart, unless control bit 0 forbids it.
  Otherwise the sequencer halts with the loop as it is. The wait lets a reference loss, which
  stops the windows too, take its own path first.
- Standby (pin synchronised into clk_log) can come at any step. Hold rises, then rst (and rel
  falls), then pdc, then the pdr request, one cycle apart. clk_log stops when rbuf does. The pin
  clears pdr at once. When clk_log returns and the synchronised pin is low, pdc falls, 12 cycles
  pass for the VCO, and the dividers and NOV are released on one edge, hold a cycle later. Then
  the lock step runs again. With trim_done clear the wake runs the whole cold start instead.
- Codes are finished only when the whole cold start has ended. trim_done is cleared wherever
  the Gm code is loaded with its start value (a restart, a re-run after lol, the start of the
  trim), and set only when the trim's last bit is decided. band_oor is cleared when a search
  starts.
- Reference loss: the watchdog samples a three-bit Gray count of clk_log on pclk. Four pclk
  periods with no change set lost. While clk_log is due to start (after reset, after the
  standby pin falls and after a loss) the limit is 64 periods, which covers rbuf's start and
  ckdiv's 16 edges. The watchdog rests while pdr is high, since clk_log then stops on purpose.
  Lost forces hold, pulses requal and toggles a flag into clk_log, and it clears after eight
  changes with no gap. When clk_log returns, the toggle sets ref_lost and lol (sticky) and the
  sequencer presets the dividers and NOV for four cycles, then releases them as at wake (or
  runs the cold start when trim_done is clear). Because pclk runs whatever the loop does, a
  reference that fails at power-up, in standby, during the close preset or in the out-of-range
  stop is seen as well.
- Priorities in clk_log: standby (the pin) first, then a host restart, then a reference loss,
  then the step in hand. A restart is held while the standby pin is high and taken at the
  wake. A status flag that is set and cleared in the same cycle stays set, so a restart or a
  clear in the cycle of a reference loss leaves ref_lost and lol set.

## Registers

| addr | name | bits |
|---|---|---|
| 0 | band | [4:0] band code |
| 1 | gm | [GM_BITS-1:0] Gm code |
| 2 | status | 0 locked, 1 lol, 2 ref_lost, 3 band_oor, 4 trim_done |
| 3 | control | 0 no re-run after lol (read and write), 1 restart and 2 clear lol and ref_lost (write 1, read 0; each write is one request) |
| 4 | step | 1 power-up, 2 search, 3 close, 4 acquire, 5 trim, 6 lock, 7 locked, 8 halted, 9 band_oor, 10 standby, 11 wake, 12 reference recovery |

Codes and status are synchronised into pclk bit by bit and taken only when two successive
samples agree, because they are several bits wide and move only at sequence steps. The
watchdog's lost is already on pclk and reaches status directly (lol and ref_lost set, locked
clear), so the host sees a reference loss while clk_log is stopped. Restart and clear cross
into clk_log through request_sync: a write sets a pending request, which is sent as a toggle
when the previous one has been acknowledged. The request stays high in clk_log until the
sequencer takes it, so writes that come closer together than a clk_log cycle are never lost.

## Timing exceptions

- crst clears the cclk counter asynchronously. It only moves while the gate is closed, when
  cclk has no edges.
- The count and q[2:0] are read through synchronisers three cycles after the gate closes, when
  they are static.
- pol and hold_ref leave flops on the same clk_log edge, and the comparator takes both on one
  strobe fall, about 1.7 ns after the V_R falling edge that clocks clk_log. They must reach it
  less than 0.2 ns apart and not within 0.2 ns of that fall, or the pair splits over two strobes
  and the reference and residual move against the step. Outside that window every arrival lands
  the step on the next C2 sample, with polr 1.33, 1.19 and 1.44 ns at least ahead of it at typ,
  slow and fast (`benches/pol_retime.sp`, eight arrivals over a reference period, runs/retime).
  The logic's flow, not built yet, is to hold this path.
- cmpo is read through its synchroniser three cycles after pol, when the comparator holds it.
- hold (watchdog), pdr (standby pin) and requal are combinations of flops of different domains
  driving analog pins.
- pdr reaches the watchdog through a synchroniser on pclk. clk_log stops after pdr rises, and
  the watchdog rests two pclk periods later, inside its four-period limit.

## Verification

- `make -C tests/logic reset` (and `python3 -m pytest tests/test_logic.py`): Icarus reset test,
  which fails on any unknown output, in reset with no clock and for 400 cycles after it.
- `make -C tests/logic` runs the cocotb bench (Icarus) around the model's plant (`model.Plant`).
  The cases of the first table below run on each corner fit under tests/cases (the planning
  figures in `tests/logic/planning.py` stand in while a corner has none), the others on the fit
  at typ. It prints a line per case and `failures = N`, and any miss also fails the cocotb test,
  so make then exits non-zero. RUN=dir puts its build and results elsewhere than runs/logic.
- `make -C tests/logic corner FIT=fit.json` runs one cold start and 64 wakes after 100 us of
  standby around the model at that fit (a path absolute or from the repository). The restart
  errors are spread evenly over the fit's restart spread, and the standby droop is the fit's. It
  prints `lock_us` (reset to locked), `wake_us` (the worst wake, from the pin's fall to the end
  of the last logic cycle with a comparison more than 2 ps from the locked place), `gm_code`,
  `band` and `failures` (its own two cases: the cold start as in the table below, and the wakes
  within 1.5 us with no search and the codes kept). It exits non-zero when the fit is missing,
  the cold start does not lock or a wake does not settle within 10 us.

The bench models ckdiv (clk_log after 18 V_R edges, cleared by pdr or requal), the tspc8 counts
and the comparator as the cell is built. pol and hold_ref reach it pol_delay comparisons after
the clk_log edge that sent them, and it takes them on the strobe's fall after the next C1
sample, so the plant takes the step on the following C2 sample. It holds alpha times the second
strobe's va - vb as its reference, decides from the third strobe on, the third giving ref_sign,
and keeps on cmpo the decision of the last strobe before its hold_ref rises. The bench checks the
release order at every release and standby entry, that hold_ref falls on pol's edge and rises
two cycles later, and that the kept decision is the eighth strobe's. The host port is driven
while the loop keeps stepping, since a stopped clk_log is a reference loss to the watchdog.

A lock is judged as the specification asks of the loop, never against the trim's own code:

- lock within 30 us of reset;
- a band no more than one fine count (12.8 MHz) farther from the target at vmid than the
  nearest band;
- bandwidth 8 to 12 MHz and phase margin of at least 55 deg for the band and Gm code that the
  logic left, from the model (`model.trimmed_figures`);
- for the cold starts, the phase error 4 us after lock within 2 ps of the plant's lock place at
  that code (the detector's zero with Gm's offset), and the registers equal to the pins.

| case, on each corner's fit | checks |
|---|---|
| cold start | a lock as above |
| cold start with pol and hold_ref reaching the comparator 0 and 3.33 ns after their edge | a lock as above |
| bank shifted so that band 0 stays 50 MHz above the target at Gm's lowest vctrl, and band 31 50 MHz below at its highest | band_oor at the end band, stopped with hold and rst high |
| bank shifted so that band 0 reaches the target at 0.3 V, and band 31 at 0.9 V | a lock as above in that band, no band_oor |
| bands 30 MHz apart, the target 5 and 25 MHz below band 16 | a lock as above |
| drift while locked until the band falls 14 MHz short of the target with vctrl at Gm's top | lol, one cold start, a lock as above in another band |

| case, on the fit at typ | checks |
|---|---|
| VCO shifted by 0.1 to 0.9 and 0.95 band step | a lock as above |
| 16 release phases, -150 to +150 ps | a lock as above |
| acquire time-out: the searched band flat 70 MHz above the target, its lower neighbour 100 MHz below | the other band tried once, a lock as above in it |
| trim step of -52 ps; pol and hold_ref reaching the comparator 0, 1.67 and 3.33 ns after their edge | a lock as above |
| drift past the band's reach with control bit 0 set | lol and a halt, then a host restart clears lol and locks |
| reference stopped 10 us while locked | hold kept, lol and ref_lost readable while stopped, codes intact, relock without a search |
| reference stopped in standby, then the pin released | lol and ref_lost readable 3 us after the pin with hold kept, relock without a search once it returns |
| reference absent for 3 us from reset | lol and ref_lost readable, then a lock as above with ref_lost kept |
| reference stopped in the out-of-range stop | lol, ref_lost and band_oor readable, hold kept, band_oor again after its return |
| host restart while locked, then standby, or a 10 us reference loss, within 1 us | trim_done cleared by the restart, a search, a lock as above |
| two restart writes on successive pclk edges inside one clk_log cycle | a restart |
| restart written while the reference is away, so it arrives in the cycle of the loss | ref_lost and lol still set, a search and a relock |
| standby at each step | whole cold start when trim_done was clear, restart from held codes when set |
| wake from 64 restart phases | within 2 ps of the locked error 1.5 us after the pin, no search, codes kept, no lol |

On the corner fits the bench runs 78 cases in about three minutes on one core, with 11 misses
(hand run runs/logic_final2, on the fits that the blocks bench wrote with the comparator as
built). Every cold start locks at 25.64 us in the band nearest at vmid, at 11.79, 10.61 and
9.08 MHz (typ, slow, fast), with the phase error on the plant's lock place (68.46, 85.20 and
56.42 ps), and trims to the same code with pol and hold_ref reaching the comparator 0 or
3.33 ns after their edge. Every miss is a trim whose lock point sits away from the corner's own
band near vmid:

| case | result |
|---|---|
| typ, band 0 reaching at 0.3 V | Gm code 34, 5.45 MHz |
| typ, band 31 reaching at 0.9 V | Gm code 46, 29.14 MHz, 49.7 deg |
| slow, band 0 reaching at 0.3 V | Gm code 36, 6.65 MHz |
| slow, band 31 reaching at 0.9 V | Gm code 63, 26.38 MHz, 54.8 deg |
| fast, band 0 reaching at 0.3 V | Gm code 40, 4.42 MHz, 47.1 deg |
| fast, band 31 reaching at 0.9 V | Gm code 17, 12.80 MHz |
| typ, VCO shifted by +0.10 band step | band 17, Gm code 27, 14.16 MHz |
| typ, VCO shifted by +0.20 band step | band 17, Gm code 26, 15.89 MHz |
| typ, acquire time-out, the other band | band 16, Gm code 12, 12.70 MHz |
| fast, 30 MHz steps, target 25 MHz below band 16 | band 15, Gm code 31, 7.95 MHz |
| fast, drift past the band's reach, searched again | band 8, Gm code 33, 16.04 MHz |

In each of them the logic locks in the right band and sets no band_oor, so the search and the
out-of-range check are sound there. The typ fit's slave delay now reads 0.85 ns, where it read
0.04 ns (Design failures, cmp), which lifts the typ bandwidths, and the time-out case's band 16
is the eleventh miss. In the other ten the residual is biased by the VCO's curve. The step lifts
vctrl by Gm's current through R, and the loop pulls back at the curve's chord over
that lift rather than at the slope where it locks. Near the ends of vctrl the slope changes
steeply (on the fits before the finer axis the chord read 311, 337, 178 and 388 MHz/V where the
slope at lock is 216, 280, 319 and 107 MHz/V), and near vmid the varactor's slope steps between
about 290 and 640 MHz/V within 0.1 V, so a lock point moved by a tenth of a band step lands on
another slope. The step is one VCO cycle and always late, and no change of the trim's timing,
hold or alpha serves every point (Design failures, Logic); the remedy is a VCO whose slope
stays even over vctrl.

The planted fault `tests/faults/logic_sar_sign.patch` inverts the trim's decision. On a copy of
this build it raises the bench's failures from 11 to 58 of 78, with the typ cold start trimmed to
code 63 (48.78 MHz and 28.1 deg, hand run runs/faultcopy).
