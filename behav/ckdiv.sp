* ckdiv (behavioural): vr/4, held low while pd or requal.
.subckt ckdiv vr pd requal clk_log vdd vss
Bth th vss V = v(vr,vss) - v(vdd)/2
Bclr clr vss V = (v(pd,vss) > v(vdd)/2 || v(requal,vss) > v(vdd)/2) ? 1 : -1
Aa [th clr] [dvr dclr] bh_adc
Aone [one_a] [one] bh_adc
Vone one_a vss 1
At1 one dvr NULL dclr q1 nq1 bh_tff
At2 one q1 NULL dclr q2 nq2 bh_tff
Ad [q2] [clk_log] bh_dac
.model bh_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30e-12 t_fall=30e-12)
.ends ckdiv
