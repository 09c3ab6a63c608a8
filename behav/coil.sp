* coil (behavioural stand-in): the behavioural VCO already holds the tank, so the coil here is
* only a high-impedance tie of the centre tap.
.subckt coil tp tn ct vss
R1 tp ct 1meg
R2 tn ct 1meg
.ends coil
