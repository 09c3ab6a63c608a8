cmp: decisions, reference ratio, offset over 16 mismatch samples, input capacitance
* MISMATCH
* The kit's mismatch sections draw each device's offsets by agauss. Their device files come
* ahead of the corner header because ngspice keeps the first definition of a subcircuit.
.include sg13g2_moslv_mismatch.lib
.include sg13g2_moslv_mod_mismatch.lib
.include header.spice
.include cells.spice
.options method=trap
.param fr=300e6
.param cx={49*cap_carea+28*40e-18}
.param cm={65.61*cap_carea+32.4*40e-18}
Vac acap 0 {1-cx/cm}
* Supplies ramp from zero in 2 ns: the operating point of 18 latched copies does not converge.
Vdd vdd 0 PWL(0 0 2n {vdd})
Rstb stb0 stb 100
Vstb stb0 0 PULSE(0 {vdd} 1n 30p 30p 0.8n {1/fr})

* DECISIONS
* Four cases: hold_ref high 7 ns after a step of D to D_s, then D ramps through about 0.25 D_s
* (1.7 mV a strobe at 0.4 V); out must fall where D = alpha D_s. D_s = +0.4, -0.4, +0.15 V, then
* +0.3 V at vcm - 0.1 V.
Vdm dm 0 PWL(0 0 5n 0 5.1n 0.4 15n 0.4 15.1n 0.11 55n 0.09 55.1n 0
+ 60n 0 60.1n -0.4 70n -0.4 70.1n -0.11 110n -0.09 110.1n 0
+ 115n 0 115.1n 0.15 125n 0.15 125.1n 0.045 165n 0.03 165.1n 0
+ 170n 0 170.1n 0.3 180n 0.3 180.1n 0.0825 220n 0.0675 250n 0.0675)
Vcs cs 0 PWL(0 0 170n 0 171n -0.1 250n -0.1)
Bva va 0 V={vdd}/2+v(cs)+v(dm)/2
Bvb vb 0 V={vdd}/2+v(cs)-v(dm)/2
Vhr hold_ref 0 PWL(0 0 5n 0 5.05n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd} 67n {vdd} 67.05n 0
+ 115n 0 115.05n {vdd} 122n {vdd} 122.05n 0 170n 0 170.05n {vdd} 177n {vdd} 177.05n 0)
Xc va vb stb hold_ref out ref_sign vdd 0 cmp

* OFFSET
* D_s = 0 is taken at 15 ns, then D ramps from -15 to +15 mV: each sample's out toggles where D
* crosses its offset (0.5 mV a strobe).
Vdmm dmm 0 PWL(0 0 21n 0 21.1n -0.015 231n 0.015 250n 0.015)
Bvam vam 0 V={vdd}/2+v(dmm)/2
Bvbm vbm 0 V={vdd}/2-v(dmm)/2
Vhrm hrm 0 PWL(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 250n 0)
Xm1 vam vbm stb hrm om1 rm1 vdd 0 cmp
Xm2 vam vbm stb hrm om2 rm2 vdd 0 cmp
Xm3 vam vbm stb hrm om3 rm3 vdd 0 cmp
Xm4 vam vbm stb hrm om4 rm4 vdd 0 cmp
Xm5 vam vbm stb hrm om5 rm5 vdd 0 cmp
Xm6 vam vbm stb hrm om6 rm6 vdd 0 cmp
Xm7 vam vbm stb hrm om7 rm7 vdd 0 cmp
Xm8 vam vbm stb hrm om8 rm8 vdd 0 cmp
Xm9 vam vbm stb hrm om9 rm9 vdd 0 cmp
Xm10 vam vbm stb hrm om10 rm10 vdd 0 cmp
Xm11 vam vbm stb hrm om11 rm11 vdd 0 cmp
Xm12 vam vbm stb hrm om12 rm12 vdd 0 cmp
Xm13 vam vbm stb hrm om13 rm13 vdd 0 cmp
Xm14 vam vbm stb hrm om14 rm14 vdd 0 cmp
Xm15 vam vbm stb hrm om15 rm15 vdd 0 cmp
Xm16 vam vbm stb hrm om16 rm16 vdd 0 cmp

* INPUT CAPACITANCE
* va of a third copy ramps 0.4 to 0.8 V and back at 40 mV/ns; hold_ref high to 125 ns, then low.
Vcva cva 0 PWL(0 0.4 20n 0.4 30n 0.8 40n 0.4 50n 0.8 60n 0.4 140n 0.4 150n 0.8 160n 0.4 170n 0.8 180n 0.4)
Vcvb cvb 0 0.6
Vchr chr 0 PWL(0 0 2n 0 2.05n {vdd} 125n {vdd} 125.05n 0)
Xcap cva cvb 0 chr co crs vdd 0 cmp

