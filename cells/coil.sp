* coil: the VCO's tank inductor, a pi model (never drawn; the kit has no inductor model).
* 200 pH differential as two uncoupled 100 pH halves joined at the centre tap ct.
* Series loss per half = w L / Q at 19.2 GHz, Q = 10: 2*pi*19.2e9 * 100p / 10 = 1.206 ohm.
* Ideal R (no temperature coefficient) and ideal C: the coil is the same at every corner.
* Substrate capacitance 8 fF per end to vss (a ~150 um octagon over field oxide).
.subckt coil tp tn ct vss
L1  tp  a   100p          $ half of the 200 pH differential inductance
R1  a   ct  1.206         $ half of the series loss for Q = 10 at 19.2 GHz
L2  ct  b   100p          $ other half
R2  b   tn  1.206         $ other half of the loss
Csp tp  vss 8f            $ substrate capacitance, tp end
Csn tn  vss 8f            $ substrate capacitance, tn end
.ends coil
