* thelva: the whole loop, a level above the leaf blocks (cells/README.md). Included by the
* loop deck after the leaves; never listed as a cell.
*
* ref_in   300 MHz reference at the buffer's input pin
* outp/n   19.2 GHz output into the converter's clock load (the load is the bench's)
* tp/tn    the tank, brought out for probing and for a bench's start-up seed
* vctrl    the VCO's control node (loop filter), brought out for preset and probing
* b0..b4   band code; g0..g4 Gm code
* pdc      standby of the VCO, Gm cells and bias lines; pdr standby of the reference buffer
* rst      divider preset; rel NOV release; hold Gm hold; preset vctrl to vmid; pol trim swap
* gate/crst  band-search counter gate and clear; requal ckdiv requalify; hold_ref cmp reference
.subckt thelva ref_in outp outn tp tn vctrl b0 b1 b2 b3 b4 g0 g1 g2 g3 g4 pdc pdr rst rel hold
+ preset pol gate crst requal hold_ref clk_log cclk q0 q1 q2 wclk cmpo ref_sign vdd vcc vss
Xrbuf  ref_in pdr vr vdd vss rbuf
Xckdiv vr pdr requal clk_log vdd vss ckdiv
Xnov   d32 rel p1 p1b p2a p2b stb vdd vss nov
Xdspd  vr p1 p1b p2a p2b va vb vdd vss dspd
Xcmp   va vb stb hold_ref cmpo ref_sign vdd vss cmp
Xgm    va vb g0 g1 g2 g3 g4 hold vctrl vbm vdd vcc vss gm
Xlpf   vctrl preset vmid vdd vss lpf
Xvco   vctrl b0 b1 b2 b3 b4 pdc vbt tp tn ct vdd vcc vss vco
Xcoil  tp tn ct vss coil
Xobuf  tp tn outp outn vbt vcc vss obuf
Xdiv1  tp tn rst d2p d2n vbt vcc vss div1
Xpolsw d2p d2n pol d2sp d2sn vbt vdd vcc vss polsw
* stages 2, 3, 4: tails of 1.5, 1.0 and 0.7 mA (k units of 100 uA)
Xdiv2  d2sp d2sn rst d4p d4n vbt vcc vss div2 k=15
Xdiv3  d4p d4n rst d8p d8n vbt vcc vss div2 k=10
Xdiv4  d8p d8n rst d16p d16n vbt vcc vss div2 k=7
Xc2c   d16p d16n d16 vbt vdd vcc vss c2c
Xtspc2 d16 rst d32 vdd vss tspc2
Xtspc8 d32 gate crst cclk q0 q1 q2 wclk vdd vss tspc8
Xbias  pdc vbt vbm vmid vdd vcc vss bias
.ends thelva
