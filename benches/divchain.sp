divchain: div1 - polsw (pol=0) - div2 x3 (k=15,10,7) - c2c - tspc2 from an ideal VCO at 17, 19.2, 22 GHz
* The tank is an ideal differential sine, common mode 1.9 V, 0.5 V a side (div1 is AC-coupled:
* common mode does not matter; the amplitude range is div1's own bench). Each block has its
* own supply source so that its current is read alone. vbt: one unit reference (npn13G2 Nx=1
* over 2 kohm rppd, selft=0 like the cells' tails) fed 100 uA, buffered ideally. No operating
* point (with the preset on it does not converge): the transient starts from zero (uic) with
* the supplies and the vbt reference ramped in 0.1 ns; rst high (preset) until 3 ns, so every
* node has settled before the chain is released.
* Figures, for each frequency F in 17, 19p2, 22:
*   divides_F = 1 when d16 runs at fvco/16 and d32 at fvco/32 within 0.1 % (over 3 d32
*   periods from the second d32 edge after release)
*   f16_F_ghz, f32_F_ghz
* and at 19.2 GHz the supply currents i_<block>_ua (averaged over three d32 periods), the duty of
* d16 and c2c's delay (stage 4's zero crossing to d16 at half vdd), rising and falling.
.include header.spice
.include cells.spice
.options method=trap
Vc1 vc1 0 pwl(0 0 0.1n {vcc})
Vcp vcp 0 pwl(0 0 0.1n {vcc})
Vc2 vc2 0 pwl(0 0 0.1n {vcc})
Vc3 vc3 0 pwl(0 0 0.1n {vcc})
Vc4 vc4 0 pwl(0 0 0.1n {vcc})
Vcc5 vcc5 0 pwl(0 0 0.1n {vcc})
Vdp vdp 0 pwl(0 0 0.1n {vdd})
Vdc vdc 0 pwl(0 0 0.1n {vdd})
Vdt vdt 0 pwl(0 0 0.1n {vdd})
Iref 0 vbtr pwl(0 0 0.1n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Evh vh 0 vdt 0 0.5
Vtcm tcm 0 pwl(0 0 0.1n 1.9)
Vtp tp tcm sin(0 0.5 19.2g)
Vtn tn tcm sin(0 -0.5 19.2g)
Vrst rst 0 pwl(0 0 0.1n {vdd} 3n {vdd} 3.03n 0)
Vpol pol 0 0
X1 tp tn rst d2p d2n vbt vc1 0 div1
X2 d2p d2n pol d2sp d2sn vbt vdp vcp 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vc2 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vc3 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vc4 0 div2 k=7
X6 d16p d16n d16 vbt vdc vcc5 0 c2c
X7 d16 rst d32 vdt 0 tspc2
.control
set num_threads=1
set allok = 1
* ---- 17 GHz
alter @vtp[sin] = [ 0 0.5 1.7e+10 ]
alter @vtn[sin] = [ 0 -0.5 1.7e+10 ]
tran 1.176p 13.2n 0 1.176p uic
meas tran a32 when v(d32)=v(vh) rise=2 from=3n
meas tran b32 when v(d32)=v(vh) rise=5 from=3n
meas tran a16 when v(d16)=v(vh) rise=4 from=3n
meas tran b16 when v(d16)=v(vh) rise=10 from=3n
let f32_17_ghz = 3/(b32-a32)/1e9
let f16_17_ghz = 6/(b16-a16)/1e9
let divides_17 = (abs(f32_17_ghz*32/17 - 1) lt 1e-3)*(abs(f16_17_ghz*16/17 - 1) lt 1e-3)
echo "f16_17_ghz = $&f16_17_ghz"
echo "f32_17_ghz = $&f32_17_ghz"
echo "divides_17 = $&divides_17"
if divides_17 = 0
  set allok = 0
end
* ---- 19.2 GHz
alter @vtp[sin] = [ 0 0.5 1.92e+10 ]
alter @vtn[sin] = [ 0 -0.5 1.92e+10 ]
tran 1.042p 12n 0 1.042p uic
meas tran a32 when v(d32)=v(vh) rise=2 from=3n
meas tran b32 when v(d32)=v(vh) rise=5 from=3n
meas tran a16 when v(d16)=v(vh) rise=4 from=3n
meas tran b16 when v(d16)=v(vh) rise=10 from=3n
let f32_19p2_ghz = 3/(b32-a32)/1e9
let f16_19p2_ghz = 6/(b16-a16)/1e9
let divides_19p2 = (abs(f32_19p2_ghz*32/19.2 - 1) lt 1e-3)*(abs(f16_19p2_ghz*16/19.2 - 1) lt 1e-3)
echo "f16_19p2_ghz = $&f16_19p2_ghz"
echo "f32_19p2_ghz = $&f32_19p2_ghz"
echo "divides_19p2 = $&divides_19p2"
if divides_19p2 = 0
  set allok = 0
end
meas tran i1 avg i(Vc1) from=a32 to=b32
meas tran ip avg i(Vcp) from=a32 to=b32
meas tran i2 avg i(Vc2) from=a32 to=b32
meas tran i3 avg i(Vc3) from=a32 to=b32
meas tran i4 avg i(Vc4) from=a32 to=b32
meas tran i5 avg i(Vcc5) from=a32 to=b32
meas tran ipd avg i(Vdp) from=a32 to=b32
meas tran i5d avg i(Vdc) from=a32 to=b32
meas tran itd avg i(Vdt) from=a32 to=b32
let i_div1_ua = -i1*1e6
echo "i_div1_ua = $&i_div1_ua"
let i_polsw_ua = -(ip+ipd)*1e6
echo "i_polsw_ua = $&i_polsw_ua"
let i_div2_k15_ua = -i2*1e6
echo "i_div2_k15_ua = $&i_div2_k15_ua"
let i_div2_k10_ua = -i3*1e6
echo "i_div2_k10_ua = $&i_div2_k10_ua"
let i_div2_k7_ua = -i4*1e6
echo "i_div2_k7_ua = $&i_div2_k7_ua"
let i_c2c_ua = -(i5+i5d)*1e6
echo "i_c2c_ua = $&i_c2c_ua"
let i_tspc2_ua = -itd*1e6
echo "i_tspc2_ua = $&i_tspc2_ua"
meas tran r1 when v(d16)=v(vh) rise=4 from=3n
meas tran f1 when v(d16)=v(vh) fall=1 from=r1
meas tran r2 when v(d16)=v(vh) rise=5 from=3n
let d16c = v(d16p)-v(d16n)
meas tran c1 when d16c=0 rise=4 from=3n
meas tran c2 when d16c=0 fall=1 from=c1
let d16_duty = (f1-r1)/(r2-r1)
let c2c_delay_rise_ps = (r1-c1)*1e12
let c2c_delay_fall_ps = (f1-c2)*1e12
echo "d16_duty = $&d16_duty"
echo "c2c_delay_rise_ps = $&c2c_delay_rise_ps"
echo "c2c_delay_fall_ps = $&c2c_delay_fall_ps"
* ---- 22 GHz
alter @vtp[sin] = [ 0 0.5 2.2e+10 ]
alter @vtn[sin] = [ 0 -0.5 2.2e+10 ]
tran 0.9091p 10.9n 0 0.9091p uic
meas tran a32 when v(d32)=v(vh) rise=2 from=3n
meas tran b32 when v(d32)=v(vh) rise=5 from=3n
meas tran a16 when v(d16)=v(vh) rise=4 from=3n
meas tran b16 when v(d16)=v(vh) rise=10 from=3n
let f32_22_ghz = 3/(b32-a32)/1e9
let f16_22_ghz = 6/(b16-a16)/1e9
let divides_22 = (abs(f32_22_ghz*32/22 - 1) lt 1e-3)*(abs(f16_22_ghz*16/22 - 1) lt 1e-3)
echo "f16_22_ghz = $&f16_22_ghz"
echo "f32_22_ghz = $&f32_22_ghz"
echo "divides_22 = $&divides_22"
if divides_22 = 0
  set allok = 0
end
echo "divides_all = $allok"
quit
.endc
.end
