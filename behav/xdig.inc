* Shared XSPICE digital models for the behavioural blocks. Delays are set explicitly: the
* bridges' and gates' defaults are 1 ns.
.model bh_adc adc_bridge(in_low=0 in_high=0 rise_delay=1e-13 fall_delay=1e-13)
.model bh_tff d_tff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-13 fall_delay=1e-13)
.model bh_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model bh_and d_and(rise_delay=1e-13 fall_delay=1e-13)
