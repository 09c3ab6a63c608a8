* obuf (behavioural): limited copy of the tank, 0.6 Vppd.
.subckt obuf tp tn outp outn vbt vcc vss
Bp outp vss V = v(vcc) - 0.15*(1-tanh(4*v(tp,tn)))
Bn outn vss V = v(vcc) - 0.15*(1+tanh(4*v(tp,tn)))
.ends obuf
