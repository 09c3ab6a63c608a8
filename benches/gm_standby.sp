gm_standby: Gm's supply current from a transient into standby (hold, then the bias gated)
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
* SOURCES
* Gm has its own supplies so that its currents are read alone.
Vdd1 vdd1 0 {vdd}
Vcc1 vcc1 0 {vcc}
* hold rises at 20 ns, the bias cell's pd at 40 ns (standby entry: Gm to hold first)
Vh h 0 pwl(0 0 20n 0 20.1n 1)
Eh hold 0 h 0 {vdd}
Vp p 0 pwl(0 0 40n 0 40.1n 1)
Epd pd 0 p 0 {vdd}
Xbias pd vbt vbr vbm vmid vdd vcc 0 bias
* code 63, va = vb at 0.6 V, vctrl on the loop filter at 0.56 V
Vcm cm 0 0.6
XG cm cm vdd vdd vdd vdd vdd vdd hold vctrl vbm vdd1 vcc1 0 gm
XL vctrl 0 vmid vdd 0 lpf
.ic v(vctrl)=0.56 v(xl.rc)=0.56

.control
set num_threads=1
tran 0.5n 10000n
* Two windows late in standby; the figure stands only if they agree within 2 %.
let ig = -i(vdd1) - i(vcc1)
meas tran i1 avg ig from=8000n to=9000n
meas tran i2 avg ig from=9000n to=10000n
meas tran idd2 avg i(vdd1) from=9000n to=10000n
meas tran icc2 avg i(vcc1) from=9000n to=10000n
meas tran v1 find v(vctrl) at=8000n
meas tran v2 find v(vctrl) at=10000n
let w1 = i1 * 1e6
let w2 = i2 * 1e6
let dd = -idd2 * 1e6
let cc = -icc2 * 1e6
let agree = 100 * abs(i2 - i1) / abs(i2)
let leak = (v2 - v1) / 2000e-9 * 45e-12 * 1e9
echo "standby_ua_w1 = $&w1"
echo "standby_ua_w2 = $&w2"
echo "standby_windows_pct = $&agree"
echo "standby_vdd_ua = $&dd"
echo "standby_vcc_ua = $&cc"
echo "standby_vctrl_leak_na = $&leak"
let tend = time[length(time)-1] * 1e9
echo "tran_end_ns = $&tend"
quit
.endc
.end
