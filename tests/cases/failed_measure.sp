A deck whose measure fails: the waveform never crosses the level it waits for
.include header.spice
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.1n 20p 20p 0.5n 1n)
R1 in out 1k
C1 out 0 10f
.control
set num_threads=1
tran 1p 2n
meas tran t_cross when v(out)=5 rise=1
echo "t_cross_ns = $&t_cross"
quit
.endc
.end
