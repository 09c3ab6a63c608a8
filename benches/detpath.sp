detpath: detector path on transistors, each parity's characteristic against the clock timing
.include header.spice
.include cells.spice
.options method=trap klu
.param c0=0 dv={vdd-1.2}

* SUPPLIES AND STANDING CONTROLS
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vpd pd 0 0
Vreq requal 0 0
Vhr hold_ref 0 0
Vgate gate 0 0
Vhold hold 0 {vdd}
Vpre preset 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vc4 c4 0 0
Vc5 c5 0 0
Vrst rst 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)
Vcrst crst 0 PWL(0 {vdd} 2n {vdd} 2.02n 0)
* ckdiv and tspc8 start cleared: their dynamic counters have no operating point of their own
Vpdk pdk 0 PWL(0 {vdd} 1n {vdd} 1.02n 0)
Vrel rel 0 PWL(0 0 3n 0 3.02n {vdd})

* REFERENCE: 0.8 Vpp SINE THROUGH 50 OHM, DELAYED BY c0 (ps) AND NEVER MOVED IN A RUN
Bref refs 0 V=0.4*sin(6.283185307*300e6*(time-1e-12*{c0}))
Rref refs ref_in 50

* CLOCK TIMING SWEEP (ps), d16 LATER AS st GROWS
* The first level is held 24 reference periods while V_R settles, every other one four, each
* reached in 0.1 ns, so that the slaves have three updates at the new level before it is read.
Vst st 0 PWL(0 -110 80n -110 80.1n -70 93.3333n -70 93.4333n -40 106.6667n -40 106.7667n -20
+ 120n -20 120.1n 0 133.3333n 0 133.4333n 20 146.6667n 20 146.7667n 40 160n 40 160.1n 70
+ 173.3333n 70 173.4333n 110)

* d16 SOURCE: STAGE 4's CML OUTPUT, 0.3 V A SIDE THROUGH ITS 1.5 KOHM LOADS
* tanh(6 sin) gives 49 ps edges from 10 to 90 % at 1.2 GHz.
Bcp cps 0 V={vcc}-0.15+0.15*tanh(6*sin(7.539822369e9*(time-1e-12*v(st))))
Bcn cns 0 V={vcc}-0.15-0.15*tanh(6*sin(7.539822369e9*(time-1e-12*v(st))))
Rcp cps d16p 1.5k
Rcn cns d16n 1.5k

* BIAS LINES AS THE BIAS CELL MAKES THEM
* vbt: 100 uA into an npn13G2 unit over its 2 kohm; vbm: 10 uA into the NMOS unit diode;
* vmid from 3 kohm
Ibt vcc vbt 100u
XQbt vbt vbt ebt 0 npn13G2 Nx=1 selft=0
XRbt ebt 0 0 rppd w=1u l=7.5u
Ibm vdd vbm 10u
XMbm vbm vbm 0 0 sg13_lv_nmos w=2u l=1u
Rm1 vdd vmid 6k
Rm2 vmid 0 6k

* DETECTOR PATH
Xrb ref_in pd vr vdd 0 rbuf
Xck vr pdk requal clk_log vdd 0 ckdiv
Xc2c d16p d16n d16 vbt vdd vcc 0 c2c
Xt2 d16 rst d32 vdd 0 tspc2
Xt8 d32 gate crst cclk q0 q1 q2 wclk vdd 0 tspc8
Xnov d32 rel p1 p1x p1b p1bx p2a p2b stb vdd 0 nov
Xpd vr p1 p1x p1b p1bx p2a p2b va vb vdd 0 dspd
Vpol pol 0 0
Xcmp va vb stb pol hold_ref 0 cmpo ref_sign polr vdd 0 cmp
Cpolr polr 0 10f
Xgm va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc 0 gm
Xlpf vctrl preset vmid vdd 0 lpf

* rbuf's coupling and core start near their settled values (in vdd): its own bench shows start-up
.ic v(xrb.x)={0.6426+0.697*dv+1.5*dv*dv+0.4*sin(-6.283185307*300e6*1e-12*c0)} v(xrb.a)={0.4288-0.383*dv-2.667*dv*dv} v(xrb.b)={0.8669-1.008*dv-4.208*dv*dv} v(xrb.d)={0.4598-0.618*dv-1.389*dv*dv} v(xrb.e)={0.5992+1.568*dv+4.222*dv*dv}

.control
set num_threads=1
let tp = 1/300e6
let th = tp/2
let nl = 9

