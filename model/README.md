# Sampled loop model

The model is the loop at its comparison rate (600 MHz), fitted at each corner from the block
benches and never from the whole loop. It gives the loop's bandwidth and phase margin after the
Gm trim, the step responses that are compared with the transistor loop, the wake time, and a
time-domain plant that the logic's cocotb bench closes its loops around.

## The loop

Each d32 rising edge is a comparison. Its phase error e is the edge's time minus the ideal
mid-crossing of its own V_R edge (rising edges one reference period apart, falling edges half a
period after them), so a late divider gives a positive error. Comparisons alternate between the
two masters. C1 samples V_R's rising edges and feeds va, and C2 samples the falling edges and
feeds vb. Each slave is refreshed once per reference period by charge sharing:

    s_k = r s_(k-2) + (1 - r) m_k,    r = C3 / (C1 + C3)

where m_k is the master's sample of V_R about vcm. The slave changes `slave_delay_s` after the
sample, and va - vb = s_k + s_(k-1) then drives Gm until the next update. Near lock the master
sample is (K_t / 2)(e - zero) on each parity, so va - vb = K_t e. Seen from the loop this is two
300 MHz holds, interleaved by 1.667 ns, each with the slave pole of the detector paper's equation
(15) ("A 20-GHz PLL With 20.9-fs Random Jitter", Section III-C):

    PD(f) = K_t e^(-j pi f T) sinc(f T) (1 - r) / (1 - r e^(-j 2 pi f T)) e^(-j 2 pi f d)

with T = 3.33 ns, d the slave delay and sinc(x) = sin(pi x) / (pi x).

Gm's current reaches vctrl through Gm's own pole, and charges C2 and Gm's output conductance
in parallel with R in series with C. C2 is what the blocks bench measures at vctrl: Gm's output
capacitance, the VCO's varactor gates and the filter's wire and switch; the filter has no drawn
C2 (BR-18). The VCO integrates vctrl into phase and the divider turns 32 VCO cycles into one
comparison:

    L(s) = PD(s) Gm / (1 + s tau_gm) Z(s) K_VCO / (s f_out),    1 / Z = g_out + s C2 + 1 / (R + 1 / (s C))

tau_gm and g_out are the trimmed code's own. A code whose current leads its input is taken with
no pole, which only costs phase margin.

