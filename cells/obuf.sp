.subckt obuf tp tn outp outn vbt vcc vss

* INPUT COUPLING
* The inputs are AC-coupled and biased about 0.5 V under vcc, so the pair stays out of saturation
* whatever the tank's common mode.
XCIP tp bp cap_cmim w=10u l=10u      $ 152 fF: about 0.7 of the tank swing reaches the base
XCIN tn bn cap_cmim w=10u l=10u
XRIP bo bp vss rppd w=2u l=15.2u b=0  $ 2 kohm base feed
XRIN bo bn vss rppd w=2u l=15.2u b=0

* BIAS STRING
XRBO vcc bo vss rppd w=1u l=18.8u    $ 5 kohm at 100 uA: bo = vcc - 0.5 V
XCBO bo vcc cap_cmim w=18.3u l=18.3u $ 0.5 pF: bo follows vcc
XRBC bo cs vss rppd w=1u l=28.2u     $ 7.5 kohm: keeps the sink's VCE under 1.4 V
XQS cs vbt es vss npn13G2 Nx=1
XRES es vss vss rppd w=2u l=15.2u b=0

* PAIR AND TAIL
XQ1 outn bp e vss npn13G2 Nx=2        $ Nx=2: 3.6 mA switched, inside the 6 mA model range
XQ2 outp bn e vss npn13G2 Nx=2
XQT e vbt et vss npn13G2 Nx=1 m=36    $ 36 unit tails: 3.6 mA
XRT et vss vss rppd w=2u l=15.2u b=0 m=36  $ 2 kohm unit emitter resistor, the bias reference's geometry
XRLP vcc outp vss rppd w=4u l=1.45u   $ ~112 ohm: with ~115 fF a side, about 570 mVppd at 19 GHz
XRLN vcc outn vss rppd w=4u l=1.45u

* WIRE LOADS
Cw_tp tp vss 6f
Cw_tn tn vss 6f
Cw_outp outp vss 12f
Cw_outn outn vss 12f
Cw_vbt vbt vss 22f
.ends obuf
