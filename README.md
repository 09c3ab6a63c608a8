# Thelva: a 19.2 GHz integer-N PLL on IHP SG13G2

Thelva is the sampling-clock PLL of a 19.2 GS/s, 6-bit direct-RF receiver converter, built at
transistor level on IHP SG13G2. A 300 MHz sine reference is sharpened by a self-biased buffer and
sampled on both of its edges by a double-sampling phase detector (master-slave switched
capacitors clocked by the divider), which doubles the comparison rate to 600 MHz and cancels the
buffer's supply-induced threshold shift to first order. A trimmable transconductor drives a series
RC loop filter and an npn13G2 cross-coupled LC VCO with a 5-bit capacitor bank and a MOS varactor
(18.72 to 19.68 GHz at every corner); a CML output buffer drives the converter's clock load. The
feedback divider of 32 is four npn13G2 CML divide-by-two stages and one TSPC stage. Logic at
75 MHz runs band search, Gm trim, lock detection and a standby that keeps its codes.

```
 ref 300 MHz --||--[rbuf]--vr--+--[dspd C1..C4]--va,vb--[gm, 6-bit tail code]--vctrl--+--[vco 5-bit bank + varactor]--+--[obuf]--> 19.2 GHz
                               |        ^ p1,p1x,p1b,p1bx,p2a,p2b [cmp]               [lpf R, C]        | coil (pi, Q 10)   |
                            [ckdiv /4]  [nov]<------- d32 600 MHz -----+                               |                   |
                               |                               [tspc2]<-[c2c]<-[div2 x3]<-[polsw]<-[div1: buffer + CML /2]<-+
                            clk_log 75 MHz    [tspc8: band-search counter] <- d32                      [bias: constant-gm]
```

## Status

Every analog block is a transistor netlist (`cells/`, one block a file, ports in
`cells/README.md`) with its own bench (`benches/*.sp`). The repairs from the reviews of the first
and second builds are in (doc/design_review.rst). The loop bench starts the whole loop from zero
with ramped supplies, the reference buffer, the detector's slaves and the VCO's bias held at
their settled state for the first 200 ps, and Gm's code from the model's trim around the
bench's own measured gains at that corner. It places its 25 ps start on its own dividers' edges
at 23 ns, on transistors at typ and with the oscillator and dividers fitted at slow and fast,
and locks within every lock row at the three corners. Each run is compared with the model
fitted from the bench's own block runs, started as the run starts (model_match): the
transistor runs move well ahead of the model after Gm's release, which kicks vctrl (BR-16). The
sampled loop model (`model/`), the logic (`rtl/`) with its cocotb bench around the model, and
the blocks bench that fits the model at each corner (`benches/blocks.py`) are built, and each
block's shortest bench has been run at four corner crossings (doc/crossings.md); the spur
bench, the noise estimate, the logic's flow and the drawn div1 are not. What is not met stands
in `signoff/pending`, which CI prints.

## Results

Each row of the specification's check with its limit, its value and the run that made it.
Figures marked "pending" stand in `signoff/pending` with their reasons.

