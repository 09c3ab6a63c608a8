divchain: div1 - polsw - div2 x3 - c2c - tspc2 from a 17, 19.2 and 22 GHz tank
.include header.spice
.include cells.spice
.options method=trap

* SUPPLIES AND BIAS
* One source a block, so that each current is read alone. The dc values (vbt at 0 V, rst high)
* are the standby state; every transient starts from zero.
Vc1 vc1 0 dc {vcc} pwl(0 0 3n {vcc})
Vcp vcp 0 dc {vcc} pwl(0 0 3n {vcc})
Vc2 vc2 0 dc {vcc} pwl(0 0 3n {vcc})
Vc3 vc3 0 dc {vcc} pwl(0 0 3n {vcc})
Vc4 vc4 0 dc {vcc} pwl(0 0 3n {vcc})
Vc5 vc5 0 dc {vcc} pwl(0 0 3n {vcc})
Vdp vdp 0 dc {vdd} pwl(0 0 3n {vdd})
Vdc vdc 0 dc {vdd} pwl(0 0 3n {vdd})
Vdt vdt 0 dc {vdd} pwl(0 0 3n {vdd})
Vdr vdr 0 dc {vdd} pwl(0 0 3n {vdd})
Iref 0 vbtr dc 0 pwl(0 0 3n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Ebr vbr 0 vbtr 0 1                               ; the preset level shifts' line
Evh vh 0 vdt 0 0.5

* TANK
* 0.5 V a side through 50 ohm; div1 is AC-coupled, so the common mode does not matter
Vtcm tcm 0 dc 1.9 pwl(0 0 3n 1.9)
Vtp tps tcm sin(0 0.5 19.2g)
Vtn tns tcm sin(0 -0.5 19.2g)
Rtp tps tp 50
Rtn tns tn 50

* RST DRIVER
* Preset until 4 ns
Vrr rstr 0 dc 1 pwl(0 1 4n 1 4.03n 0)
Brr rsti 0 V=v(rstr)*v(vdr)
XMa1 rstb rsti vdr vdr sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdr vdr sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vpol pol 0 0

* CHAIN
X1 tp tn rst d2p d2n vbt vbr vc1 0 div1
X2 d2p d2n pol rst d2sp d2sn vbt vbr vdp vcp 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vbr vc2 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vbr vc3 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vbr vc4 0 div2 k=7
X6 d16p d16n d16 vbt vdc vc5 0 c2c
X7 d16 rst d32 vdt 0 tspc2
Cd32 d32 0 25f                                   ; nov and tspc8

.control
set num_threads=1
set allok = 1

* STANDBY
* vbt at 0 V and rst high, as the bias leaves them in standby
op
let i_sb_vcc = -(i(Vc1)+i(Vcp)+i(Vc2)+i(Vc3)+i(Vc4)+i(Vc5))*1e6
let i_sb_vdd = -(i(Vdp)+i(Vdc)+i(Vdt))*1e6
echo "i_standby_vcc_ua = $&i_sb_vcc"
echo "i_standby_vdd_ua = $&i_sb_vdd"
destroy $curplot

foreach f 17 19.2 22
  let fv = $f*1e9
  let tstep = 1/(50*fv)
  alter @vtp[sin] = [ 0 0.5 $&fv ]
  alter @vtn[sin] = [ 0 -0.5 $&fv ]
  let tstop = 4n + 8*32/fv
  tran $&tstep $&tstop 0 $&tstep uic
  let tend = time[length(time)-1]
  if tend lt tstop*0.9999
    set allok = 0
  end

* DIVISION
* Over 3 d32 periods from its second rising edge after release
  meas tran a32 when v(d32)=v(vh) rise=2 from=4n
  meas tran b32 when v(d32)=v(vh) rise=5 from=4n
  meas tran a16 when v(d16)=v(vh) rise=4 from=4n
  meas tran b16 when v(d16)=v(vh) rise=10 from=4n
  let f32 = 3/(b32-a32)/1e9
  let f16 = 6/(b16-a16)/1e9
  let ok = (abs(f32*32/$f - 1) lt 1e-3)*(abs(f16*16/$f - 1) lt 1e-3)
  echo f16_$f{_ghz} = $&f16
  echo f32_$f{_ghz} = $&f32
  echo "divides_$f = $&ok"
  if ok = 0
    set allok = 0
  end
  if $f = 19.2

* PRESET
* vbt up and rst high, the tank running, just before the release
    meas tran p1 avg i(Vc1) from=3.5n to=3.95n
    meas tran pcc avg i(Vcp) from=3.5n to=3.95n
    meas tran pcd avg i(Vdp) from=3.5n to=3.95n
    meas tran p2 avg i(Vc2) from=3.5n to=3.95n
    meas tran p3 avg i(Vc3) from=3.5n to=3.95n
    meas tran p4 avg i(Vc4) from=3.5n to=3.95n
    meas tran p5 avg i(Vc5) from=3.5n to=3.95n
    meas tran p5d avg i(Vdc) from=3.5n to=3.95n
    meas tran p7d avg i(Vdt) from=3.5n to=3.95n
    let i_pr_vcc = -(p1+pcc+p2+p3+p4+p5)*1e6
    let i_pr_vdd = -(pcd+p5d+p7d)*1e6
    echo "i_preset_vcc_ua = $&i_pr_vcc"
    echo "i_preset_vdd_ua = $&i_pr_vdd"

* CURRENTS
* Averaged over three d32 periods
    meas tran i1 avg i(Vc1) from=a32 to=b32
    meas tran ipc avg i(Vcp) from=a32 to=b32
    meas tran ipd avg i(Vdp) from=a32 to=b32
    meas tran i2 avg i(Vc2) from=a32 to=b32
    meas tran i3 avg i(Vc3) from=a32 to=b32
    meas tran i4 avg i(Vc4) from=a32 to=b32
    meas tran i5 avg i(Vc5) from=a32 to=b32
    meas tran i5d avg i(Vdc) from=a32 to=b32
    let i_div1_ua = -i1*1e6
    let i_polsw_ua = -(ipc+ipd)*1e6
    let i_div2_k15_ua = -i2*1e6
    let i_div2_k10_ua = -i3*1e6
    let i_div2_k7_ua = -i4*1e6
    let i_c2c_ua = -(i5+i5d)*1e6
    echo "i_div1_ua = $&i_div1_ua"
    echo "i_polsw_ua = $&i_polsw_ua"
    echo "i_div2_k15_ua = $&i_div2_k15_ua"
    echo "i_div2_k10_ua = $&i_div2_k10_ua"
    echo "i_div2_k7_ua = $&i_div2_k7_ua"
    echo "i_c2c_ua = $&i_c2c_ua"

* C2C
* Stage 4's zero crossing to d16's mid-crossing, and d16's duty
    let d16c = v(d16p)-v(d16n)
    meas tran r1 when v(d16)=v(vh) rise=4 from=4n
    meas tran f1 when v(d16)=v(vh) fall=1 from=r1
    meas tran r2 when v(d16)=v(vh) rise=5 from=4n
    let tc = r1 - 0.6n
    meas tran c1 when d16c=0 rise=1 from=$&tc
    meas tran c2 when d16c=0 fall=1 from=c1
    let d16_duty = (f1-r1)/(r2-r1)
    let c2c_delay_rise_ps = (r1-c1)*1e12
    let c2c_delay_fall_ps = (f1-c2)*1e12
    echo "d16_duty = $&d16_duty"
    echo "c2c_delay_rise_ps = $&c2c_delay_rise_ps"
    echo "c2c_delay_fall_ps = $&c2c_delay_fall_ps"
  end
  destroy $curplot
end
echo "divides_all = $allok"
quit
.endc
.end
