* c2c (behavioural): CML to CMOS.
.subckt c2c inp inn d16 vbt vdd vcc vss
Bo d16 vss V = v(vdd)/2*(1+tanh(40*v(inp,inn)))
.ends c2c
