cml_preset: preset state of the divider chain and the delay from rst falling to its first edges
* div1 - polsw - div2 x3 - c2c - tspc2 from an ideal 19.2 GHz tank (0.5 V a side). From zero
* (uic, supplies ramped in 0.1 ns): preset until 3 ns; the chain runs 3-6 ns (so that polsw
* holds pol) and is preset again from 6 ns, as on standby entry; then rst falls (30 ps edge) at
* 9 ns plus a release phase swept over one VCO cycle in 8 steps (6.5 ps), with pol = 0, and once
* more with pol = 1. While rst is high: the sign of d2, d4, d8, d16 (CML, p minus n) and the
* levels of d16 and d32 (CMOS) are printed (1 = p side high / logic high). Delays are from
* rst's 50 % crossing to the first zero crossing of d2, d4, d8, d16 (CML) and the first
* 50 % crossing of d16 and d32 (CMOS).
.include header.spice
.include cells.spice
.options method=trap
Vcc vcc 0 pwl(0 0 0.1n {vcc})
Vdd vdd 0 pwl(0 0 0.1n {vdd})
Iref 0 vbtr pwl(0 0 0.1n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Evh vh 0 vdd 0 0.5
Vtcm tcm 0 pwl(0 0 0.1n 1.9)
Vtp tp tcm sin(0 0.5 19.2g)
Vtn tn tcm sin(0 -0.5 19.2g)
Vrr rstr 0 pwl(0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9n 1 9.03n 0)
Brst rst 0 V=v(rstr)*v(vdd)
Vpr polr 0 0
Bpol pol 0 V=v(polr)*v(vdd)
X1 tp tn rst d2p d2n vbt vcc 0 div1
X2 d2p d2n pol d2sp d2sn vbt vdd vcc 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vcc 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vcc 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vcc 0 div2 k=7
X6 d16p d16n d16 vbt vdd vcc 0 c2c
X7 d16 rst d32 vdd 0 tspc2
.control
set num_threads=1
* ---- pol = 0, rst falls at 9.0000 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0000n 1 9.0300n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.200n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran s2 find d2 at=8.9500n
meas tran s4 find d4 at=8.9500n
meas tran s8 find d8 at=8.9500n
meas tran s16 find d16c at=8.9500n
meas tran l16 find v(d16) at=8.9500n
meas tran l32 find v(d32) at=8.9500n
meas tran m2 min d2 from=6.5000n to=8.9500n
meas tran x2 max d2 from=6.5000n to=8.9500n
let preset_d2_pol0_ph0 = s2 gt 0
let preset_d4_pol0_ph0 = s4 gt 0
let preset_d8_pol0_ph0 = s8 gt 0
let preset_d16cml_pol0_ph0 = s16 gt 0
let preset_d16_pol0_ph0 = l16 gt 0.6
let preset_d32_pol0_ph0 = l32 gt 0.6
let preset_d2_static_pol0_ph0 = (m2*x2) gt 0
echo "preset_d2_pol0_ph0 = $&preset_d2_pol0_ph0"
echo "preset_d4_pol0_ph0 = $&preset_d4_pol0_ph0"
echo "preset_d8_pol0_ph0 = $&preset_d8_pol0_ph0"
echo "preset_d16cml_pol0_ph0 = $&preset_d16cml_pol0_ph0"
echo "preset_d16_pol0_ph0 = $&preset_d16_pol0_ph0"
echo "preset_d32_pol0_ph0 = $&preset_d32_pol0_ph0"
echo "preset_d2_static_pol0_ph0 = $&preset_d2_static_pol0_ph0"
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph0_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph0_ps = $&rel_d2_pol0_ph0_ps"
let rel_d4_pol0_ph0_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph0_ps = $&rel_d4_pol0_ph0_ps"
let rel_d8_pol0_ph0_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph0_ps = $&rel_d8_pol0_ph0_ps"
let rel_d16cml_pol0_ph0_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph0_ps = $&rel_d16cml_pol0_ph0_ps"
let rel_d16_pol0_ph0_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph0_ps = $&rel_d16_pol0_ph0_ps"
let rel_d32_pol0_ph0_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph0_ps = $&rel_d32_pol0_ph0_ps"
set s32_0 = "$&rel_d32_pol0_ph0_ps"
* ---- pol = 0, rst falls at 9.0065 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0065n 1 9.0365n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.207n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph1_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph1_ps = $&rel_d2_pol0_ph1_ps"
let rel_d4_pol0_ph1_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph1_ps = $&rel_d4_pol0_ph1_ps"
let rel_d8_pol0_ph1_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph1_ps = $&rel_d8_pol0_ph1_ps"
let rel_d16cml_pol0_ph1_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph1_ps = $&rel_d16cml_pol0_ph1_ps"
let rel_d16_pol0_ph1_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph1_ps = $&rel_d16_pol0_ph1_ps"
let rel_d32_pol0_ph1_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph1_ps = $&rel_d32_pol0_ph1_ps"
set s32_1 = "$&rel_d32_pol0_ph1_ps"
* ---- pol = 0, rst falls at 9.0130 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0130n 1 9.0430n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.213n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph2_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph2_ps = $&rel_d2_pol0_ph2_ps"
let rel_d4_pol0_ph2_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph2_ps = $&rel_d4_pol0_ph2_ps"
let rel_d8_pol0_ph2_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph2_ps = $&rel_d8_pol0_ph2_ps"
let rel_d16cml_pol0_ph2_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph2_ps = $&rel_d16cml_pol0_ph2_ps"
let rel_d16_pol0_ph2_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph2_ps = $&rel_d16_pol0_ph2_ps"
let rel_d32_pol0_ph2_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph2_ps = $&rel_d32_pol0_ph2_ps"
set s32_2 = "$&rel_d32_pol0_ph2_ps"
* ---- pol = 0, rst falls at 9.0195 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0195n 1 9.0495n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.220n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph3_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph3_ps = $&rel_d2_pol0_ph3_ps"
let rel_d4_pol0_ph3_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph3_ps = $&rel_d4_pol0_ph3_ps"
let rel_d8_pol0_ph3_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph3_ps = $&rel_d8_pol0_ph3_ps"
let rel_d16cml_pol0_ph3_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph3_ps = $&rel_d16cml_pol0_ph3_ps"
let rel_d16_pol0_ph3_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph3_ps = $&rel_d16_pol0_ph3_ps"
let rel_d32_pol0_ph3_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph3_ps = $&rel_d32_pol0_ph3_ps"
set s32_3 = "$&rel_d32_pol0_ph3_ps"
* ---- pol = 0, rst falls at 9.0260 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0260n 1 9.0560n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.226n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph4_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph4_ps = $&rel_d2_pol0_ph4_ps"
let rel_d4_pol0_ph4_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph4_ps = $&rel_d4_pol0_ph4_ps"
let rel_d8_pol0_ph4_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph4_ps = $&rel_d8_pol0_ph4_ps"
let rel_d16cml_pol0_ph4_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph4_ps = $&rel_d16cml_pol0_ph4_ps"
let rel_d16_pol0_ph4_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph4_ps = $&rel_d16_pol0_ph4_ps"
let rel_d32_pol0_ph4_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph4_ps = $&rel_d32_pol0_ph4_ps"
set s32_4 = "$&rel_d32_pol0_ph4_ps"
* ---- pol = 0, rst falls at 9.0326 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0326n 1 9.0626n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.233n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph5_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph5_ps = $&rel_d2_pol0_ph5_ps"
let rel_d4_pol0_ph5_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph5_ps = $&rel_d4_pol0_ph5_ps"
let rel_d8_pol0_ph5_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph5_ps = $&rel_d8_pol0_ph5_ps"
let rel_d16cml_pol0_ph5_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph5_ps = $&rel_d16cml_pol0_ph5_ps"
let rel_d16_pol0_ph5_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph5_ps = $&rel_d16_pol0_ph5_ps"
let rel_d32_pol0_ph5_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph5_ps = $&rel_d32_pol0_ph5_ps"
set s32_5 = "$&rel_d32_pol0_ph5_ps"
* ---- pol = 0, rst falls at 9.0391 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0391n 1 9.0691n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.239n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph6_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph6_ps = $&rel_d2_pol0_ph6_ps"
let rel_d4_pol0_ph6_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph6_ps = $&rel_d4_pol0_ph6_ps"
let rel_d8_pol0_ph6_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph6_ps = $&rel_d8_pol0_ph6_ps"
let rel_d16cml_pol0_ph6_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph6_ps = $&rel_d16cml_pol0_ph6_ps"
let rel_d16_pol0_ph6_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph6_ps = $&rel_d16_pol0_ph6_ps"
let rel_d32_pol0_ph6_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph6_ps = $&rel_d32_pol0_ph6_ps"
set s32_6 = "$&rel_d32_pol0_ph6_ps"
* ---- pol = 0, rst falls at 9.0456 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0456n 1 9.0756n 0 ]
alter @vpr[dc] = 0
tran 1.042p 12.246n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol0_ph7_ps = (e2-tr)*1e12
echo "rel_d2_pol0_ph7_ps = $&rel_d2_pol0_ph7_ps"
let rel_d4_pol0_ph7_ps = (e4-tr)*1e12
echo "rel_d4_pol0_ph7_ps = $&rel_d4_pol0_ph7_ps"
let rel_d8_pol0_ph7_ps = (e8-tr)*1e12
echo "rel_d8_pol0_ph7_ps = $&rel_d8_pol0_ph7_ps"
let rel_d16cml_pol0_ph7_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol0_ph7_ps = $&rel_d16cml_pol0_ph7_ps"
let rel_d16_pol0_ph7_ps = (e16-tr)*1e12
echo "rel_d16_pol0_ph7_ps = $&rel_d16_pol0_ph7_ps"
let rel_d32_pol0_ph7_ps = (e32-tr)*1e12
echo "rel_d32_pol0_ph7_ps = $&rel_d32_pol0_ph7_ps"
set s32_7 = "$&rel_d32_pol0_ph7_ps"
* ---- pol = 1, rst falls at 9.0000 ns
alter @vrr[pwl] = [ 0 0 0.1n 1 3n 1 3.03n 0 6n 0 6.03n 1 9.0000n 1 9.0300n 0 ]
alter @vpr[dc] = 1
tran 1.042p 12.200n 0 1.042p uic
meas tran tr when v(rstr)=0.5 fall=2
let d2 = v(d2p)-v(d2n)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
meas tran s2 find d2 at=8.9500n
meas tran s4 find d4 at=8.9500n
meas tran s8 find d8 at=8.9500n
meas tran s16 find d16c at=8.9500n
meas tran l16 find v(d16) at=8.9500n
meas tran l32 find v(d32) at=8.9500n
meas tran m2 min d2 from=6.5000n to=8.9500n
meas tran x2 max d2 from=6.5000n to=8.9500n
let preset_d2_pol1_ph0 = s2 gt 0
let preset_d4_pol1_ph0 = s4 gt 0
let preset_d8_pol1_ph0 = s8 gt 0
let preset_d16cml_pol1_ph0 = s16 gt 0
let preset_d16_pol1_ph0 = l16 gt 0.6
let preset_d32_pol1_ph0 = l32 gt 0.6
let preset_d2_static_pol1_ph0 = (m2*x2) gt 0
echo "preset_d2_pol1_ph0 = $&preset_d2_pol1_ph0"
echo "preset_d4_pol1_ph0 = $&preset_d4_pol1_ph0"
echo "preset_d8_pol1_ph0 = $&preset_d8_pol1_ph0"
echo "preset_d16cml_pol1_ph0 = $&preset_d16cml_pol1_ph0"
echo "preset_d16_pol1_ph0 = $&preset_d16_pol1_ph0"
echo "preset_d32_pol1_ph0 = $&preset_d32_pol1_ph0"
echo "preset_d2_static_pol1_ph0 = $&preset_d2_static_pol1_ph0"
meas tran e2 when d2=0 cross=1 from=tr
meas tran e4 when d4=0 cross=1 from=tr
meas tran e8 when d8=0 cross=1 from=tr
meas tran e16c when d16c=0 cross=1 from=tr
meas tran e16 when v(d16)=v(vh) cross=1 from=tr
meas tran e32 when v(d32)=v(vh) cross=1 from=tr
let rel_d2_pol1_ph0_ps = (e2-tr)*1e12
echo "rel_d2_pol1_ph0_ps = $&rel_d2_pol1_ph0_ps"
let rel_d4_pol1_ph0_ps = (e4-tr)*1e12
echo "rel_d4_pol1_ph0_ps = $&rel_d4_pol1_ph0_ps"
let rel_d8_pol1_ph0_ps = (e8-tr)*1e12
echo "rel_d8_pol1_ph0_ps = $&rel_d8_pol1_ph0_ps"
let rel_d16cml_pol1_ph0_ps = (e16c-tr)*1e12
echo "rel_d16cml_pol1_ph0_ps = $&rel_d16cml_pol1_ph0_ps"
let rel_d16_pol1_ph0_ps = (e16-tr)*1e12
echo "rel_d16_pol1_ph0_ps = $&rel_d16_pol1_ph0_ps"
let rel_d32_pol1_ph0_ps = (e32-tr)*1e12
echo "rel_d32_pol1_ph0_ps = $&rel_d32_pol1_ph0_ps"
compose l32 values $s32_0 $s32_1 $s32_2 $s32_3 $s32_4 $s32_5 $s32_6 $s32_7
let rel_d32_min_ps = vecmin(l32)
let rel_d32_max_ps = vecmax(l32)
echo "rel_d32_min_ps = $&rel_d32_min_ps"
echo "rel_d32_max_ps = $&rel_d32_max_ps"
quit
.endc
.end