| row | limit | value | source and run |
|---|---|---|---|
| band_low | <= 18.72 GHz | 17.577 GHz typ, 16.638 slow, 18.610 fast | transistors, vco bench (`benches/run.py vco`, 96 points a corner), by hand on this build's cells (runs/chain/vco_typ, runs/lead/vco_slow, runs/lead/vco_fast) |
| band_high | >= 19.68 GHz | 21.088 GHz typ, 20.157 slow, 22.040 fast | the same runs |
| band_overlap | >= 20 % | 72.8 % typ, 71.6 slow, 73.3 fast | the same runs |
| out_swing | >= 400 mVppd | 573 mVppd typ, 593 slow, 598 fast | the same runs |
| band_reach (the project's own row) | >= 100 MHz | 140 MHz typ, 148 slow, 128 fast | the same runs |
| lock_freq_typ, lock_phase_typ | <= 100 ppm, <= 25 % | 54.59 ppm over the last 16 comparisons; the last 8 errors within 9.94 % of the start; the start 25.46 and 25.39 ps for 25 ps, V_R's first placed edges +0.09 and +0.76 ps from its settled cycle, the hold at 7.3 ppm (d32) and -9.9 ppm (tank), the held detector at 25.29 ps against its comparisons' 25.45 ps, Gm code 25 from the model's trim on the loop bench's own block runs; the error undershoots after the release (BR-16) | whole transistor loop at typ, 3 held and 37 more reference cycles: the clean-clone CI run of 1cc81bb (its typ loop bench); doc/plots/lock_typ.png from the clean-clone CI run of d6113de, on the comparator before its pol and hold_ref flops, with the model from the same start |
| lock_freq, lock_phase | the same at every corner | slow: 23.85 ppm, 4.95 %, the start 24.95 and 24.97 ps for 25 ps, the held detector at 25.21 ps against its comparisons' 24.97 ps; fast: 69.79 ppm, 12.95 %, the start 25.33 and 24.80 ps; the ten-cycle transistor runs start at 9.57/9.34 ps (slow) and 9.88/9.84 ps (fast) for 10 ps and correct with the right sign (20 comparisons each) | two-run form (settling run with the oscillator and dividers fitted, placed at its own pause; ten reference cycles on transistors), the clean-clone CI run of 1cc81bb |
| power | <= 60 mW at typ | 38.96 mW over the last 16 comparisons | the same typ run |
| standby | <= 200 uA at typ | 33.99 uA: bias 21.2, comparator 7.9, VCO 2.7, rbuf 1.3, Gm 0.7, the rest under 0.1 each; vctrl held on C | the loop bench's transient into standby, two 10 ns windows within 2 % at 120 ns, beside the same typ run |
| model_match | <= 20 % | pending: 66.58 % at typ; 102.01 % (settling run) and 322.53 % (ten-cycle run) at slow; 69.46 % and 339.81 % at fast; the transistor runs move well ahead of the model after Gm's release, which kicks vctrl (BR-16, three recorded attempts) | each run against the model fitted from the loop bench's own block runs, started as the run starts (`model.held_phase_step`), the clean-clone CI run of 1cc81bb |
| bandwidth | 8 to 12 MHz | 11.793 typ, 10.614 slow, 9.084 fast | model after the logic's trim with the comparator as built (codes 27, 19 and 14, alpha 0.436, 0.440 and 0.438), the blocks bench's own command by hand on this build (`python3 benches/blocks.py --corner CORNER --save`, runs/blocks2_typ, blocks2_slow, blocks2_fast) |
| phase_margin | >= 55 deg | 60.45 typ, 63.79 slow, 57.37 fast | the same runs, with Gm's own pole and no drawn C2 (BR-18) |
| cold_lock, wake | <= 30 us, <= 1.5 us | 25.64 us at each corner; 0.573, 0.760, 0.520 us | the logic around the model on each run's own fit, the same runs |
| gm_offset (the project's own row) | <= 2 ps | 0.871 typ, 1.230 slow, 0.892 fast | Gm's zero-input current over its slope and K_t at the trimmed code, worst over vctrl 0.2 to 1.0 V, the same runs |
| jitter, jitter_typ | <= 1.0 ps slow, <= 0.8 ps typ | jitter pending; jitter_typ (stretch) not estimated | the noise estimate is not built |
| spur_600m | <= -45 dBc at slow | pending | the spur bench is not built |
| supply_spur, duty_spur, area | stretch and reported | not estimated (signoff prints them as not measured and gates nothing, so they stand outside signoff/pending) | the blocks bench does not estimate them yet; the drawn div1 is not built |
| logic_bench | 0 failures | pending: 11 listed misses in 78 cases on this build's corner fits, each a trim whose lock point sits away from the corner's own band near vmid (end bands at vctrl 0.3 or 0.9 V, the VCO shifted by a tenth of a band step, two fast cases off vmid, the typ acquire time-out's other band), from 4.42 to 29.14 MHz; the varactor's slope steps between about 290 and 640 MHz/V near vmid and the trim follows the chord, and the typ fit's slave delay (0.85 ns, slave-delay) lifts the typ bandwidths; every cold start locks at 25.64 us at the plant's lock place with 11.79, 10.61 and 9.08 MHz, with the comparator as built and pol and hold_ref reaching it 0 or 3.33 ns after their edge | the logic's cocotb bench (`benches/run.py logic`), by hand (runs/logic_final2) |
| flow_* | slack >= 0, 0 violations and errors | pending | the logic's OpenROAD flow is not built |

Block figures behind these rows, from each block's own bench on this build, are in
doc/design_review.rst with the bench that made each. Each block's shortest bench was also run
by hand at four crossings of the corners (slow devices cold, fast devices hot at low supply, and
the passives and HBTs against the MOS corner). The bias cell's tail current moves from 57 to
153 uA over them, which costs the output swing at slow_cold (332.5 mVppd) and stops the VCO
bench at fast_hot; it stops the same way with fast devices hot at the high supplies (vdd 1.26 V,
vcc 2.625 V). The table, the misses and their causes are in doc/crossings.md.

## Two commands

On a fresh machine with the tools named below:

    make loop    # the main job: the whole transistor loop at typ; writes doc/plots/lock_typ.png
    make test    # pytest, then signoff run signoff/thelva.toml

Both install the Python packages they use (numpy, scipy, control, matplotlib, pytest, cocotb).
`make vco` runs the VCO bench at typ and writes doc/plots/vco_bands_typ.png. `CORNER=slow` or
`fast` picks another corner. `make -j3 crossings` runs each block's shortest bench at the four
corner crossings (doc/crossings.md) and records every run's figures and exit status under
runs/crossings.
`python3 benches/run.py blocks --corner typ` runs the blocks bench (block fits, the model and
the logic around it, about 11 core-minutes a corner); `python3 benches/blocks.py --corner typ
--save` also writes the fit to tests/cases/fit_typ.json for the logic's bench.

## Tools the project needs

- `signoff`, the project's sign-off. Its last line is the verdict, and only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything failing is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3.11, Icarus
  Verilog (the logic's reset test and cocotb bench).

## Layout of the repository

- `cells/`: the leaf blocks, one subcircuit a file; `cells/thelva.sp` joins them into the loop.
- `behav/`: behavioural stand-ins with the same ports, for bring-up only.
- `benches/`: block decks (plain ngspice), `run.py` (the command script: the `vco` and `logic`
  benches, `deck` to run one block deck at a corner, and the dispatch to `loop` and `blocks`),
  `spice.py` (what every bench shares: the run folder and its ngspice runner, the pool, the
  corners and the kit, netlist reading, the VCO with its loads), `loop.py` (the loop bench),
  `blocks.py` (the blocks bench's fits and model figures), `measure.py` (every measurement the
  benches make), `cml_vce.py` (writes the divider chain's VCE deck from the cells into a run
  folder and runs it), `plots.py` (datasheet plots).
- `model/`: the sampled loop model (`python3 -m model CORNER` prints the loop from a saved fit).
- `rtl/`: the logic, synthesisable SystemVerilog, described in `rtl/README.md`.
- `signoff/`: the configuration, the locked limits (an equal copy), the pending list.
- `tests/`: pytest of the project's own (measurements, model, bench script, cells, the logic's
  reset test); `tests/logic/` the logic's cocotb bench; `tests/cases/` inputs the project wrote;
  `tests/faults/` the planted faults.
- `doc/`: `design_review.rst` (the design review's findings, their tests and state),
  `failures.md` (each design failure, cause and fix), `crossings.md` (the blocks at the corner
  crossings), `plots/`.

## Benchmark

A measurement, not a test. The whole loop has 153 npn13G2 and 804 MOS instances. At typ
the loop bench runs one deck at 50 steps a VCO cycle (trap, 1.04 ps maximum step). It starts as
soon as vctrl's level after power-up is known (lock point and power-up runs, 5 minutes in the
clean-clone CI run of f738e1e),
takes Gm's code at 16 ns, releases the dividers at 18 ns and, at 23 ns, moves the reference so
that its next steady comparison starts 25 ps from the detector's zero, holding rbuf, the slaves
and their masters again for 200 ps at their states for that phase. Gm is then held for 3
reference cycles and the loop runs 37 more, 40 in all (about 157 ns). A whole-loop time step
costs about 32 ms of one core, 60 % of it in the PSP model (perf, runs/lead/speed), so the run
takes 70 to 90 minutes of one core (27 s a simulated ns alone in hand run runs/lead/t1, about
35 s beside the other benches in the 255bd27 CI run's pre-run, 97 minutes in all for the typ
loop of hand run runs/lead/full beside a CI run). The detector's zero and the Gm code come from fitted decks and small-signal runs
beside it. The slow and fast loop benches run the two-run form; they, the blocks bench and the
vco bench run ngspice at a lower priority, and the typ loop's pooled runs start at once.
The CI run of 255bd27 stopped the typ loop bench at its 110-minute guard: that build placed the
reference by a separate 22 ns transistor pre-run, so its start took 17 minutes and its main
run repeated the power-up. The clean-clone CI run of f738e1e took 101 min 19 s on 8 cores
(signoff's spec stage 92 minutes, its faults 8.5), with a hand typ loop run beside it for its
first 50 minutes; the typ bench there gave the same figures as the hand run runs/lead/full. The clean-clone CI run of d6113de took 107 min 53 s on 8 cores with nothing beside it
(spec stage 91 minutes, faults 16.5 with the filter fault's blocks bench at three corners), over
the 105-minute budget. The clean-clone CI run of 1cc81bb took 47 min 56 s on 8 cores with nothing
beside it (spec stage 41 minutes, faults 6.7).
