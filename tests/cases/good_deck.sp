A deck that runs: an RC low-pass of kit devices, its delay measured
.include header.spice
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.1n 20p 20p 0.5n 1n)
XR1 in out 0 rppd w=0.5u l=4u
XC1 out 0 cap_cmim w=7u l=7u
.control
set num_threads=1
tran 1p 2n
meas tran td trig v(in) val=0.6 rise=1 targ v(out) val=0.6 rise=1
let td_ps = td*1e12
echo "td_ps = $&td_ps"
quit
.endc
.end
