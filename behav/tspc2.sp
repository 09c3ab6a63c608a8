* tspc2 (behavioural): /2 of d16 on its rising edges; rst holds d32 low.
.subckt tspc2 d16 rst d32 vdd vss
Bth th vss V = v(d16,vss) - v(vdd)/2
Brs rs vss V = v(rst,vss) > v(vdd)/2 ? 1 : -1
Aa [th rs] [dck drst] bh_adc
Aone [one_a] [one] bh_adc
Vone one_a vss 1
At one dck NULL drst q nq bh_tff
Ad [q] [d32] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20e-12 t_fall=20e-12)
.ends tspc2
