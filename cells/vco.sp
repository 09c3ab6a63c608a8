* vco: 19.2 GHz cross-coupled npn13G2 LC oscillator (the coil joins tp, tn, ct outside).
* Frequency rises with the band code b4..b0 (a bit high switches its capacitor out) and with vctrl.
* Tank: coil 200 pH differential (100 pH a side), about 0.6-0.8 pF a side over the tuning range.
.subckt vco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vdd vcc vss

* --- core: DC-coupled pair, bases driven by the tank (low impedance, DR-9) -------------------
XQ1 tp tn e vss npn13G2 Nx=2        $ Nx=2: peak 4 mA inside the 6 mA model range, pair VCE = VBE
XQ2 tn tp e vss npn13G2 Nx=2
* tail: 40 unit tails of 100 uA (cells/README.md), base filtered from vbt
XQT e tb et vss npn13G2 Nx=1 m=40    $ 4.0 mA tail
XRT et vss vss rppd w=1u l=7.5u m=40 $ 2 kohm unit emitter resistor, as in the reference
XRB vbt tb vss rppd w=1u l=1.9u      $ 500 ohm: with Cdec filters tail-base noise; 2 % base-current drop
XCB tb vss cap_cmim w=26u l=26u      $ 1 pF tail-base decoupling (pole 0.3 GHz)
XMPD tb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1   $ pd high: tail base to ground
* centre-tap feed: a series drop keeps the tail's VCE low at the fast corner (DR-9)
XRCT vcc ct vss rppd w=10u l=4.5u   $ ~124 ohm: 0.5 V drop at 4 mA, ct ~2.0 V at typ

* --- varactor: sg13_lv_nmos inversion-mode, gate coupled through cmim, S/D on vctrl -----------
XCVP tp gp cap_cmim w=10u l=10u   $ 150 fF coupling keeps the tank DC off the varactor
XCVN tn gn cap_cmim w=10u l=10u
XMVP vctrl gp vctrl vss sg13_lv_nmos w=1u l=0.18u ng=1 m=50 rfmode=1  $ 73 to 31 fF, Q 7-26
XMVN vctrl gn vctrl vss sg13_lv_nmos w=1u l=0.18u ng=1 m=50 rfmode=1
* gate bias ~1.05 V from vdd (gated by pd), Thevenin ~4 kohm
XMPB vg pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1   $ pd high: no divider current in standby
XRV1P vg gp vss rppd w=0.5u l=8.6u
XRV2P gp vss vss rppd w=0.5u l=61u
XRV1N vg gn vss rppd w=0.5u l=8.6u
XRV2N gn vss vss rppd w=0.5u l=61u

* fixed tank capacitance
XCF tp tn cap_cmim w=6.6u l=6.6u

* --- band bank: differential cmim - NMOS switch - cmim; switch on (bit low) adds capacitance ---
* bit 4 (16 LSB): coupling caps in series with the switch's own off capacitance
XI4P g4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI4N g4 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC4P tp x4p cap_cmim w=11.05u l=11.05u
XC4N tn x4n cap_cmim w=11.05u l=11.05u
XS4 x4p g4 x4n vss sg13_lv_nmos w=202u l=0.13u ng=18
XR4P x4p vss vss rhigh w=0.5u l=4u
XR4N x4n vss vss rhigh w=0.5u l=4u
* bit 3 (8 LSB)
XI3P g3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI3N g3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC3P tp x3p cap_cmim w=7.5u l=7.5u
XC3N tn x3n cap_cmim w=7.5u l=7.5u
XS3 x3p g3 x3n vss sg13_lv_nmos w=100u l=0.13u ng=8
XR3P x3p vss vss rhigh w=0.5u l=4u
XR3N x3n vss vss rhigh w=0.5u l=4u
* bit 2 (4 LSB): the larger switch's off capacitance is the divider's shunt
XI2P g2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2N g2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2P tp x2p cap_cmim w=7.5u l=7.5u
XC2N tn x2n cap_cmim w=7.5u l=7.5u
XS2 x2p g2 x2n vss sg13_lv_nmos w=276u l=0.13u ng=24
XR2P x2p vss vss rhigh w=0.5u l=4u
XR2N x2n vss vss rhigh w=0.5u l=4u
* bit 1 (2 LSB): shunt cmim across the switch divides the coupling cap down
XI1P g1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI1N g1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC1P tp x1p cap_cmim w=7.5u l=7.5u
XC1N tn x1n cap_cmim w=7.5u l=7.5u
XC1S x1p x1n cap_cmim w=11.6u l=11.6u
XS1 x1p g1 x1n vss sg13_lv_nmos w=100u l=0.13u ng=8
XR1P x1p vss vss rhigh w=0.5u l=4u
XR1N x1n vss vss rhigh w=0.5u l=4u
* bit 0 (1 LSB)
XI0P g0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XI0N g0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC0P tp x0p cap_cmim w=7.5u l=7.5u
XC0N tn x0n cap_cmim w=7.5u l=7.5u
XC0S x0p x0n cap_cmim w=17.9u l=17.9u
XS0 x0p g0 x0n vss sg13_lv_nmos w=100u l=0.13u ng=8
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
