pol_sweep: DR-6. div1 - polsw - div2 x3 - c2c - tspc2 from an ideal 19.2 GHz VCO; pol rises at
* 16 arrival times spread over one 9.6 GHz period (6.51 ps apart), and falls 4 ns later at the
* same phase. For each: the shift of the d32 rising edges after the swap against the d32 grid
* before it (T32 = 32 VCO cycles = 1.6667 ns); a swap must delay by one VCO cycle, 52.08 ps,
* for both changes of pol. No operating point: start from zero (uic), supplies and vbt ramped in
* 0.1 ns, preset until 3 ns.
* Figures: shift_rise_<i>_ps, shift_fall_<i>_ps (i = 0..15), shift_min_ps, shift_max_ps,
* nvco_ok = 1 when every shift is within 10 ps of one VCO cycle.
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
Vrst rst 0 pwl(0 0 0.1n {vdd} 3n {vdd} 3.03n 0)
* pol: a 0/1 shape scaled to the corner's vdd (30 ps edges)
Vpr polr 0 pwl(0 0 6n 0 6.03n 1 10n 1 10.03n 0)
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
set allok = 1
* ---- arrival 0: pol rises at 6.00000 ns, falls at 10.00000 ns
alter @vpr[pwl] = [ 0 0 6.00000n 0 6.03000n 1 10.00000n 1 10.03000n 0 ]
tran 1.042p 14.300n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8000n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3000n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8000n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3000n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_0_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_0_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_0_ps = $&shift_rise_0_ps"
echo "shift_fall_0_ps = $&shift_fall_0_ps"
set r0 = "$&shift_rise_0_ps"
set f0 = "$&shift_fall_0_ps"
if abs(shift_rise_0_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_0_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 1: pol rises at 6.00651 ns, falls at 10.00651 ns
alter @vpr[pwl] = [ 0 0 6.00651n 0 6.03651n 1 10.00651n 1 10.03651n 0 ]
tran 1.042p 14.307n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8065n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3065n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8065n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3065n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_1_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_1_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_1_ps = $&shift_rise_1_ps"
echo "shift_fall_1_ps = $&shift_fall_1_ps"
set r1 = "$&shift_rise_1_ps"
set f1 = "$&shift_fall_1_ps"
if abs(shift_rise_1_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_1_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 2: pol rises at 6.01302 ns, falls at 10.01302 ns
alter @vpr[pwl] = [ 0 0 6.01302n 0 6.04302n 1 10.01302n 1 10.04302n 0 ]
tran 1.042p 14.313n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8130n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3130n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8130n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3130n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_2_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_2_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_2_ps = $&shift_rise_2_ps"
echo "shift_fall_2_ps = $&shift_fall_2_ps"
set r2 = "$&shift_rise_2_ps"
set f2 = "$&shift_fall_2_ps"
if abs(shift_rise_2_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_2_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 3: pol rises at 6.01953 ns, falls at 10.01953 ns
alter @vpr[pwl] = [ 0 0 6.01953n 0 6.04953n 1 10.01953n 1 10.04953n 0 ]
tran 1.042p 14.320n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8195n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3195n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8195n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3195n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_3_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_3_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_3_ps = $&shift_rise_3_ps"
echo "shift_fall_3_ps = $&shift_fall_3_ps"
set r3 = "$&shift_rise_3_ps"
set f3 = "$&shift_fall_3_ps"
if abs(shift_rise_3_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_3_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 4: pol rises at 6.02604 ns, falls at 10.02604 ns
alter @vpr[pwl] = [ 0 0 6.02604n 0 6.05604n 1 10.02604n 1 10.05604n 0 ]
tran 1.042p 14.326n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8260n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3260n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8260n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3260n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_4_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_4_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_4_ps = $&shift_rise_4_ps"
echo "shift_fall_4_ps = $&shift_fall_4_ps"
set r4 = "$&shift_rise_4_ps"
set f4 = "$&shift_fall_4_ps"
if abs(shift_rise_4_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_4_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 5: pol rises at 6.03255 ns, falls at 10.03255 ns
alter @vpr[pwl] = [ 0 0 6.03255n 0 6.06255n 1 10.03255n 1 10.06255n 0 ]
tran 1.042p 14.333n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8326n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3326n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8326n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3326n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_5_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_5_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_5_ps = $&shift_rise_5_ps"
echo "shift_fall_5_ps = $&shift_fall_5_ps"
set r5 = "$&shift_rise_5_ps"
set f5 = "$&shift_fall_5_ps"
if abs(shift_rise_5_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_5_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 6: pol rises at 6.03906 ns, falls at 10.03906 ns
alter @vpr[pwl] = [ 0 0 6.03906n 0 6.06906n 1 10.03906n 1 10.06906n 0 ]
tran 1.042p 14.339n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8391n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3391n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8391n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3391n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_6_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_6_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_6_ps = $&shift_rise_6_ps"
echo "shift_fall_6_ps = $&shift_fall_6_ps"
set r6 = "$&shift_rise_6_ps"
set f6 = "$&shift_fall_6_ps"
if abs(shift_rise_6_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_6_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 7: pol rises at 6.04557 ns, falls at 10.04557 ns
alter @vpr[pwl] = [ 0 0 6.04557n 0 6.07557n 1 10.04557n 1 10.07557n 0 ]
tran 1.042p 14.346n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8456n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3456n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8456n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3456n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_7_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_7_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_7_ps = $&shift_rise_7_ps"
echo "shift_fall_7_ps = $&shift_fall_7_ps"
set r7 = "$&shift_rise_7_ps"
set f7 = "$&shift_fall_7_ps"
if abs(shift_rise_7_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_7_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 8: pol rises at 6.05208 ns, falls at 10.05208 ns
alter @vpr[pwl] = [ 0 0 6.05208n 0 6.08208n 1 10.05208n 1 10.08208n 0 ]
tran 1.042p 14.352n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8521n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3521n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8521n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3521n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_8_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_8_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_8_ps = $&shift_rise_8_ps"
echo "shift_fall_8_ps = $&shift_fall_8_ps"
set r8 = "$&shift_rise_8_ps"
set f8 = "$&shift_fall_8_ps"
if abs(shift_rise_8_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_8_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 9: pol rises at 6.05859 ns, falls at 10.05859 ns
alter @vpr[pwl] = [ 0 0 6.05859n 0 6.08859n 1 10.05859n 1 10.08859n 0 ]
tran 1.042p 14.359n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8586n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3586n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8586n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3586n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_9_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_9_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_9_ps = $&shift_rise_9_ps"
echo "shift_fall_9_ps = $&shift_fall_9_ps"
set r9 = "$&shift_rise_9_ps"
set f9 = "$&shift_fall_9_ps"
if abs(shift_rise_9_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_9_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 10: pol rises at 6.06510 ns, falls at 10.06510 ns
alter @vpr[pwl] = [ 0 0 6.06510n 0 6.09510n 1 10.06510n 1 10.09510n 0 ]
tran 1.042p 14.365n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8651n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3651n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8651n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3651n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_10_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_10_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_10_ps = $&shift_rise_10_ps"
echo "shift_fall_10_ps = $&shift_fall_10_ps"
set r10 = "$&shift_rise_10_ps"
set f10 = "$&shift_fall_10_ps"
if abs(shift_rise_10_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_10_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 11: pol rises at 6.07161 ns, falls at 10.07161 ns
alter @vpr[pwl] = [ 0 0 6.07161n 0 6.10161n 1 10.07161n 1 10.10161n 0 ]
tran 1.042p 14.372n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8716n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3716n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8716n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3716n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_11_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_11_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_11_ps = $&shift_rise_11_ps"
echo "shift_fall_11_ps = $&shift_fall_11_ps"
set r11 = "$&shift_rise_11_ps"
set f11 = "$&shift_fall_11_ps"
if abs(shift_rise_11_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_11_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 12: pol rises at 6.07812 ns, falls at 10.07812 ns
alter @vpr[pwl] = [ 0 0 6.07812n 0 6.10813n 1 10.07812n 1 10.10812n 0 ]
tran 1.042p 14.378n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8781n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3781n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8781n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3781n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_12_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_12_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_12_ps = $&shift_rise_12_ps"
echo "shift_fall_12_ps = $&shift_fall_12_ps"
set r12 = "$&shift_rise_12_ps"
set f12 = "$&shift_fall_12_ps"
if abs(shift_rise_12_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_12_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 13: pol rises at 6.08464 ns, falls at 10.08464 ns
alter @vpr[pwl] = [ 0 0 6.08464n 0 6.11464n 1 10.08464n 1 10.11464n 0 ]
tran 1.042p 14.385n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8846n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3846n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8846n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3846n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_13_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_13_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_13_ps = $&shift_rise_13_ps"
echo "shift_fall_13_ps = $&shift_fall_13_ps"
set r13 = "$&shift_rise_13_ps"
set f13 = "$&shift_fall_13_ps"
if abs(shift_rise_13_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_13_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 14: pol rises at 6.09115 ns, falls at 10.09115 ns
alter @vpr[pwl] = [ 0 0 6.09115n 0 6.12115n 1 10.09115n 1 10.12115n 0 ]
tran 1.042p 14.391n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8911n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3911n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8911n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3911n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_14_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_14_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_14_ps = $&shift_rise_14_ps"
echo "shift_fall_14_ps = $&shift_fall_14_ps"
set r14 = "$&shift_rise_14_ps"
set f14 = "$&shift_fall_14_ps"
if abs(shift_rise_14_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_14_ps - 52.083) gt 10
  set allok = 0
end
* ---- arrival 15: pol rises at 6.09766 ns, falls at 10.09766 ns
alter @vpr[pwl] = [ 0 0 6.09766n 0 6.12766n 1 10.09766n 1 10.12766n 0 ]
tran 1.042p 14.398n 0 1.042p uic
meas tran e0 when v(d32)=v(vh) rise=1 from=4.8977n
meas tran e1 when v(d32)=v(vh) rise=1 from=8.3977n
meas tran e2 when v(d32)=v(vh) rise=1 from=8.8977n
meas tran e3 when v(d32)=v(vh) rise=1 from=12.3977n
let t32 = 32/19.2e9
let dr = e1 - e0
let df = e3 - e2
let shift_rise_15_ps = (dr - t32*floor(dr/t32 + 0.5))*1e12
let shift_fall_15_ps = (df - t32*floor(df/t32 + 0.5))*1e12
echo "shift_rise_15_ps = $&shift_rise_15_ps"
echo "shift_fall_15_ps = $&shift_fall_15_ps"
set r15 = "$&shift_rise_15_ps"
set f15 = "$&shift_fall_15_ps"
if abs(shift_rise_15_ps - 52.083) gt 10
  set allok = 0
end
if abs(shift_fall_15_ps - 52.083) gt 10
  set allok = 0
end
compose shifts values $r0 $f0 $r1 $f1 $r2 $f2 $r3 $f3 $r4 $f4 $r5 $f5 $r6 $f6 $r7 $f7 $r8 $f8 $r9 $f9 $r10 $f10 $r11 $f11 $r12 $f12 $r13 $f13 $r14 $f14 $r15 $f15
let shift_min_ps = vecmin(shifts)
let shift_max_ps = vecmax(shifts)
echo "shift_min_ps = $&shift_min_ps"
echo "shift_max_ps = $&shift_max_ps"
echo "nvco_ok = $allok"
quit
.endc
.end
