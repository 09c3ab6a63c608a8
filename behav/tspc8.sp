* tspc8 (behavioural): gated /8 with its state, and an ungated /8.
.subckt tspc8 d32 gate rst cclk q0 q1 q2 wclk vdd vss
Bth th vss V = v(d32,vss) - v(vdd)/2
Bg g vss V = v(gate,vss) - v(vdd)/2
Brs rs vss V = v(rst,vss) > v(vdd)/2 ? 1 : -1
Aa [th g rs] [dck dg drst] bh_adc
Aone [one_a] [one] bh_adc
Vone one_a vss 1
Ag [dck dg] gck bh_and
A0 one gck NULL drst s0 ns0 bh_tff
A1 one ns0 NULL drst s1 ns1 bh_tff
A2 one ns1 NULL drst s2 ns2 bh_tff
Aw0 one dck NULL drst w0 nw0 bh_tff
Aw1 one nw0 NULL drst w1 nw1 bh_tff
Aw2 one nw1 NULL drst w2 nw2 bh_tff
Ad [s0 s1 s2 s2 w2] [q0 q1 q2 cclk wclk] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20e-12 t_fall=20e-12)
.ends tspc8
