* dspd (behavioural switches, real capacitor ratio): C3/(C1+C3) = 0.29
.subckt dspd vr p1 p1x p1b p1bx p2a p2b va vb vdd vss
S1 vr m1 p1 vss sw
S2 vr m2 p1b vss sw
S3 m1 va p2a vss sw
S4 m2 vb p2b vss sw
C1 m1 vss 180f
C2 m2 vss 180f
C3 va vss 75f
C4 vb vss 75f
.model sw sw(vt=0.6 vh=0.01 ron=200 roff=1e12)
.ends dspd
