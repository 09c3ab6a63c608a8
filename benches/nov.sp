nov: d32 -> p1/p1b sampling-edge delay, non-overlap gaps, strobe, preset and release, current
.include header.spice
.include cells.spice
.options method=trap
* d16: ideal 1.2 GHz rail-to-rail square (40 ps edges) into the real tspc2, whose d32 clocks nov
Vdd2 vdd2 0 {vdd}
Vddn vddn 0 {vdd}
Vraw raw 0 PULSE(0 1 0.1n 40p 40p 377p 833.33p)
Bck d16 0 V=v(raw)*v(vdd2)
* tspc2 runs from 2 ns; nov is held (rel low) to 8.3 ns while d32 runs, then released
Vrst rst 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)
Vrel rel 0 PWL(0 0 8.3n 0 8.32n {vdd})
Xt d16 rst d32 vdd2 0 tspc2
Cd32 d32 0 3f                      ; tspc8's d32 input
Xn d32 rel p1 p1b p2a p2b stb vddn 0 nov
Cp1 p1 0 10f                       ; detector sampling switch
Cp1b p1b 0 10f
Cp2a p2a 0 5f                      ; slave transfer switches
Cp2b p2b 0 5f
Cstb stb 0 5f                      ; comparator clock input
.control
set num_threads=1
tran 0.5p 45n
let vd = v(vddn)[0]
let vh = 0.5*vd
let vl = 0.1*vd
* preset held with d32 running (3..8.3 ns)
meas tran p1_min min v(p1) from=3n to=8.3n
meas tran p1b_max max v(p1b) from=3n to=8.3n
meas tran p2a_max max v(p2a) from=3n to=8.3n
meas tran p2b_max max v(p2b) from=3n to=8.3n
meas tran stb_max max v(stb) from=3n to=8.3n
let hold_ok = (p1_min gt 0.9*vd)*(p1b_max lt 0.1*vd)*(p2a_max lt 0.1*vd)*(p2b_max lt 0.1*vd)*(stb_max lt 0.1*vd)
echo "preset_hold_ok = $&hold_ok"
* first d32 rise after release -> first p1 fall (after release, p1 has not fallen before)
meas tran t_d32_1 when v(d32)=$&vh rise=1 from=8.32n
meas tran t_p1f_1 when v(p1)=$&vh fall=1 from=8.32n
let first_ps = (t_p1f_1 - t_d32_1)*1e12
echo "first_d32_to_p1_fall_ps = $&first_ps"
* steady state: rising edges of d32 after 20 ns; odd ones make p1 fall, even ones p1b fall
meas tran ta when v(d32)=$&vh rise=1 from=20n
meas tran tb when v(d32)=$&vh rise=2 from=20n
meas tran tc when v(d32)=$&vh rise=3 from=20n
meas tran ta_p1f when v(p1)=$&vh fall=1 from=20n
meas tran ta_p1bf when v(p1b)=$&vh fall=1 from=20n
meas tran ta_p1br when v(p1b)=$&vh rise=1 from=20n
* which edge made which fall: pair each fall with the d32 rise just before it
let d_p1 = ta_p1f - ta
let d_p1b = ta_p1bf - ta
if d_p1 > 0.8n
  let d_p1 = ta_p1f - tb
end
if d_p1b > 0.8n
  let d_p1b = ta_p1bf - tb
end
let t_p1f_ps = d_p1*1e12
let t_p1bf_ps = d_p1b*1e12
let mism_ps = t_p1f_ps - t_p1bf_ps
echo "d32_to_p1_fall_ps = $&t_p1f_ps"
echo "d32_to_p1b_fall_ps = $&t_p1bf_ps"
echo "p1_p1b_fall_mismatch_ps = $&mism_ps"
* non-overlap gaps at vdd/2, one full cycle from 20 ns: each pair is the later edge minus the earlier
meas tran p1f when v(p1)=$&vh fall=1 from=20n
meas tran p2ar when v(p2a)=$&vh rise=1 from=p1f
meas tran p2af when v(p2a)=$&vh fall=1 from=p2ar
meas tran p1r when v(p1)=$&vh rise=1 from=p2af
meas tran p1bf when v(p1b)=$&vh fall=1 from=20n
meas tran p2br when v(p2b)=$&vh rise=1 from=p1bf
meas tran p2bf when v(p2b)=$&vh fall=1 from=p2br
meas tran p1br when v(p1b)=$&vh rise=1 from=p2bf
meas tran stbr when v(stb)=$&vh rise=1 from=p2bf
meas tran stbf when v(stb)=$&vh fall=1 from=stbr
let g1 = (p2ar - p1f)*1e12
let g2 = (p1r - p2af)*1e12
let g3 = (p2br - p1bf)*1e12
let g4 = (p1br - p2bf)*1e12
let g5 = (stbr - p2bf)*1e12
let w_p2a = (p2af - p2ar)*1e12
let w_p2b = (p2bf - p2br)*1e12
let w_stb = (stbf - stbr)*1e12
echo "gap_p1f_p2ar_ps = $&g1"
echo "gap_p2af_p1r_ps = $&g2"
echo "gap_p1bf_p2br_ps = $&g3"
echo "gap_p2bf_p1br_ps = $&g4"
echo "gap_p2bf_stbr_ps = $&g5"
echo "p2a_width_ps = $&w_p2a"
echo "p2b_width_ps = $&w_p2b"
echo "stb_width_ps = $&w_stb"
* the same gaps, edge to edge at 10 % of vdd (the switch fully off to the other just starting)
meas tran q1f when v(p1)=$&vl fall=1 from=20n
meas tran q2ar when v(p2a)=$&vl rise=1 from=q1f
meas tran q2af when v(p2a)=$&vl fall=1 from=q2ar
meas tran q1r when v(p1)=$&vl rise=1 from=q2af
meas tran q1bf when v(p1b)=$&vl fall=1 from=20n
meas tran q2br when v(p2b)=$&vl rise=1 from=q1bf
meas tran q2bf when v(p2b)=$&vl fall=1 from=q2br
meas tran q1br when v(p1b)=$&vl rise=1 from=q2bf
let h1 = (q2ar - q1f)*1e12
let h2 = (q1r - q2af)*1e12
let h3 = (q2br - q1bf)*1e12
let h4 = (q1br - q2bf)*1e12
echo "gap10_p1f_p2ar_ps = $&h1"
echo "gap10_p2af_p1r_ps = $&h2"
echo "gap10_p1bf_p2br_ps = $&h3"
echo "gap10_p2bf_p1br_ps = $&h4"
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
* p1 fall against p1b rise at the same edge (a CMOS switch's two gates)
meas tran s_p1f when v(p1)=$&vh fall=1 from=20n
meas tran s_p1br when v(p1b)=$&vh rise=1 from=s_p1f
let skew = (s_p1br - s_p1f)*1e12
echo "p1f_to_p1br_skew_ps = $&skew"
* current: 10 periods of p1 (33.33 ns)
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