* ALIGNMENT: THE REFERENCE DELAYED SO THAT THE MEAN OFFSET IS 80 ps AT st = 0
* This short run sits at st = -110 ps.
tran 10p 14n 0 10p
let vh = 0.5*v(vdd)[0]
meas tran a_p1f when v(p1)=$&vh fall=1 from=8n
let w = a_p1f - th
meas tran a_vrr when v(vr)=$&vh rise=1 from=$&w
meas tran a_p1bf when v(p1b)=$&vh fall=1 from=a_p1f
let w = a_p1bf - th
meas tran a_vrf when v(vr)=$&vh fall=1 from=$&w
let tr0 = (a_p1f - a_vrr)*1e12
let tf0 = (a_p1bf - a_vrf)*1e12
let cnew = (tr0 + tf0)/2 + 110 - 80
alterparam c0 = $&cnew
reset

* SWEEP
* A 10 ps step limit moves p1's edge by 0.6 ps against 4 ps and takes 60 % of the time.
tran 10p 190n 0 10p
let vh = 0.5*v(vdd)[0]
let vlo = 0.4*v(vdd)[0]
let vhi = 0.6*v(vdd)[0]
let xr = vector(9)
let xf = vector(9)
let ya = vector(9)
let yb = vector(9)
let srr = vector(9)
let srf = vector(9)
let k = 0
while k < nl
  let te = 80e-9 + 4*k*tp
  let t1 = te - 1.7*tp
  meas tran m_p1f when v(p1)=$&vh fall=1 from=$&t1
  meas tran m_p2af when v(p2a)=$&vh fall=1 from=m_p1f
  let w = m_p1f - th
  meas tran m_vrr when v(vr)=$&vh rise=1 from=$&w
  meas tran m_p1bf when v(p1b)=$&vh fall=1 from=m_p1f
  meas tran m_p2bf when v(p2b)=$&vh fall=1 from=m_p1bf
  let w = m_p1bf - th
  meas tran m_vrf when v(vr)=$&vh fall=1 from=$&w

  * held levels, from 50 ps after the slave phase to 50 ps before the master samples again
  let wa1 = m_p2af + 50e-12
  let wa2 = m_p1f + tp - 50e-12
  let wb1 = m_p2bf + 50e-12
  let wb2 = m_p1bf + tp - 50e-12
  meas tran m_va avg v(va) from=$&wa1 to=$&wa2
  meas tran m_vb avg v(vb) from=$&wb1 to=$&wb2

  * V_R's slew between 40 and 60 % of vdd
  let w = m_vrr - 0.2e-9
  meas tran m_r4 when v(vr)=$&vlo rise=1 from=$&w
  meas tran m_r6 when v(vr)=$&vhi rise=1 from=$&w
  let w = m_vrf - 0.2e-9
  meas tran m_f6 when v(vr)=$&vhi fall=1 from=$&w
  meas tran m_f4 when v(vr)=$&vlo fall=1 from=$&w
  let srr[k] = (vhi - vlo)/(m_r6 - m_r4)/1e9
  let srf[k] = (vhi - vlo)/(m_f4 - m_f6)/1e9
  let xr[k] = (m_p1f - m_vrr)*1e12
  let xf[k] = (m_p1bf - m_vrf)*1e12
  let ya[k] = m_va*1000
  let yb[k] = m_vb*1000
  let k = k + 1
end
let y = ya - yb
let xm = (xr + xf)/2
let k = 0
while k < nl
  let l1 = xr[k]
  let l2 = xf[k]
  let l3 = ya[k]
  let l4 = yb[k]
  echo "level $&k: offset r $&l1 ps, f $&l2 ps, va $&l3 mV, vb $&l4 mV"
  let k = k + 1
end

* LOCK POINT: va = vb, BETWEEN THE LEVELS THAT BRACKET IT
let jz = -1
let j = 0
while j < nl - 1
  if y[j]*y[j+1] le 0
    if jz lt 0
      let jz = j
    end
  end
  let j = j + 1
end
if jz lt 0
  echo "error: va - vb does not cross zero over the sweep"
  quit
end
let fz = y[jz]/(y[jz] - y[jz+1])
let z_r = xr[jz] + fz*(xr[jz+1] - xr[jz])
let z_f = xf[jz] + fz*(xf[jz+1] - xf[jz])
let z_m = xm[jz] + fz*(xm[jz+1] - xm[jz])
let v0 = ya[jz] + fz*(ya[jz+1] - ya[jz])

