cmp: decisions, reference ratio alpha and current, with a 300 MHz strobe
* va = vcm + D/2, vb = vcm - D/2 from ideal sources. Four cases, each: hold_ref high 20 ns
* around a step of D to D_s, hold_ref falls (reference taken), then D drops near alpha D_s and
* ramps slowly through it; out must fall where D = alpha D_s.
*   1: D_s = +0.4 V      2: D_s = -0.4 V      3: D_s = +0.15 V      4: D_s = +0.3 V at vcm - 0.1 V
* Checks (decision_errors counts misses): right after each hold_ref fall out = 1 and
* ref_sign = sign(D_s); at the end of each ramp out = 0.
* alpha_cap = 1 - Cx/Cm from the drawn cmim sizes at this corner; sys_offset from the
* asymmetry of cases 1 and 2 (no mismatch in this run).
.include header.spice
.include cells.spice
.param fr=300e6
.param cx={49*cap_carea+28*40e-18}
.param cm={65.61*cap_carea+32.4*40e-18}
Vac acap 0 {1-cx/cm}
Vdd vdd 0 {vdd}
Vdm dm 0 PWL(0 0 10n 0 10.1n 0.4 30n 0.4 30.1n 0.13 150n 0.07 150.1n 0
+ 165n 0 165.1n -0.4 185n -0.4 185.1n -0.13 305n -0.07 305.1n 0
+ 320n 0 320.1n 0.15 340n 0.15 340.1n 0.055 460n 0.02 460.1n 0
+ 475n 0 475.1n 0.3 495n 0.3 495.1n 0.1 615n 0.05 620n 0.05)
Vcs cs 0 PWL(0 0 465n 0 466n -0.1 620n -0.1)
Bva va 0 V={vdd}/2+v(cs)+v(dm)/2
Bvb vb 0 V={vdd}/2+v(cs)-v(dm)/2
Vstb stb 0 PULSE(0 {vdd} 1n 30p 30p 0.8n {1/fr})
Vhr hold_ref 0 PWL(0 0 5n 0 5.05n {vdd} 25n {vdd} 25.05n 0 160n 0 160.05n {vdd} 180n {vdd} 180.05n 0
+ 315n 0 315.05n {vdd} 335n {vdd} 335.05n 0 470n 0 470.05n {vdd} 490n {vdd} 490.05n 0)
Xc va vb stb hold_ref out ref_sign vdd 0 cmp
.options method=trap
.control
set num_threads=1
tran 5p 620n 0 5p
meas tran tx1 when v(out)=0.6 fall=last from=26n to=150n
meas tran tx2 when v(out)=0.6 fall=last from=181n to=305n
meas tran tx3 when v(out)=0.6 fall=last from=336n to=460n
meas tran tx4 when v(out)=0.6 fall=last from=491n to=615n
meas tran dx1 find v(dm) at=tx1
meas tran dx2 find v(dm) at=tx2
meas tran dx3 find v(dm) at=tx3
meas tran dx4 find v(dm) at=tx4
let a1=dx1/0.4
let a2=dx2/(-0.4)
let a3=dx3/0.15
let a4=dx4/0.3
meas tran acap find v(acap) at=1n
let aoff=(a1-a2)*0.2*1000
* checks: [time, signal, expected]
meas tran o1 find v(out) at=29n
meas tran r1 find v(ref_sign) at=29n
meas tran e1 find v(out) at=149n
meas tran o2 find v(out) at=184n
meas tran r2 find v(ref_sign) at=184n
meas tran e2 find v(out) at=304n
meas tran o3 find v(out) at=339n
meas tran r3 find v(ref_sign) at=339n
meas tran e3 find v(out) at=459n
meas tran o4 find v(out) at=494n
meas tran r4 find v(ref_sign) at=494n
meas tran e4 find v(out) at=614n
let nerr=(o1<0.6)+(r1<0.6)+(e1>0.6)+(o2<0.6)+(r2>0.6)+(e2>0.6)+(o3<0.6)+(r3<0.6)+(e3>0.6)+(o4<0.6)+(r4<0.6)+(e4>0.6)
meas tran iav avg i(Vdd) from=40n to=140n
let iua=-iav*1e6
meas tran tend when v(stb)=0.6 rise=last
echo "alpha_cap = $&acap"
echo "alpha_pos_400mv = $&a1"
echo "alpha_neg_400mv = $&a2"
echo "alpha_pos_150mv = $&a3"
echo "alpha_cm_minus100mv = $&a4"
echo "sys_offset_mv = $&aoff"
echo "decision_errors = $&nerr"
echo "i_ua = $&iua"
echo "t_end_ns = $&tend"
quit
.endc
.end
