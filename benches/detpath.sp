detpath: detector path on transistors, characteristic per parity against the reference timing
.include header.spice
.include cells.spice
.options method=trap klu
.param fr=300e6 c0=0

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

* REFERENCE: 0.8 Vpp SINE THROUGH 50 OHM, DELAYED BY c0 + v(st) (ps)
* Each timing level is held five reference periods (the first one eight) and reached by a 1 ns
* ramp right after the previous level's read-out window.
Vst st 0 PWL(0 -150 26.6667n -150 27.6667n -110 43.3333n -110 44.3333n -80 60n -80 61n -55
+ 76.6667n -55 77.6667n -35 93.3333n -35 94.3333n -20 110n -20 111n -10 126.6667n -10
+ 127.6667n 0 143.3333n 0 144.3333n 10 160n 10 161n 20 176.6667n 20 177.6667n 35 193.3333n 35
+ 194.3333n 55 210n 55 211n 80 226.6667n 80 227.6667n 110 243.3333n 110 244.3333n 150)
Bref refs 0 V=0.4*sin(6.283185307*fr*(time-1e-12*({c0}+v(st))))
Rref refs ref_in 50

* d16 SOURCE: STAGE 4's CML OUTPUT, 0.3 V A SIDE, 50 ps EDGES THROUGH ITS 1.5 KOHM LOADS
Vcp cps 0 PULSE({vcc-0.3} {vcc} 0.1n 50p 50p 366.67p 833.333p)
Vcn cns 0 PULSE({vcc} {vcc-0.3} 0.1n 50p 50p 366.67p 833.333p)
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
Xcmp va vb stb hold_ref cmpo ref_sign vdd 0 cmp
Xgm va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc 0 gm
Xlpf vctrl preset vmid vdd 0 lpf

* rbuf's core starts from its settled bias: its start-up is shown by its own bench
.ic v(xrb.a)=0.45 v(xrb.b)=0.88 v(xrb.c)=0.6 v(xrb.d)=0.49 v(xrb.e)=0.55

.control
set num_threads=1
let tp = 1/300e6
let th = tp/2
let nl = 15

