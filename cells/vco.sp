.subckt vco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vdd vcc vss

* CORE
* The cross-coupling is AC-coupled with the bases about 0.45 V under the centre tap, so a base's
* peak stays under its collector's trough and the pair stays out of saturation at every corner.
XQ1 tp bp e vss npn13G2 Nx=2        $ Nx=2: peak 4 mA inside the 6 mA model range
XQ2 tn bn e vss npn13G2 Nx=2
XCXP tn bp cap_cmim w=10u l=10u     $ 152 fF: about 0.7 of the swing reaches the base
XCXN tp bn cap_cmim w=10u l=10u
XRBP bb bp vss rppd w=2u l=15.2u b=0  $ 2 kohm: loads the tank less than 3 %
XRBN bb bn vss rppd w=2u l=15.2u b=0

* BASE BIAS
XRS ct bb vss rppd w=2u l=16.7u b=0   $ 2.2 kohm over two unit sinks: bb = ct - 0.45 V
XCBB bb ct cap_cmim w=18.3u l=18.3u  $ 0.5 pF: bb follows ct
XRSC bb sc vss rppd w=2u l=30.4u b=0  $ 4 kohm: keeps the sinks' VCE under 1.2 V
XQS sc tb es vss npn13G2 Nx=1 m=2
XRES es vss vss rppd w=2u l=15.2u b=0 m=2

* TAIL
XQT e tb et vss npn13G2 Nx=1 m=40    $ 40 unit tails: 4.0 mA
XRT et vss vss rppd w=2u l=15.2u b=0 m=40 $ 2 kohm unit emitter resistor, the bias reference's geometry
XRB vbt tb vss rppd w=2u l=1.65u     $ 250 ohm: with XCB filters tail-base noise
XCB tb vss cap_cmim w=18.3u l=18.3u  $ 0.5 pF tail-base decoupling (settles in ~0.5 ns at wake)
XMPD tb pd vss vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1  $ pd high: tail base to ~0.3 V even with vbt up
XRCT vcc ct vss rppd w=10u l=1.4u   $ ~43 ohm: ct 0.18 V under vcc, tail VCE near 1 V at fast

* VARACTOR
* The source and drain ride on vctrl behind a coupling capacitor and the gates sit at a DC level,
* so no terminal pair sees the full tank swing. Section A (gate at vdd) turns over near 0.7 V and
* section B (gate near 0.85 V) near 0.4 V, which spreads the tuning over 0.2 to 1.0 V.
XCVP tp sp cap_cmim w=7.95u l=7.95u   $ 96 fF coupling: keeps K_VCO at vmid within the Gm trim's 369 to 780 MHz/V
XCVN tn sn cap_cmim w=7.95u l=7.95u
XRSP vctrl sp vss rppd w=0.5u l=9u    $ ~4.8 kohm feed from vctrl
XRSN vctrl sn vss rppd w=0.5u l=9u
XMAP sp vdd sp vss sg13_lv_nmos w=1u l=0.3u ng=1 m=18 rfmode=1   $ section A
XMAN sn vdd sn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=18 rfmode=1
XMBP sp gb sp vss sg13_lv_nmos w=1u l=0.3u ng=1 m=28 rfmode=1    $ section B
XMBN sn gb sn vss sg13_lv_nmos w=1u l=0.3u ng=1 m=28 rfmode=1
XRG1 vdd gb vss rhigh w=0.5u l=78u    $ gb = 0.71 vdd (~0.85 V); 1.5 uA, no load on gb
XRG2 gb vss vss rhigh w=0.5u l=190u
XCG gb vss cap_cmim w=20u l=20u      $ 0.6 pF: filters vdd noise on the gate bias

* BAND BANK
* A bit high turns its switch off and takes its capacitor out. The switch nodes sit at 0 V through
* rppd, so an off switch sees only the swing divided by its own off capacitance (and the shunt
* cmim of bits 1 and 0). LSB about 6.5 fF a side. The supply ramp charges the switch nodes through
* their capacitors; 2.1 kohm lets them settle within a few ns (12 kohm held the tank 100 MHz high
* for some 30 ns after power-up).
* bit 4 (16 LSB)
XI4P g4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ static: the gate moves only on a band change
XI4N g4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC4P tp x4p cap_cmim w=13.46u l=13.46u  $ 272 fF
XC4N tn x4n cap_cmim w=13.46u l=13.46u
XS4 x4p g4 x4n vss sg13_lv_nmos w=660u l=0.13u ng=52  $ ~1 ohm on: Q ~60 with 272 fF
XR4P x4p vss vss rppd w=0.5u l=4u      $ ~2.1 kohm: DC for x, >> the ~30 ohm reactance there
XR4N x4n vss vss rppd w=0.5u l=4u
* bit 3 (8 LSB)
XI3P g3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI3N g3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC3P tp x3p cap_cmim w=9.35u l=9.35u    $ 131 fF
XC3N tn x3n cap_cmim w=9.35u l=9.35u
XS3 x3p g3 x3n vss sg13_lv_nmos w=280u l=0.13u ng=24  $ Csh 168 fF: dC 57 fF
XR3P x3p vss vss rppd w=0.5u l=4u
XR3N x3n vss vss rppd w=0.5u l=4u
* bit 2 (4 LSB)
XI2P g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2P tp x2p cap_cmim w=7.87u l=7.87u    $ 93 fF (7 um is the kit minimum)
XC2N tn x2n cap_cmim w=7.87u l=7.87u
XS2 x2p g2 x2n vss sg13_lv_nmos w=350u l=0.13u ng=28  $ Csh 210 fF: dC 28 fF
XR2P x2p vss vss rppd w=0.5u l=4u
XR2N x2n vss vss rppd w=0.5u l=4u
* bit 1 (2 LSB)
XI1P g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N g1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1P tp x1p cap_cmim w=7.81u l=7.81u
XC1N tn x1n cap_cmim w=7.81u l=7.81u
XC1S x1p x1n cap_cmim w=10.23u l=10.23u
XS1 x1p g1 x1n vss sg13_lv_nmos w=300u l=0.13u ng=24  $ with XC1S, Csh 494 fF: dC 14 fF
XR1P x1p vss vss rppd w=0.5u l=4u
XR1N x1n vss vss rppd w=0.5u l=4u
* bit 0 (1 LSB)
XI0P g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N g0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC0P tp x0p cap_cmim w=7.76u l=7.76u
XC0N tn x0n cap_cmim w=7.76u l=7.76u
XC0S x0p x0n cap_cmim w=17.79u l=17.79u
XS0 x0p g0 x0n vss sg13_lv_nmos w=300u l=0.13u ng=24  $ with XC0S, Csh 1.13 pF: dC 7 fF
XR0P x0p vss vss rppd w=0.5u l=4u
XR0N x0n vss vss rppd w=0.5u l=4u

* WIRE LOADS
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
