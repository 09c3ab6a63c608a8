.subckt coil tp tn ct vss
* PI MODEL
* Ideal elements are used because the kit has no inductor model, so the coil is the same at
* every corner.
L1  tp  a   100p          $ half of 200 pH differential
R1  a   ct  1.206         $ wL/Q at 19.2 GHz, Q = 10
L2  ct  b   100p          $ other half
R2  b   tn  1.206         $ other half of the loss
Csp tp  vss 8f            $ substrate under a ~150 um octagon
Csn tn  vss 8f            $ substrate capacitance, tn end
.ends coil
