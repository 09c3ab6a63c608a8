pol_retime: the trim step lands on the C2 sample after the strobe fall that takes pol, for eight arrivals over a reference period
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

* RST, REL, POL AND HOLD_REF DRIVERS
* rst falls 0.2 ns after a V_R edge (ckdiv and the logic); rel rises with it. pol toggles at
* 20 ns and every 7.083 ns after, so its arrival walks over a reference period in eight steps.
Vrr rstr 0 pwl(0 1 11.987n 1 12.017n 0)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMc1 rel rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMc2 rel rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Vpr polr0 0 pwl(0 0 2e-08 0 2.003e-08 1 2.70833e-08 1 2.71133e-08 0 3.41667e-08 0 3.41967e-08 1 4.125e-08 1 4.128e-08 0 4.83333e-08 0 4.83633e-08 1 5.54167e-08 1 5.54467e-08 0 6.25e-08 0 6.253e-08 1 6.95834e-08 1 6.96134e-08 0)
Bpi poli 0 V=(1-v(polr0))*v(vdd)
XMp1 pol poli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMp2 pol poli 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Vhr hold_ref 0 0

* CHAIN, PHASES, DETECTOR AND COMPARATOR
X1 tp tn rst d2p d2n vbt vbr vcc 0 div1
X2 d2p d2n polr rst d2sp d2sn vbt vbr vdd vcc 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vbr vcc 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vbr vcc 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vbr vcc 0 div2 k=7
X6 d16p d16n d16 vbt vdd vcc 0 c2c
X7 d16 rst d32 vdd 0 tspc2
Cd32 d32 0 5f                                    ; tspc8
X8 d32 rel p1 p1x p1b p1bx p2a p2b stb vdd 0 nov
X9 vr p1 p1x p1b p1bx p2a p2b va vb vdd 0 dspd
X10 va vb stb pol hold_ref 0 cmpo ref_sign polr vdd 0 cmp

.control
set num_threads=1
tran 1.042p 76n 0 1.042p uic
let tend = time[length(time)-1]*1e9
echo t_end_ns = $&tend
let t32 = 1/600e6
let vth = 0.5*v(vdd)[length(time)-1]

* EACH ARRIVAL
* tp: polr's change; ts: the strobe fall before it, which took pol; ea the d32 rise before ts (a
* C1 sample), eb and ec the two after it, ez the one before ea. The step must lengthen ea to eb
* by a VCO cycle and leave its neighbours at one period, and p2b must follow eb (a C2 sample).
* An arrival within 0.2 ns of the strobe's fall is outside the logic's timing (its flops may take
* pol late), so it is printed and counted but not judged.
set ok = 1
let nap = 0
let smin = 1e3
let smax = -1e3
let lmin = 1e6
foreach m 0 1 2 3 4 5 6 7
  let ta = 20e-9 + $m*(6.66667e-9 + 0.416667e-9) + 15e-12
  meas tran tp when v(polr)=$&vth cross=1 from=$&ta
  let tx = tp - 1.5e-9
  meas tran ts when v(stb)=$&vth fall=last from=$&tx to=$&tp
  let tb = ts - 1.4e-9
  meas tran ea when v(d32)=$&vth rise=1 from=$&tb
  let tz = ea - 2.5e-9
  meas tran ez when v(d32)=$&vth rise=1 from=$&tz
  meas tran eb when v(d32)=$&vth rise=2 from=$&tb
  meas tran ec when v(d32)=$&vth rise=3 from=$&tb
  meas tran tq when v(p2b)=$&vth rise=1 from=$&eb
  let s0 = (ea - ez - t32)*1e12
  let s1 = (eb - ea - t32)*1e12
  let s2 = (ec - eb - t32)*1e12
  let arr = (ta - 15e-12 - ts)*1e12
  let lead = (eb - tp)*1e12
  let c2 = (tq - eb)*1e12
  echo arrival_$m{_ps} = $&arr
  echo step_$m{_ps} = $&s1
  echo lead_$m{_ps} = $&lead
  if abs(arr) lt 200
    let nap = nap + 1
  else
    if abs(s1 - 52.083) gt 10
      set ok = 0
    end
    if abs(s0) gt 10
      set ok = 0
    end
    if abs(s2) gt 10
      set ok = 0
    end
    if c2 gt 1200
      set ok = 0
    end
    if s1 lt smin
      let smin = s1
    end
    if s1 gt smax
      let smax = s1
    end
    if lead lt lmin
      let lmin = lead
    end
  end
end
echo "step_min_ps = $&smin"
echo "step_max_ps = $&smax"
echo "polr_lead_min_ps = $&lmin"
echo "aperture_arrivals = $&nap"
echo "lands_on_c2 = $ok"
quit
.endc
.end
