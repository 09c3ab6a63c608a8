ckdiv_fade: clk_log with the reference fading to zero and returning, wake, current
.include header.spice
.include cells.spice
.options method=trap

* VR
* A sine about vdd/2 has the slowest edges a fading buffer could give. Its amplitude is full to
* 100 ns, fades to zero at 200 ns, rests at mid-rail to 300 ns and is full again from 400 ns.
Vddc vddc 0 {vdd}
Vamp amp 0 PWL(0 1 100n 1 200n 0 300n 0 400n 1)
Bvr vrs 0 V=v(vddc)*(0.5 + 0.5*v(amp)*sin(2*pi*300e6*time))
Rvr vrs vr 1k

* PD AND REQUAL
* pd falls at 20.5 ns, between two vr edges, and the watchdog's requal is high from 260 to 270 ns.
Vpd pd 0 PWL(0 {vdd} 20.5n {vdd} 20.55n 0)
Vrq requal 0 PWL(0 0 260n 0 260.05n {vdd} 270n {vdd} 270.05n 0)
Xc vr pd requal clk_log vddc 0 ckdiv
Cl clk_log 0 5f                      ; the logic's clock input

.control
set num_threads=1
tran 20p 560n
let vd = v(vddc)[0]
let vh = 0.5*vd
let n = length(time)
let t1 = time[1,n-1]
* EDGES OF CLK_LOG
* A runt crosses one of the 20 % and 80 % levels but not the other.
let h = v(clk_log) gt vh
let r = (h[1,n-1] - h[0,n-2]) gt 0.5
let f = (h[0,n-2] - h[1,n-1]) gt 0.5
let a20 = v(clk_log) gt 0.2*vd
let a80 = v(clk_log) gt 0.8*vd
let r20 = mean((a20[1,n-1] - a20[0,n-2]) gt 0.5)*(n-1)
let r80 = mean((a80[1,n-1] - a80[0,n-2]) gt 0.5)*(n-1)
let f20 = mean((a20[0,n-2] - a20[1,n-1]) gt 0.5)*(n-1)
let f80 = mean((a80[0,n-2] - a80[1,n-1]) gt 0.5)*(n-1)
let nrise = mean(r)*(n-1)
let nfall = mean(f)*(n-1)
echo "clk_log_rises = $&nrise"
echo "clk_log_falls = $&nfall"
let runts = abs(r20 - r80) + abs(f20 - f80)
echo "clk_log_runts = $&runts"
* SHORTEST HIGH AND LOW PULSES
let tr = vector(nrise)
let tf = vector(nfall)
let i = 0
let jr = 0
let jf = 0
while i < n-1
  if r[i] > 0.5
    let tr[jr] = t1[i]
    let jr = jr + 1
  end
  if f[i] > 0.5
    let tf[jf] = t1[i]
    let jf = jf + 1
  end
  let i = i + 1
end
* clk_log starts low, so fall k follows rise k. An unfinished last pulse is left out.
let hmin = 1
let lmin = 1
let k = 0
while k < nfall
  let hw = tf[k] - tr[k]
  if hw < hmin
    let hmin = hw
  end
  if k < nrise - 1
    let lw = tr[k+1] - tf[k]
    if lw < lmin
      let lmin = lw
    end
  end
  let k = k + 1
end
let hmin = hmin*1e9
let lmin = lmin*1e9
echo "clk_log_min_high_ns = $&hmin"
echo "clk_log_min_low_ns = $&lmin"
* CLEAN VR EDGES FROM A CLEAR TO THE FIRST CLK_LOG RISE
* They are counted on vsb, which rises on vr's falling edges.
let s = v(xc.vsb) gt vh
let sr = (s[1,n-1] - s[0,n-2]) gt 0.5
let vfull_hi = v(vr) gt 0.9*vd
let vfr = (vfull_hi[1,n-1] - vfull_hi[0,n-2]) gt 0.5
meas tran tpd_first when v(clk_log)=$&vh rise=1 from=20.55n
meas tran trq_first when v(clk_log)=$&vh rise=1 from=270.05n
let w1 = (t1 gt 20.55n)*(t1 lt tpd_first)
let w2 = (t1 gt 270.05n)*(t1 lt trq_first)
let e1 = mean(sr*w1)*(n-1)
let e2 = mean(sr*w2)*(n-1)
let e2full = mean(vfr*w2)*(n-1)
echo "edges_pd_to_first_clk = $&e1"
echo "edges_requal_to_first_clk = $&e2"
echo "full_swing_vr_edges_requal_to_first_clk = $&e2full"
* CLK_LOG LOW WHILE REQUALIFYING
let t_rq1 = trq_first - 1n
meas tran clk_max_rq2 max v(clk_log) from=262n to=$&t_rq1
echo "clk_log_max_while_requalifying_v = $&clk_max_rq2"
* DELAY FROM VR'S FALLING MID-CROSSING TO CLK_LOG'S RISE
meas tran tcs when v(clk_log)=$&vh rise=1 from=450n
let dck = (tcs - (floor(tcs*300e6 - 0.5) + 0.5)/300e6)*1e12
echo "vr_to_clk_log_ps = $&dck"
* CURRENT (6 CLK_LOG PERIODS)
meas tran ic avg i(vddc) from=440n to=520n
let i_ckdiv_ua = -ic*1e6
echo "i_ckdiv_ua = $&i_ckdiv_ua"
meas tran icz avg i(vddc) from=220n to=300n
let i_ckdiv_novr_ua = -icz*1e6
echo "i_ckdiv_vr_midrail_ua = $&i_ckdiv_novr_ua"
let tend = time[length(time)-1]*1e9
echo "t_end_ns = $&tend"
quit
.endc
.end
