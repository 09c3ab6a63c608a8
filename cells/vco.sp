* vco: 19.2 GHz cross-coupled npn13G2 LC oscillator (the coil joins tp, tn, ct outside).
* Frequency rises with the band code b4..b0 (a bit high switches its capacitor out) and with vctrl.
* Tank: coil 200 pH differential (100 pH a side) against 0.59-0.82 pF a side: 17.5-20.7 GHz at typ,
* wide enough that 18.72-19.68 GHz stays covered with cap_cmim +-10 % (slow/fast shift ~ -+5 %).
* pd high pulls the tail base down (vbt also goes to 0 V in standby); standby draw ~1.5 uA (gb).
.subckt vco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vdd vcc vss

* --- core: DC-coupled pair, bases driven by the tank (low impedance, DR-9) -------------------
XQ1 tp tn e vss npn13G2 Nx=2        $ Nx=2: peak 4 mA inside the 6 mA model range, pair VCE = VBE
XQ2 tn tp e vss npn13G2 Nx=2
* tail: 40 unit tails of 100 uA (cells/README.md), base filtered from vbt
XQT e tb et vss npn13G2 Nx=1 m=40    $ 4.0 mA tail
XRT et vss vss rppd w=2u l=15.2u b=0 m=40 $ 2 kohm unit emitter resistor, the geometry of bias's reference
XRB vbt tb vss rppd w=2u l=1.65u     $ 250 ohm: with Cdec filters tail-base noise; ~1 % base-current drop
XCB tb vss cap_cmim w=18.3u l=18.3u  $ 0.5 pF tail-base decoupling (settles in ~0.5 ns at wake)
XMPD tb pd vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1  $ pd high: tail base to ~0.3 V even with vbt up
* centre-tap feed: a series drop keeps the tail's VCE low at the fast corner (DR-9)
XRCT vcc ct vss rppd w=10u l=4.5u   $ ~124 ohm: 0.5 V drop at 4 mA, ct ~2.0 V at typ

* --- varactor: sg13_lv_nmos (rfmode=1) driven at its source/drain through cmim coupling ------
* S/D ride on vctrl (DC through 5 kohm); gates at a DC level, a virtual ground for the differential
* signal. Raising vctrl depletes the channel: C falls, frequency rises. No terminal pair exceeds
* 1.32 V: the gates carry no swing, S/D sit at vctrl plus a divided swing.
* Section A (gate vdd) turns over near vctrl 0.7 V, section B (gate ~0.85 V) near 0.4 V: together
* about 30 fF of tuning a side, spread over 0.2 to 1.0 V.
XCVP tp sp cap_cmim w=8.5u l=8.5u     $ 108 fF coupling: sets the share of the varactor swing
XCVN tn sn cap_cmim w=8.5u l=8.5u
XRSP vctrl sp vss rppd w=0.5u l=9u    $ ~4.8 kohm DC feed from vctrl (low noise, no Q loss)
XRSN vctrl sn vss rppd w=0.5u l=9u
XMAP sp vdd sp vss sg13_lv_nmos w=1u l=0.3u ng=1 m=18 rfmode=1   $ section A
XMAN sn vdd sn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=18 rfmode=1
XMBP sp gb sp vss sg13_lv_nmos w=1u l=0.3u ng=1 m=28 rfmode=1    $ section B
XMBN sn gb sn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=28 rfmode=1
XRG1 vdd gb vss rhigh w=0.5u l=78u    $ gb = 0.71 vdd (~0.85 V); 1.5 uA, no load on gb
XRG2 gb vss vss rhigh w=0.5u l=190u

* --- band bank: differential cmim - NMOS switch - cmim; switch on (bit low) adds capacitance ---
* Each bit: an inverter drives the switch gate (bit high -> switch off -> capacitor out); the
* switch nodes x sit at 0 V DC through ~12 kohm rhigh, so an on switch has vgs = vdd and an off
* one sees only the divided swing. A bit adds dC = Cc^2/(Cc+Csh) a side, Csh = the switch's off
* capacitance (~0.6 fF/um) plus any shunt cmim. Switch widths give on-state Q 50-100 at 19 GHz.
* LSB ~6.5 fF a side (~80 MHz); bank span ~215 fF a side (vco_tank.sp).
* bit 4 (16 LSB): coupling caps in series with the switch's own off capacitance
XI4P g4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ static: the gate moves only on a band change
XI4N g4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC4P tp x4p cap_cmim w=13.46u l=13.46u  $ 272 fF
XC4N tn x4n cap_cmim w=13.46u l=13.46u
XS4 x4p g4 x4n vss sg13_lv_nmos w=660u l=0.13u ng=52  $ ~1 ohm on: Q ~60 with 272 fF
XR4P x4p vss vss rhigh w=0.5u l=4u     $ ~12 kohm: DC for x, >> the ~30 ohm reactance there
XR4N x4n vss vss rhigh w=0.5u l=4u
* bit 3 (8 LSB)
XI3P g3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI3N g3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC3P tp x3p cap_cmim w=9.35u l=9.35u    $ 131 fF
XC3N tn x3n cap_cmim w=9.35u l=9.35u
XS3 x3p g3 x3n vss sg13_lv_nmos w=280u l=0.13u ng=24  $ Csh 168 fF: dC 57 fF
XR3P x3p vss vss rhigh w=0.5u l=4u
XR3N x3n vss vss rhigh w=0.5u l=4u
* bit 2 (4 LSB): the larger switch's off capacitance is the divider's shunt
XI2P g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2P tp x2p cap_cmim w=7.87u l=7.87u    $ 93 fF (7 um is the kit minimum)
XC2N tn x2n cap_cmim w=7.87u l=7.87u
XS2 x2p g2 x2n vss sg13_lv_nmos w=350u l=0.13u ng=28  $ Csh 210 fF: dC 28 fF
XR2P x2p vss vss rhigh w=0.5u l=4u
XR2N x2n vss vss rhigh w=0.5u l=4u
* bit 1 (2 LSB): shunt cmim across the switch divides the coupling cap down
XI1P g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N g1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1P tp x1p cap_cmim w=7.81u l=7.81u
XC1N tn x1n cap_cmim w=7.81u l=7.81u
XC1S x1p x1n cap_cmim w=10.23u l=10.23u
XS1 x1p g1 x1n vss sg13_lv_nmos w=300u l=0.13u ng=24  $ with XC1S, Csh 494 fF: dC 14 fF
XR1P x1p vss vss rhigh w=0.5u l=4u
XR1N x1n vss vss rhigh w=0.5u l=4u
* bit 0 (1 LSB)
XI0P g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N g0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC0P tp x0p cap_cmim w=7.76u l=7.76u
XC0N tn x0n cap_cmim w=7.76u l=7.76u
XC0S x0p x0n cap_cmim w=17.79u l=17.79u
XS0 x0p g0 x0n vss sg13_lv_nmos w=300u l=0.13u ng=24  $ with XC0S, Csh 1.13 pF: dC 7 fF
XR0P x0p vss vss rhigh w=0.5u l=4u
XR0N x0n vss vss rhigh w=0.5u l=4u

* --- estimated wire loads (2 fF + 0.2 fF/um of planned run) ---------------------------------
Cw_tp tp vss 6f
Cw_tn tn vss 6f
Cw_ct ct vss 4f
Cw_vctrl vctrl vss 22f
Cw_b0 b0 vss 42f
Cw_b1 b1 vss 42f
Cw_b2 b2 vss 42f
Cw_b3 b3 vss 42f
Cw_b4 b4 vss 42f
Cw_pd pd vss 42f
Cw_vbt vbt vss 42f
.ends vco
