pol_sweep: the d32 shift of a trim swap for 16 arrivals of pol over one 9.6 GHz period
.include header.spice
.include cells.spice
.options method=trap

* SUPPLIES AND BIAS
Vcc vcc 0 pwl(0 0 3n {vcc})
Vdd vdd 0 pwl(0 0 3n {vdd})
Iref 0 vbtr pwl(0 0 3n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Ebr vbr 0 vbtr 0 1                               ; the preset level shifts' line
Evh vh 0 vdd 0 0.5

* TANK
Vtcm tcm 0 pwl(0 0 3n 1.9)
Vtp tps tcm sin(0 0.5 19.2g)
Vtn tns tcm sin(0 -0.5 19.2g)
Rtp tps tp 50
Rtn tns tn 50

* RST AND POL DRIVERS
* Released at 4 ns; pol rises at 6 ns + the arrival and falls 4 ns later at the same phase
Vrr rstr 0 pwl(0 1 4n 1 4.03n 0)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vpr polr 0 pwl(0 0 6n 0 6.03n 1 10n 1 10.03n 0)
Bpi poli 0 V=(1-v(polr))*v(vdd)
XMp1 pol poli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMp2 pol poli 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* CHAIN
X1 tp tn rst d2p d2n vbt vbr vcc 0 div1
X2 d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vbr vcc 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vbr vcc 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vbr vcc 0 div2 k=7
X6 d16p d16n d16 vbt vdd vcc 0 c2c
X7 d16 rst d32 vdd 0 tspc2
Cd32 d32 0 25f                                   ; nov and tspc8

.control
set num_threads=1
set allok = 1
setplot const
let smin = 1e3
let smax = -1e3
let t32 = 32/19.2e9
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let dt = $i*1e-9/(16*9.6)
  let ta = 6n + dt
  let tb = ta + 30p
  let tc = 10n + dt
  let td = tc + 30p
  let tstop = 14.3n + dt
  alter @vpr[pwl] = [ 0 0 $&ta 0 $&tb 1 $&tc 1 $&td 0 ]
  tran 1.042p $&tstop 0 1.042p uic
  let tend = time[length(time)-1]
  if tend lt const.tstop*0.9999
    set allok = 0
  end

* SHIFT
* d32's first rise after 4.8, 8.3, 8.8 and 12.3 ns (+ the arrival), against the grid before
  let t0 = const.dt + 4.8n
  let t1 = const.dt + 8.3n
  let t2 = const.dt + 8.8n
  let t3 = const.dt + 12.3n
  meas tran e0 when v(d32)=v(vh) rise=1 from=$&t0
  meas tran e1 when v(d32)=v(vh) rise=1 from=$&t1
  meas tran e2 when v(d32)=v(vh) rise=1 from=$&t2
  meas tran e3 when v(d32)=v(vh) rise=1 from=$&t3
  let dr = e1 - e0
  let df = e3 - e2
  let sr = (dr - const.t32*floor(dr/const.t32 + 0.5))*1e12
  let sf = (df - const.t32*floor(df/const.t32 + 0.5))*1e12
  echo shift_rise_$i{_ps} = $&sr
  echo shift_fall_$i{_ps} = $&sf
  if abs(sr - 52.083) gt 10
    set allok = 0
  end
  if abs(sf - 52.083) gt 10
    set allok = 0
  end
  foreach s sr sf
    if $s lt const.smin
      let const.smin = $s
    end
    if $s gt const.smax
      let const.smax = $s
    end
  end
  destroy $curplot
end
setplot const
let shift_min_ps = smin
let shift_max_ps = smax
echo "shift_min_ps = $&shift_min_ps"
echo "shift_max_ps = $&shift_max_ps"
echo "nvco_ok = $allok"
quit
.endc
.end
