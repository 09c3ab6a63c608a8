* obuf: CML output buffer, tank (tp, tn) to outp/outn, into 100 fF per side (the bench's load).
* Inputs DC-coupled from the tank (common mode ~2.0 V at typ); outp-outn in phase with tp-tn.
.subckt obuf tp tn outp outn vbt vcc vss
XQ1 outn tp e vss npn13G2 Nx=2        $ Nx=2: 3.6 mA switched, inside the 6 mA model range
XQ2 outp tn e vss npn13G2 Nx=2
XQT e vbt et vss npn13G2 Nx=1 m=36    $ 36 unit tails: 3.6 mA
XRT et vss vss rppd w=2u l=15.2u b=0 m=36  $ 2 kohm unit emitter resistor (bias's reference geometry)
XRLP vcc outp vss rppd w=4u l=1.45u   $ ~112 ohm: with ~115 fF a side, ~600 mVppd at 19 GHz; out CM vcc-0.2 V
XRLN vcc outn vss rppd w=4u l=1.45u
Cw_tp tp vss 6f
Cw_tn tn vss 6f
Cw_outp outp vss 12f
Cw_outn outn vss 12f
Cw_vbt vbt vss 22f
.ends obuf
