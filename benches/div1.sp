div1: division range and tank load of the drawn block, one corner per run
* div1 alone from an ideal differential tank sine (cm and amplitude swept), output into its own
* wire loads only. From zero (uic, supplies, vbt and the tank common mode ramped in 0.2 ns,
* the tank swing from 0.2 ns), preset until 0.5 ns.
* For each frequency (15, 17, 19.2, 22, 26 GHz) x amplitude (0.25, 0.7 V a side) x tank common
* mode (1.4, 2.4 V): divides = 1 when d2 runs at fin/2 within 0.1 % over 20 output periods.
* Figures: divides_all (all cases), f2_min_ratio / f2_max_ratio (d2 over fin/2, worst cases),
* i_div1_ua (at 19.2 GHz, 0.5 V), and the tank load per node at 19.2 GHz: cin_<amp>_ff, the
* part of tp's current in quadrature with its voltage (the fundamental, over 20 VCO periods),
* over omega times the amplitude; gin_<amp>_us the in-phase part (loss).
.include header.spice
.include cells.spice
.options method=trap
Vcc vcc 0 pwl(0 0 0.2n {vcc})
Iref 0 vbtr pwl(0 0 0.2n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Vtcm tcm 0 pwl(0 0 0.2n 1.9)
Vtp tp tcm sin(0 0.5 19.2g 0.2n)
Vtn tn tcm sin(0 -0.5 19.2g 0.2n)
Vrst rst 0 pwl(0 0 0.1n 1.2 0.5n 1.2 0.53n 0)
X1 tp tn rst d2p d2n vbt vcc 0 div1
.control
set num_threads=1
set allok = 1
set rlist = ""
* ---- 15 GHz, 0.25 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.25 1.5e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.5e+10 0.2n ]
tran 1.333p 6.6000n 0 1.333p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.9333e-09
meas tran tb when vd=0 rise=21 from=1.9333e-09
let r = 20/(tb-ta)/7.5e+09
set r0 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 15 GHz, 0.25 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.25 1.5e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.5e+10 0.2n ]
tran 1.333p 6.6000n 0 1.333p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.9333e-09
meas tran tb when vd=0 rise=21 from=1.9333e-09
let r = 20/(tb-ta)/7.5e+09
set r1 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 15 GHz, 0.7 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.7 1.5e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.5e+10 0.2n ]
tran 1.333p 6.6000n 0 1.333p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.9333e-09
meas tran tb when vd=0 rise=21 from=1.9333e-09
let r = 20/(tb-ta)/7.5e+09
set r2 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 15 GHz, 0.7 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.7 1.5e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.5e+10 0.2n ]
tran 1.333p 6.6000n 0 1.333p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.9333e-09
meas tran tb when vd=0 rise=21 from=1.9333e-09
let r = 20/(tb-ta)/7.5e+09
set r3 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 17 GHz, 0.25 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.25 1.7e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.7e+10 0.2n ]
tran 1.176p 5.8941n 0 1.176p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.7765e-09
meas tran tb when vd=0 rise=21 from=1.7765e-09
let r = 20/(tb-ta)/8.5e+09
set r4 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 17 GHz, 0.25 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.25 1.7e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.7e+10 0.2n ]
tran 1.176p 5.8941n 0 1.176p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.7765e-09
meas tran tb when vd=0 rise=21 from=1.7765e-09
let r = 20/(tb-ta)/8.5e+09
set r5 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 17 GHz, 0.7 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.7 1.7e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.7e+10 0.2n ]
tran 1.176p 5.8941n 0 1.176p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.7765e-09
meas tran tb when vd=0 rise=21 from=1.7765e-09
let r = 20/(tb-ta)/8.5e+09
set r6 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 17 GHz, 0.7 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.7 1.7e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.7e+10 0.2n ]
tran 1.176p 5.8941n 0 1.176p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.7765e-09
meas tran tb when vd=0 rise=21 from=1.7765e-09
let r = 20/(tb-ta)/8.5e+09
set r7 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 19.2 GHz, 0.25 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.25 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.92e+10 0.2n ]
tran 1.042p 5.2875n 0 1.042p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.6417e-09
meas tran tb when vd=0 rise=21 from=1.6417e-09
let r = 20/(tb-ta)/9.6e+09
set r8 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 19.2 GHz, 0.25 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.25 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.92e+10 0.2n ]
tran 1.042p 5.2875n 0 1.042p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.6417e-09
meas tran tb when vd=0 rise=21 from=1.6417e-09
let r = 20/(tb-ta)/9.6e+09
set r9 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 19.2 GHz, 0.7 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.7 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.92e+10 0.2n ]
tran 1.042p 5.2875n 0 1.042p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.6417e-09
meas tran tb when vd=0 rise=21 from=1.6417e-09
let r = 20/(tb-ta)/9.6e+09
set r10 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 19.2 GHz, 0.7 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.7 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.92e+10 0.2n ]
tran 1.042p 5.2875n 0 1.042p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.6417e-09
meas tran tb when vd=0 rise=21 from=1.6417e-09
let r = 20/(tb-ta)/9.6e+09
set r11 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 22 GHz, 0.25 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.25 2.2e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 2.2e+10 0.2n ]
tran 0.9091p 4.6909n 0 0.9091p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.5091e-09
meas tran tb when vd=0 rise=21 from=1.5091e-09
let r = 20/(tb-ta)/1.1e+10
set r12 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 22 GHz, 0.25 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.25 2.2e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 2.2e+10 0.2n ]
tran 0.9091p 4.6909n 0 0.9091p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.5091e-09
meas tran tb when vd=0 rise=21 from=1.5091e-09
let r = 20/(tb-ta)/1.1e+10
set r13 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 22 GHz, 0.7 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.7 2.2e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 2.2e+10 0.2n ]
tran 0.9091p 4.6909n 0 0.9091p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.5091e-09
meas tran tb when vd=0 rise=21 from=1.5091e-09
let r = 20/(tb-ta)/1.1e+10
set r14 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 22 GHz, 0.7 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.7 2.2e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 2.2e+10 0.2n ]
tran 0.9091p 4.6909n 0 0.9091p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.5091e-09
meas tran tb when vd=0 rise=21 from=1.5091e-09
let r = 20/(tb-ta)/1.1e+10
set r15 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 26 GHz, 0.25 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.25 2.6e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 2.6e+10 0.2n ]
tran 0.7692p 4.0615n 0 0.7692p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.3692e-09
meas tran tb when vd=0 rise=21 from=1.3692e-09
let r = 20/(tb-ta)/1.3e+10
set r16 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 26 GHz, 0.25 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.25 2.6e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 2.6e+10 0.2n ]
tran 0.7692p 4.0615n 0 0.7692p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.3692e-09
meas tran tb when vd=0 rise=21 from=1.3692e-09
let r = 20/(tb-ta)/1.3e+10
set r17 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 26 GHz, 0.7 V, cm 1.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.4 ]
alter @vtp[sin] = [ 0 0.7 2.6e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 2.6e+10 0.2n ]
tran 0.7692p 4.0615n 0 0.7692p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.3692e-09
meas tran tb when vd=0 rise=21 from=1.3692e-09
let r = 20/(tb-ta)/1.3e+10
set r18 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
* ---- 26 GHz, 0.7 V, cm 2.4 V
alter @vtcm[pwl] = [ 0 0 0.2n 2.4 ]
alter @vtp[sin] = [ 0 0.7 2.6e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 2.6e+10 0.2n ]
tran 0.7692p 4.0615n 0 0.7692p uic
let vd = v(d2p)-v(d2n)
meas tran ta when vd=0 rise=1 from=1.3692e-09
meas tran tb when vd=0 rise=21 from=1.3692e-09
let r = 20/(tb-ta)/1.3e+10
set r19 = "$&r"
if abs(r - 1) gt 1e-3
  set allok = 0
