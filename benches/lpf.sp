lpf bench: R, C, C2 from the port admittance; preset settling from 0 V; switch leakage
* Three copies of the cell, one per measurement.
* XA (preset low, vmid 0.6 V): R, C, C2 from the admittance Y at vctrl (the values include the
*   switch and wire parasitics at vctrl):
*     1 kHz:   Im Y / w = C + C2
*     200 MHz: Re Y = 1/R (w R C = 113, error < 0.01 %), Im Y = w C2 - 1/(w R^2 C)
* XT: vctrl and the capacitor start at 0 V, vmid is 0.6 V behind 5 kohm (the worst source the
*   plan allows), preset rises at 10 ns; settling is the time both vctrl and the capacitor node
*   stay within 1 mV of 0.6 V.
* XK (preset low, vmid driven at 0.6 V): leakage into vctrl forced to 0.2 / 0.6 / 1.0 V, worst
*   |I|, at the corner's temperature and at 125 C.
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vm vm 0 0.6
* --- XA
XA va 0 vm vdd 0 lpf
Va va 0 0.6 ac 1
* --- XT
Vpr pr 0 pulse(0 1 10n 100p 100p 1 2)
Epr prt 0 pr 0 {vdd}
Rm vm vmt 5k
XT vt prt vmt vdd 0 lpf
.ic v(vt)=0 v(xt.rc)=0
* --- XK
XK vk 0 vm vdd 0 lpf
Vk vk 0 0.6

.control
set num_threads=1
* --- R, C, C2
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
* --- leakage with preset low
dc Vk 0.2 1.0 0.4
let lk = vecmax(abs(i(vk))) * 1e9
echo "switch_leak_na = $&lk"
option temp=125
dc Vk 0.2 1.0 0.4
let lk = vecmax(abs(i(vk))) * 1e9
echo "switch_leak_125c_na = $&lk"
reset
* --- preset settling from 0 V (back at the corner's temperature after reset)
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
