Design review
=============

The plan was reviewed by reading before any circuit existed (DR-1 to DR-9), the first
transistor build was reviewed as netlists, benches and short runs (BR-1 to BR-12), and the
changed plan was reviewed once more (four faults). A second review of the plan added three
cases. Each finding is listed with its failing case, its severity, the fix, the test or run
that covers it, and its state.

States:

- **shown**: the test or run was made and shows the fix holding (the run is named);
- **partly shown**: the block test ran, the loop-level test waits for a part not built yet;
- **open**: not mended or not tested yet, and listed in ``signoff/pending``.

Severity: *high* stops the loop or fails a row of the specification at some corner, *medium*
costs margin or hides a fault, *low* costs time or clarity.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 12 30 6 22 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - DR-1 detector delay
     - Two interleaved 300 MHz holds with a slave pole (about 3 ns), not one 600 MHz hold. With
       C = 30 pF the phase margin is 53 to 54 deg at fast with R and C 10 % low.
     - high
     - C = 45 pF; the model holds the two holds and the slave pole.
     - ``benches/dspd_fit.sp`` fits the delay and slave pole per corner; the blocks bench prints
       the phase margin per corner.
     - open
   * - DR-2 trim step saturates Gm
     - The 52 ps step puts 0.5 to 0.7 V across va-vb; a single tail-trimmed pair is linear to
       about 0.2 V, so the trim raises Gm and the bandwidth lands at 12 to 22 MHz.
     - high
     - Degenerated unit cells, each with its own tail; at most 5 % compression at +-0.6 V at
       every code and corner; the model takes the measured large-signal curve per code.
     - ``benches/gm_sweep.sp`` at three corners; the trim run around the model.
     - partly shown
   * - DR-3 wake from any divider phase
     - The dividers restart anywhere in +-1.67 ns; pull-in at Gm's saturated current takes 1.9
       to 3.2 us against 1.5 us.
     - high
     - Aligned restart: dividers and NOV held in preset and released on a V_R edge.
     - ``benches/restart.sp`` prints the release latency per corner; the model's wake over 64
       restart phases; the logic's bench checks the release order.
     - partly shown
   * - DR-4 band search out of reach
     - A binary search ends up to a step plus the count resolution away, beyond vctrl's reach.
     - high
     - The neighbouring band is counted too; every band reaches at least 0.8 step each way from
       vmid.
     - The vco bench prints each band's reach (``reach_min_mhz``); the logic's bench moves the
       VCO across one band step.
     - partly shown
   * - DR-5 trim before acquisition
     - The loop closes 50 to 90 MHz off with no frequency detector; the first SAR bit is decided
       on a slipping detector.
     - high
     - Aligned release at closing, an acquire step with a time-out and the other band once.
     - The logic's bench: cold starts with the band 0.5 and 0.95 step off, 16 release phases.
     - partly shown: every case locks at 25.84 us with the code of a locked start, on the planning
       fit; the corner fits are not written yet.
   * - DR-6 trim step sign
     - pol reaches the crossing switch at any point of the 9.6 GHz cycle: a runt gives -52 ps and
       every decision inverts.
     - high
     - pol retimed by a CML flop on d2; strobes from NOV; decisions follow ref_sign.
     - ``benches/pol_sweep.sp`` sweeps pol's arrival over 16 phases at slow and fast; the logic's
       bench with a -52 ps step and the pol delay swept over 3.3 ns.
     - partly shown: every swap adds one VCO cycle (50.8 to 54.7 ps at fast, 47.4 to 61.1 ps at
       slow); the logic's bench passes the -52 ps step, and its pol delays of 1.67 and 3.33 ns
       move the trimmed code by 3 and 6 codes (listed misses, open).
   * - DR-7 reference loss stops the logic clock
     - No reference, no clk_log: lol is never set and Gm's offset walks vctrl.
     - high
     - A watchdog (on pclk since BR-21, on wclk before) sets ref_lost and lol and holds Gm; ckdiv
       requalifies 16 clean edges.
     - ``benches/ckdiv_fade.sp`` (shortest clk_log pulse); the logic's bench stops the reference
       for 10 us.
     - shown: no runt on clk_log at three corners (shortest pulse 6.46 ns); the logic's bench
       holds Gm, keeps the codes and relocks through the wake path (on the planning fit; the
       corner fits are not written yet).
   * - DR-8 unbounded start of the loop run
     - From the vmid preset the loop starts tens of MHz off; trap at 50 steps a cycle runs the
       VCO about 1300 ppm slow.
     - high
     - The loop run starts at the locked vctrl found at its own time step, with 25 ps of error.
     - The loop bench prints ``start_ppm`` and ``start_err_ps``.
     - open
   * - DR-9 HBTs above their characterised VCE
     - A pair with its centre tap at vcc sits at 1.7 V DC and peaks near 2.7 V.
     - high
     - DC VCE at most 1.5 V at fast; low-impedance bases.
     - ``benches/vco_vce.sp`` and ``benches/cml_vce.py`` at fast.
     - shown: largest DC VCE 1.344 V (VCO and obuf) and 1.417 V (dividers) at fast; peaks 1.44 and
       1.468 V.
   * - Second review, case 1
     - The trim runs vctrl out of range when the band is locked near an end of vctrl.
     - medium
     - Every band reaches at least 100 MHz each way from vmid (the project's row
       ``band_reach``); the model's Gm output limit.
     - The vco bench; the logic's bench with band 0 locked at 0.3 V and band 31 at 0.9 V on
       each corner fit.
     - open: vctrl stays inside Gm's output range after the trim step (peaks 0.43 to 1.015 V),
       but 4 of the 6 trims miss 8 to 12 MHz (BR-23; runs/logic2/base_51b982c)
   * - Second review, case 2
     - The VCO drifts -280 MHz from -40 to 125 C at a fixed band, more than a band's reach.
     - high
     - A loss of lock that is not a reference loss re-runs the cold start once.
     - ``benches/vco_drift.sp``; the logic's bench.
     - partly shown: a -280 MHz drift while locked sets lol and one cold start relocks in another
       band, on the planning fit.
   * - Second review, case 3
     - Standby during search or trim keeps unfinished codes.
     - medium
     - trim_done cleared when a search starts; a wake with trim_done clear runs the cold start.
     - The logic's bench with standby at every step.
     - partly shown: standby at power-up, search, close, acquire and trim runs the whole cold
       start on wake; at lock the wake restarts from held codes, on the planning fit.

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - BR-1 Gm window
     - The cell spans 0.110 to 0.484 mS while a 10 MHz loop needs 0.047 to 0.231 mS.
     - high
     - Gm re-ranged with two codes to spare at each end and steps of at most 6.5 %.
     - ``benches/gm_sweep.sp`` at three corners; the blocks bench prints the trimmed code and its
       margin.
     - partly shown: a 6-bit code (4-bit mantissa, 2-bit exponent) spans 0.0288 to 0.432 mS at
       typ, 0.0241 to 0.357 at slow and 0.0339 to 0.511 at fast, steps at most 6.30 %, compression
       at most 4.19 % (slow), hold leakage 0.032 nA at most; 0.047 mS is code 10 (typ), 15 (slow),
       6 (fast) and 0.231 mS is reached by code 49, 52, 44. The blocks bench (run by hand at
       three corners, not yet under signoff) finds no code to spare at band 0 at every corner:
       band 0 at vctrl 0.2 V needs code 63 at typ and fast, and at slow its K_VCO falls to about
       zero at 1.0 V (open).
   * - BR-2 NOV into the detector
     - p1 and p1b take 222 to 325 ps into the real masters; each PMOS opens 53 to 73 ps after
       its NMOS.
     - high
     - A driver per master with matched true and complement stages.
     - ``benches/nov.sp`` with the real dspd and tspc2 at three corners; the detector path bench.
     - partly shown: with the mended slave phases, sampling edges 46.1 to 49.5 ps at slow (32.6
       to 34.6 at typ), sampling-edge gate skew 3.8 ps at most; the opening edges take 55.6 and
       55.9 ps at slow and master 2's opening-edge skew is 5.7 ps there (open; two resizings
       traded them against the sampling edges). The detector path deck ``benches/detpath.sp``
       gives K_t 5.02/4.63 mV/ps (rising/falling parity), zeros 71.1/74.8 ps and linear ranges
       75.5/40.7 ps at typ; at slow it stops on a floating slave at its operating point (open),
       and it takes about 20 minutes a corner, so the blocks bench uses ``benches/detchar.sp``.
   * - BR-3 reference buffer start-up
     - 150 to 300 ns to start at typ, no edge by 200 ns at slow.
     - high
     - A start-up that needs no edges.
     - ``benches/rbuf.sp`` without .ic at three corners.
     - shown: edges within 5 % of their final slew 47.1, 53.9 and 47.0 ns after power-up (typ,
       slow, fast), 33.7, 47.2 and 36.9 ns after an unbounded standby; slew 3.9 to 4.5 V/ns at the
       master, duty error 0.29 % at most.
   * - BR-4 VCO saturation
     - At fast, band 28, the pair's base-collector junction is forward-biased by 0.77 V and the
       vco bench stops on a NaN.
     - high
     - AC-coupled cross-coupling, bases biased below the centre tap.
     - ``benches/vco_vce.sp`` at slow and fast; the vco bench at fast.
     - shown: largest forward base-collector voltage 0.353 V at fast and 0.166 V at slow; the vco
       bench ran all 96 points at fast (18.61 to 22.04 GHz, 73.3 %, 594 mVppd) and slow.
   * - BR-5 divider chain in preset
     - No operating point at slow; an undecided balance at fast; polsw's latches have no preset.
     - high
     - polsw's latches preset by rst; decks start from zero with ramped supplies.
     - ``benches/cml_preset.sp`` from a 10 ns ramp; ``benches/restart.sp`` with pol' each way.
     - shown at block level: with the preset level a fixed drop under vcc from a vbt sink, every
       latch is preset after the ramp and after re-entry with pol each way at typ, slow and fast
       (``benches/cml_preset.sp``). Release to the first d32 rise 1339/1289 ps (pol 0/1) at typ,
       1491/1444 at slow, 1245/1194 at fast; the first d32 interval is within 3.1 ps of the steady
       one (``benches/restart.sp``, ideal tank). In preset, the forward base-collector voltage
       of div1's preset device reaches 0.68 V at fast (was 0.44 V; open).
   * - BR-6 rst level shift
     - The level-shift HBT peaks at 2.07 V VCE at each release.
     - medium
     - A clamp or a follower drive.
     - ``benches/cml_vce.py`` (writes the deck from the cells into its run folder) at fast.
     - shown: the rst level shift has no HBT now; largest VCE at any instant after the ramp 1.468
       V, largest DC VCE 1.417 V at fast.
   * - BR-7 loop measurement passes a dead loop
     - A loop whose error never moves reads 1.57 % and 0 ppm when the first V_R edge is missing.
     - high
     - Settling against the imposed error, each parity against its own zero, the first
       comparison checked.
     - Known-answer tests of the loop bench's measurements (``tests/test_measure.py``).
     - shown for the measurements: the start check fails a first comparison of the wrong parity or
       time and an error more than 2 ps from 25 ps; settling is taken against the imposed error,
       each parity against its own zero.
   * - BR-8 no test of a measurement
     - Six planted slips in the bench script passed every test.
     - high
     - Known-answer tests of every measurement.
     - Each slip fails pytest.
     - shown: each of the six slips, applied to a scratch copy, fails 3 to 7 known-answer tests.
   * - BR-9 standby reads the shunts
     - 320.8 uA with rshunt, 36.6 uA without.
     - medium
     - No shunt in a current measurement.
     - The loop bench's standby figure, from its own deck with no shunt.
     - open: 319.9 uA with no shunt at typ (CI run of 36277de); the dividers' preset level shifts
       draw about 50 uA each in standby.
   * - BR-10 loop does not start in lock at fast
     - Comparisons 3,796 ppm slow at the vctrl where the VCO-with-loads runs gave 19.2 GHz.
     - high
     - Find the load that differs; start within 100 ppm.
     - The loop bench prints ``start_ppm`` and fails over 100.
     - partly shown: in the clean-clone CI run of 7409142 the fitted settling runs at slow and
       fast started at -16.7 ppm and the ten-cycle transistor runs, started from the fitted
       vctrl carried into the powered-up state, ran 20 comparisons at 77.6 ppm (slow) and 37.0
       ppm (fast) over their last 16; the typ run's start_ppm waits for a run past its start.
   * - BR-11 comparator load moves with hold_ref
     - 175 fF with hold_ref high, 45 fF otherwise: retention 0.27 to 0.44.
     - medium
     - Input followers in front of the comparator.
     - ``benches/cmp.sp`` with 16 mismatch samples; ``benches/dspd_fit.sp`` with hold_ref high and
       low.
     - partly shown (attempt 2): va and vb drive capacitors into summing nodes that a feedback
       stage holds, so the load is 12.8 and 13.5 fF with hold_ref low and high at typ (11.9 to
       14.5 fF over the corners), alpha 0.442 from its decisions at typ (0.584 by capacitor
       ratio); the offset is 5.94 mV at 3 sigma from 16 samples at typ (limit 5 mV,
       runs/cmpb/typ), set by the preamp pair and the latch (open).
   * - BR-12 loop bench cannot fit CI
     - About 72 minutes a corner at 17 s per simulated ns.
     - high
     - The full loop at typ, the two-run form at slow and fast, KLU, a pool from a core budget.
     - ``.ci/run`` prints its wall time.
     - open: a whole-loop time step at typ costs about 32 ms alone (3.2 Newton iterations of
       about 10 ms, most of it in the PSP model of 670 MOS devices; perf and ngspice's own
       counts on a 16 ns run, runs/lead/speed), so the 155 ns main run takes about 80 minutes and
       the typ bench with its start about 100. The typ run did not finish inside its 95-minute
       guard in the clean-clone CI run of 468d6e4 (104 minutes in all). The loop decks now keep
       only the waveforms the bench reads (690 MB at 16 ns before), converge device currents to
       1 nA (2.89 iterations a step, edges within 0.07 ps), start with one 17 ns transistor
       pre-run instead of two of 24 ns, and stop the run at the end of the hold when its start
       fails. The clean-clone CI run of 7409142 took 81 minutes, with the typ run stopped at its
       start check; a typ run that gets through its start still needs about 100 minutes, over
       the 90 minute budget, and halving the cost needs fewer devices in gm, nov, cmp, tspc8 and
       ckdiv (118, 115, 109, 94 and 82 MOS). On the build of the second review's repairs the
       typ bench's start takes 16 minutes (the typ loop's pooled runs no longer wait for a
       free core) and its main run about 76 (27 s a simulated ns, hand run runs/lead/t1), so
       with the faults a quiet CI run needs about 100 to 105 minutes against the budget of 105;
       the clean-clone CI run of 87a5e6d, beside hand runs, stopped the typ bench at its
       100-minute guard, now 110. The CI run of 255bd27 stopped it at 110 minutes (the start
       17 minutes, 13 of them in a 22 ns transistor pre-run that the main run repeated, and
       about 35 s a simulated ns beside the other benches). The typ run is now one placed deck:
       it starts once vctrl's level is known (about 4 minutes in), takes Gm's code at 16 ns and
       places the reference on its own comparisons at 23 ns, and runs 3 held and 37 more
       reference cycles (about 157 ns). The clean-clone CI run of f738e1e took 101 min 19 s
       (spec 92 minutes, faults 8.5), with a hand typ run beside it for its first 50 minutes;
       its typ bench gave the hand run's figures exactly (49.44 ppm, 8.31 %, 38.99 mW,
       33.85 uA), and it stopped the blocks bench at typ and slow at their 30-minute guard,
       now 50, whose runs wait for free cores beside the typ loop.

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Gm range and steps
     - 0.047 mS falls between codes of a linear code, so a trim within one code can miss 8 to
       12 MHz.
     - high
     - BR-1 as amended.
     - As BR-1.
     - open
   * - Two-run form hides a mis-fitted oscillator
     - A behavioural oscillator fitted to the same runs starts at 0 ppm where the transistors
       started 3,796 ppm slow.
     - medium
     - The ten-cycle transistor runs print their frequency error; the model is compared with
       them too.
     - The loop bench at slow and fast.
     - open
   * - Detector zero from another bench
     - A zero 6.25 ps off reads 25 % on a settled loop.
     - high
     - Gm held for two reference cycles and va-vb read there; the run fails beyond 2 ps.
     - The loop bench.
     - open
   * - Start-up left out of the CPU budget
     - From zero with rbuf's start-up the typ run is about 240 ns, 68 minutes.
     - medium
     - rbuf's nodes set by .ic in the loop deck; supplies ramped in about 10 ns.
     - The loop bench at typ; ``benches/rbuf.sp`` shows the start-up.
     - open