.control
set num_threads=1
save v(acap) v(out) v(ref_sign) v(dm) v(dmm) v(stb) i(vdd) i(vcva) v(om1) v(om2) v(om3) v(om4) v(om5) v(om6) v(om7) v(om8) v(om9) v(om10) v(om11) v(om12) v(om13) v(om14) v(om15) v(om16)
tran 10p 250n 0 10p uic
meas tran tx1 when v(out)=0.6 fall=last from=16n to=55n
meas tran tx2 when v(out)=0.6 fall=last from=71n to=110n
meas tran tx3 when v(out)=0.6 fall=last from=126n to=165n
meas tran tx4 when v(out)=0.6 fall=last from=181n to=220n
meas tran dx1 find v(dm) at=tx1
meas tran dx2 find v(dm) at=tx2
meas tran dx3 find v(dm) at=tx3
meas tran dx4 find v(dm) at=tx4
let a1 = dx1 / 0.4
let a2 = dx2 / (-0.4)
let a3 = dx3 / 0.15
let a4 = dx4 / 0.3
let aoff = (a1 - a2) * 0.2 * 1000
meas tran o1 find v(out) at=17n
meas tran r1 find v(ref_sign) at=17n
meas tran e1 find v(out) at=54n
meas tran o2 find v(out) at=72n
meas tran r2 find v(ref_sign) at=72n
meas tran e2 find v(out) at=109n
meas tran o3 find v(out) at=127n
meas tran r3 find v(ref_sign) at=127n
meas tran e3 find v(out) at=164n
meas tran o4 find v(out) at=182n
meas tran r4 find v(ref_sign) at=182n
meas tran e4 find v(out) at=219n
let nerr = (o1<0.6)+(r1<0.6)+(e1>0.6)+(o2<0.6)+(r2>0.6)+(e2>0.6)+(o3<0.6)+(r3<0.6)+(e3>0.6)+(o4<0.6)+(r4<0.6)+(e4>0.6)
meas tran iav avg i(Vdd) from=20n to=230n
let iua = -iav * 1e6 / 18
let tend = time[length(time)-1] * 1e9
meas tran acap find v(acap) at=1n
echo "alpha_cap = $&acap"
echo "alpha_pos_400mv = $&a1"
echo "alpha_neg_400mv = $&a2"
echo "alpha_pos_150mv = $&a3"
echo "alpha_cm_minus100mv = $&a4"
echo "sys_offset_mv = $&aoff"
echo "decision_errors = $&nerr"
echo "i_ua_per_copy = $&iua"
echo "t_end_ns = $&tend"

let os = vector(16)
meas tran tm1 when v(om1)=0.6 cross=last from=22n to=235n
meas tran dm1 find v(dmm) at=tm1
let os[0] = dm1 * 1000
meas tran tm2 when v(om2)=0.6 cross=last from=22n to=235n
meas tran dm2 find v(dmm) at=tm2
let os[1] = dm2 * 1000
meas tran tm3 when v(om3)=0.6 cross=last from=22n to=235n
meas tran dm3 find v(dmm) at=tm3
let os[2] = dm3 * 1000
meas tran tm4 when v(om4)=0.6 cross=last from=22n to=235n
meas tran dm4 find v(dmm) at=tm4
let os[3] = dm4 * 1000
meas tran tm5 when v(om5)=0.6 cross=last from=22n to=235n
meas tran dm5 find v(dmm) at=tm5
let os[4] = dm5 * 1000
meas tran tm6 when v(om6)=0.6 cross=last from=22n to=235n
meas tran dm6 find v(dmm) at=tm6
let os[5] = dm6 * 1000
meas tran tm7 when v(om7)=0.6 cross=last from=22n to=235n
meas tran dm7 find v(dmm) at=tm7
let os[6] = dm7 * 1000
meas tran tm8 when v(om8)=0.6 cross=last from=22n to=235n
meas tran dm8 find v(dmm) at=tm8
let os[7] = dm8 * 1000
meas tran tm9 when v(om9)=0.6 cross=last from=22n to=235n
meas tran dm9 find v(dmm) at=tm9
let os[8] = dm9 * 1000
meas tran tm10 when v(om10)=0.6 cross=last from=22n to=235n
meas tran dm10 find v(dmm) at=tm10
let os[9] = dm10 * 1000
meas tran tm11 when v(om11)=0.6 cross=last from=22n to=235n
meas tran dm11 find v(dmm) at=tm11
let os[10] = dm11 * 1000
meas tran tm12 when v(om12)=0.6 cross=last from=22n to=235n
meas tran dm12 find v(dmm) at=tm12
let os[11] = dm12 * 1000
meas tran tm13 when v(om13)=0.6 cross=last from=22n to=235n
meas tran dm13 find v(dmm) at=tm13
let os[12] = dm13 * 1000
meas tran tm14 when v(om14)=0.6 cross=last from=22n to=235n
meas tran dm14 find v(dmm) at=tm14
let os[13] = dm14 * 1000
meas tran tm15 when v(om15)=0.6 cross=last from=22n to=235n
meas tran dm15 find v(dmm) at=tm15
let os[14] = dm15 * 1000
meas tran tm16 when v(om16)=0.6 cross=last from=22n to=235n
meas tran dm16 find v(dmm) at=tm16
let os[15] = dm16 * 1000
let om = mean(os)
let osd = sqrt(mean((os - om)^2) * 16 / 15)
let o3s = 3 * osd
let omax = vecmax(abs(os))
echo "offset_mean_mv = $&om"
echo "offset_sigma_mv = $&osd"
echo "offset_3sigma_mv = $&o3s"
echo "offset_max_abs_mv = $&omax"

* input capacitance: mean |i| over the rising legs, over 40 mV/ns
meas tran ih1 avg i(Vcva) from=21n to=29n
meas tran ih2 avg i(Vcva) from=41n to=49n
meas tran il1 avg i(Vcva) from=141n to=149n
meas tran il2 avg i(Vcva) from=161n to=169n
let ch = abs(ih1 + ih2) / 2 / 4e7 * 1e15
let cl = abs(il1 + il2) / 2 / 4e7 * 1e15
echo "cin_hold_ref_high_ff = $&ch"
echo "cin_hold_ref_low_ff = $&cl"
quit
.endc
.end
