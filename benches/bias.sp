bias bench: line voltages, unit currents, standby current, wake settling of vbt, start-up from a 10 ns ramp
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
Vpd pdn 0 dc 0 pwl(0 1 200n 1 200.1n 0)
Epd pd 0 pdn 0 {vdd}
XB pd vbt vbr vbm vmid vdd vcc 0 bias
* LOAD OF VBT (300 UNIT TAILS)
Vcl cl 0 {vcc-1}
XQL cl vbt el 0 npn13G2 Nx=1 m=300
XRL el 0 0 rppd w=2u l=15.2u b=0 m=300
* TEST UNIT TAIL (VCE ~1.3 V)
Rtt vcc ctt 10k
Vtt ctt ct 0
XQT ct vbt et 0 npn13G2 Nx=1
XRT et 0 0 rppd w=2u l=15.2u b=0
* TEST NMOS UNIT TAIL ON VBM
Vmt mt 0 0.6
XMT mt vbm 0 0 sg13_lv_nmos w=2u l=1u
* VMID PROBE
Imid 0 vmid dc 0 ac 1
* LOAD STEP ON VBT
* 50 uA is the base current of 150 more unit tails at beta ~1000.
Ist vbt 0 dc 0 pwl(0 0 1.5u 0 1.501u 50u)
* START-UP COPY (SUPPLIES RAMPED FROM 0 V IN 10 NS)
* It carries the same loads as the loop: 300 unit tails on vbt and gm's eight NMOS units on vbm.
Vdd2 vdd2 0 pwl(0 0 10n {vdd})
Vcc2 vcc2 0 pwl(0 0 10n {vcc})
XB2 0 vbt2 vbr2 vbm2 vmid2 vdd2 vcc2 0 bias
Vcl2 cl2 0 pwl(0 0 10n {vcc-1})
XQL2 cl2 vbt2 el2 0 npn13G2 Nx=1 m=300
XRL2 el2 0 0 rppd w=2u l=15.2u b=0 m=300
XQT2 vcc2 vbt2 et2 0 npn13G2 Nx=1
XRT2 et2 0 0 rppd w=2u l=15.2u b=0
XMT2 vdd2 vbm2 0 0 sg13_lv_nmos w=2u l=1u m=8

.control
set num_threads=1
* ACTIVE
op
let iu = abs(i(vtt)) * 1e6
let il = -i(vcl) / 300 * 1e6
let im = -i(vmt) * 1e6
let vceqf = v(xb.cf) - v(vbt)
let vceqr = v(xb.cq) - v(xb.eq)
let vceqd = v(xb.x) - v(xb.cq)
let vceqfr = v(xb.cr) - v(xb.er)
let idda = -i(vdd) * 1e6
let icca = (-i(vcc) - abs(i(vtt))) * 1e6
let iact = idda + icca
echo "vbt_v = $&v(vbt)"
echo "vbr_v = $&v(vbr)"
echo "vbm_v = $&v(vbm)"
echo "vmid_v = $&v(vmid)"
echo "unit_tail_ua = $&iu"
echo "loaded_tail_avg_ua = $&il"
echo "vbm_unit_ua = $&im"
echo "vce_qf_v = $&vceqf"
echo "vce_qref_v = $&vceqr"
echo "vce_qd_v = $&vceqd"
echo "vce_qfr_v = $&vceqfr"
echo "bias_active_vdd_ua = $&idda"
echo "bias_active_vcc_ua = $&icca"
echo "bias_active_ua = $&iact"
ac lin 1 1e3 1e3
let zm = abs(v(vmid)) / 1000
echo "vmid_zout_kohm = $&zm"
* STANDBY
alter vpd dc = 1
op
let isb = (-i(vdd) - i(vcc)) * 1e6
let vbts = abs(v(vbt)) * 1000
let vbms = abs(v(vbm)) * 1000
let vbrs = abs(v(vbr)) * 1000
let iload = -i(vcl) * 1e6
echo "standby_ua = $&isb"
echo "vbt_standby_mv = $&vbts"
echo "vbm_standby_mv = $&vbms"
echo "vbr_standby_mv = $&vbrs"
echo "tails_standby_ua = $&iload"
* WAKE AND START-UP
* The transient starts from the standby operating point, because Vpd's dc value is 1.
tran 0.2n 2u 0 0.2n
meas tran vf find v(vbt) at=1.5u
meas tran itf find i(vtt) at=1.5u
meas tran vmin min v(vbt) from=1.5u to=2u
meas tran vfin find v(vbt) at=2u
meas tran vmax max v(vbt) from=1.501u to=2u
let vdip = (vf - vmin) * 1000
let vover = (vmax - vfin) / (vf - vmin) * 100
echo "loadstep_dip_mv = $&vdip"
echo "loadstep_overshoot_pct = $&vover"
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
meas tran vbtf find v(vbt2) at=1.5u
meas tran vbmf find v(vbm2) at=1.5u
meas tran vmidf find v(vmid2) at=1.5u
let ebt = abs(v(vbt2) - vbtf) / vbtf
let ebm = abs(v(vbm2) - vbmf) / vbmf
let emid = abs(v(vmid2) - vmidf) / vmidf
meas tran tbt when ebt=0.01 fall=last
meas tran tbm when ebm=0.01 fall=last
meas tran tmid when emid=0.01 fall=last
let sbt = (tbt - 10n) * 1e9
let sbm = (tbm - 10n) * 1e9
let smid = (tmid - 10n) * 1e9
meas tran vbtpk max v(vbt2) from=0 to=100n
echo "startup_vbt_v = $&vbtf"
echo "startup_vbt_peak_v = $&vbtpk"
echo "startup_vbm_v = $&vbmf"
echo "startup_vmid_v = $&vmidf"
echo "startup_vbt_settle_ns = $&sbt"
echo "startup_vbm_settle_ns = $&sbm"
echo "startup_vmid_settle_ns = $&smid"
quit
.endc
.end
