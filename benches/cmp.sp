cmp: decisions, reference ratio, offset over 16 mismatch samples, input capacitance, strobe window
* MISMATCH
* The kit's mismatch sections draw each device's offsets by agauss. Their device files come
* ahead of the corner header because ngspice keeps the first definition of a subcircuit.
.include sg13g2_moslv_mismatch.lib
.include sg13g2_moslv_mod_mismatch.lib
.include header.spice
.include cells.spice
.options method=trap
.param fr=300e6
.param cx={1.4161*cap_carea+4.76*40e-18}
.param cm={5.6169*cap_carea+9.48*40e-18}
Vac acap 0 {(cm-cx)/(cm+cx)}
* Supplies ramp from zero in 2 ns: the operating point of 19 latched copies does not converge.
Vdd vdd 0 PWL(0 0 2n {vdd})
Rstb stb0 stb 100
Vstb stb0 0 PULSE(0 {vdd} 1n 30p 30p 0.8n {1/fr})

* DECISIONS
* Four cases: hold_ref high 7 ns after a step of D to D_s, then 13 ns after hold_ref falls D
* ramps from 0.55 to 0.35 D_s (8.9 mV a strobe at 0.4 V); out must fall where D = alpha D_s.
* Each reference is taken on the second strobe after the strobe fall that takes hold_ref (21.0,
* 74.3, 131.0 and 184.3 ns), and out and ref_sign are read before the fourth.
* D_s = +0.4, -0.4, +0.15 V, then +0.3 V at vcm - 0.1 V.
Vdm dm 0 PWL(0 0 5n 0 5.1n 0.4 25n 0.4 25.1n 0.22 55n 0.14 55.1n 0
+ 60n 0 60.1n -0.4 80n -0.4 80.1n -0.22 110n -0.14 110.1n 0
+ 115n 0 115.1n 0.15 135n 0.15 135.1n 0.0825 165n 0.0525 165.1n 0
+ 170n 0 170.1n 0.3 190n 0.3 190.1n 0.165 220n 0.105 250n 0.105)
Vcs cs 0 PWL(0 0 170n 0 171n -0.1 250n -0.1)
Bva va 0 V={vdd}/2+v(cs)+v(dm)/2
Bvb vb 0 V={vdd}/2+v(cs)-v(dm)/2
Vhr hold_ref 0 PWL(0 0 5n 0 5.05n {vdd} 12n {vdd} 12.05n 0 60n 0 60.05n {vdd} 67n {vdd} 67.05n 0
+ 115n 0 115.05n {vdd} 122n {vdd} 122.05n 0 170n 0 170.05n {vdd} 177n {vdd} 177.05n 0)
Vpol pol 0 0
Xc va vb stb pol hold_ref 0 out ref_sign polc vdd 0 cmp

* OFFSET
* D_s = 0 is taken at 17.7 ns, then D ramps from -15 to +15 mV: each sample's out toggles where
* D crosses its offset (0.5 mV a strobe). The samples run at typ only, to keep the slow and fast runs
* short; elsewhere their outputs are tied low and no offset is printed.
Vdmm dmm 0 PWL(0 0 21n 0 21.1n -0.015 231n 0.015 250n 0.015)
Bvam vam 0 V={vdd}/2+v(dmm)/2
Bvbm vbm 0 V={vdd}/2-v(dmm)/2
Vhrm hrm 0 PWL(0 0 5n 0 5.05n {vdd} 11n {vdd} 11.05n 0 250n 0)
.if (vdd == 1.2)
Vmf mflag 0 1
Xm1 vam vbm stb pol hrm 0 om1 rm1 pm1 vdd 0 cmp
Xm2 vam vbm stb pol hrm 0 om2 rm2 pm2 vdd 0 cmp
Xm3 vam vbm stb pol hrm 0 om3 rm3 pm3 vdd 0 cmp
Xm4 vam vbm stb pol hrm 0 om4 rm4 pm4 vdd 0 cmp
Xm5 vam vbm stb pol hrm 0 om5 rm5 pm5 vdd 0 cmp
Xm6 vam vbm stb pol hrm 0 om6 rm6 pm6 vdd 0 cmp
Xm7 vam vbm stb pol hrm 0 om7 rm7 pm7 vdd 0 cmp
Xm8 vam vbm stb pol hrm 0 om8 rm8 pm8 vdd 0 cmp
Xm9 vam vbm stb pol hrm 0 om9 rm9 pm9 vdd 0 cmp
Xm10 vam vbm stb pol hrm 0 om10 rm10 pm10 vdd 0 cmp
Xm11 vam vbm stb pol hrm 0 om11 rm11 pm11 vdd 0 cmp
Xm12 vam vbm stb pol hrm 0 om12 rm12 pm12 vdd 0 cmp
Xm13 vam vbm stb pol hrm 0 om13 rm13 pm13 vdd 0 cmp
Xm14 vam vbm stb pol hrm 0 om14 rm14 pm14 vdd 0 cmp
Xm15 vam vbm stb pol hrm 0 om15 rm15 pm15 vdd 0 cmp
Xm16 vam vbm stb pol hrm 0 om16 rm16 pm16 vdd 0 cmp
.else
Vmf mflag 0 0
Rom1 om1 0 1k
Rom2 om2 0 1k
Rom3 om3 0 1k
Rom4 om4 0 1k
Rom5 om5 0 1k
Rom6 om6 0 1k
Rom7 om7 0 1k
Rom8 om8 0 1k
Rom9 om9 0 1k
Rom10 om10 0 1k
Rom11 om11 0 1k
Rom12 om12 0 1k
Rom13 om13 0 1k
Rom14 om14 0 1k
Rom15 om15 0 1k
Rom16 om16 0 1k
.endif

