detchar: each master's sample against its sampling time, ideal phases on the real rbuf
.include header.spice
.include cells.spice
.options method=trap klu
.param fr=300e6 aa=40 tg=40p c0=0
.param s0={sin(6.283185307*fr*tg)}
Vdd vdd 0 {vdd}

* REFERENCE: 0.8 Vpp SINE THROUGH 50 OHM
Bref refs 0 V=0.4*sin(6.283185307*fr*time)
Rref refs ref_in 50
Vpd pd 0 0
Xrb ref_in pd vr vdd 0 rbuf
Cck vr 0 5f                 ; ckdiv

* PHASES, DELAYED BY c0 + v(st) (ps)
* Thirteen timing levels about the aligned one. The first is held 12 reference periods while
* V_R settles, every other one four, each reached by a 0.3 ns ramp. p1b serves as p1x, p1 as
* p1bx.
Vst st 0 PWL(0 -150 40n -150 40.3n -100 53.333n -100 53.633n -70 66.667n -70 66.967n -45
+ 80n -45 80.3n -25 93.333n -25 93.633n -12 106.667n -12 106.967n 0 120n 0 120.3n 12
+ 133.333n 12 133.633n 25 146.667n 25 146.967n 45 160n 45 160.3n 70 173.333n 70 173.633n 100
+ 186.667n 100 186.967n 150)
Bp1 p1 0 V={vdd}/2*(1+tanh({aa}*sin(6.283185307*fr*(time-1e-12*({c0}+v(st))))))
Bp1b p1b 0 V={vdd}/2*(1-tanh({aa}*sin(6.283185307*fr*(time-1e-12*({c0}+v(st))))))
Bp2a p2a 0 V={vdd}/2*(1+tanh({aa}*(-sin(6.283185307*fr*(time-1e-12*({c0}+v(st))))-{s0})))
Bp2b p2b 0 V={vdd}/2*(1+tanh({aa}*(sin(6.283185307*fr*(time-1e-12*({c0}+v(st))))-{s0})))

* DETECTOR, ITS SLAVES LOADED AS BY gm AND cmp (hold_ref low)
Xpd vr p1 p1b p1b p1 p2a p2b va vb vdd 0 dspd
Cga va 0 12f
Cgb vb 0 12f
Cca va 0 45f
Ccb vb 0 45f

* rbuf's core starts from its settled bias: its own bench shows its start-up
.ic v(xrb.a)=0.45 v(xrb.b)=0.88 v(xrb.c)=0.6 v(xrb.d)=0.49 v(xrb.e)=0.55

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames

* ALIGNMENT: p1 FALLS 60 ps AFTER V_R's RISING MID-CROSSING AT THE MIDDLE LEVEL
tran 4p 12n 0 4p
let vh = 0.5*v(vdd)[0]
let tp = 1/300e6
meas tran a_vrr when v(vr)=$&vh rise=1 from=8n
let k = floor((a_vrr - tp/2)/tp)
let shift = (a_vrr - tp/2 - k*tp)*1e12 + 60
if shift > tp*0.5e12
  let shift = shift - tp*1e12
end
echo align_c0_ps = $&shift
alterparam c0 = $&shift
reset

* SWEEP
tran 4p 200n 0 4p
wrdata detchar.dat v(vr) v(p1) v(p1b) v(va) v(vb) v(st)
let t_end = time[length(time)-1]
echo t_end = $&t_end
quit
.endc
.end
