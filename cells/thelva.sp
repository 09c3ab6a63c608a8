.subckt thelva ref_in outp outn tp tn vctrl b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 g5 pdc pdr rst rel hold
+ preset pol gate crst requal hold_ref clk_log cclk q0 q1 q2 wclk cmpo ref_sign vdd vcc vss

* REFERENCE AND DETECTOR
Xrbuf  ref_in pdr vr vdd vss rbuf
Xckdiv vr pdr requal clk_log vdd vss ckdiv
Xnov   d32 rel p1 p1x p1b p1bx p2a p2b stb vdd vss nov
Xdspd  vr p1 p1x p1b p1bx p2a p2b va vb vdd vss dspd
Xcmp   va vb stb pol hold_ref pdc cmpo ref_sign polr vdd vss cmp

* GM AND FILTER
Xgm    va vb g0 g1 g2 g3 g4 g5 hold vctrl vbm vdd vcc vss gm
Xlpf   vctrl preset vmid vdd vss lpf

* OSCILLATOR AND OUTPUT
Xvco   vctrl b0 b1 b2 b3 b4 pdc vbt tp tn ct vdd vcc vss vco
Xcoil  tp tn ct vss coil
Xobuf  tp tn outp outn vbt vcc vss obuf

* DIVIDER CHAIN
* Stages 2, 3 and 4 have tails of 1.5, 1.0 and 0.7 mA (k units of 100 uA).
Xdiv1  tp tn rst d2p d2n vbt vbr vcc vss div1
Xpolsw d2p d2n polr rst d2sp d2sn vbt vbr vdd vcc vss polsw
Xdiv2  d2sp d2sn rst d4p d4n vbt vbr vcc vss div2 k=15
Xdiv3  d4p d4n rst d8p d8n vbt vbr vcc vss div2 k=10
Xdiv4  d8p d8n rst d16p d16n vbt vbr vcc vss div2 k=7
Xc2c   d16p d16n d16 vbt vdd vcc vss c2c
Xtspc2 d16 rst d32 vdd vss tspc2
Xtspc8 d32 gate crst cclk q0 q1 q2 wclk vdd vss tspc8

* BIAS
Xbias  pdc vbt vbr vbm vmid vdd vcc vss bias
.ends thelva
