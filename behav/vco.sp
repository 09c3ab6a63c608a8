* vco (behavioural): phase integrator; f = 18.0 GHz + 80 MHz x band + 300 MHz/V (vctrl - 0.6).
* Differential 0.8 Vpp-per-side sine on tp/tn around 1.8 V; pd stops it.
.subckt vco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vdd vcc vss
Bcode code vss V = (v(b0)>0.6?1:0)+2*(v(b1)>0.6?1:0)+4*(v(b2)>0.6?1:0)+8*(v(b3)>0.6?1:0)+16*(v(b4)>0.6?1:0)
* phase in cycles: 1 F integrates f over seconds; no current at the operating point (ph = 0)
Bf vss ph I = (time > 0 ? 1 : 0) * (v(pd,vss) > 0.6 ? 0 : 1) * (18.0 + 0.08*v(code) + 0.3*(v(vctrl,vss)-0.6))*1e9
Cph ph vss 1
Rph ph vss 1e15
Btp tp vss V = 1.8 + 0.4*sin(6.283185307*v(ph))
Btn tn vss V = 1.8 - 0.4*sin(6.283185307*v(ph))
Rct ct vcc 1k
.ends vco
