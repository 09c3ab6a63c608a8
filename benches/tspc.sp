tspc: tspc2 preset, release and toggle range; tspc8 count, state, hold, wclk; currents
.include header.spice
.include cells.spice
.options method=trap
* d16: ideal rail-to-rail square (edges 10 % of the period), scaled to the corner's vdd
Vdd2 vdd2 0 {vdd}
Vdd8 vdd8 0 {vdd}
Vddn vddn 0 {vdd}
Vraw raw 0 PULSE(0 1 0.1n 83p 83p 333p 833.33p)
Bck d16 0 V=v(raw)*v(vdd2)
* tspc2 held to 3 ns (d16 running), tspc8 cleared to 4 ns; gate open 11.35..61.35 ns, mid d32-low
Vrst rst 0 PWL(0 {vdd} 3n {vdd} 3.02n 0)
Vcrst crst 0 PWL(0 {vdd} 4n {vdd} 4.02n 0)
Vgate gate 0 PWL(0 0 11.35n 0 11.37n {vdd} 61.35n {vdd} 61.37n 0)
Vrel rel 0 {vdd}
Xt d16 rst d32 vdd2 0 tspc2
Xe d32 gate crst cclk q0 q1 q2 wclk vdd8 0 tspc8
Xn d32 rel p1 p1x p1b p1bx p2a p2b stb vddn 0 nov
Vvr vr 0 {vdd/2}
Xd vr p1 p1x p1b p1bx p2a p2b va vb vddn 0 dspd
Cva va 0 16f
Cvb vb 0 16f
Cstb stb 0 5f
.control
set num_threads=1
tran 2p 90n
let vd = v(vdd2)[0]
let vh = 0.5*vd
* tspc2 preset: d32 low while rst is high and d16 runs
meas tran d32_max_rst max v(d32) from=0.2n to=3n
let preset_ok = d32_max_rst lt 0.1*vd
echo "tspc2_preset_ok = $&preset_ok"
* the first d16 rising edge after release makes d32 rise
meas tran t16 when v(d16)=$&vh rise=1 from=3.02n
meas tran t32 when v(d32)=$&vh rise=1 from=3.02n
let first_ps = (t32 - t16)*1e12
echo "tspc2_first_d16_to_d32_ps = $&first_ps"
meas tran t16s when v(d16)=$&vh rise=1 from=30n
meas tran t32s when v(d32)=$&vh rise=1 from=t16s
let dly = (t32s - t16s)*1e12
echo "tspc2_d16_to_d32_rise_ps = $&dly"
* tspc8 gated count: d32 rising edges inside the gate window against the state and cclk
let n = length(time)
let hi = v(d32) gt vh
let ru = (hi[1,n-1] - hi[0,n-2]) gt 0.5
let t1 = time[1,n-1]
let win = (t1 gt 11.36n)*(t1 lt 61.36n)
let nedge = mean(ru*win)*(n-1)
let c2 = v(cclk) gt vh
let c2f = (c2[0,n-2] - c2[1,n-1]) gt 0.5
let ncf = mean(c2f)*(n-1)
meas tran q0e find v(q0) at=75n
meas tran q1e find v(q1) at=75n
meas tran q2e find v(q2) at=75n
let state = (q0e gt vh) + 2*(q1e gt vh) + 4*(q2e gt vh)
let total = 8*ncf + state
echo "tspc8_edges_in_window = $&nedge"
echo "tspc8_count_read = $&total"
let count_ok = abs(total - nedge) lt 0.5
echo "tspc8_count_ok = $&count_ok"
* state held after the gate closed (62..90 ns, d32 running)
meas tran q0max max v(q0) from=62n to=90n
meas tran q0min min v(q0) from=62n to=90n
meas tran q1max max v(q1) from=62n to=90n
meas tran q1min min v(q1) from=62n to=90n
meas tran q2max max v(q2) from=62n to=90n
meas tran q2min min v(q2) from=62n to=90n
let hold_dv = (q0max - q0min) + (q1max - q1min) + (q2max - q2min)
echo "tspc8_hold_dv_v = $&hold_dv"
* cleared state before 4 ns
meas tran w_rst max v(wclk) from=0.5n to=4n
meas tran c_rst max v(cclk) from=0.5n to=4n
let clear_ok = (w_rst lt 0.1*vd)*(c_rst lt 0.1*vd)
echo "tspc8_clear_ok = $&clear_ok"
* wclk: period over 4 cycles
meas tran tw1 when v(wclk)=$&vh rise=2
meas tran tw5 when v(wclk)=$&vh rise=6
let wper = (tw5 - tw1)/4*1e9
echo "wclk_period_ns = $&wper"
* currents: 12 d32 periods (20 ns) while counting, and after (gate closed)
meas tran i2 avg i(vdd2) from=20n to=40n
meas tran i8 avg i(vdd8) from=20n to=40n
meas tran i8h avg i(vdd8) from=65n to=85n
meas tran inv avg i(vddn) from=20n to=40n
let i_tspc2_ua = -i2*1e6
let i_tspc8_ua = -i8*1e6
let i_tspc8_closed_ua = -i8h*1e6
let i_nov_ua = -inv*1e6
echo "i_tspc2_ua = $&i_tspc2_ua"
echo "i_tspc8_ua = $&i_tspc8_ua"
echo "i_tspc8_closed_ua = $&i_tspc8_closed_ua"
echo "i_nov_ua = $&i_nov_ua"
let tend = time[length(time)-1]*1e9
echo "t_end_ns = $&tend"
* --- tspc2 alone: 40 input cycles each; a pass is 15 full-swing d32 periods in input cycles 10..40
alter @vrst[pwl] = [ 0 0 1e-9 0 ]
setplot const
let f = 1e9
let fmax = 0
let going = 1
while f < 8.01e9
  let T = 1/f
  let tr = 0.1*T
  let pw = 0.4*T
  let ts = T/50
  let tst = 40*T
  alter @vraw[pulse] = [ 0 1 0 $&tr $&tr $&pw $&T ]
  tran $&ts $&tst
  let vd = vecmax(v(vdd2))
  let n = length(time)
  let w = time gt 10*T
  let hi = v(d32) gt 0.8*vd
  let lo = v(d32) lt 0.2*vd
  let ru = (hi[1,n-1] - hi[0,n-2]) gt 0.5
  let fd = (lo[1,n-1] - lo[0,n-2]) gt 0.5
  let w1 = w[1,n-1]
  let nr = mean(ru*w1)*(n-1)
  let nf = mean(fd*w1)*(n-1)
  if nr < 14.5 or nr > 15.5 or nf < 14.5 or nf > 15.5
    let going = 0
  end
  if going > 0.5
    let fmax = f
  end
  destroy $curplot
  let f = f + 0.25e9
end
let fmax_ghz = fmax/1e9
echo "tspc2_fmax_ghz = $&fmax_ghz"
quit
.endc
.end
