vco_tank: capacitance and Q the VCO cell puts across the tank (bank, varactor), small signal
.include header.spice
.include cells.spice

.param band=0
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))}
.param b3v={vdd*(floor(band/8)-2*floor(band/16))}
.param b4v={vdd*floor(band/16)}

* SUPPLIES AND CONTROLS, TAIL OFF
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vbt vbt 0 0
Vctrl vctrl 0 0.6
Vpd pd 0 0
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vb4 b4 0 {b4v}

* VCO, TANK DRIVEN AT 19.2 GHZ
Xvco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vdd vcc 0 vco
Vp tp cm dc 0 ac 0.5
Vn cm tn dc 0 ac 0.5
Vcm cm 0 {vcc-0.2}
.options rshunt=1e9
.control
set num_threads=1
ac lin 1 19.2e9 19.2e9
let c0 = 2*imag(-i(vp))/(2*pi*19.2e9)*1e15
let q0 = imag(-i(vp))/real(-i(vp))
echo "c_se_band0_v0.6_ff = $&c0"
echo "q_band0_v0.6 = $&q0"
alter vctrl dc = 0.2
ac lin 1 19.2e9 19.2e9
let c02 = 2*imag(-i(vp))/(2*pi*19.2e9)*1e15
echo "c_se_band0_v0.2_ff = $&c02"
alter vctrl dc = 1.0
ac lin 1 19.2e9 19.2e9
let c10 = 2*imag(-i(vp))/(2*pi*19.2e9)*1e15
echo "c_se_band0_v1.0_ff = $&c10"
alter vctrl dc = 0.6
alterparam band = 31
reset
ac lin 1 19.2e9 19.2e9
let c31 = 2*imag(-i(vp))/(2*pi*19.2e9)*1e15
let q31 = imag(-i(vp))/real(-i(vp))
echo "c_se_band31_v0.6_ff = $&c31"
echo "q_band31_v0.6 = $&q31"
quit
.endc
.end
