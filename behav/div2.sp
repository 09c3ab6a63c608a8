* div2 (behavioural): CML /2 with preset; k sets nothing here.
.subckt div2 inp inn rst outp outn vbt vbr vcc vss k=15
Bth th vss V = v(inp,inn)
Brs rs vss V = v(rst,vss) > 0.6 ? 1 : -1
Aa [th rs] [dck drst] bh_adc
Aone [one_a] [one] bh_adc
Vone one_a vss 1
At one dck NULL drst q nq bh_tff
Ad [q nq] [outp outn] bh_dac
.model bh_dac dac_bridge(out_low=2.1 out_high=2.5 out_undef=2.3 t_rise=15e-12 t_fall=15e-12)
.ends div2
