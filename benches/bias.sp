bias bench: line voltages, unit currents, standby current, wake settling of vbt, start-up
* vbt carries 300 unit tails (npn13G2 Nx=1 over 2 kohm rppd, m=300, collectors at vcc - 1 V)
* plus a test unit tail whose collector hangs on 10 kohm from vcc (VCE ~1.3 V); vbm drives a
* test 2u/1u NMOS unit tail at 0.6 V drain. vmid's source impedance from a 1 kHz current.
* Standby: pd high. Wake: pd falls at 200 ns from standby; settling is when vbt (and the test
* tail current) stay within 1 % of their final values (at 1.5 us).
* Load step: 50 uA more drawn from vbt at 1.5 us; its dip and the time back within 1 mV.
* Start-up: a second copy with its supplies ramped from 0 V in 1 us, pd low, light load.
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vpd pdn 0 dc 0 pwl(0 1 200n 1 200.1n 0)
Epd pd 0 pdn 0 {vdd}
XB pd vbt vbm vmid vdd vcc 0 bias
* 300 unit tails
Vcl cl 0 {vcc-1}
XQL cl vbt el 0 npn13G2 Nx=1 m=300
XRL el 0 0 rppd w=2u l=15.2u b=0 m=300
* test unit tail on vcc
Rtt vcc ctt 10k
Vtt ctt ct 0
XQT ct vbt et 0 npn13G2 Nx=1
XRT et 0 0 rppd w=2u l=15.2u b=0
* test NMOS unit tail on vbm
Vmt mt 0 0.6
XMT mt vbm 0 0 sg13_lv_nmos w=2u l=1u
* vmid probe
Imid 0 vmid dc 0 ac 1
* load step on vbt: 50 uA more base current (150 more unit tails at beta ~1000) at 1.5 us
Ist vbt 0 dc 0 pwl(0 0 1.5u 0 1.501u 50u)
* start-up copy: supplies ramp from 0 V over 1 us
Vdd2 vdd2 0 pwl(0 0 1u {vdd})
Vcc2 vcc2 0 pwl(0 0 1u {vcc})
XB2 0 vbt2 vbm2 vmid2 vdd2 vcc2 0 bias
XQT2 vcc2 vbt2 et2 0 npn13G2 Nx=1
XRT2 et2 0 0 rppd w=2u l=15.2u b=0

.control
set num_threads=1
* --- active (pd low)
op
let iu = abs(i(vtt)) * 1e6
let il = -i(vcl) / 300 * 1e6
let im = -i(vmt) * 1e6
let vceqf = v(xb.cf) - v(vbt)
let vceqr = v(xb.cq) - v(xb.eq)
let vceqd = v(xb.x) - v(xb.cq)
let idda = -i(vdd) * 1e6
let icca = (-i(vcc) - abs(i(vtt))) * 1e6
let iact = idda + icca
echo "vbt_v = $&v(vbt)"
echo "vbm_v = $&v(vbm)"
echo "vmid_v = $&v(vmid)"
echo "unit_tail_ua = $&iu"
echo "loaded_tail_avg_ua = $&il"
echo "vbm_unit_ua = $&im"
echo "vce_qf_v = $&vceqf"
echo "vce_qref_v = $&vceqr"
echo "vce_qd_v = $&vceqd"
echo "bias_active_vdd_ua = $&idda"
echo "bias_active_vcc_ua = $&icca"
echo "bias_active_ua = $&iact"
ac lin 1 1e3 1e3
let zm = abs(v(vmid)) / 1000
echo "vmid_zout_kohm = $&zm"
* --- standby (pd high)
alter vpd dc = 1
op
let isb = (-i(vdd) - i(vcc)) * 1e6
let vbts = abs(v(vbt)) * 1000
let vbms = abs(v(vbm)) * 1000
let iload = -i(vcl) * 1e6
echo "standby_ua = $&isb"
echo "vbt_standby_mv = $&vbts"
echo "vbm_standby_mv = $&vbms"
echo "tails_standby_ua = $&iload"
* --- wake from standby at 200 ns (the transient starts from the standby operating point: Vpd's
*     dc value is 1), and start-up of the second copy
tran 0.2n 2u
meas tran vf find v(vbt) at=1.5u
meas tran itf find i(vtt) at=1.5u
meas tran vmin min v(vbt) from=1.5u to=2u
meas tran vfin find v(vbt) at=2u
let vdip = (vf - vmin) * 1000
echo "loadstep_dip_mv = $&vdip"
let el = abs(v(vbt) - vfin)
meas tran tl when el=1m fall=last
let tln = (tl - 1.5u) * 1e9
echo "loadstep_settle_ns = $&tln"
let ev = abs(v(vbt) - vf) / vf
let ei = abs(i(vtt) - itf) / abs(itf)
meas tran tv when ev=0.01 fall=last to=1.5u
meas tran ti when ei=0.01 fall=last to=1.5u
let tvn = (tv - 200n) * 1e9
let tin = (ti - 200n) * 1e9
echo "wake_vbt_settle_ns = $&tvn"
echo "wake_tail_settle_ns = $&tin"
let vbt2 = v(vbt2)[length(v(vbt2)) - 1]
echo "startup_vbt_v = $&vbt2"
quit
.endc
.end
