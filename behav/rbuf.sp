* rbuf (behavioural): sharpens the 0.8 Vpp sine; slope at the crossing 4 V/ns; pd low-holds vr.
.subckt rbuf ref_in pd vr vdd vss
* gain 8.9: 0.6 V x 8.9 x 0.754 V/ns (input slope) = 4.0 V/ns at vr's mid crossing
Bvr vr vss V = v(vdd)/2*(1+tanh(8.9*v(ref_in,vss))) * (v(pd,vss) < v(vdd)/2 ? 1 : 0)
.ends rbuf
