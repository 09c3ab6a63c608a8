* div1 (behavioural): /2 on the tank's rising differential crossings; rst holds q low.
.subckt div1 tp tn rst d2p d2n vbt vbr vcc vss
Bth th vss V = v(tp,tn)
Brs rs vss V = v(rst,vss) > 0.6 ? 1 : -1
Aa [th rs] [dck drst] bh_adc
Aone [one_a] [one] bh_adc
Vone one_a vss 1
At one dck NULL drst q nq bh_tff
Ad [q nq] [d2p d2n] bh_dac
.model bh_dac dac_bridge(out_low=2.1 out_high=2.5 out_undef=2.3 t_rise=8e-12 t_fall=8e-12)
.ends div1