Found while building the repairs
--------------------------------

These faults were found by the block benches, the model and the logic's bench while the first
build's findings were mended. They get the same treatment as the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 12 30 6 22 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Bias start-up
     - From supplies ramped in 10 ns, vbt reached its value only after 41 to 83 ns, so at the
       loop's divider release (13 ns) the VCO had no tail and the tank did not start.
     - high
     - A capacitively kicked start-up, a faster core and a split compensation at x.
     - ``benches/bias.sp``, start-up copy with a 10 ns ramp and the real loads.
     - shown: vbt within 1 % 1.06, 4.31 and 4.61 ns after the ramp (typ, slow, fast).
   * - Trim target ratio
     - With the reference at the second slave update and the residual at the sixteenth, the
       model trims a 10 MHz loop at alpha 0.47 to 0.50, not the comparator's 0.25.
     - high
     - The comparator's capacitor ratio set from the model's trim on the corner fits.
     - ``tests/test_model.py`` (the trim on the planning loop); the blocks bench.
     - open: on the blocks bench's corner fits (under signoff from 5499d23; by hand
       runs/lead/sim_blocks) the logic trims at alpha 0.237, 0.236 and 0.238 to codes 23, 25 and
       32, giving 16.44, 17.92 and 15.17 MHz (typ, slow, fast); the model's own 10 MHz codes are
       13, 14 and 22, which need alpha near 0.55.
   * - Logic on the corner fits
     - With the blocks bench's fits in tests/cases the logic's bench has 7 misses: cold starts at
       typ, slow and fast lock at 25.92 us with the locked start's code but sit +71.5, +89.0 and
       +59.3 ps off 4 us later; on the typ fit the out-of-range VCO does not flag band_oor, the
       -52 ps trim step ends 2 codes low, and a -280 MHz drift while locked sets no loss of lock.
     - high
     - Not mended.
     - The logic's bench (runs/lead/logic6).
     - open
   * - Residual strobe against the pol path delay
     - The residual is read two clk_log cycles after pol toggles, so each 1.67 ns of pol path
       delay leaves the loop less time to pull back and moves the trimmed code by about 3 codes.
     - medium
     - The comparator takes pol and hold_ref on its strobe and gives polsw polr; hold_ref stays
       low two cycles, and the comparator keeps its last decision before hold_ref rises.
     - The logic's bench, pol and hold_ref reaching the comparator 0, 1.67 and 3.33 ns after
       their edge; ``benches/pol_retime.sp``.
     - shown: every such trim ends on the same code (27 on the typ fit, runs/logic_final2).
   * - Acquire time-out in a cold start
     - A searched band that cannot tune to 19.2 GHz (70 MHz above it, its lower neighbour 100 MHz
       below) times out after 4 us and returns to vmid in 1 us before the other band locks: the
       cold start takes 31.44 us on the planning fit, against 30 us.
     - medium
     - The time-out is two 1 us windows, sized from the model's slowest acquisition at code 32
       (0.57 us after the close at the fast block fit, 125 MHz off); the architecture's Sequence
       allows 4 us.
     - The logic's bench (its acquire time-out case).
     - shown: 29.23 us on the planning fit and on each corner fit (hand runs runs/logic4 and
       runs/lead/logic6). Not run: a cold start through a time-out from a railed vctrl with the
       real preset (the filter settles to 10 mV in 1.30 to 2.08 us, the return to vmid is 1 us).
   * - Gm offset current
     - At zero input Gm sources -1.4 to -6.2 uA at vctrl 0.6 V (up to 17.7 uA over vctrl), about
       40 mV referred to its input at the low codes, a static phase offset of the locked loop.
     - medium
     - The model takes the offset from the Gm bench; the loop bench's zero is measured on the
       loop with Gm held.
     - ``benches/gm_sweep.sp``; the model.
     - open
   * - Slave phase overlaps its master's opening
     - p2a (d32 and not p1d) is high twice in p1's low half, and its second pulse ends only when
       the delayed p1d rises: the master tracks V_R while still joined to its slave, so va and vb
       dip every cycle (0.94 to 0.71 V at slow). The fitted settling runs lock at -38.5/-44.0 ps
       (slow) and -6.1/-4.8 ps (fast) of the zero found by held readings, and the hold's va - vb
       disagrees with the timing by 137 ps (slow) and 49 ps (fast).
     - high
     - A latch per slave phase: p2a and p2b high for the first d32 pulse after their master's
       sampling edge only.
     - ``benches/nov.sp`` at three corners; the loop bench's start checks at slow and fast.
     - shown: one pulse of p2a, p2b and stb per reference period at typ, slow and fast,
       low 673 to 759 ps before their master opens; the fitted settling runs' held detector
       reads 24.96 ps against its comparisons' 24.97 ps at slow (hand run runs/lead2/loop_slow)
       and within the start check's 2 ps at fast (hand run runs/lead2/loop_fast).
   * - First d32 edge after the release
     - In the whole transistor loop at typ the first comparison after the release comes 60 to
       73 ps early of the steady train (1.727 and 1.740 ns to the second instead of 1.663 ns);
       the aligned restart of wake sees the same step.
     - high
     - The loop bench places the reference on the steady train (the second comparison on); the
       first edge's timing is to be mended in the chain.
     - The loop bench's pre-run at typ; ``benches/restart.sp``.
     - open (the chain)
   * - Standby current in the divider chain
     - Each CML stage's rst level shift drew about 50 uA from vcc while rst was high, and standby
       holds rst high: the whole loop's standby read 319.9 uA at typ (CI run of 36277de).
     - high
     - The level shift's current taken from vbt, which the bias turns off in standby.
     - ``benches/divchain.sp`` (standby operating point); the loop bench's standby deck.
     - partly shown: the chain draws 0.02 uA at most in standby at three corners; the whole loop's
       standby waits for a CI run.
   * - Tank phase set by numerical noise
     - The loop deck seeded the tank at 10 ns, when the VCO had already started from numerical
       noise (1.76 Vpp at 9.9 ns). Its phase then moved with any change elsewhere in the deck: the
       main run of the same loop took its first divider edge one VCO cycle earlier than its
       pre-run, so the steady train moved 45.8 ps and a start placed at 25 ps began at -29.5 ps.
     - high
     - The seed at 7.5 ns, as the tail comes up and before the tank can start by itself; vctrl
       held by the bench until 0.3 ns after the release, so pre-run and main run are the same
       up to the first divider edge.
     - The loop bench at typ, pre-run against main run.
     - open (run pending)
   * - Preset slaves lost under uic
     - Under uic a node without a capacitor starts at 0 V whatever its .ic (the slave switches'
       PMOS gates are inverter outputs), so each preset slave shared with its empty master for
       the first few ps: va fell from 0.95 to 0.56 V before the release.
     - high
     - Each master starts at its own slave's level.
     - The loop bench at typ (va and vb at the release).
     - open (run pending)
   * - VCO off frequency after the power-up ramp
     - Started as the loop deck starts it (supplies ramped in 10 ns), the VCO with its loads runs
       19.323 GHz at 11-13 ns and 19.224 GHz at 27-29 ns against 19.200 GHz from its operating
       point at the same vctrl, and the whole loop's pre-run ran 2140 to 2370 ppm fast over its
       held comparisons. The bank switches' nodes are charged through their capacitors by the ramp
       and bled through 12 kohm (about 10 ns with the junctions), the varactor's gate bias had no
       capacitor (so its .ic could not hold under uic) and charged over about 25 ns, and the HBTs
       warm up.
     - medium
     - In the VCO, a 2.1 kohm bleed on the bank nodes and 0.6 pF on the gate bias, which the loop
       deck starts at its level (a run of the VCO with its loads from the ramp: within 470 ppm
       from 16 ns, the rest self-heating). The loop bench powers the VCO with its loads up as
       the loop deck does, at the lock point and 0.06 V below (and once more where they point
       outside), and holds vctrl and the filter where it runs at 19.2 GHz over the held
       comparisons. The varactors' gate bias is started where the uic kick leaves it at its
       operating level (below).
     - The loop bench's power-up runs of the VCO with its loads (ramp_ppm); the vco bench at
       three corners with the new bleed.
     - partly shown: the vco bench's rows hold at three corners with the new bleed (by hand:
       lowest band 17.577, 16.638 and 18.610 GHz, highest 21.088, 20.157 and 22.040 GHz at typ,
       slow and fast); powered up, the VCO runs 142 ppm (typ), 283 ppm (slow) and 58 ppm (fast)
       off its operating-point lock point at that point, and the loop holds vctrl 0.0057, 0.0073
       and 0.0020 V below it (hand runs runs/lead/start2); the loop's start_ppm waits for a run
       that gets through its start.
   * - VCO gate bias kicked under uic
     - Under uic the MOS varactors' internal charge starts at zero and pulls the gate bias gb
       (0.6 pF behind about 150 kohm) from 0.85 to 0.73 V in the first picoseconds; it recovers
       over hundreds of ns, so after power-up the VCO tuned at 193 to 226 MHz/V against 418 to
       713 MHz/V from its operating point and ran 649 (typ) to 2215 ppm (fast) off.
     - high
     - The bench starts gb where two short power-up runs show it lands at its operating level
       (1.015 V at typ, 0.946 V at slow, 1.097 V at fast), and the nodes that follow vctrl at the
       deck's own vctrl.
     - The loop bench's power-up runs (hand runs runs/lead/ramp_k and runs/lead/start2).
     - shown: about 516 MHz/V after power-up at typ, offsets as above.
   * - V_R drifts after the release
     - rbuf's start state comes from a deck with the detector's masters static; once they switch
       at the release rbuf re-settles, so V_R's edges move about -1.3 (rising) and -4.5 ps
       (falling) a reference cycle while Gm holds, and a start placed at 25 ps shows 21.40 and
       19.91 ps on its first two comparisons (hand run runs/lead/start2/full_typ); V_R's delay
       from the reference grows from 393 to 410.6 ps (rising) and 389 to 405.7 ps (falling) over
       the 40 ns after the release, then holds (runs/lead/sim_typ). Before it was
       found, a phase-dependent start of rbuf moved the edges -7 to +10 ps (runs/lead/rbuf2),
       and in the fitted runs the masters' load on V_R's edges moved them 33 to 63 ps (slow).
     - high
     - rbuf is started at the point of its settled cycle that the reference's phase gives, the
       reference is moved by what rbuf's own decks show between the pre-run's phase and the
       run's, the fitted and ten-cycle runs are placed by a probe started exactly as the run,
       and the start is judged on the first two comparisons. Still to do: a start state from
       rbuf loaded as in the running loop.
     - The loop bench's start checks (typ, and the fitted and ten-cycle runs at slow and fast).
     - open
   * - Static phase offset at lock
     - In a whole-loop run at typ (rbuf at its mean levels, start 14.8 ps) the loop locked at
       23.6 ppm but settled at +10.5 (rising) and +7.1 ps (falling) from the held readings' zero,
       43 % of the 25 ps start against 25 % (runs/lead/sim_typ). The fitted settling run at
       slow (oscillator and dividers behavioural) did the same: 6.15 ppm, +12.6 and +10.5 ps,
       50.5 % (clean-clone CI run of 5499d23), so the offset comes from the CMOS side.
     - high
     - Not mended. At lock the detector holds va - vb = +53.9 mV (the last 25 ns of the typ
       run), 4.9 ps at K_t: Gm's output is balanced there, so its offset current at zero input
       (about -4.6 uA at code 24, 0.085 mS) sets about half of the offset, and the zero's shift
       as V_R settles after the release about the rest. The model's fits carry the offset current
       and show the same sign in the logic's cold starts (+59 to +89 ps 4 us after lock). A
       cascoded, regulated sink for Gm brings its offset to 0.0 to 1.9 mV at typ on a copy of
       the cell (runs/gmoff), not yet in the cell.
     - The loop bench at typ; the logic's bench on the corner fits.
     - open