* STANDBY
* A copy in pd from the start on its own supply; its strobes stop at 22 ns, as the dividers stop
* in standby. Its current is read over the last 50 ns, its out and ref_sign at the end.
Vds vds 0 PWL(0 0 2n {vdd})
Rsts sts0 sts 100
Vsts sts0 0 PULSE(0 {vdd} 1n 30p 30p 0.8n {1/fr} 7)
Xs va vb sts pol hold_ref vds os rss pols vds 0 cmp

* INPUT CAPACITANCE
* va of one copy and vb of another ramp 0.4 to 0.8 V and back at 40 mV/ns, the other input at
* 0.6 V; hold_ref is high to 125 ns (taking D_s = 0 at 0.6 V), then low.
Vcva cva 0 PWL(0 0.6 20n 0.6 25n 0.4 35n 0.8 45n 0.4 55n 0.8 60n 0.6
+ 140n 0.6 145n 0.4 155n 0.8 165n 0.4 175n 0.8 180n 0.6)
Vcvb cvb 0 PWL(0 0.6 20n 0.6 25n 0.4 35n 0.8 45n 0.4 55n 0.8 60n 0.6
+ 140n 0.6 145n 0.4 155n 0.8 165n 0.4 175n 0.8 180n 0.6)
Vcmid cmid 0 0.6
Vchr chr 0 PWL(0 0 2n 0 2.05n {vdd} 125n {vdd} 125.05n 0)
Xcapa cva cmid stb pol chr 0 coa crsa pca vdd 0 cmp
Xcapb cmid cvb stb pol chr 0 cob crsb pcb vdd 0 cmp

* STROBE WINDOW
* pol and hold_ref fall together at 40.5 ns and are taken on the strobe's fall at 41.8 ns.
* Counting strobes from there, D is 0.2 V at the first, 0.5 V at the second (the reference),
* 0.7, then 0.19 at the fourth and fifth, 0.27 at the sixth and seventh, -0.3 at the eighth and
* 0.6 after it. hold_ref rises 26.7 ns after it fell (two logic cycles). With the reference from
* the second strobe, out reads 0 after the fifth, 1 after the seventh and keeps the eighth's 0;
* a reference from the first or third strobe, or a window a strobe early or late, reads
* otherwise. ref_sign comes from the third (1).
Vdw dw 0 PWL(0 0 30n 0 30.1n 0.2 46n 0.2 46.05n 0.5 49.33n 0.5 49.38n 0.7 52.67n 0.7 52.72n 0.19
+ 59.33n 0.19 59.38n 0.27 65.4n 0.27 65.45n -0.3 68.7n -0.3 68.75n 0.6 250n 0.6)
Bvaw vaw 0 V={vdd}/2+v(dw)/2
Bvbw vbw 0 V={vdd}/2-v(dw)/2
Vhw hw 0 PWL(0 0 2.05n 0 2.1n {vdd} 40.5n {vdd} 40.55n 0 67.17n 0 67.22n {vdd})
Vpw pw 0 PWL(0 0 40.5n 0 40.55n {vdd})
Xw vaw vbw stb pw hw 0 outw rsw polw vdd 0 cmp
Cpw polw 0 10f                                           ; polsw's inputs (Cw_polr is the wire)

