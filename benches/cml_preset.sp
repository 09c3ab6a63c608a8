cml_preset: the divider chain from zero into its preset, released, and preset again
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
* Running from the start, its amplitude and common mode rising with the supplies
Btp tps 0 V=min(time/10n,1)*(1.9 + 0.5*sin(2*pi*19.2e9*time))
Btn tns 0 V=min(time/10n,1)*(1.9 - 0.5*sin(2*pi*19.2e9*time))
Rtp tps tp 50
Rtn tns tn 50

* RST AND POL DRIVERS
* rst high from the start, low from 12 ns, high again from 15 ns (standby entry); pr takes
* about 3 ns to come back over the clock at fast
Vrr rstr 0 pwl(0 1 12n 1 12.03n 0 15n 0 15.03n 1)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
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
Cd32 d32 0 25f                                   ; nov and tspc8

.control
set num_threads=1
set allok = 1
foreach pv 0 1
  alter vpr dc $pv
  tran 1.042p 19.1n 0 1.042p uic
  let tend = time[length(time)-1]*1e9
  echo "t_end_ns_pol$pv = $&tend"
  let d2 = v(d2p)-v(d2n)
  let d2s = v(d2sp)-v(d2sn)
  let polq = v(x2.qlp)-v(x2.qln)
  let d4 = v(d4p)-v(d4n)
  let d8 = v(d8p)-v(d8n)
  let d16c = v(d16p)-v(d16n)

* STATE IN PRESET
* After the ramp (11-11.9 ns) and after re-entry (18.1-19 ns): each CML signal's sign
* (1 = p side high, 0 = n side high, -1 = moving or under 0.2 V) and d16, d32 (1 = high)
  foreach win 1 2
    if $win = 1
      let ta = 11n
    else
      let ta = 18.1n
    end
    let tb = ta + 0.9n
    foreach sig d2 d2s polq d4 d8 d16c
      meas tran lo min $sig from=$&ta to=$&tb
      meas tran hi max $sig from=$&ta to=$&tb
      let st = -1
      if lo gt 0.2
        let st = 1
      end
      if hi lt -0.2
        let st = 0
      end
      if st lt 0
        set allok = 0
      end
      echo preset_$sig{_pol}$pv{_}$win = $&st
    end
    meas tran l16 find v(d16) at=$&tb
    meas tran l32 find v(d32) at=$&tb
    let s16 = l16 gt 0.6
    let s32 = l32 gt 0.6
    echo preset_d16_pol$pv{_}$win = $&s16
    echo preset_d32_pol$pv{_}$win = $&s32
    meas tran prv find v(x3.pr) at=$&tb
    meas tran psv find v(x2.ps) at=$&tb
    echo pr_preset_v_pol$pv{_}$win = $&prv
    echo ps_preset_v_pol$pv{_}$win = $&psv
  end
  meas tran prr find v(x3.pr) at=14.9n
  meas tran psr find v(x2.ps) at=14.9n
  echo "pr_released_v_pol$pv = $&prr"
  echo "ps_released_v_pol$pv = $&psr"

* RELEASE
* From rst's mid-crossing to the first zero crossing of each CML stage and of d16, d32
  meas tran tr when v(rst)=v(vh) fall=1 from=11n
  meas tran e2 when d2=0 cross=1 from=tr
  meas tran e2s when d2s=0 cross=1 from=tr
  meas tran e4 when d4=0 cross=1 from=tr
  meas tran e8 when d8=0 cross=1 from=tr
  meas tran e16c when d16c=0 cross=1 from=tr
  meas tran e16 when v(d16)=v(vh) cross=1 from=tr
  meas tran e32 when v(d32)=v(vh) rise=1 from=tr
  foreach sig e2 e2s e4 e8 e16c e16 e32
    let l = ($sig - tr)*1e12
    echo rel_$sig{_pol}$pv{_ps} = $&l
  end
  destroy $curplot
end
echo "preset_defined = $allok"
quit
.endc
.end
