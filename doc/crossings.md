# Corner crossings

The signoff corners pair slow devices with heat and fast devices with cold, and they move the
resistors, capacitors and HBTs with the MOS devices. Each block's shortest bench was therefore run
once more, by hand and outside CI, at four crossings of the specification's ranges. They are
defined beside the corners in `benches/spice.py` (CROSSINGS) and are accepted by `--corner` in
hand runs only. Signoff never runs them.

| crossing | MOS | res, cap, HBT | temperature | vdd | vcc |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | -40 C | 1.14 V | 2.375 V |
| fast_hot | ff | bcs | 125 C | 1.14 V | 2.375 V |
| slow_bcs | ss | bcs | 125 C | 1.14 V | 2.375 V |
| fast_wcs | ff | wcs | -40 C | 1.26 V | 2.625 V |

slow_bcs and fast_wcs take temperature and both supplies from the corner of their MOS devices, so
only the passives and the HBTs move against slow and fast.

`make -j3 crossings` runs the same set and writes `runs/crossings/CROSSING/BENCH.txt` (the
figures and the bench's exit status) beside a run folder per bench. The vco bench covers vco,
coil, obuf and div1 with the bias cell on its tail line, `benches/divchain.sp` covers div1,
polsw, div2 and c2c from its own 100 uA reference, and `benches/tspc.sp` covers tspc2 and tspc8.
Every deck starts from its own operating point or from zero with ramped supplies, with no .ic on
a bias node.

## Results

The runs were made by hand with the Makefile's commands and CROSS_DIR=/work/runs/cross/crossings, so
each figure of a column comes from the run folder runs/cross/crossings/COLUMN/BENCH (the typ
column is the same benches at typ, run beside them on the same cells). A figure marked s comes
from a hand copy of the deck with `.options rshunt=1e12` (runs/cross/hand/BENCH_rshunt), and one
marked f from the log of a run that failed. "stops" means the bench gave no such figure. The
comparator's cmp_fit was run again on the cell as it now stands, with its strobe from nov, in
runs/crosscmp/COLUMN (typ in runs/blocks2_typ).
Limits are the specification's rows or the architecture's block budgets. Gm's code must span
0.04 to 0.26 mS, and lpf's R and C are their nominal values.

| block | bench | figure | limit | typ | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| rbuf | rbuf | sr_mid_rise_v_per_ns | 3.5 to 5 V/ns (typ budget) | 4.406 | 4.156 | 3.342 | 3.856 | 4.681 |
| rbuf | rbuf | sr_mid_fall_v_per_ns | 3.5 to 5 V/ns (typ budget) | 4.45 | 4.4 | 3.209 | 3.912 | 4.492 |
| rbuf | rbuf | duty_error_vr_pct | <= 1 % | -0.129 | -0.2475 | -0.111 | -0.2475 | -0.138 |
| rbuf | rbuf | t_powerup_ns | <= 100 ns | 47.14 | 47.36 | 60.37 | 57.21 | 40.43 |
| rbuf | rbuf | t_wake_drooped_ns | <= 50 ns | 33.69 | 37.26 | 40.27 | 37.12 | 30.26 |
| rbuf | rbuf | i_ma | <= 0.8 mA | 0.2464 | 0.2268 | 0.2283 | 0.2202 | 0.2755 |
| ckdiv | ckdiv_fade | edges_pd_to_first_clk | >= 16 | 18 | 18 | 18 | 18 | 18 |
| ckdiv | ckdiv_fade | clk_log_runts | 0 | 0 | 0 | 0 | 0 | 0 |
| ckdiv | ckdiv_fade | i_ckdiv_ua | <= 50 uA | 17.95 | 16.84 | 20.59 | 15.86 | 21.38 |
| nov | nov | edge_max_ps | <= 50 ps | 41.02 | 46.21 s | 43.66 | 55.85 | 31.3 |
| nov | nov | skew_m1_sampling_ps | +-5 ps | -3.79 | -6.32 s | -0.55 | -2.46 | -1.88 |
| nov | nov | skew_m2_sampling_ps | +-5 ps | 1.28 | -2.46 s | 4.65 | 1.8 | 1.49 |
| nov | nov | pulses_ok | 1 | 1 | 1 s | 1 | 1 | 1 |
| nov | nov | i_nov_ua | <= 300 uA | 267.7 | 240.5 s | 276.6 | 245.5 | 293.8 |
| dspd | dspd | kt_mv_per_ps | works | 10.84 | 9.557 s | 8.12 | 9.199 | 11.6 |
| dspd | dspd | linear_range_ps | works | 20 | 40 s | 80 | 40 | 20 |
| cmp | cmp_fit | alpha | about 0.44 (BR-17) | 0.4355 | 0.4325 | 0.4442 | 0.4402 | 0.4378 |
| cmp | cmp_fit | decisions | 4 right | 4 | 4 | 4 | 4 | 4 |
| gm | gm_sweep | gm_ms_c0 | <= 0.04 mS | 0.02811 f | 0.02483 f | 0.02941 | 0.02723 | 0.02784 f |
| gm | gm_sweep | gm_ms_c63 | >= 0.26 mS | 0.4317 f | 0.3825 f | 0.4483 | 0.4118 | 0.4295 f |
| gm | gm_sweep | step_worst_pct | <= 6.5 % | 6.345 f | 9.994 f | 6.356 | 6.408 | 6.311 f |
| gm | gm_sweep | compr_worst_pct | <= 5 % | 1.447 f | 531.8 f | 3.418 | 3.753 | 0.8108 f |
| lpf | lpf | r_kohm | 2 kohm | 1.999 | 2.177 f | 1.836 | 1.836 | 2.177 |
| lpf | lpf | c_pf | 45 pF | 45.02 | 49.5 f | 40.54 | 40.54 | 49.5 |
| lpf | lpf | switch_leak_125c_na | <= 1 nA | 0.4289 | 0.361 f | 0.8419 | 0.361 | 0.5503 |
| lpf | lpf | preset_settle_10mv_us | reported | 1.62 | 4.053 f | 1.319 | 1.62 | 1.661 |
| lpf | lpf | preset_settle_us | reported | 2.592 | stops | 2.072 | 2.597 | 2.626 |
| vco, coil, obuf, div1 | vco | fmin_ghz | <= 18.72 GHz | 17.58 | 16.71 | stops | 18.53 | 16.74 |
| vco, coil, obuf, div1 | vco | fmax_ghz | >= 19.68 GHz | 21.09 | 20.29 | stops | 21.83 | 20.36 |
| vco, coil, obuf, div1 | vco | overlap_pct | >= 20 % | 72.83 | 71.35 | stops | 72.08 | 72.11 |
| vco, coil, obuf, div1 | vco | swing_mvpp | >= 400 mVppd | 572.9 | 332.5 | stops | 670.6 | 518.4 |
| vco, coil, obuf, div1 | vco | reach_min_mhz | >= 100 MHz | 140.1 | 121.4 | stops | 152.6 | 127.2 |
| div1, polsw, div2, c2c | divchain | divides_all | 1 | 1 | 0 f | 1 | 1 | 1 |
| div1, polsw, div2, c2c | divchain | i_div1_ua | <= 3500 uA | 2396 | 2394 f | 2397 | 2397 | 2395 |
| div1, polsw, div2, c2c | divchain | i_polsw_ua | <= 1000 uA | 945.3 | 934.1 f | 967.5 | 967.4 | 934.2 |
| div1, polsw, div2, c2c | divchain | i_div2_k15_ua | 1500 uA | 1398 | 1398 f | 1398 | 1398 | 1398 |
| div1, polsw, div2, c2c | divchain | i_c2c_ua | <= 400 uA | 328.9 | 278.7 f | 346.9 | 313.2 | 348.2 |
| tspc2, tspc8 | tspc | tspc2_fmax_ghz | >= 1.8 GHz | 4.25 | 3.25 s | 4.25 | 3 | 5.5 |
| tspc2, tspc8 | tspc | tspc8_count_ok | 1 | 1 | 1 s | 1 | 1 | 1 |
| tspc2, tspc8 | tspc | i_tspc8_ua | <= 100 uA | 45.22 | 43.05 s | 42.82 | 40.46 | 50.75 |
| bias | bias | unit_tail_ua | 100 uA | 99.6 | 57.02 | 152.6 | 122.6 | 86.48 |
| bias | bias | standby_ua | <= 40 uA | 21.13 | 13.49 | 32.85 | 29.27 | 17.2 |
| bias | bias | startup_vbt_settle_ns | reported | 1.103 | 7.97 | 2.949 | 6.497 | 6.857 |

## Misses

The bias cell sets most of what moves. Its constant-gm core gives a current that goes as
1/(mu Rs^2), and the signoff corners pair the terms so that they cancel: the unit tail is 99.6 uA
at typ here, and it was 100.9 and 108.1 uA at slow and fast in runs/chain/bias_slow and bias_fast
on an earlier revision of the cell. The crossings add them instead: 57.0 uA at slow_cold,
152.6 uA at fast_hot, 122.6 uA at slow_bcs and 86.5 uA at fast_wcs. Every HBT tail copies that line, so:

- At slow_cold obuf's 36 units carry about 2.1 mA and its swing is 332.5 mVppd, under the
  out_swing limit of 400 mVppd (crossing-swing). The tank still covers the band.
- At fast_hot the vco bench stops at its first time step ("temperature limiting function
  received NaN", then timestep too small at the VCO's base-bias sink XQS). At the operating point
  XQS sits at VCE 0.12 V, because its 4 kohm collector resistor drops 1.1 V at the higher
  current, and div1's tails sit at 0.02 to 0.04 V. A 2 kohm XRSC lets one
  point run (band 0 at 0.6 V: 18.67 GHz, 834 mVppd, runs/cross/small/vco_fh), but div1 stays
  saturated, so the cell was left as it is (crossing-vco-hot). The high supplies do not save it:
  with fast devices hot at vdd 1.26 V and vcc 2.625 V (ff, bcs, 125 C) the VCO bench fails the
  same way, time step too small at XQS.
- The divider chain's deck runs from its own 100 uA reference, so it does not see this spread.
  div1 with the real bias line is exercised only inside the vco bench.

A reference that holds the tails over the crossings needs a new bias core, which is not a small
change. It stands in signoff/pending as crossing-bias.

The other misses:

- At slow_cold, nov.sp, tspc.sp and dspd.sp stop at their operating point. The detector's
  sampled nodes are held only by switches that are off, and at ss and -40 C their leakage is too
  small for the solver. The nov deck's operating point converges at -20 C, with tt devices, or
  with `.options rshunt=1e12`. The three decks were run by hand with that shunt (marked s in the
  table, runs/cross/hand/nov_rshunt, tspc_rshunt, dspd_rshunt). The benches are unchanged
  (crossing-op).
- In that hand run nov's master 1 sampling-edge gate skew is -6.32 ps, over the 5 ps of BR-2. At
  slow_bcs nov's slowest edge takes 55.85 ps against 50 ps, as at slow (crossing-nov).
- divchain.sp stops at 4.03 ns at 17 GHz at slow_cold (timestep too small at div1's clock pair
  XQc2). The deck releases rst at 4 ns, 1 ns after its supply ramp, when the preset level
  shift's pr has reached only 1.01 V of its level about 0.3 V under vcc. With the release moved
  to 8 ns in a copy the chain divides 17 GHz (runs/cross/hand/div17_late). 19.2 and 22 GHz divide
  in the deck itself. The figures marked f in the table come from the failed run's log
  (crossing-divchain).
- gm_sweep.sp at slow_cold needs gmin and source stepping at 152 DC points. Six codes read 8 to
  532 % compression and the worst step is 9.99 % at code 58, so some points land on another
  solution, and the hold sweep aborts on node vbm (crossing-gm, likely the second state of gm-op).
- gm_sweep.sp at fast_wcs stops on one 'singular matrix' warning at node xg.vk, as it does at typ
  here and at fast (gm-sweep). Its figures, marked f, are from its log and meet the block's budgets.
- lpf's preset does not come within 1 mV of 0.6 V by the deck's 6 us end at slow_cold (0.598 V).
  It is within 10 mV at 4.05 us, against 1.62 us at typ (crossing-lpf).

Two figures are outside a budget that the architecture states at typ only. They are not listed as
misses. rbuf's slew at the master is 3.34 and 3.21 V/ns at fast_hot against 3.5 to 5 V/ns, and
the detector gain there follows it. lpf's switch leakage is 0.84 nA at fast_hot against 1 nA.

While probing the 17 GHz stop we also saw that in divchain.sp the rst line rises above its
supply at power-up (1.49 V at typ, 1.40 V at slow_cold on a 1.14 V supply). It rises with pr, so the
likely path is the five preset level shifts' XCk (about 75 fF each, in div1, polsw and the three
div2), not traced further. The logic's rst driver in the loop has to hold it within 1.32 V.

## Not run

Every bench of the set ran at typ and at the four crossings. The slow_cold vco and gm_sweep runs
lost their exit line when the first make was stopped. The vco run printed all its
figures, and gm_sweep's error is in runs/cross/crossings/slow_cold/gm_sweep.err. No cell was
changed, so no block was re-run at typ, slow and fast for a mend. The loop itself and the blocks
bench were not run at any crossing.
