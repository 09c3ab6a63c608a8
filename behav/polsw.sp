* polsw (behavioural): straight when pol is low, crossed when high (no retiming here).
.subckt polsw d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc vss
Bp d2sp vss V = v(pol,vss) > 0.6 ? v(d2n) : v(d2p)
Bn d2sn vss V = v(pol,vss) > 0.6 ? v(d2p) : v(d2n)
.ends polsw
