nov: master gate edges and skew into the real dspd, sampling delay, slave phases, preset, current
.include header.spice
.include cells.spice
.options method=trap

* CLOCK AND CONTROLS
* d16 as c2c's output stage would give it: 40 ps edges through 500 ohm
Vdd2 vdd2 0 {vdd}
Vddn vddn 0 {vdd}
Vddp vddp 0 {vdd}
Vraw raw 0 PULSE(0 1 0.1n 40p 40p 377p 833.33p)
Bck d16s 0 V=v(raw)*v(vdd2)
Rck d16s d16 500
Vrst rst 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)
Vrel rel 0 PWL(0 0 8.3n 0 8.32n {vdd})

* V_R: 300 MHz trapezoid, 250 ps edges, through 150 ohm (rbuf's output), crossing vdd/2 where
* p1 falls (rising V_R) and p1b falls (falling V_R), as at lock
Vvr vrs 0 PULSE(0 {vdd} 2.8n 250p 250p 1.417n 3.3333n)
Rvr vrs vr 150

* DEVICE UNDER TEST AND ITS LOADS
Xt d16 rst d32 vdd2 0 tspc2
Cd32 d32 0 3f                      ; tspc8's d32 input
Xn d32 rel p1 p1x p1b p1bx p2a p2b stb vddn 0 nov
Xd vr p1 p1x p1b p1bx p2a p2b va vb vddp 0 dspd
Cva va 0 16f                       ; gm and cmp input followers
Cvb vb 0 16f
Cstb stb 0 5f                      ; comparator clock input

.control
set num_threads=1
tran 1p 45n
let vd = v(vddn)[0]
let vh = 0.5*vd
let vl = 0.1*vd
let vu = 0.9*vd

* PRESET HELD WITH d32 RUNNING (3 TO 8.3 ns)
meas tran p1_min min v(p1) from=3n to=8.3n
meas tran p1x_max max v(p1x) from=3n to=8.3n
meas tran p1b_max max v(p1b) from=3n to=8.3n
meas tran p1bx_min min v(p1bx) from=3n to=8.3n
meas tran p2a_max max v(p2a) from=3n to=8.3n
meas tran p2b_max max v(p2b) from=3n to=8.3n
meas tran stb_max max v(stb) from=3n to=8.3n
let hold_ok = (p1_min gt vu)*(p1x_max lt vl)*(p1b_max lt vl)*(p1bx_min gt vu)*(p2a_max lt vl)*(p2b_max lt vl)*(stb_max lt vl)
echo "preset_hold_ok = $&hold_ok"

* FIRST d32 RISE AFTER RELEASE MAKES p1 FALL
meas tran t_d32_1 when v(d32)=$&vh rise=1 from=8.32n
meas tran t_p1f_1 when v(p1)=$&vh fall=1 from=8.32n
let first_ps = (t_p1f_1 - t_d32_1)*1e12
echo "first_d32_to_p1_fall_ps = $&first_ps"

* SAMPLING DELAY: d32 RISE TO p1 (p1b) FALL, ONE FULL CYCLE FROM 20 ns
meas tran p1f when v(p1)=$&vh fall=1 from=20n
meas tran p1bf when v(p1b)=$&vh fall=1 from=p1f
let w1 = p1f - 0.6e-9
let w2 = p1bf - 0.6e-9
meas tran e1 when v(d32)=$&vh rise=1 from=$&w1
meas tran e2 when v(d32)=$&vh rise=1 from=$&w2
let t_p1f_ps = (p1f - e1)*1e12
let t_p1bf_ps = (p1bf - e2)*1e12
let mism_ps = t_p1f_ps - t_p1bf_ps
echo "d32_to_p1_fall_ps = $&t_p1f_ps"
echo "d32_to_p1b_fall_ps = $&t_p1bf_ps"
echo "p1_p1b_fall_mismatch_ps = $&mism_ps"

* GATE SKEW OF EACH MASTER AT vdd/2: SAMPLING EDGE (p1 FALL, p1x RISE) AND THE OTHER EDGE
meas tran p1xr when v(p1x)=$&vh rise=1 from=$&w1
meas tran p1r when v(p1)=$&vh rise=1 from=p1f
let w3 = p1r - 0.6e-9
meas tran p1xf when v(p1x)=$&vh fall=1 from=$&w3
meas tran p1bxr when v(p1bx)=$&vh rise=1 from=$&w2
meas tran p1br when v(p1b)=$&vh rise=1 from=p1bf
let w4 = p1br - 0.6e-9
meas tran p1bxf when v(p1bx)=$&vh fall=1 from=$&w4
let sk1 = (p1xr - p1f)*1e12
let sk1o = (p1xf - p1r)*1e12
let sk2 = (p1bxr - p1bf)*1e12
let sk2o = (p1bxf - p1br)*1e12
echo "skew_m1_sampling_ps = $&sk1"
echo "skew_m1_other_ps = $&sk1o"
echo "skew_m2_sampling_ps = $&sk2"
echo "skew_m2_other_ps = $&sk2o"

* 10-90 % EDGE TIMES FROM 20 ns
meas tran fa1 when v(p1)=$&vu fall=1 from=20n
meas tran fa2 when v(p1)=$&vl fall=1 from=fa1
meas tran ra1 when v(p1)=$&vl rise=1 from=20n
meas tran ra2 when v(p1)=$&vu rise=1 from=ra1
meas tran fb1 when v(p1b)=$&vu fall=1 from=20n
meas tran fb2 when v(p1b)=$&vl fall=1 from=fb1
meas tran rb1 when v(p1b)=$&vl rise=1 from=20n
meas tran rb2 when v(p1b)=$&vu rise=1 from=rb1
meas tran fc1 when v(p1x)=$&vu fall=1 from=20n
meas tran fc2 when v(p1x)=$&vl fall=1 from=fc1
meas tran rc1 when v(p1x)=$&vl rise=1 from=20n
meas tran rc2 when v(p1x)=$&vu rise=1 from=rc1
meas tran fd1 when v(p1bx)=$&vu fall=1 from=20n
meas tran fd2 when v(p1bx)=$&vl fall=1 from=fd1
meas tran rd1 when v(p1bx)=$&vl rise=1 from=20n
meas tran rd2 when v(p1bx)=$&vu rise=1 from=rd1
let tf_p1 = (fa2 - fa1)*1e12
let tr_p1 = (ra2 - ra1)*1e12
let tf_p1b = (fb2 - fb1)*1e12
let tr_p1b = (rb2 - rb1)*1e12
let tf_p1x = (fc2 - fc1)*1e12
let tr_p1x = (rc2 - rc1)*1e12
let tf_p1bx = (fd2 - fd1)*1e12
let tr_p1bx = (rd2 - rd1)*1e12
echo "p1_fall_ps = $&tf_p1"
echo "p1_rise_ps = $&tr_p1"
echo "p1b_fall_ps = $&tf_p1b"
echo "p1b_rise_ps = $&tr_p1b"
echo "p1x_fall_ps = $&tf_p1x"
echo "p1x_rise_ps = $&tr_p1x"
echo "p1bx_fall_ps = $&tf_p1bx"
echo "p1bx_rise_ps = $&tr_p1bx"
let emax = tf_p1
if tr_p1 > emax
  let emax = tr_p1
end
if tf_p1b > emax
  let emax = tf_p1b
end
if tr_p1b > emax
  let emax = tr_p1b
end
if tf_p1x > emax
  let emax = tf_p1x
end
if tr_p1x > emax
  let emax = tr_p1x
end
if tf_p1bx > emax
  let emax = tf_p1bx
end
if tr_p1bx > emax
  let emax = tr_p1bx
end
echo "edge_max_ps = $&emax"

* NON-OVERLAP OF EACH SLAVE PHASE WITH ITS MASTER
* A master is fully off once its NMOS gate is below 10 % and its PMOS gate above 90 % of vdd;
* each gap runs from the later of those to the slave phase's 10 % point (and back).
meas tran q1f when v(p1)=$&vl fall=1 from=20n
meas tran q1xr when v(p1x)=$&vu rise=1 from=19.9n
meas tran q2ar when v(p2a)=$&vl rise=1 from=q1f
meas tran q2af when v(p2a)=$&vl fall=1 from=q2ar
meas tran q1r when v(p1)=$&vl rise=1 from=q2af
meas tran q1xf when v(p1x)=$&vu fall=1 from=q2af
meas tran q1bf when v(p1b)=$&vl fall=1 from=20n
meas tran q1bxr when v(p1bx)=$&vu rise=1 from=19.9n
meas tran q2br when v(p2b)=$&vl rise=1 from=q1bf
meas tran q2bf when v(p2b)=$&vl fall=1 from=q2br
meas tran q1br when v(p1b)=$&vl rise=1 from=q2bf
meas tran q1bxf when v(p1bx)=$&vu fall=1 from=q2bf
let off1 = q1f
if q1xr > off1
  let off1 = q1xr
end
let on1 = q1r
if q1xf < on1
  let on1 = q1xf
end
let off2 = q1bf
if q1bxr > off2
  let off2 = q1bxr
end
let on2 = q1br
if q1bxf < on2
  let on2 = q1bxf
end
let h1 = (q2ar - off1)*1e12
let h2 = (on1 - q2af)*1e12
let h3 = (q2br - off2)*1e12
let h4 = (on2 - q2bf)*1e12
echo "gap10_m1off_p2ar_ps = $&h1"
echo "gap10_p2af_m1on_ps = $&h2"
echo "gap10_m2off_p2br_ps = $&h3"
echo "gap10_p2bf_m2on_ps = $&h4"
let gl = h1
if h2 < gl
  let gl = h2
end
if h3 < gl
  let gl = h3
end
if h4 < gl
  let gl = h4
end
echo "gap10_min_ps = $&gl"

* SLAVE PULSES PER REFERENCE PERIOD, OVER SIX PERIODS FROM p1f
* Every rise through 10 % counts, so a runt that would half open a slave switch counts too.
let tp = 3.33333e-9
let n = length(time)
let tn = time[1,n-1]
let win = (tn gt p1f)*(tn lt p1f + 6*tp)
let hia = v(p2a) gt vl
let hib = v(p2b) gt vl
let his = v(stb) gt vl
let rua = (hia[1,n-1] - hia[0,n-2]) gt 0.5
let rub = (hib[1,n-1] - hib[0,n-2]) gt 0.5
let rus = (his[1,n-1] - his[0,n-2]) gt 0.5
let npa = mean(rua*win)*(n-1)/6
let npb = mean(rub*win)*(n-1)/6
let nps = mean(rus*win)*(n-1)/6
echo "p2a_pulses_per_period = $&npa"
echo "p2b_pulses_per_period = $&npb"
echo "stb_pulses_per_period = $&nps"
let pulses_ok = (abs(npa - 1) lt 0.01)*(abs(npb - 1) lt 0.01)*(abs(nps - 1) lt 0.01)
echo "pulses_ok = $&pulses_ok"

meas tran p2ar when v(p2a)=$&vh rise=1 from=p1f
meas tran p2af when v(p2a)=$&vh fall=1 from=p2ar
meas tran p2br when v(p2b)=$&vh rise=1 from=p1bf
meas tran p2bf when v(p2b)=$&vh fall=1 from=p2br
meas tran stbr when v(stb)=$&vh rise=1 from=p2bf
meas tran stbf when v(stb)=$&vh fall=1 from=stbr
let w_p2a = (p2af - p2ar)*1e12
let w_p2b = (p2bf - p2br)*1e12
let w_stb = (stbf - stbr)*1e12
let g5 = (stbr - p2bf)*1e12
echo "p2a_width_ps = $&w_p2a"
echo "p2b_width_ps = $&w_p2b"
echo "stb_width_ps = $&w_stb"
echo "gap_p2bf_stbr_ps = $&g5"

* CURRENT OVER 10 PERIODS OF p1
meas tran inov avg i(vddn) from=10n to=43.333n
meas tran it2 avg i(vdd2) from=10n to=43.333n
let i_nov_ua = -inov*1e6
let i_tspc2_ua = -it2*1e6
echo "i_nov_ua = $&i_nov_ua"
echo "i_tspc2_ua = $&i_tspc2_ua"
let tend = time[length(time)-1]*1e9
echo "t_end_ns = $&tend"
quit
.endc
.end