At lock both parities sit at one error, the place where va - vb gives Gm no current, which is
the slope-weighted mean of the two zeros (plus Gm's offset). The step responses give each
comparison's error less this place, which is each parity's error against its own locked zero,
as the transistor loop is read.

The frequency-domain figures use the exact discrete form of this loop (`loop.open_loop`). The
slave recursion is taken in z, and Gm's pole, the filter and the VCO are driven by a hold that
starts `slave_delay_s` after each comparison. The bandwidth is the closed-loop -3 dB frequency of the reference-to-output
transfer L / (1 + L). The time-domain plant runs the same equations event by event with the
large-signal curves, with Gm as a current into C2 without its pole or output conductance (at
the fitted corners the pole takes about 2 deg at the crossover). On a 5 ps phase step the two agree to 0.01 % of the step with equal
parities and to 0.6 % with slopes of 0.6 and 0.9e10 V/s, where the z-domain loop takes their mean.

The Gm trim aims at 10 MHz. K_t is the mean of the two parities' slopes, Gm the slope of the
code's curve at its zero-current input, and K_VCO the slope of the band's curve where it locks.
The trimmed code is the one whose bandwidth is nearest 10 MHz in ratio. The code margin is taken
with every band locked at each VCO table voltage inside Gm's output range, since the trim must be
decided wherever the loop locks.

## Fit

One JSON file per corner, `tests/cases/fit_CORNER.json`, written by the blocks bench from its own
runs at that corner (`python3 benches/blocks.py --corner CORNER --save`, named in the file's own
`generator` field). The model never makes one up, and `python3 -m model CORNER` fails when the
file is missing. Every key below is required, and a missing, non-numeric or out-of-range value
raises `FitError`.

| key | unit | meaning |
|---|---|---|
| corner | | corner name |
| generator | | the command that wrote the file (optional in a fit made by hand) |
| dspd.vcm_v | V | common level of va and vb |
| dspd.retention | | r = C3 / (C1 + C3), with the comparator's followers on the slaves |
| dspd.slave_delay_s | s | master sample (p1 fall) to the middle of the slave's step |
| dspd.rise.kt_v_per_s, dspd.fall.kt_v_per_s | V/s | twice the slope of that parity's master sample against its timing error (2 SR_R at that edge) |
| dspd.rise.zero_s, dspd.fall.zero_s | s | timing error at which that parity's sample crosses vcm (a late falling crossing of V_R shows here as a positive fall zero) |
| dspd.rise.linear_s, dspd.fall.linear_s | s | half-width of the linear range |
| dspd.rise.saturation_v, dspd.fall.saturation_v | V | limit of the master sample about vcm (above kt / 2 x linear_s) |
| gm.vd_v | V | va - vb points, rising, spanning zero |
| gm.current_a | A | one row per code from code 0: current into vctrl at each vd_v (positive raises vctrl) |
| gm.vctrl_min_v, gm.vctrl_max_v | V | output range, past which Gm cannot push vctrl |
| gm.cout_f | F | Gm's output capacitance, added to C2 |
| gm.lag_s | s | one entry per code: Gm's own pole, tau = -Im y / (w Re y) of its current per volt of va - vb at 10 MHz, zero input, vctrl at 0.6 V (negative for a lead; under 10 ns each way) |
| gm.gout_s | S | one entry per code: Gm's output conductance at zero input (Re of the output admittance at 10 kHz) |
| gm.hold_leak_a | A | output current on hold at the corner's temperature, into vctrl |
| lpf.r_ohm, lpf.c_f, lpf.c2_f | ohm, F | loop filter; c2_f is the filter's own wire and switch with the VCO's load on vctrl (the loop's C2 less Gm's output capacitance) |
| lpf.vmid_v | V | preset level |
| vco.vctrl_v | V | vctrl points, rising (0.2, 0.6, 1.0 V or finer) |
| vco.f_hz | Hz | one row per band from band 0: VCO frequency at each vctrl_v (bands the blocks bench does not run come from its fit of the bank by the tank equation) |
| restart.error_min_s, restart.error_max_s | s | first d32 edge after an aligned restart, against its locked place |
| standby.vctrl_slope_v_per_s | V/s | vctrl slope in standby at 125 C (the wake row's standby), everything in pd, the worst within 0.1 V of the band search's lock point (negative for a droop) |
| cmp.alpha | | reference capacitor ratio of the comparator |
| cmp.offset_v | V | comparator offset, added to its reference |

The VCO curves are monotone cubic interpolations of the table, carried on straight beyond it.
The Gm and detector curves are taken as given, so a table that reaches past the 52 ps trim step
(about +-0.6 V) carries the compression the trim sees.

## Interface

| function | returns |
|---|---|
| `load_fit(corner or path)`, `check_fit(dict)` | the checked fit |
| `detector_response(f_hz, retention, f_ref_hz, delay_s)` | PD(f) / K_t, complex |
| `loop_at(fit, band, code, vctrl=None)` | linear loop parameters (`Loop`), locked at 19.2 GHz unless vctrl is given |
| `open_loop(loop)` | L(z) as a discrete state-space system (python-control) |
| `figures(loop)` | bw_hz, pm_deg, crossover_hz, stable |
| `trim_code(fit, band, vctrl=None, bw_hz=10e6)` | code and its bandwidth |
| `code_margin(fit)` | least margin in codes, with the band, vctrl and code where it occurs |
| `corner_figures(fit)` | band search's band, locked vctrl, K_VCO, trimmed code, bw, PM, crossover, margin |
| `phase_step(fit, band, code, step_s, n)`, `frequency_step(fit, band, code, step_hz, n)` | phase error of n comparisons from a locked start, less the locked place |
| `linear_phase_step(loop, step_s, n)` | the same from the z-domain loop |
| `held_phase_step(loop, step_s, n, release_s)` | the loop bench's start: both slaves already at the step, Gm released at release_s from the first comparison (exact for the linear loop between events) |
| `plant.trim_alpha(fit, band, bw_hz)` | alpha that puts the trim's boundary at bw_hz |
| `plant.sar_trim(fit, band)` | code from the successive approximation run on the plant, and its decisions |
| `plant.wake_time(fit, band, code, standby_s, restart_error_s)` | time from the reference's return until the error stays within 2 ps |
| `plant.worst_wake(fit, band, code, standby_s=100e-6, phases=64)` | the longest wake over restart errors spread evenly across the fit's spread, and its error |

## Plant

`Plant(fit, seed=1)` steps the loop by comparisons for the logic's bench.
`set(**inputs)` takes any subset of the inputs below, which hold until changed, and
`advance(n)` moves time on by n comparisons (1.667 ns each) and returns the outputs.

| input | at start | effect |
|---|---|---|
| band | half the bands | VCO band |
| gm_code | half the codes | Gm code |
| hold | True | Gm output high-Z, hold_leak_a only |
| preset | True | vctrl and C held at vmid |
| pol | 0 | every change delays the divider by one VCO cycle (52.08 ps), the trim step |
| pd | False | VCO, dividers and detector stopped, vctrl moving at the standby slope |
| release | False | each rise restarts the dividers and NOV, aligned (a rise during pd waits for pd to clear) |
| ref_on | True | False stops V_R and so clk_log, and the masters then sample a still V_R |

The dividers run freely from the start, so the band search can count at once. An aligned restart
holds them until the V_R rising edge at least two comparisons later, and its first d32 edge lands
at its locked place plus an error drawn from the restart spread (`plant.restart_error` sets it
for the next restart instead). ckdiv releases clk_log 16 V_R falling edges after the reference
starts or returns, and clk_log then rises every eighth comparison.

| output | unit | meaning |
|---|---|---|
| t_s | s | time at the end of the interval |
| vctrl, va, vb | V | at the end of the interval |
| f_vco_hz | Hz | VCO frequency at the end (0 in pd) |
| phase_err_s | s | phase error of the last comparison so far (against the V_R mid-crossing) |
| errors | | (parity, phase error) of every d32 edge in the interval, NaN while V_R is still |
| d32_edges | | d32 rising edges in the interval |
| comparisons | | V_R edges in the interval (0 while ref_on is False) |
| clk_log_edges | | clk_log rising edges in the interval |
| cmp | | (strobe index, out, ref_sign) of every strobe in the interval |
| strobes | | va - vb at every strobe in the interval |

The comparator is strobed after each update of vb's slave (a C2 sample) and compares va - vb
with its held reference. Its out is 1 when va - vb is above the reference plus the offset. The
strobe index counts slave updates from samples taken after the last pol change (0 for a sample
taken before it). The comparator takes pol on the strobe's fall after a C1 sample, so the step
lands on a C2 sample (`plant.step_pol` steps the plant so), and the strobes carry odd indices.
Strobe 3, the first after both slaves have taken the step, holds alpha times va - vb as the
reference and sets ref_sign to that sample's sign. The residual is read at strobe 15, the last
before hold_ref rises two clk_log cycles after the comparator took pol. When out equals
ref_sign the residual is still larger than alpha times the reference, so the loop is slower than
the target and the bit is kept.

## Figures of the test loop

`tests/test_model.py` builds its fits from stated numbers (K_t 0.75e10 V/s on both parities,
linear range 40 ps, r 0.29, slave delay 0.3 ns, K_VCO 500 MHz/V, geometric Gm codes from
0.04 mS in 6.2 % steps, R 2 kohm, C 45 pF, C2 0.5 pF). Band 16 trims to code 16: 9.76 MHz, PM
64.8 deg, crossover 6.62 MHz. With the slave delay at 0.6 ns and Gm set for exactly 10 MHz, PM is
64.1 deg (60.5 deg with R and C 10 % low) and the crossover 6.66 MHz. The residual ratio at
10 MHz, and so alpha, is about 0.47 with the reference taken at strobe 3 and the residual at
strobe 15.
