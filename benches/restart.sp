restart: DR-3, latency from a V_R edge to the first d32 rise and first p1 fall after release
* The chain div1 - polsw (pol = 0) - div2 x3 (k = 15, 10, 7) - c2c - tspc2 - nov, driven by an
* ideal 19.2 GHz differential sine (common mode 2.0 V, 0.4 V a side) that already runs, all held
* in preset (rst high, rel low) and released by one ideal step. The step follows a V_R falling
* edge (ckdiv counts falling edges) by ckdiv's own vr -> clk_log delay (measured here, run 1)
* plus the logic's clock-to-output delay (150 ps typ, 250 ps slow, 100 ps fast, from the vdd).
* The locked place of that first p1 fall is the next V_R rising mid-crossing, 1667 ps later.
* Run 1: tank still, 80 ns: ckdiv qualifies vr and starts; its delay vr fall -> clk_log rise.
* Runs 2-7: arrangements 1 and 2 (below), tank running from the start at 3 phases (0, 120, 240
* deg) against V_R; the presets settle for 20 ns (pr of the CML stages charges slowly from the
* zero start), then the release after the V_R falling mid-crossing at 21.787 ns. L_d32 and L_p1
* are measured from that crossing.
* Figures: ckdiv_delay_ps, t_logic_ps, l_d32_ps_<arr><phase>, l_p1_ps_<arr><phase> (from the V_R
* crossing), l_step_to_p1_ps_<arr><phase> (from the release step: the chain alone), min/max and
* spread per arrangement, and the error of the first p1 fall against its locked place.
.include header.spice
.include cells.spice
.options method=trap
* supplies and the bias reference ramp up over 2 ns from zero (transients start with uic: the
* divider chain's preset state has no reliable DC operating point at every corner)
Vcc vcc 0 PWL(0 0 2n {vcc})
Vdd vdd 0 PWL(0 0 2n {vdd})
Vddn vddn 0 PWL(0 0 2n {vdd})
Iref 0 vbtr PWL(0 0 2n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0   ; self-heating off: kit VBIC time-step failures
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
* tank: phase ph (deg) and on/off through vamp
Vamp amp 0 0
Vph ph 0 0
Btp tp 0 V=min(time/2n,1)*(2.0 + 0.4*v(amp)*sin(2*pi*19.2e9*time + v(ph)*pi/180))
Btn tn 0 V=min(time/2n,1)*(2.0 - 0.4*v(amp)*sin(2*pi*19.2e9*time + v(ph)*pi/180))
* V_R: 300 MHz, rail to rail, 250 ps edges (about 4.6 V/ns); mid-crossings rising at 0.12 and
* falling at 1.7867 ns, + k x 3.3333 ns
Vvr vr 0 PULSE(0 {vdd} 0 0.24n 0.24n 1.4267n 3.33333n)
* ckdiv cleared by pd to 3 ns, then qualifying vr; every control line ramps with the supplies
Vpd pdc 0 PWL(0 0 2n {vdd} 3n {vdd} 3.02n 0)
Vz z 0 0
Xck vr pdc z clk_log vdd 0 ckdiv
Cclk clk_log 0 5f
* release steps (20 ps): rst1 (div1), rsta (div2 x3, tspc2), rel (nov). Arrangement 1: all on
* the aligned step. Arrangement 2: rsta and rel 2 ns earlier (their inputs are static while div1
* is held), so div1's release alone is the timed event.
Vrst1 rst1 0 PWL(0 0 2n {vdd} 100n {vdd} 100.02n 0)
Vrsta rst 0 PWL(0 0 2n {vdd} 100n {vdd} 100.02n 0)
Vrel rel 0 PWL(0 0 100n 0 100.02n {vdd})
Vpol pol 0 0
X1 tp tn rst1 d2p d2n vbt vcc 0 div1
X2 d2p d2n pol d2sp d2sn vbt vdd vcc 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vcc 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vcc 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vcc 0 div2 k=7
X6 d16p d16n d16 vbt vdd vcc 0 c2c
X7 d16 rst d32 vdd 0 tspc2
Cd32 d32 0 5f                      ; tspc8's d32 input
X8 d32 rel p1 p1b p2a p2b stb vddn 0 nov
Cp1 p1 0 10f
Cp1b p1b 0 10f
Cp2a p2a 0 5f
Cp2b p2b 0 5f
Cstb stb 0 5f
.control
set num_threads=1
* ---- run 1: ckdiv delay ----
tran 5p 80n uic
let vd = v(vdd)[length(time)-1]
let vh = 0.5*vd
meas tran tck when v(clk_log)=$&vh rise=2
let tck0 = tck - 1.78667n
let kk = floor(tck0/3.33333n)
let ckd = tck0 - kk*3.33333n
let ckdiv_delay_ps = ckd*1e12
echo "ckdiv_delay_ps = $&ckdiv_delay_ps"
let tl = 150e-12
if vd < 1.17
  let tl = 250e-12
end
if vd > 1.23
  let tl = 100e-12
end
let t_logic_ps = tl*1e12
echo "t_logic_ps = $&t_logic_ps"
* ---- runs 2-7: release after the V_R falling mid-crossing at 21.787 ns ----
let trel = 21.7867e-9 + ckd + tl
let trel2 = trel + 20e-12
let tea = trel - 2e-9
let tea2 = tea + 20e-12
set trs = "$&trel"
set trs2 = "$&trel2"
set tes = "$&tea"
set tes2 = "$&tea2"
set vds = "$&vd"
set vhs = "$&vh"
setplot const
alter @vrst1[pwl] = [ 0 0 2e-9 $vds $trs $vds $trs2 0 ]
alter vamp dc 1
foreach arr 1 2
  if $arr = 1
    alter @vrsta[pwl] = [ 0 0 2e-9 $vds $trs $vds $trs2 0 ]
    alter @vrel[pwl] = [ 0 0 $trs 0 $trs2 $vds ]
  else
    alter @vrsta[pwl] = [ 0 0 2e-9 $vds $tes $vds $tes2 0 ]
    alter @vrel[pwl] = [ 0 0 $tes 0 $tes2 $vds ]
  end
  let lmin = 1
  let lmax = 0
  let dmin = 1
  let dmax = 0
  foreach phd 0 120 240
    alter vph dc $phd
    tran 1p 25.5n uic
    meas tran ntog16 max v(d16) from=$tes to=$trs
    meas tran ntog16b min v(d16) from=$tes to=$trs
    let held = (ntog16 - ntog16b) lt 0.1
    echo "chain_held_before_release_$arr$phd = $&held"
    meas tran td32 when v(d32)=$vhs rise=1 from=$trs
    meas tran tp1 when v(p1)=$vhs fall=1 from=$trs
    meas tran td2 when v(d2p)=v(d2n) cross=1 from=$trs
    meas tran td16d when v(d16p)=v(d16n) rise=1 from=$trs
    meas tran td16 when v(d16)=$vhs rise=1 from=$trs
    let c_div1 = (td2 - $trs)*1e12
    let c_cml = (td16d - td2)*1e12
    let c_c2c = (td16 - td16d)*1e12
    let c_tspc2 = (td32 - td16)*1e12
    let c_nov = (tp1 - td32)*1e12
    echo "step_to_d2_ps_$arr$phd = $&c_div1"
    echo "d2_to_d16diff_rise_ps_$arr$phd = $&c_cml"
    echo "c2c_d16_rise_ps_$arr$phd = $&c_c2c"
    echo "tspc2_d16_to_d32_ps_$arr$phd = $&c_tspc2"
    echo "nov_d32_to_p1_fall_ps_$arr$phd = $&c_nov"
    let ld = (td32 - 21.7867e-9)*1e12
    let lp = (tp1 - 21.7867e-9)*1e12
    let lc = (tp1 - $trs)*1e12
    echo "l_d32_ps_$arr$phd = $&ld"
    echo "l_p1_ps_$arr$phd = $&lp"
    echo "l_step_to_p1_ps_$arr$phd = $&lc"
    if lp < const.lmin*1e12
      let const.lmin = lp/1e12
    end
    if lp > const.lmax*1e12
      let const.lmax = lp/1e12
    end
    if ld < const.dmin*1e12
      let const.dmin = ld/1e12
    end
    if ld > const.dmax*1e12
      let const.dmax = ld/1e12
    end
    let tend = time[length(time)-1]*1e9
    echo "t_end_ns_$arr$phd = $&tend"
    destroy $curplot
  end
  let l_p1_min_ps = lmin*1e12
  let l_p1_max_ps = lmax*1e12
  let l_d32_min_ps = dmin*1e12
  let l_d32_max_ps = dmax*1e12
  let l_p1_spread_ps = l_p1_max_ps - l_p1_min_ps
  echo "l_d32_min_ps_$arr = $&l_d32_min_ps"
  echo "l_d32_max_ps_$arr = $&l_d32_max_ps"
  echo "l_p1_min_ps_$arr = $&l_p1_min_ps"
  echo "l_p1_max_ps_$arr = $&l_p1_max_ps"
  echo "l_p1_spread_ps_$arr = $&l_p1_spread_ps"
* error of the first p1 fall against its locked place for a release on a V_R falling edge
* (1667 + m x 3333 ps after it; the rising-edge place, m x 3333 ps, is 1667 ps further off)
  let ef_min = l_p1_min_ps - 1666.67 - 3333.33*floor((l_p1_min_ps - 1666.67)/3333.33 + 0.5)
  let ef_max = l_p1_max_ps - 1666.67 - 3333.33*floor((l_p1_max_ps - 1666.67)/3333.33 + 0.5)
  echo "err_falling_release_min_ps_$arr = $&ef_min"
  echo "err_falling_release_max_ps_$arr = $&ef_max"
end
quit
.endc
.end
