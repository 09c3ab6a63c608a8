cmp_fit: comparator reference ratio and offset from its decision point after a step each way
.include header.spice
.include cells.spice
.options method=trap
.param fr=300e6
* Supplies ramp from zero in 2 ns, as in the comparator's own bench
Vdd vdd 0 PWL(0 0 2n {vdd})
Rstb stb0 stb 100
Vstb stb0 0 PULSE(0 {vdd} 1n 30p 30p 0.8n {1/fr})

* STEPS
* hold_ref high 7 ns after a step of D to D_s = +0.4 V, then D ramps from 0.58 D_s to 0.33 D_s
* at 6.7 mV a strobe, so out falls where D = alpha D_s plus the offset; then the same from -0.4 V.
Vdm dm 0 PWL(0 0 5n 0 5.1n 0.4 15n 0.4 15.1n 0.232 65n 0.132 65.1n 0
+ 70n 0 70.1n -0.4 80n -0.4 80.1n -0.232 130n -0.132 135n -0.132)
Bva va 0 V={vdd}/2+v(dm)/2
Bvb vb 0 V={vdd}/2-v(dm)/2
Vhr hold_ref 0 PWL(0 0 5n 0 5.05n {vdd} 12n {vdd} 12.05n 0 70n 0 70.05n {vdd} 77n {vdd} 77.05n 0)
Xc va vb stb hold_ref 0 out ref_sign vdd 0 cmp

.control
set num_threads=1
set numdgt=8
* 20 ps steps: both decision points agree within 3 uV with 10 ps steps at typ
tran 20p 132n 0 20p uic
meas tran tx1 when v(out)=0.6 fall=last from=16n to=65n
meas tran tx2 when v(out)=0.6 fall=last from=81n to=130n
meas tran dx1 find v(dm) at=tx1
meas tran dx2 find v(dm) at=tx2
meas tran o1 find v(out) at=21n
meas tran e1 find v(out) at=64n
meas tran o2 find v(out) at=86n
meas tran e2 find v(out) at=129n
echo d_fall_pos_v = $&dx1
echo d_fall_neg_v = $&dx2
echo out_start_pos_v = $&o1
echo out_end_pos_v = $&e1
echo out_start_neg_v = $&o2
echo out_end_neg_v = $&e2
let t_end = time[length(time)-1]
echo t_end = $&t_end
quit
.endc
.end
