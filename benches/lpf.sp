lpf bench: R, C, C2 from the port admittance; preset settling from 0 V; switch leakage
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vm vm 0 0.6
* ADMITTANCE COPY
XA va 0 vm vdd 0 lpf
Va va 0 0.6 ac 1
* PRESET COPY (VMID BEHIND 5 KOHM)
Vpr pr 0 pulse(0 1 10n 100p 100p 1 2)
Epr prt 0 pr 0 {vdd}
Rm vm vmt 5k
XT vt prt vmt vdd 0 lpf
.ic v(vt)=0 v(xt.rc)=0
* LEAKAGE COPY
XK vk 0 vm vdd 0 lpf
Vk vk 0 0.6

.control
set num_threads=1
* R, C, C2
* At 200 MHz wRC is 113, so Re Y gives 1/R within 0.01 %.
ac lin 1 1e3 1e3
let ctot = -imag(i(va)) / (2 * pi * 1e3)
ac lin 1 2e8 2e8
let w2 = 2 * pi * 2e8
let rr = -1 / real(i(va))
let cc = ac1.ctot
let c2 = (-imag(i(va)) + 1 / (w2 * rr * rr * cc)) / w2
let cmain = cc - c2
let rk = rr / 1000
let cp = cmain * 1e12
let c2p = c2 * 1e12
echo "r_kohm = $&rk"
echo "c_pf = $&cp"
echo "c2_pf = $&c2p"
* LEAKAGE WITH PRESET LOW
dc Vk 0.2 1.0 0.4
let lk = vecmax(abs(i(vk))) * 1e9
echo "switch_leak_na = $&lk"
option temp=125
dc Vk 0.2 1.0 0.4
let lk = vecmax(abs(i(vk))) * 1e9
echo "switch_leak_125c_na = $&lk"
reset
* PRESET SETTLING FROM 0 V
* reset restores the corner's temperature after the 125 C sweep.
tran 2n 6u
let ev = abs(v(vt) - 0.6)
let ec = abs(v(xt.rc) - 0.6)
meas tran tv when ev=1m fall=last
meas tran tc when ec=1m fall=last
meas tran tv10 when ev=10m fall=last
meas tran tc10 when ec=10m fall=last
meas tran vend find v(vt) at=6u
let ts = tv
if tc > tv
  let ts = tc
end
let tsu = (ts - 10n) * 1e6
echo "preset_settle_us = $&tsu"
let ts10 = tv10
if tc10 > tv10
  let ts10 = tc10
end
let tsu10 = (ts10 - 10n) * 1e6
echo "preset_settle_10mv_us = $&tsu10"
echo "vctrl_end_v = $&vend"
quit
.endc
.end
