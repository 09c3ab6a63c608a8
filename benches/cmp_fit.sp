cmp_fit: comparator reference ratio and offset from its decision point after a step each way
.include header.spice
.include cells.spice
.options method=trap
* Supplies ramp from zero in 2 ns, as in the comparator's own bench
Vdd vdd 0 PWL(0 0 2n {vdd})

* STROBES
* From the real nov on a tspc2 /2 of d16 (40 ps edges through 500 ohm, as in nov's own bench),
* loaded by a dspd on a 300 MHz V_R, so the comparator sees the loop's strobe at this corner:
* rises about 14.8 ns + n 3.333 ns, 0.35 to 0.6 ns wide.
Vraw raw 0 PULSE(0 1 0.1n 40p 40p 377p 833.33p)
Bck d16s 0 V=v(raw)*v(vdd)
Rck d16s d16 500
Vrst rst 0 PWL(0 {vdd} 3n {vdd} 3.02n 0)
Vrel rel 0 PWL(0 0 8.3n 0 8.32n {vdd})
Xt d16 rst d32 vdd 0 tspc2
Cd32 d32 0 3f                                    ; tspc8
Xn d32 rel p1 p1x p1b p1bx p2a p2b stb vdd 0 nov
Vvr vrs 0 PULSE(0 {vdd} 2.8n 250p 250p 1.417n 3.3333n)
Rvr vrs vr 150
Xd vr p1 p1x p1b p1bx p2a p2b vad vbd vdd 0 dspd
Cvad vad 0 16f                                   ; gm's input
Cvbd vbd 0 16f

* STEPS
* hold_ref high 15 ns after a step of D to D_s = +0.4 V; its fall at 20 ns is taken on the
* strobe's fall at 22.0 ns, and the reference on the second strobe after it (28.1 ns). From
* 32.1 ns D ramps from 0.58 D_s to 0.33 D_s at 6.7 mV a strobe, so out falls where D = alpha D_s
* plus the offset; then the same from -0.4 V (hold_ref falls at 100 ns, reference at 108.1 ns,
* ramp from 112.1 ns). out is read before the fourth strobe and before each ramp's end.
Vdm dm 0 PWL(0 0 5n 0 5.1n 0.4 32n 0.4 32.1n 0.232 82n 0.132 82.1n 0
+ 86.7n 0 86.8n -0.4 112n -0.4 112.1n -0.232 162n -0.132 164n -0.132)
Bva va 0 V={vdd}/2+v(dm)/2
Bvb vb 0 V={vdd}/2-v(dm)/2
Vhr hold_ref 0 PWL(0 0 5n 0 5.05n {vdd} 20n {vdd} 20.05n 0 86.6n 0 86.65n {vdd} 100n {vdd} 100.05n 0)
Vpol pol 0 0
Xc va vb stb pol hold_ref 0 out ref_sign polr vdd 0 cmp
Cpol polr 0 10f                                  ; polsw's inputs (Cw_polr is the wire)

.control
set num_threads=1
set numdgt=8
* 20 ps steps: both decision points agree within 3 uV with 10 ps steps at typ
tran 20p 164n 0 20p uic
meas tran tx1 when v(out)=0.6 fall=last from=33n to=82n
meas tran tx2 when v(out)=0.6 fall=last from=113n to=162n
meas tran dx1 find v(dm) at=tx1
meas tran dx2 find v(dm) at=tx2
meas tran o1 find v(out) at=34.4n
meas tran e1 find v(out) at=81n
meas tran o2 find v(out) at=114.4n
meas tran e2 find v(out) at=161n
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