end
compose rr values $r0 $r1 $r2 $r3 $r4 $r5 $r6 $r7 $r8 $r9 $r10 $r11 $r12 $r13 $r14 $r15 $r16 $r17 $r18 $r19
let f2_min_ratio = vecmin(rr)
let f2_max_ratio = vecmax(rr)
echo "f2_min_ratio = $&f2_min_ratio"
echo "f2_max_ratio = $&f2_max_ratio"
echo "divides_all = $allok"
* ---- tank load, 0.25 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.9 ]
alter @vtp[sin] = [ 0 0.25 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.25 1.92e+10 0.2n ]
tran 0.1p 2.6933n 0 0.1p uic
linearize i(vtp)
let tt = time
let w = (tt ge 1.641667e-09)*(tt lt 2.683333e-09)
let ii = -i(vtp)
let n = mean(w)
let q = mean(w*ii*cos(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
let p = mean(w*ii*sin(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
let cin_0p25_ff = q/(2*pi*1.92e+10*0.25)*1e15
let gin_0p25_us = p/0.25*1e6
echo "cin_0p25_ff = $&cin_0p25_ff"
echo "gin_0p25_us = $&gin_0p25_us"
* ---- tank load, 0.5 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.9 ]
alter @vtp[sin] = [ 0 0.5 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.5 1.92e+10 0.2n ]
tran 0.1p 2.6933n 0 0.1p uic
meas tran iav avg i(Vcc) from=1.641667e-09 to=2.683333e-09
let i_div1_ua = -iav*1e6
echo "i_div1_ua = $&i_div1_ua"
linearize i(vtp)
let tt = time
let w = (tt ge 1.641667e-09)*(tt lt 2.683333e-09)
let ii = -i(vtp)
let n = mean(w)
let q = mean(w*ii*cos(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
let p = mean(w*ii*sin(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
let cin_0p5_ff = q/(2*pi*1.92e+10*0.5)*1e15
let gin_0p5_us = p/0.5*1e6
echo "cin_0p5_ff = $&cin_0p5_ff"
echo "gin_0p5_us = $&gin_0p5_us"
* ---- tank load, 0.7 V
alter @vtcm[pwl] = [ 0 0 0.2n 1.9 ]
alter @vtp[sin] = [ 0 0.7 1.92e+10 0.2n ]
alter @vtn[sin] = [ 0 -0.7 1.92e+10 0.2n ]
tran 0.1p 2.6933n 0 0.1p uic
linearize i(vtp)
let tt = time
let w = (tt ge 1.641667e-09)*(tt lt 2.683333e-09)
let ii = -i(vtp)
let n = mean(w)
let q = mean(w*ii*cos(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
let p = mean(w*ii*sin(2*pi*1.92e+10*(tt-0.2e-9)))*2/n
let cin_0p7_ff = q/(2*pi*1.92e+10*0.7)*1e15
let gin_0p7_us = p/0.7*1e6
echo "cin_0p7_ff = $&cin_0p7_ff"
echo "gin_0p7_us = $&gin_0p7_us"
quit
.endc
.end
