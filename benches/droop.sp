droop: vctrl droop in standby, vmid, and the VCO's load on vctrl
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* STANDBY COPY
* Every block on vctrl in its standby state: bias mirrors gated, Gm on hold at code 63, preset
* off, the VCO in pd. The slaves hold near their common level.
Vpd pd 0 {vdd}
Xbias pd vbt vbr vbm vmid vdd vcc 0 bias
Va va 0 {vdd/2}
Vb vb 0 {vdd/2}
Vhold hold 0 {vdd}
Vpre preset 0 0
Vbsel bsel 0 0
Eband band 0 bsel 0 {vdd}
Vx vctrl 0 0.6
XG va vb vdd vdd vdd vdd vdd vdd hold vctrl vbm vdd vcc 0 gm
XL vctrl preset vmid vdd 0 lpf
XV vctrl band band band band band pd vbt tp tn ct vdd vcc 0 vco
Xcoil tp tn ct 0 coil

* RUNNING COPY
* The VCO's own bias and vctrl source, for vmid and the VCO's capacitance on vctrl
Vpd2 pd2 0 0
Xbias2 pd2 vbt2 vbr2 vbm2 vmid2 vdd vcc 0 bias
Vv2 vctrl2 0 0.6 ac 0
XV2 vctrl2 0 0 0 0 vdd pd2 vbt2 tp2 tn2 ct2 vdd vcc 0 vco
Xcoil2 tp2 tn2 ct2 0 coil
* a starting guess for the sinks' bias node: without it the operating point at fast meets a
* singular matrix there before gmin stepping finds it
.nodeset v(xv2.bb)={vcc-0.6}

.control
set num_threads=1
set numdgt=8
op
let vm = v(vmid2)
echo vmid_v = $&vm
alter vv2 ac = 1
ac lin 1 1e7 1e7
let cf = abs(imag(i(vv2))) / (2 * pi * 1e7) * 1e15
echo vco_vctrl_ff = $&cf
destroy all

* CURRENT INTO VCTRL IN STANDBY (nA), vctrl 0.2 TO 1.0 V, BANDS 0 AND 31
dc Vx 0.2 1.0 0.1
let ln = i(vx) * 1e9
echo row_standby_b0 $&ln
destroy all
alter vbsel dc = 1
dc Vx 0.2 1.0 0.1
let ln = i(vx) * 1e9
echo row_standby_b31 $&ln
destroy all

* THE SAME AT 125 C, THE WAKE ROW'S STANDBY
option temp=125
alter vbsel dc = 0
dc Vx 0.2 1.0 0.1
let ln = i(vx) * 1e9
echo row_standby_hot_b0 $&ln
destroy all
alter vbsel dc = 1
dc Vx 0.2 1.0 0.1
let ln = i(vx) * 1e9
echo row_standby_hot_b31 $&ln
quit
.endc
.end