* SLOPES: LEAST SQUARES OVER THE LEVELS WITHIN 35 ps OF THE LOCK POINT
let n = 0
let sx = 0
let sxx = 0
let sa = 0
let sxa = 0
let sfx = 0
let sfxx = 0
let sb = 0
let sfb = 0
let smx = 0
let smxx = 0
let sy = 0
let smy = 0
let j = 0
while j < nl
  if abs(xm[j] - z_m) le 35
    let n = n + 1
    let sx = sx + xr[j]
    let sxx = sxx + xr[j]*xr[j]
    let sa = sa + ya[j]
    let sxa = sxa + xr[j]*ya[j]
    let sfx = sfx + xf[j]
    let sfxx = sfxx + xf[j]*xf[j]
    let sb = sb + yb[j]
    let sfb = sfb + xf[j]*yb[j]
    let smx = smx + xm[j]
    let smxx = smxx + xm[j]*xm[j]
    let sy = sy + y[j]
    let smy = smy + xm[j]*y[j]
  end
  let j = j + 1
end
if n lt 3
  echo "error: fewer than three levels within 35 ps of the lock point"
  quit
end
let kr = (n*sxa - sx*sa)/(n*sxx - sx*sx)
let kf = -(n*sfb - sfx*sb)/(n*sfxx - sfx*sfx)
let kt = (n*smy - smx*sy)/(n*smxx - smx*smx)

* BOTH PARITIES AT ONE OFFSET: va = vb ON THE TWO LINES
let z_c = (kr*z_r + kf*z_f)/(kr + kf)

* LINEAR RANGE OF EACH PARITY
* The chord gain (level - v0)/(slope x offset) is followed out from the lock point each way
* until it falls below 0.9; levels within 12 ps of it are skipped, since there the ratio is
* mostly read-out error. A range not reached by the sweep is given as the sweep's end.
let er = (ya - v0)/(kr*(xr - z_r))
let ef = (v0 - yb)/(kf*(xf - z_f))
let rr_late = xr[nl-1] - z_r
let rf_late = xf[nl-1] - z_f
let rr_early = z_r - xr[0]
let rf_early = z_f - xf[0]
let dr_done = 0
let df_done = 0
let j = jz + 1
while j < nl
  if abs(xr[j] - z_r) gt 12
    if dr_done eq 0
      if er[j] lt 0.9
        let rr_late = xr[j-1] - z_r + (xr[j] - xr[j-1])*(er[j-1] - 0.9)/(er[j-1] - er[j])
        let dr_done = 1
      end
    end
  end
  if abs(xf[j] - z_f) gt 12
    if df_done eq 0
      if ef[j] lt 0.9
        let rf_late = xf[j-1] - z_f + (xf[j] - xf[j-1])*(ef[j-1] - 0.9)/(ef[j-1] - ef[j])
        let df_done = 1
      end
    end
  end
  let j = j + 1
end
let dr_done = 0
let df_done = 0
let j = jz
while j ge 0
  if abs(xr[j] - z_r) gt 12
    if dr_done eq 0
      if er[j] lt 0.9
        let rr_early = z_r - xr[j+1] + (xr[j+1] - xr[j])*(er[j+1] - 0.9)/(er[j+1] - er[j])
        let dr_done = 1
      end
    end
  end
  if abs(xf[j] - z_f) gt 12
    if df_done eq 0
      if ef[j] lt 0.9
        let rf_early = z_f - xf[j+1] + (xf[j+1] - xf[j])*(ef[j+1] - 0.9)/(ef[j+1] - ef[j])
        let df_done = 1
      end
    end
  end
  let j = j - 1
end
let range_r = rr_late
if rr_early lt range_r
  let range_r = rr_early
end
let range_f = rf_late
if rf_early lt range_f
  let range_f = rf_early
end

* V_R's SLEW AT THE LOCK POINT
let sr_r = srr[jz]
let sr_f = srf[jz]

echo "kt_r_mv_per_ps = $&kr"
echo "kt_f_mv_per_ps = $&kf"
echo "zero_r_ps = $&z_r"
echo "zero_f_ps = $&z_f"
echo "range_r_ps = $&range_r"
echo "range_f_ps = $&range_f"
echo "kt_mv_per_ps = $&kt"
echo "zero_common_ps = $&z_c"
echo "zero_level_mv = $&v0"
echo "range_r_early_ps = $&rr_early"
echo "range_r_late_ps = $&rr_late"
echo "range_f_early_ps = $&rf_early"
echo "range_f_late_ps = $&rf_late"
echo "sr_r_v_per_ns = $&sr_r"
echo "sr_f_v_per_ns = $&sr_f"
let tend = time[length(time)-1]
let tend_ns = tend*1e9
echo "t_end_ns = $&tend_ns"
if tend lt 189.9e-9
  echo "error: the transient stopped at $&tend_ns ns"
end
quit
.endc
.end