* COARSE ALIGNMENT: p1 TO THE RISING V_R MID-CROSSING, THEN 40 ps LATE (THE MASTER'S LAG)
tran 4p 12n 0 4p
let vh = 0.5*v(vdd)[0]
meas tran a_p1f when v(p1)=$&vh fall=1 from=8n
let w = a_p1f - th
meas tran a_vrr when v(vr)=$&vh rise=1 from=$&w
meas tran a_p1bf when v(p1b)=$&vh fall=1 from=a_p1f
let w = a_p1bf - th
meas tran a_vrf when v(vr)=$&vh fall=1 from=$&w
let tr0 = (a_p1f - a_vrr)*1e12
let df = (a_p1bf - a_vrf)*1e12 - tr0
if df > th*1e12
  let df = df - tp*1e12
end
if df < -th*1e12
  let df = df + tp*1e12
end
let cnew = tr0 + df/2 - 40 - 150
echo "align_tau_r_ps = $&tr0"
echo "align_c0_ps = $&cnew"
alterparam c0 = $&cnew
reset

* SWEEP
tran 4p 260.1n 0 4p
let vh = 0.5*v(vdd)[0]
let x = vector(15)
let xf = vector(15)
let ya = vector(15)
let yb = vector(15)
let srr = vector(15)
let srf = vector(15)
let k = 0
while k < nl
  let t2 = (8 + 5*k)*tp
  let t1 = t2 - tp
  meas tran m_va avg v(va) from=$&t1 to=$&t2
  meas tran m_vb avg v(vb) from=$&t1 to=$&t2
  meas tran m_p1f when v(p1)=$&vh fall=1 from=$&t1
  let w = m_p1f - th
  meas tran m_vrr when v(vr)=$&vh rise=1 from=$&w
  meas tran m_p1bf when v(p1b)=$&vh fall=1 from=$&t1
  let w = m_p1bf - th
  meas tran m_vrf when v(vr)=$&vh fall=1 from=$&w
  meas tran m_srr deriv v(vr) at=m_vrr
  meas tran m_srf deriv v(vr) at=m_vrf
  let x[k] = (m_p1f - m_vrr)*1e12
  let xf[k] = (m_p1bf - m_vrf)*1e12
  let ya[k] = m_va*1000
  let yb[k] = m_vb*1000
  let srr[k] = m_srr/1e9
  let srf[k] = -m_srf/1e9
  let k = k + 1
end
let y = ya - yb
print x xf ya yb y

* ZERO: va = vb, BY INTERPOLATION BETWEEN THE LEVELS THAT BRACKET IT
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
let z_r = x[jz] + fz*(x[jz+1] - x[jz])
let z_f = xf[jz] + fz*(xf[jz+1] - xf[jz])
let va_z = ya[jz] + fz*(ya[jz+1] - ya[jz])

* SLOPES OVER THE LEVELS EITHER SIDE OF THE ZERO (ABOUT +-15 ps)
let j1 = jz - 1
let j2 = jz + 2
if j1 lt 0
  let j1 = 0
end
if j2 gt nl - 1
  let j2 = nl - 1
end
let kt = (y[j2] - y[j1])/(x[j2] - x[j1])
let kr = (ya[j2] - ya[j1])/(x[j2] - x[j1])
let kf = -(yb[j2] - yb[j1])/(xf[j2] - xf[j1])
let kt_vs = kt*1e9

* LINEAR RANGE: WHERE THE LARGE-SIGNAL GAIN FALLS 10 % SHORT OF THE SLOPE AT THE ZERO
* Levels within 12 ps of the zero are taken as linear: their ratio is mostly read-out error.
let e = y/(kt*(x - z_r))
let er = (ya - va_z)/(kr*(x - z_r))
let ef = -(yb - va_z)/(kf*(xf - z_f))
let lu = x[nl-1] - z_r
let ll = z_r - x[0]
let lru = lu
let lrl = ll
let lfu = xf[nl-1] - z_f
let lfl = z_f - xf[0]
let du = 0
let dru = 0
let dfu = 0
let j = jz + 1
while j < nl
  if abs(x[j] - z_r) gt 12
    if du eq 0
      if e[j] lt 0.9
        let lu = x[j-1] - z_r + (x[j] - x[j-1])*(e[j-1] - 0.9)/(e[j-1] - e[j])
        let du = 1
      end
    end
    if dru eq 0
      if er[j] lt 0.9
        let lru = x[j-1] - z_r + (x[j] - x[j-1])*(er[j-1] - 0.9)/(er[j-1] - er[j])
        let dru = 1
      end
    end
    if dfu eq 0
      if ef[j] lt 0.9
        let lfu = xf[j-1] - z_f + (xf[j] - xf[j-1])*(ef[j-1] - 0.9)/(ef[j-1] - ef[j])
        let dfu = 1
      end
    end
  end
  let j = j + 1
end
let du = 0
let dru = 0
let dfu = 0
let j = jz
while j ge 0
  if abs(x[j] - z_r) gt 12
    if du eq 0
      if e[j] lt 0.9
        let ll = z_r - x[j+1] + (x[j+1] - x[j])*(e[j+1] - 0.9)/(e[j+1] - e[j])
        let du = 1
      end
    end
    if dru eq 0
      if er[j] lt 0.9
        let lrl = z_r - x[j+1] + (x[j+1] - x[j])*(er[j+1] - 0.9)/(er[j+1] - er[j])
        let dru = 1
      end
    end
    if dfu eq 0
      if ef[j] lt 0.9
        let lfl = z_f - xf[j+1] + (xf[j+1] - xf[j])*(ef[j+1] - 0.9)/(ef[j+1] - ef[j])
        let dfu = 1
      end
    end
  end
  let j = j - 1
end

* SIDES BY THE SIGN OF tau - zero (LATER LEVELS HAVE THE SMALLER tau)
let lp = abs(ll)
let ln = abs(lu)
let lrp = abs(lrl)
let lrn = abs(lru)
let lfp = abs(lfl)
let lfn = abs(lfu)
if x[nl-1] gt x[0]
  let lp = abs(lu)
  let ln = abs(ll)
  let lrp = abs(lru)
  let lrn = abs(lrl)
  let lfp = abs(lfu)
  let lfn = abs(lfl)
end

* EACH MASTER'S OWN ZERO: ITS SAMPLE AT THE V_R MID-LEVEL
let vm = vh*1000
let zr_mid = z_r + (vm - va_z)/kr
let zf_mid = z_f - (vm - va_z)/kf

let sr_r = srr[jz]
let sr_f = srf[jz]
echo "kt_v_per_s = $&kt_vs"
echo "kt_mv_per_ps = $&kt"
echo "kt_r_mv_per_ps = $&kr"
echo "kt_f_mv_per_ps = $&kf"
echo "zero_tau_r_ps = $&z_r"
echo "zero_tau_f_ps = $&z_f"
let va_zv = va_z/1000
echo "zero_va_v = $&va_zv"
echo "zero_r_mid_ps = $&zr_mid"
echo "zero_f_mid_ps = $&zf_mid"
echo "lin_pos_ps = $&lp"
echo "lin_neg_ps = $&ln"
echo "lin_r_pos_ps = $&lrp"
echo "lin_r_neg_ps = $&lrn"
echo "lin_f_pos_ps = $&lfp"
echo "lin_f_neg_ps = $&lfn"
echo "sr_r_v_per_ns = $&sr_r"
echo "sr_f_v_per_ns = $&sr_f"
let tend = time[length(time)-1]
let tend_ns = tend*1e9
echo "t_end_ns = $&tend_ns"
if tend lt 260e-9
  echo "error: the transient stopped at $&tend_ns ns"
end
quit
.endc
.end