Review of the second build
--------------------------

The build of 3d0032b was reviewed by reading and short block runs (BR-13 to BR-26). The blocks
bench figures are hand runs of the bench's own
command (``python3 benches/blocks.py --corner CORNER --save``, which also wrote the corner fits),
in runs/cmp/save_typ2, save_slow and save_fast; under ``signoff sim`` the three corners gave the same
figures and met both rows (runs/cmp/signoff_typ, signoff_slow, signoff_fast).

.. list-table::
   :header-rows: 1
   :widths: 12 30 6 22 20 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - BR-13 loop decks lose their start state under uic
     - A node held only by MOS gate capacitance leaves its .ic at the first time point: rbuf's d
       went from 0.46 to 1.0 V, x from 0.64 to 0.35 V, and V_R's edges came back over 7 to
       12 ns (17.3 and 25.3 ps early at 13.5 ns, drifting 2.6 to 7.5 ps a cycle).
     - high
     - Every loop deck holds rbuf's inner nodes along their settled cycle (the input coupling's
       far side too, since its ripple is +-34 mV a cycle), and the slaves, their masters and
       the VCO's bias nodes at their levels, through 1 ohm switches for the first 200 ps. The
       placement's rbuf decks and probes and the gate-bias power-up runs are removed.
     - The loop bench prints V_R's first two edges against its settled cycle and the error's
       drift over the hold.
     - shown at typ (hand run runs/lead/t3, cells of e566420 with the chain of BR-25): V_R's
       first edges +0.69 ps (rising) and +0.15 ps (falling) from the settled cycle, drift over
       the hold +0.07 and +0.17 ps a reference cycle; after power-up the VCO runs 86 ppm off
       its lock point with the gate bias held (142 ppm with the power-up runs' start before).
       The placed run holds rbuf, the slaves and their masters again for 200 ps at 23 ns, when
       it moves the reference: V_R's first placed edges +0.10 ps (falling) and +0.76 ps (rising)
       from the settled cycle, drift over the hold -0.03 and +0.03 ps a cycle (hand run
       runs/lead/p2 on 34789b7)
   * - BR-14 zero read on a moving V_R, start check on the parities' mean
     - The zero was read at about 24 ns with V_R still 7.8 and 4.6 ps from settled, and a
       split of +-4 ps between the parities passed the mean.
     - high
     - The zero runs start rbuf held as above, read the slaves as their mean over a reference
       period, and read once more at the imposed start, so the held check takes the
       characteristic's secant (the zero's slope read 8 % low at 25 ps). Each parity's first
       error must be within 2 ps of 25 ps, and the detector must agree within 2 ps with the
       comparisons of the same period at the end of the hold.
     - The loop bench prints each parity's first error, the detector's reading and the
       comparisons' mean; known-answer tests of the parity check and the period mean.
     - shown at typ (runs/lead/t3): first errors 25.05 ps (falling) and 25.30 ps (rising),
       zero 71.29 and 75.90 ps at K_t 9.68 V/ns (10.09 V/ns secant to 25 ps); at the end of
       the hold the detector reads 26.54 ps and the comparisons 25.42 ps. Placed run on
       34789b7 (runs/lead/p2): first errors 25.52 ps (falling) and 25.40 ps (rising), and the
       detector within 2 ps of the comparisons at the end of the hold
   * - BR-15 Gm's static offset
     - At zero input Gm gave +1.18 to -3.70 uA at code 13 over vctrl 0.2 to 1.0 V, -2.2 to +6.6 ps
       at typ (up to 17.7 uA at code 63): the self-biased mirror's copy followed vctrl.
     - high
     - The mirror's two tops are held by two equal amplifiers at one bottom-drain level, so the
       copy is made at equal drains and the amplifiers' own errors cancel at zero input. At every
       code: +0.17 to -0.91 ps at typ, +0.90 to -1.40 ps at slow, +0.55 to -0.95 ps at fast
       (K_t of the corner fits 10.57, 8.91 and 10.34 V/ns; runs/gm/dev r17_typ, r17_slow,
       r17_fast); compression 1.45, 2.86 and 0.98 % at code 63, output capacitance 576, 591 and
       620 fF against 662, 651 and 678 fF before.
     - The blocks bench's gm_offset_ps at the trimmed code, the row gm_offset (max 2 ps); by hand
       on gm_fit's log at typ, code 13: -0.91 ps (runs/gm/fit_typ_r17).
     - shown: the blocks bench on this build gives 0.912, 1.278 and 0.877 ps at the trimmed
       codes 12, 12 and 20 at typ, slow and fast (hand runs runs/lead/blocks_typ, blocks_slow,
       blocks_fast)
   * - BR-16 Gm's release kick
     - Into the loop filter held at 0.56 V with va = vb, the release moves vctrl by +5.3 mV and
       peaks at 118 mV at code 13, +9.8 and 226 mV at code 63 (typ, runs/gm/release_typ_r17;
       1.2 and 117 mV, -4.0 and 230 mV before). Two gaps cause it: as hold falls XU lets go of
       the sink's drain m about 1.5 ns before XK reaches vctrl, so m discharges to 0.23 V; and
       the hold path lets go of xb before XCL conducts, so xb charges to 1.7 V, and both dump on
       vctrl.
     - high
     - Not mended. A hold path steered by an inverter on vg (xb held on a diode in hold, XU gated
       the same way) keeps xb still but still peaks -135 mV at code 13 on a copy of the cell
       (runs/gm/dev/rel16); the sink's drain has to be held at vctrl's level until XK conducts.
     - ``benches/gm_release.sp`` (step 50 ns after the release and peak, codes 13 and 63).
     - open: on this build without the filter's drawn C2 the release reads +5.4 mV and
       157 mV at code 13, +9.2 mV and 256 mV at code 63 at typ (runs/gm2/rel_typ_base); two
       more attempts are recorded (followers holding the internal nodes at vctrl's level,
       78 and 225 mV; with a gate-charge dummy and a matched release, 21 and 49 mV at typ but
       about 290 fF more at vctrl, runs/gm2/rel_typ_a3f), neither in the cell. In the loop
       the kick sets model_match: 2.2 ns after the release vctrl rises 160 mV at typ (hand run
       runs/lead/full), and the slow runs move 102 % (settling) and 334 % (ten cycles) of
       their step away from the model (hand run runs/lead2/loop_slow)
   * - BR-17 trim comparator's fraction
     - alpha 0.237 (Cm 6.95 fF, Cx 4.15 fF): at strobe 16 a 10 MHz loop still holds 0.58 of its
       strobe-2 reading, so the trim lands at 16.44, 17.92 and 15.17 MHz (typ, slow, fast).
     - high
     - Cm 8.81 fF and Cx 2.31 fF, the same 11.1 fF load. Once the model's VCO table took the
       varactor's flat step near vmid (0.05 V axis), the trim at fast landed at 7.83 MHz and
       54.7 deg (runs/lead2/blocks_fast), and the alpha that trims to 10 MHz was 0.53, 0.47 and
       0.37 at typ, slow and fast on those fits: Cm 8.17 fF and Cx 2.99 fF (the same load), alpha
       about 0.45, and cmp_fit's ramp from 0.58 to 0.33 of the step.
     - The blocks bench's alpha and bandwidth at three corners; ``benches/cmp.sp`` at typ.
     - shown: alpha 0.436, 0.440 and 0.438 with the comparator as built; bandwidth after the
       logic's trim 11.793 (code 27), 10.614 (code 19) and 9.084 MHz (code 14), phase margin
       60.45, 63.79 and 57.37 deg at typ, slow and fast (hand runs runs/blocks2_typ,
       blocks2_slow, blocks2_fast).
       With alpha 0.570 (cmp.sp at typ: no decision error, load 12.8 and 13.5 fF with hold_ref
       low and high, runs/cmp/cmp_typ) the bandwidths had been 9.489, 8.677 and 7.826 MHz on
       the same fits (runs/lead2/blocks_typ, blocks_slow, blocks_fast).
   * - BR-18 C2 and Gm's lag
     - 1.54 pF at vctrl (lpf 0.33, VCO 0.55, Gm 0.66) against the plan's 0.5 pF; Gm's own lag
       (-1.8 deg at 6.6 MHz at typ) not in the model.
     - medium
     - No drawn C2 in the filter. The model's C2 is what the blocks bench measures at vctrl
       (Gm's output capacitance, the VCO's varactor gates, the filter's wire and switch). Gm's
       own pole and output conductance per code come from ``benches/gm_pole.sp`` and enter the
       open loop at the trimmed code.
     - Known-answer tests of the pole (2.375 deg at 6.6 MHz for 1 ns) and of the conductance
       across C2; the blocks bench's phase margin at three corners.
     - shown: C2 1.245, 1.231 and 1.270 pF; Gm's pole at the trimmed code 0.77, 1.38 and
       0.15 ns, its output resistance 188, 216 and 102 kohm; phase margin 60.59, 61.01 and
       57.04 deg at typ, slow and fast. On this build with BR-15's Gm: C2 1.186, 1.171 and
       1.214 pF, Gm's pole 0.92, 1.25 and 0.57 ns, its output resistance 1.45, 1.55 and
       0.89 Mohm, phase margin 60.25, 61.55 and 55.76 deg (runs/lead/blocks_typ, blocks_slow,
       blocks_fast).
   * - BR-19 loss of lock misses a loop that slips cycles
     - At typ, band 17, code 23, the VCO shifted -280 MHz: vctrl pins at 1.156 V, every 2 us
       window reads 1198 of 1200 and locked stays 1 while the loop slips.
     - high
     - The count errors of abutting lock windows are summed; a sum of 2 sets lol.
     - The logic bench's drift case at each corner (a 10 us ramp past the band's reach: -281,
       -201 and -308 MHz), and at typ with the re-run forbidden.
     - shown: lol 13.75 us after the ramp starts, then a re-run and lock in another band, at
       each corner (runs/logic_lane/final_ba83a49); the earlier RTL leaves locked at 1
   * - BR-20 trim_done survives a restart
     - Locked at typ, a host restart then standby within 1 us leaves trim_done set with Gm at
       its start code and no search.
     - medium
     - trim_done is cleared wherever the Gm start code is loaded (restart, re-run, the start of
       the trim).
     - The logic bench: a host restart while locked, then standby or a 10 us reference loss
       within 1 us.
     - shown: trim_done cleared, a search and lock at 9.53 MHz (runs/logic_lane/final_ba83a49)
   * - BR-21 watchdog stops with the VCO
     - wclk comes from d32, so a reference lost in standby, at power-up, in the close preset or
       in the out-of-range stop is never flagged.
     - high
     - The watchdog samples a Gray count of clk_log on the host clock pclk, which must run
       whenever the logic is powered (20 to 200 MHz). It fires after 4 silent periods, 64
       while clk_log is due to start, and rests in standby. wclk is no longer used by the
       logic.
     - The logic bench: the reference stopped in standby, absent at power-up, stopped in the
       out-of-range stop, and stopped 10 us while locked.
     - shown (runs/logic_lane/final_ba83a49); the logic's flow will constrain three clocks
       (clk_log, cclk, pclk)
   * - BR-22 register requests race
     - Two writes of 0x02 to control within one clk_log cycle, or a restart in the cycle of a
       reference loss, can be lost.
     - medium
     - Each host write sets a request held until the logic takes it, with the priority
       standby, restart (waiting during standby), reference loss; a flag set and cleared in
       the same cycle stays set.
     - The logic bench: two restart writes 3.3 and 13.3 ns after a clk_log edge; a restart in
       the cycle of a reference loss.
     - shown (runs/logic_lane/final_ba83a49)
   * - BR-23 the logic's bench does not judge the specification
     - The trim was judged by the SAR's own code, cold starts against 0 ps, and the cases were
       fixed to the planning fit's bank.
     - high
     - Every lock is judged on the model's bandwidth (8 to 12 MHz) and phase margin (55 deg)
       at the trimmed code, cold starts within 2 ps of the plant's lock place, and the
       out-of-range, end-band, 30 MHz bank and drift cases are scaled to each corner fit's
       bank; a miss fails the cocotb test.
     - ``benches/run.py logic`` (72 cases on the three corner fits).
     - partly shown: cold starts lock at 25.64 us at 9.53, 9.35 and 9.59 MHz and sit at the
       plant's lock place (68.51, 85.24, 56.40 ps); open: 4 misses, the trim in an end band
       reached at vctrl 0.3 or 0.9 V lands at 7.42 MHz (typ, band 0), 7.76 and 33.07 MHz (slow,
       bands 0 and 31) and 5.46 MHz (fast, band 0); the plant's own trim gives the same codes,
       because the step lifts vctrl 0.12 to 0.30 V there and the residual reads the VCO
       curve's chord over that lift (178 to 388 MHz/V) instead of its slope at lock (107 to
       319 MHz/V) (runs/logic2/base_51b982c)
   * - BR-24 band search ends off the nearest band, band_oor inside the bank
     - Bands 30 MHz apart are 0.94 counts apart in the 1 us window, so a trial 1 count high
       is kept; band_oor trips on the typ fit shifted +1.6 GHz although band 0 reaches.
     - medium
     - Every search bit counts over 1 us, then the fine window counts the result and its
       neighbour on the target's side of the result's own fine count (frequency rises with the
       code, so the other neighbour is always farther, and counting both would add 2.7 us and
       take the acquire time-out case to about 31.7 us). band_oor is set only after an
       acquire attempt fails in an end band on the far side of the target.
     - The logic bench at each corner: bands 30 MHz apart with the target 5 and 25 MHz below
       band 16; band 0 reaching at 0.3 V and band 31 at 0.9 V; the bank 50 MHz past Gm's
       reach.
     - shown: the nearest band each time, no band_oor where an end band reaches, band_oor
       past the reach; cold lock 25.64 us (was 25.92), the acquire time-out case 28.95 us
       (runs/logic_lane/final_ba83a49)
   * - BR-25 held-frequency check reads the dividers' settling
     - d32's intervals just after the release run +1.63 and -0.54 ps off 1666.667 ps, and the
       loop bench's hold check reads 324 ppm. In the chain: the five preset level shifts draw a
       burst from vbt when rst falls, and the first d16 edge after a static preset comes early.
     - high
     - XMk's drain and XMv's gate on vbr, a follower of its own in the bias cell (0 V in
       standby). The early first d16 edge is c2c's level shift (3 kohm and XClp) settling over
       about 0.3 ns; not mended, since each cure tried moves the chain's delay. The later release
       and the hold check from the third comparison are the loop bench's part.
     - ``benches/chain_release.sp`` (19.2 GHz CML source, real bias cell) at typ; the chain's
       benches at three corners; the vco bench at typ.
     - partly shown: at typ d32's second to fourth intervals +0.86, +0.19, +0.04 ps before and
       +0.26, +0.03, +0.01 ps after (hand runs runs/chain/release_before_typ and
       release_after2_typ); vbt's dip 46.7 to 41.2 mV, the rest from the tails' collectors at
       the release, over in 0.3 ns. The first interval stays +3.9 ps (c2c: first rise 3.3 ps
       early, first fall 7.6 ps late). After the change (runs/chain, hand runs by corner):
       every latch preset after the ramp and re-entry with pol each way, release to the first
       d32 rise 1339/1289 ps (pol 0/1) at typ, 1492/1445 at slow, 1245/1194 at fast, chain
       standby 0.024 uA at most (slow), DC VCE 1.417 V at fast; the vco bench at typ 17.58 to
       21.09 GHz, overlap 72.8 %, swing 573 mVppd, reach 140 MHz. The loop bench now
       releases at 18 ns, holds three reference cycles and judges the hold's frequency from
       the third comparison on and from the tank's own period: 10.8 and -3.8 ppm at typ
       (hand run runs/lead/t3, this chain), where the 13 ns release read 324 ppm; 5.5 and
       -10.3 ppm in the placed run, whose dividers have run 6 ns before its first held
       comparison (runs/lead/p2).
   * - BR-26 standby not settled, two blocks draw in standby
     - The standby deck's operating point failed (vctrl has no DC level in standby); the
       fallback transient read 122.0 uA while Gm's switch node floated, the comparator drew
       16 to 27 uA with no power-down, and vctrl fell to 0.018 V.
     - high
     - Gm's ns lifted to vdd and the nodes below its switches pulled to 0 V in standby
       (BR-15's cell); the comparator gated by pdc, its latches preset; the standby figure
       from a transient into standby with the filter started at vctrl, read over two windows
       that must agree within 2 %, each block on its own supply nets.
     - The loop bench prints standby_ua, each block's share and vctrl at the end; Gm's and
       the comparator's own standby decks.
     - shown at typ: the loop's standby 33.9 uA (bias 21.2, comparator 7.8, VCO 2.7, rbuf 1.3,
       Gm 0.7 uA, the rest under 0.1 uA each) over two windows within 2 % at 120 ns, vctrl held
       on C (hand run runs/lead/t5; the same in the clean-clone CI run of 87a5e6d); Gm alone
       35.5 nA (runs/gm/standby_typ_r17b), the comparator alone 0.0066 uA with its strobes
       stopped (runs/cmpb/typ), and 7.93 uA in the loop (33.99 uA in all, clean-clone CI run of
       1cc81bb), not traced yet (cmp-standby)
   * - Trim read off the step
     - The cell decided every strobe; the logic read strobes 22 to 24: 5.4 to 7.1 MHz.
     - high
     - Strobe-timed window (above).
     - The logic's bench, every corner fit.
     - shown: 11.79, 10.61, 9.08 MHz (runs/logic_final2).