.control
set num_threads=1
save i(vds) v(os) v(rss) v(mflag) v(outw) v(rsw) v(polw) v(xc.la) v(xc.lb) v(acap) v(out) v(ref_sign) v(dm) v(dmm) v(stb) i(vdd) i(vcva) i(vcvb) v(om1) v(om2) v(om3) v(om4) v(om5) v(om6) v(om7) v(om8) v(om9) v(om10) v(om11) v(om12) v(om13) v(om14) v(om15) v(om16)
tran 20p 250n 0 20p uic
meas tran tx1 when v(out)=0.6 fall=last from=26n to=55n
meas tran tx2 when v(out)=0.6 fall=last from=81n to=110n
meas tran tx3 when v(out)=0.6 fall=last from=136n to=165n
meas tran tx4 when v(out)=0.6 fall=last from=191n to=220n
meas tran dx1 find v(dm) at=tx1
meas tran dx2 find v(dm) at=tx2
meas tran dx3 find v(dm) at=tx3
meas tran dx4 find v(dm) at=tx4
let a1 = dx1 / 0.4
let a2 = dx2 / (-0.4)
let a3 = dx3 / 0.15
let a4 = dx4 / 0.3
let aoff = (a1 - a2) * 0.2 * 1000
let adec = (dx1 - dx2) / 0.8
meas tran o1 find v(out) at=27.5n
meas tran r1 find v(ref_sign) at=27.5n
meas tran e1 find v(out) at=54n
meas tran o2 find v(out) at=80.9n
meas tran r2 find v(ref_sign) at=80.9n
meas tran e2 find v(out) at=109n
meas tran o3 find v(out) at=137.5n
meas tran r3 find v(ref_sign) at=137.5n
meas tran e3 find v(out) at=164n
meas tran o4 find v(out) at=190.9n
meas tran r4 find v(ref_sign) at=190.9n
meas tran e4 find v(out) at=219n
let nerr = (o1 lt 0.6)+(r1 lt 0.6)+(e1 gt 0.6)+(o2 lt 0.6)+(r2 gt 0.6)+(e2 gt 0.6)+(o3 lt 0.6)+(r3 lt 0.6)+(e3 gt 0.6)+(o4 lt 0.6)+(r4 lt 0.6)+(e4 gt 0.6)
meas tran iav avg i(Vdd) from=20n to=230n
meas tran mf find v(mflag) at=1n
let copies = 4 + 16 * mf
let iua = -iav * 1e6 / copies
let tend = time[length(time)-1] * 1e9
meas tran acap find v(acap) at=1n
echo "alpha_cap = $&acap"
echo "alpha_decisions = $&adec"
echo "alpha_pos_400mv = $&a1"
echo "alpha_neg_400mv = $&a2"
echo "alpha_pos_150mv = $&a3"
echo "alpha_cm_minus100mv = $&a4"
echo "sys_offset_mv = $&aoff"
echo "decision_errors = $&nerr"
meas tran isb avg i(Vds) from=200n to=250n
meas tran osb find v(os) at=249n
meas tran rsb find v(rss) at=249n
let isbu = -isb * 1e6
echo "standby_ua = $&isbu"
echo "standby_out_v = $&osb"
echo "standby_ref_sign_v = $&rsb"
echo "i_ua_per_copy = $&iua"
echo "t_end_ns = $&tend"

* strobe window
meas tran ow5 find v(outw) at=60.9n
meas tran ow7 find v(outw) at=67.5n
meas tran ow8 find v(outw) at=70.9n
meas tran owe find v(outw) at=100n
meas tran rw find v(rsw) at=60.9n
meas tran tsf when v(stb)=0.6 fall=1 from=41.5n
meas tran tpr when v(polw)=0.6 rise=1 from=41n
meas tran pwl find v(polw) at=41.7n
let werr = (ow5 gt 0.6)+(ow7 lt 0.6)+(ow8 gt 0.6)+(owe gt 0.6)+(rw lt 0.6)+(pwl gt 0.6)
let dpol = (tpr - tsf)*1e12
echo "window_errors = $&werr"
echo "polr_delay_ps = $&dpol"

if mf > 0.5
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
end

* input capacitance: mean current over the rising legs, over 40 mV/ns
meas tran iah1 avg i(Vcva) from=26n to=34n
meas tran iah2 avg i(Vcva) from=46n to=54n
meas tran ial1 avg i(Vcva) from=146n to=154n
meas tran ial2 avg i(Vcva) from=166n to=174n
meas tran ibh1 avg i(Vcvb) from=26n to=34n
meas tran ibh2 avg i(Vcvb) from=46n to=54n
meas tran ibl1 avg i(Vcvb) from=146n to=154n
meas tran ibl2 avg i(Vcvb) from=166n to=174n
let cah = abs(iah1 + iah2) / 2 / 4e7 * 1e15
let cal = abs(ial1 + ial2) / 2 / 4e7 * 1e15
let cbh = abs(ibh1 + ibh2) / 2 / 4e7 * 1e15
let cbl = abs(ibl1 + ibl2) / 2 / 4e7 * 1e15
echo "cin_va_hold_ref_high_ff = $&cah"
echo "cin_va_hold_ref_low_ff = $&cal"
echo "cin_vb_hold_ref_high_ff = $&cbh"
echo "cin_vb_hold_ref_low_ff = $&cbl"

* decision time: strobe (0.6 V) to the latch outputs 0.6 V apart, at D - alpha D_s of about
* +39 mV (strobe at 27.7 ns) and -23 mV (51 ns)
let dl = abs(v(xc.la) - v(xc.lb))
meas tran ts1 when v(stb)=0.6 rise=1 from=27n
meas tran tl1 when dl=0.6 rise=1 from=27n
meas tran ts2 when v(stb)=0.6 rise=1 from=50n
meas tran tl2 when dl=0.6 rise=1 from=50n
let td1 = (tl1 - ts1) * 1e12
let td2 = (tl2 - ts2) * 1e12
let tdec = td1
if td2 > td1
  let tdec = td2
end
echo "decision_ps = $&tdec"
quit
.endc
.end
