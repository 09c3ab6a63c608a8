* gm (behavioural): current into vctrl = Gm (va - vb), Gm = 1.7 uS x (16 + c[3:0]) x 2^c[5:4],
* saturating at 0.8 V x Gm; hold gives high-Z.
.subckt gm va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc vss
Bm mant vss V = 16+(v(c0)>0.6?1:0)+2*(v(c1)>0.6?1:0)+4*(v(c2)>0.6?1:0)+8*(v(c3)>0.6?1:0)
Be expo vss V = (v(c4)>0.6?2:1)*(v(c5)>0.6?4:1)
Bi vss vctrl I = (v(hold,vss) > 0.6 ? 0 : 1) * 1.7e-6*v(mant)*v(expo)*0.8*tanh(v(va,vb)/0.8)
.ends gm
