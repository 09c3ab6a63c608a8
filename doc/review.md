# Design review: findings, their tests and their state

The design review of the plan found DR-1 to DR-9 (the design review, "Design review of the
Thelva plan"); a second review of the plan added three cases. Each finding is named here with the
test or run that must show it, where it lives, and its state: **shown** (the test ran and shows
the fix holding), **partly shown** (the block test ran; the loop-level test waits for a part not
built yet), **open** (listed in signoff/pending).

| finding | test or run | where | state |
|---|---|---|---|
| DR-1 detector delay left out of the loop budget | dspd bench fits the delay and slave pole from a small timing modulation of p1; blocks prints PM per corner | `benches/dspd_fit.sp`; the model is not built | the bench exists; its figures were not collected into this build's docs; the model is not built (pending dr-1) |
| DR-2 trim step saturates a tail-trimmed Gm | gm bench sweeps va-vb over +-0.8 V for every code at typ, slow, fast: compression at +-0.6 V, saturated current | `benches/gm_sweep.sp` | partly shown: compression <= 4.6 % at every code, corner and vctrl 0.2..1.0 V; lowest-code current 64.5 uA at slow (target 80); trim run waits for the model (pending dr-2) |
| DR-3 wake from an arbitrary divider phase | restart bench: release-to-d32 latency of the preset dividers and NOV after a V_R-edge release, per corner | `benches/restart.sp` | partly shown: release-to-first-d32 latency of the preset divider chain, below; the restart bench with NOV (`benches/restart.sp`) exists, its figures not collected; model's wake and cocotb open (pending dr-3) |
| DR-4 band search can end out of reach | vco bench: each band's frequency at vmid and its reach each way | `benches/run.py vco`, `benches/vco_band.sp` | shown at block level: least reach 169/200 MHz (typ), 177/167 (slow), 155/220 (fast) down/up from vmid, above 0.8 step; cocotb open (pending dr-4) |
| DR-5 trim before acquisition | cocotb cold starts, band 0.5 and 1 step off, 16 release phases | logic not built | open (pending dr-5) |
| DR-6 trim step's sign and reference not pinned | div1-polsw-div2-c2c-tspc2 bench sweeps pol's arrival over one 9.6 GHz period in 16 steps at slow and fast | `benches/pol_sweep.sp` | partly shown: every one of 32 swaps (16 arrival phases, rise and fall of pol) delays d32 by one VCO cycle, 51.59 to 52.71 ps at slow, 51.96 to 52.21 ps at fast, never early; cocotb open (pending dr-6) |
| DR-7 loss of reference stops the logic clock | ckdiv bench with the reference fading to zero: shortest clk_log pulse | `benches/ckdiv_fade.sp` | the bench exists; its figures were not collected into this build's docs; cocotb open (pending dr-7) |
| DR-8 the 40-cycle loop cannot show lock from an unbounded start | loop bench starts at the locked vctrl found by VCO-with-loads runs at its own time step, with a 25 ps error at the detector's own zero, and prints both | `benches/run.py loop` | the bench is built and prints start_ppm and start_err_ps; the whole transistor loop does not run through yet (pending) |
| DR-9 HBTs above their characterised VCE | each HBT block's bench prints the largest DC and instantaneous VCE at fast | `benches/vco_vce.sp`, `benches/cml_vce.sp`, `benches/bias.sp` | shown for vco and obuf: largest DC VCE 1.17 V, largest instantaneous 1.44 V at fast (limit 1.5 V DC, 1.6 V model); see below for the dividers |
| Second review, case 1: trim step runs vctrl out of range | vco bench reach from vmid; model with Gm's output limit; trim at both extreme locked voltages | `benches/run.py vco`; model not built | partly: every band reaches >= 155 MHz each way at every corner (the case asked 100 MHz); model part open (pending review2-case1) |
| Second review, case 2: band chosen at one temperature, no room for drift | VCO drift at a fixed band code from -40 to 125 C | `benches/vco_drift.sp` | held: -280 MHz (19136.7, 19045.1, 18856.2 MHz at -40, 25, 125 C, tt, band 16, vctrl 0.6 V) exceeds the least reach of 155 MHz; the remedy is in the logic's description (rtl/README.md), not built (pending review2-case2) |
| Second review, case 3: standby during search or trim keeps unfinished codes | logic bench with standby at each sequence step | rtl/README.md | held for the plan; the rule is in the logic's description, not built (pending review2-case3) |

## Notes on the runs

- The VCO figures come from the block bench `benches/vco_band.sp` with the VCO loaded by the
  output buffer (100 fF per side) and a running div1, all 32 bands at vctrl 0.2, 0.6 and 1.0 V,
  at typ, slow and fast (306 runs, trap, 1 ps maximum step). K_VCO at vmid is 374 / 514 / 677
  MHz/V for bands 0 / 16 / 31 at typ (483 to 780 at slow, 369 to 479 at fast), above the plan's
  180 to 300 MHz/V; the Gm trim range covers it, and the model must re-plan the loop with it.
- DR-9 for the dividers (`benches/cml_vce.sp`, fast): largest DC VCE 1.365 V (div1, polsw),
  largest instantaneous 1.47 V in operation (polsw level shifter). Exception, open: the rst
  level-shift HBT in div1 and each div2 peaks at 2.07 V for about 80 ps at each preset release.
- The divider chain (`benches/divchain.sp`) divides at 17, 19.2 and 22 GHz at typ, slow and
  fast; d32 = 600 MHz. Release latency from rst's fall to the first d32 edge
  (`benches/cml_preset.sp`, 8 release phases): 1188 to 1233 ps (typ), 1344 to 1389 (slow), 1088
  to 1133 (fast); c2c's delay (174 to 324 ps over corners) dominates the spread (DR-3).
- The VCO pair is DC cross-coupled: its base-collector junction is forward-biased up to 0.81 V at
  the swing troughs at fast (soft saturation). DR-9's VCE limits hold; the saturation is open.
