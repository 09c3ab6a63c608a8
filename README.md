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
 ref 300 MHz --||--[rbuf]--vr--+--[dspd C1..C4]--va,vb--[gm, 5-bit tail trim]--vctrl--+--[vco 5-bit bank + varactor]--+--[obuf]--> 19.2 GHz
                               |        ^ p1,p1b,p2a,p2b        [cmp]               [lpf R, C, C2]    | coil (pi, Q 10)   |
                            [ckdiv /4]  [nov]<------- d32 600 MHz -----+                               |                   |
                               |                               [tspc2]<-[c2c]<-[div2 x3]<-[polsw]<-[div1: buffer + CML /2]<-+
                            clk_log 75 MHz    [tspc8: band-search counter, watchdog clock] <- d32        [bias: constant-gm]
```

## Status

This is the first build of the whole loop: every analog block exists as a first-cut transistor
netlist (`cells/`, one block a file, ports in `cells/README.md`), each with its own bench
(`benches/*.sp`), and a behavioural stand-in of each block (`behav/`) closed the loop first. The
sampled loop model, the logic, its flow and the drawn divider come next; their rows wait in
`signoff/pending`, which CI prints.

## Results

Each row of the specification's check, its limit, its value at typ and the run that made it.
"pending" rows stand in `signoff/pending` with their reasons.

| row | limit | typ | run |
|---|---|---|---|
| band_low | <= 18.72 GHz | 17.52 GHz (slow 16.55); fast pending | `signoff run` vco bench, CI run of e617de8 (fast: the bench stops on an npn13G2 NaN; the block bench `benches/vco_band.sp` gave 18.55) |
| band_high | >= 19.68 GHz | 20.73 GHz (slow 19.81); fast pending | the same (block bench fast 21.57) |
| band_overlap | >= 20 % | 74.3 % (slow 71.3); fast pending | the same (block bench fast 76.3) |
| out_swing | >= 400 mVppd | 591.5 mVppd (slow 614.6); fast pending | the same (block bench fast 574) |
| band_reach (project's own, second review) | >= 100 MHz | 168.6 MHz (slow 165.6); fast pending | the same |
| spur_600m | <= -45 dBc at slow | pending | spur bench not built |
| bandwidth, phase_margin | 8 to 12 MHz, >= 55 deg | pending | model not built |
| jitter, jitter_typ | <= 1.0 ps slow, <= 0.8 ps typ | pending | model not built |
| cold_lock, wake | <= 30 us, <= 1.5 us | pending | logic and model not built |
| supply_spur, duty_spur, area | stretch and reported | pending | model and layout not built |
| lock_freq_typ, lock_phase_typ | <= 100 ppm, <= 25 % | pending | whole transistor loop not locking yet (see signoff/pending) |
| lock_freq, lock_phase | the same at every corner | pending | as above |
| model_match | <= 20 % | pending | model not built |
| power | <= 60 mW at typ | pending | loop bench; block benches add to about 40 mW |
| standby | <= 200 uA at typ | pending | loop bench |
| logic_bench, flow_* | 0 failures, slack >= 0, 0 errors | pending | logic not built |

The signoff run's own figures for the vco rows (`signoff run signoff/thelva.toml`, bench `vco`)
are in `build/signoff/thelva/report.json` after a run.

## Two commands

On a fresh machine with the tools named below:

    make loop    # the main job: the whole transistor loop at typ; writes doc/plots/lock_typ.png
    make test    # pytest, then signoff run signoff/thelva.toml

Both install the Python packages they use (numpy, scipy, control, matplotlib, pytest, cocotb).
`make vco` runs the VCO bench at typ and writes doc/plots/vco_bands_typ.png. `CORNER=slow` or
`fast` picks another corner.

## Tools the project needs

- `signoff`, the project's sign-off. Its last line is the verdict, and only **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything failing is listed in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), Python 3.11.

## Layout of the repository

- `cells/`: the leaf blocks, one subcircuit a file; `cells/thelva.sp` joins them into the loop.
- `behav/`: behavioural stand-ins with the same ports, for bring-up only.
- `benches/`: block decks (plain ngspice), `run.py` (the command benches `vco` and `loop`, and
  `deck` to run one block deck at a corner), `plots.py` (datasheet plots).
- `signoff/`: the configuration, the locked limits (an equal copy), the pending list.
- `tests/`: pytest of the project's own; `tests/cases/` decks the project wrote for them,
  `tests/faults/` the planted fault.
- `doc/`: `review.md` (the design review's findings with their tests), `failures.md` (each design
  failure, cause and fix), `plots/`.
- `rtl/README.md`: the logic's description (not built yet).

## Benchmark

A measurement, not a test. The whole-loop transient is 40 reference cycles (133 ns) after a 4 ns
start at 50 steps a VCO cycle (trap, 1.04 ps maximum step), about 148,000 time points; with all
17 blocks on transistors (137 npn13G2, about 550 MOS) ngspice takes about 17 s of one core per
simulated ns on this machine (a 20 ns run took 347 s), so the main run alone takes about 40
minutes, and the loop bench about 70 minutes a corner with its start-up and zero-finding runs.
