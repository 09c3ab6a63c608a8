div1: division range and tank load of the drawn block, loaded by polsw
.include header.spice
.include cells.spice
.options method=trap

* SUPPLIES AND BIAS
Vcc vcc 0 pwl(0 0 0.2n {vcc})
Vcp vcp 0 pwl(0 0 0.2n {vcc})
Vdd vdd 0 pwl(0 0 0.2n {vdd})
Iref 0 vbtr pwl(0 0 0.2n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Ebr vbr 0 vbtr 0 1                               ; the preset level shifts' line

* TANK
* Through 50 ohm a side; its load is read from the current of Vtp against v(tp)
Vtcm tcm 0 pwl(0 0 0.2n 1.9)
Vtp tps tcm sin(0 0.5 19.2g 0.2n)
Vtn tns tcm sin(0 -0.5 19.2g 0.2n)
Rtp tps tp 50
Rtn tns tn 50

* RST DRIVER
* Preset until 0.5 ns
Vrr rstr 0 pwl(0 1 0.5n 1 0.53n 0)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vpol pol 0 0

X1 tp tn rst d2p d2n vbt vbr vcc 0 div1
X2 d2p d2n pol rst d2sp d2sn vbt vbr vdd vcp 0 polsw

.control
set num_threads=1
set allok = 1
setplot const
let rmin = 10
let rmax = 0

* DIVISION
* Every frequency, amplitude (a side) and tank common mode: d2 over fin/2, 20 periods
foreach f 15 17 19.2 22 26
  foreach a 0.25 0.7
    foreach cm 1.4 2.4
      setplot const
      let fv = $f*1e9
      let tstep = 1/(40*fv)
      let tstop = 1.6n + 44/fv
      let tm = 1.6n
      alter @vtcm[pwl] = [ 0 0 0.2n $cm ]
      alter @vtp[sin] = [ 0 $a $&fv 0.2n ]
      alter @vtn[sin] = [ 0 -$a $&fv 0.2n ]
      tran $&tstep $&tstop 0 $&tstep uic
      let vd = v(d2p)-v(d2n)
      meas tran ta when vd=0 rise=1 from=const.tm
      meas tran tb when vd=0 rise=21 from=const.tm
      let r = 20/(tb-ta)/(const.fv/2)
      if abs(r - 1) gt 1e-3
        set allok = 0
        echo "div1 misses $f GHz, $a V, cm $cm V: ratio $&r"
      end
      if r lt const.rmin
        let const.rmin = r
      end
      if r gt const.rmax
        let const.rmax = r
      end
      destroy $curplot
    end
  end
end
setplot const
let f2_min_ratio = rmin
let f2_max_ratio = rmax
echo "f2_min_ratio = $&f2_min_ratio"
echo "f2_max_ratio = $&f2_max_ratio"
echo "divides_all = $allok"

* TANK LOAD
* At 19.2 GHz: tp's fundamental current in quadrature and in phase, over 20 VCO periods
foreach a 0.25 0.5 0.7
  setplot const
  alter @vtcm[pwl] = [ 0 0 0.2n 1.9 ]
  alter @vtp[sin] = [ 0 $a 19.2g 0.2n ]
  alter @vtn[sin] = [ 0 -$a 19.2g 0.2n ]
  tran 0.1p 2.6933n 0 0.1p uic
  if $a = 0.5
    meas tran iav avg i(Vcc) from=1.641667e-09 to=2.683333e-09
    let i_div1_ua = -iav*1e6
    echo "i_div1_ua = $&i_div1_ua"
  end
  linearize v(tp) i(vtp)
  let tt = time
  let w = (tt ge 1.641667e-09)*(tt lt 2.683333e-09)
  let ii = -i(vtp)
  let vv = v(tp)
  let n = mean(w)
  let vc = mean(w*vv*sin(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
  let vs = mean(w*vv*cos(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
  let ic = mean(w*ii*sin(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
  let is = mean(w*ii*cos(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
  let vm = vc*vc + vs*vs
  let g = (ic*vc + is*vs)/vm
  let b = (is*vc - ic*vs)/vm
  let cin = b/(2*pi*1.92e+10)*1e15
  let gin = g*1e6
  echo cin_$a{_ff} = $&cin
  echo gin_$a{_us} = $&gin
  destroy $curplot
end
quit
.endc
.end
