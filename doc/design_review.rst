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
     - A watchdog on wclk sets ref_lost and lol and holds Gm; registers on pclk; ckdiv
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
     - ``benches/vco_vce.sp`` and ``benches/cml_vce.sp`` at fast.
     - shown: largest DC VCE 1.344 V (VCO and obuf) and 1.417 V (dividers) at fast; peaks 1.44 and
       1.468 V.
   * - Second review, case 1
     - The trim runs vctrl out of range when the band is locked near an end of vctrl.
     - medium
     - Every band reaches at least 100 MHz each way from vmid (the project's row
       ``band_reach``); the model's Gm output limit.
     - The vco bench; the model's trim at both extreme locked voltages.
     - partly shown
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
       6 (fast) and 0.231 mS is reached by code 49, 52, 44. The blocks bench is not built (open).
   * - BR-2 NOV into the detector
     - p1 and p1b take 222 to 325 ps into the real masters; each PMOS opens 53 to 73 ps after
       its NMOS.
     - high
     - A driver per master with matched true and complement stages.
     - ``benches/nov.sp`` with the real dspd and tspc2 at three corners; the detector path bench.
     - partly shown: sampling edges 46 to 50 ps at slow (33 to 35 at typ), sampling-edge gate skew
       3.8 ps at most; the opening edges take 56 ps at slow and master 2's opening-edge skew is
       5.8 ps there (open). The detector path deck ``benches/detpath.sp`` does not give valid
       figures yet (open); the loop bench finds its zero on the loop itself.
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
     - partly shown: every latch preset from the ramp at typ and fast, and pol' follows pol in
       preset; at slow stage 4 with pol = 1 is not preset (open). Release to the first d32 rise
       1182/1132 ps (pol' 0/1) at typ, 1374/1327 at slow, 1133/1083 at fast.
   * - BR-6 rst level shift
     - The level-shift HBT peaks at 2.07 V VCE at each release.
     - medium
     - A clamp or a follower drive.
     - ``benches/cml_vce.sp`` (generated by ``benches/cml_vce.py``) at fast.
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
     - partly shown: the fitted settling runs at slow and fast passed their start_ppm check; the
       ten-cycle transistor runs did not start (CI run of 36277de).
   * - BR-11 comparator load moves with hold_ref
     - 175 fF with hold_ref high, 45 fF otherwise: retention 0.27 to 0.44.
     - medium
     - Input followers in front of the comparator.
     - ``benches/cmp.sp`` with 16 mismatch samples; ``benches/dspd_fit.sp`` with hold_ref high and
       low.
     - open: input buffers on vdd could not pass 0.35 to 0.85 V and were withdrawn; the load is
       44.7 fF with hold_ref low and 168 fF high (retention 0.305 and 0.248 at typ), offset 11.5
       mV at 3 sigma from 16 samples at typ (limit 5 mV).
   * - BR-12 loop bench cannot fit CI
     - About 72 minutes a corner at 17 s per simulated ns.
     - high
     - The full loop at typ, the two-run form at slow and fast, KLU, a pool from a core budget.
     - ``.ci/run`` prints its wall time.
     - open: the typ loop bench took about 90 minutes in the CI run of 36277de (its main run 77
       minutes), so CI takes over 90 minutes; a 95-minute guard on the loop bench keeps CI within
       its 120.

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
     - open
   * - Residual strobe against the pol path delay
     - The residual is read two clk_log cycles after pol toggles, so each 1.67 ns of pol path
       delay leaves the loop less time to pull back and moves the trimmed code by about 3 codes.
     - medium
     - Count the residual strobe from the step on the comparator's side (the d32 domain).
     - The logic's bench, pol path delays of 1.67 and 3.33 ns.
     - open (two listed misses of the logic's bench)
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
     - p2a and p2b gated to the first d32 pulse after their master's sampling edge, ending before
       the master opens (at least 40 ps at fast).
     - The loop bench's start checks (CI run of 36277de at slow and fast); ``benches/nov.sp``.
     - open
   * - First d32 edge after the release
     - In the whole transistor loop at typ the first comparison after the release comes about 60
       ps early of the steady train (1.727 ns to the second instead of 1.667 ns), so a reference
       placed on it starts the loop about 55 ps off instead of 25 ps; the aligned restart of wake
       sees the same step.
     - high
     - The loop bench places the reference on the steady comparisons; the restart latency is
       taken from the second d32 edge on, and the first edge's timing is mended in the chain.
     - The loop bench at typ (CI run of 36277de); ``benches/restart.sp``.
     - open

