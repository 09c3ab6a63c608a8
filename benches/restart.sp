restart: release latency to the first d32 rise and p1 fall, and each stage's first interval
.include header.spice
.include cells.spice
.options method=trap

* SUPPLIES AND BIAS
* Ramped over 10 ns from zero (uic), as the loop deck starts
Vcc vcc 0 pwl(0 0 10n {vcc})
Vdd vdd 0 pwl(0 0 10n {vdd})
Iref 0 vbtr pwl(0 0 10n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Ebr vbr 0 vbtr 0 1                               ; the preset level shifts' line
Evh vh 0 vdd 0 0.5

* TANK
* 19.2 GHz, 0.5 V a side through 50 ohm, running from the start; its phase (deg) against
* the release is set in the foreach below
Vtcm tcm 0 pwl(0 0 10n 1.9)
Vtp tps tcm sin(0 0.5 19.2g 0 0 0)
Vtn tns tcm sin(0 -0.5 19.2g 0 0 0)
Rtp tps tp 50
Rtn tns tn 50

* V_R
* 300 MHz, 250 ps edges through 200 ohm; falling mid-crossing at 11.787 ns
Vvr vrs 0 pulse(0 1.2 0 0.24n 0.24n 1.4267n 3.33333n)
Rvr vrs vr 200

* RST, REL AND POL DRIVERS
* rst falls 0.2 ns after that V_R edge (ckdiv and the logic); rel rises with it
Vrr rstr 0 pwl(0 1 11.987n 1 12.017n 0)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMc1 rel rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMc2 rel rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Vpr polr 0 0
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
Cd32 d32 0 5f                                    ; tspc8
X8 d32 rel p1 p1x p1b p1bx p2a p2b stb vdd 0 nov
X9 vr p1 p1x p1b p1bx p2a p2b va vb vdd 0 dspd
Cstb stb 0 5f                                    ; cmp

.control
set num_threads=1
setplot const
let lmin = 1e6
let lmax = -1e6
let dmin = 1e6
let dmax = -1e6
foreach pv 0 1
  alter vpr dc $pv
  foreach ph 0
    setplot const
    alter @vtp[sin] = [ 0 0.5 19.2g 0 0 $ph ]
    alter @vtn[sin] = [ 0 -0.5 19.2g 0 0 $ph ]
    tran 1.042p 19.2n 0 1.042p uic
    let tend = time[length(time)-1]*1e9
    echo t_end_ns_pol$pv{_ph}$ph = $&tend
    let pqd = v(x2.qlp)-v(x2.qln)
    meas tran polq find pqd at=11.9n
    echo polq_v_pol$pv{_ph}$ph = $&polq
    meas tran tr when v(rst)=v(vh) fall=1 from=11n
    meas tran td32 when v(d32)=v(vh) rise=1 from=tr
    meas tran tp1 when v(p1)=v(vh) fall=1 from=tr
    let ld = (td32 - tr)*1e12
    let lp = (tp1 - tr)*1e12
    echo l_d32_pol$pv{_ph}$ph{_ps} = $&ld
    echo l_p1_pol$pv{_ph}$ph{_ps} = $&lp

* FIRST INTERVALS
* Each stage's first rise-to-rise interval after the release and a later one, about 4 ns on,
* and how early its first crossing comes of the steady train extrapolated back
    let d2 = v(d2p)-v(d2n)
    let d2s = v(d2sp)-v(d2sn)
    let d4 = v(d4p)-v(d4n)
    let d8 = v(d8p)-v(d8n)
    let d16c = v(d16p)-v(d16n)
    let d16m = v(d16)-v(vh)
    let d32m = v(d32)-v(vh)
    foreach sig d2 d2s d4 d8 d16c d16m d32m
      if $sig = d2
        let n = 40
      end
      if $sig = d2s
        let n = 40
      end
      if $sig = d4
        let n = 20
      end
      if $sig = d8
        let n = 10
      end
      if $sig = d16c
        let n = 5
      end
      if $sig = d16m
        let n = 5
      end
      if $sig = d32m
        let n = 3
      end
      let n1 = n + 1
      meas tran ra when $sig=0 rise=1 from=tr
      meas tran rb when $sig=0 rise=2 from=tr
      meas tran rm when $sig=0 rise=$&n from=tr
      meas tran rn when $sig=0 rise=$&n1 from=tr
      let first = (rb-ra)*1e12
      let steady = (rn-rm)*1e12
      let step = first - steady
      echo t1_$sig{_pol}$pv{_ps} = $&first
      echo tss_$sig{_pol}$pv{_ps} = $&steady
      echo step_$sig{_pol}$pv{_ps} = $&step

      let m = 2*n + 1
      if $sig = d32m
        let m = 3
      end
      let m2 = m + 2
      meas tran ca when $sig=0 cross=1 from=tr
      meas tran cm when $sig=0 cross=$&m from=tr
      meas tran cn when $sig=0 cross=$&m2 from=tr
      let early = (cm - (m-1)/2*(cn-cm) - ca)*1e12
      echo early_$sig{_pol}$pv{_ps} = $&early
    end
    if lp lt const.lmin
      let const.lmin = lp
    end
    if lp gt const.lmax
      let const.lmax = lp
    end
    if ld lt const.dmin
      let const.dmin = ld
    end
    if ld gt const.dmax
      let const.dmax = ld
    end
    destroy $curplot
  end
end
setplot const
let l_d32_min_ps = dmin
let l_d32_max_ps = dmax
let l_p1_min_ps = lmin
let l_p1_max_ps = lmax
echo "l_d32_min_ps = $&l_d32_min_ps"
echo "l_d32_max_ps = $&l_d32_max_ps"
echo "l_p1_min_ps = $&l_p1_min_ps"
echo "l_p1_max_ps = $&l_p1_max_ps"
quit
.endc
.end
