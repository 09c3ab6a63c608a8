* gm (behavioural): current into vctrl = Gm (va - vb), Gm = 0.10 mS + code x 0.35/31 mS,
* saturating at 0.8 V x Gm; hold gives high-Z.
.subckt gm va vb c0 c1 c2 c3 c4 hold vctrl vbm vdd vcc vss
Bcode code vss V = (v(c0)>0.6?1:0)+2*(v(c1)>0.6?1:0)+4*(v(c2)>0.6?1:0)+8*(v(c3)>0.6?1:0)+16*(v(c4)>0.6?1:0)
Bi vss vctrl I = (v(hold,vss) > 0.6 ? 0 : 1) * (1e-4+v(code)*0.35e-3/31)*0.8*tanh(v(va,vb)/0.8)
.ends gm
