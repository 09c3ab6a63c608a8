gm_release: the step and peak on vctrl when Gm's hold is released into the loop filter
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}
* vbm as the bias cell makes it: 10 uA into the 2u/1u NMOS unit diode
Vref vref 0 {vdd}
Ibm vref vbm 10u
XMbm vbm vbm 0 0 sg13_lv_nmos w=2u l=1u
* INPUTS AND CODES
* va = vb at 0.6 V; code 13 (the typ trim) and code 63 (the most current), each on its own filter
Vcm cm 0 0.6
Vh h 0 pwl(0 1 20n 1 20.1n 0)
Eh hold 0 h 0 {vdd}
XG1 cm cm vdd 0 vdd vdd 0 0 hold v13 vbm vdd vcc 0 gm
XL1 v13 0 vmid vdd 0 lpf
XG2 cm cm vdd vdd vdd vdd vdd vdd hold v63 vbm vdd vcc 0 gm
XL2 v63 0 vmid vdd 0 lpf
* vctrl held at 0.56 V before the release; 10 Gohm keeps a DC path
Vmid vmid 0 0.56
Rdc1 v13 vmid 10G
Rdc2 v63 vmid 10G
.ic v(v13)=0.56 v(xl1.rc)=0.56 v(v63)=0.56 v(xl2.rc)=0.56

.control
set num_threads=1
tran 0.05n 80n
* The step is read 50 ns after the release, once C2 has shared its charge with C through R
* (R C2 ~ 2 ns), before Gm's own offset current moves C by more than about 0.1 mV.
foreach node v13 v63
  meas tran h0 find v($node) at=19n
  meas tran h1 find v($node) at=70n
  meas tran hmx max v($node) from=20n to=70n
  meas tran hmn min v($node) from=20n to=70n
  let st = (h1 - h0) * 1000
  let pk = (hmx - h0) * 1000
  if (h0 - hmn) > (hmx - h0)
    let pk = (hmn - h0) * 1000
  end
  echo "release_step_mv_$node = $&st"
  echo "release_peak_mv_$node = $&pk"
end
let tend = time[length(time)-1] * 1e9
echo "tran_end_ns = $&tend"
quit
.endc
.end
