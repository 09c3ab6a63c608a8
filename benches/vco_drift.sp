vco_drift: VCO frequency drift over temperature at a fixed code (band 16, vctrl 0.6 V)
.include header.spice
.include cells.spice

.param band=16 vc=0.6
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))}
.param b3v={vdd*(floor(band/8)-2*floor(band/16))}
.param b4v={vdd*floor(band/16)}

* SUPPLIES, SPLIT BY BLOCK
Vccv vccv 0 {vcc}
Vcco vcco 0 {vcc}
Vddv vddv 0 {vdd}
Vccr vccr 0 {vcc}
Vccd vccd 0 {vcc}

* BIAS LINE
Iref vccr r 100u
XQr r r er 0 npn13G2 Nx=1
.nodeset v(r)={0.4*vcc} v(er)=0.2 v(tp)={vcc-0.1} v(tn)={vcc-0.1} v(ct)={vcc-0.1}
+ v(xvco.bp)={vcc-0.5} v(xvco.bn)={vcc-0.5} v(xvco.bb)={vcc-0.5} v(xvco.e)={vcc-1.35}
+ v(xvco.tb)={0.4*vcc} v(xvco.et)=0.2 v(xobuf.bp)={vcc-0.6} v(xobuf.bn)={vcc-0.6} v(xobuf.bo)={vcc-0.6}
+ v(xobuf.e)={vcc-1.45} v(outp)={vcc-0.2} v(outn)={vcc-0.2} v(xobuf.et)=0.2
+ v(xqr.t)=1 v(xvco.xq1.t)=10 v(xvco.xq2.t)=10 v(xvco.xqt.t)=1 v(xobuf.xq1.t)=8 v(xobuf.xq2.t)=8 v(xobuf.xqt.t)=1
* The nodesets (self-heating nodes t in kelvin above ambient) keep the first Newton pass off a
* NaN in the npn13G2 thermal limiter away from 25 C. The temperature is set in the control block.
XRr er 0 0 rppd w=2u l=15.2u b=0
Ebt vbt 0 r 0 1

* CONTROLS
Vctrl vctrl 0 {vc}
Vpd pd 0 0
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vb4 b4 0 {b4v}

* VCO AND LOADS
Xvco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vddv vccv 0 vco
Xcoil tp tn ct 0 coil
Xobuf tp tn outp outn vbt vcco 0 obuf
Clp outp 0 100f
Cln outn 0 100f
Xd1 tp tn 0 d2p d2n vbt vbt vccd 0 div1
* START KICK
Ik tn tp pulse(0 100u 10p 2p 2p 10p 1)

.options method=trap rshunt=1e9
.save v(tp) v(tn) v(outp) v(outn) v(ct) i(vccv) i(vcco) i(vddv)

.control
set num_threads=1
option temp = -40
tran 1p 3n 0 1p
let vd = v(tp)-v(tn)
meas tran t1 when vd=0 rise=24
meas tran t2 when vd=0 rise=48
let f_mhz = 24/(t2-t1)/1e6
let tend = time[length(time)-1]*1e9
echo "f_mhz_at_m40c = $&f_mhz"
if tend < 2.999
  echo "error: the transient at -40 C stopped at $&tend ns, short of 3 ns"
end
option temp = 25
tran 1p 3n 0 1p
let vd = v(tp)-v(tn)
meas tran t1 when vd=0 rise=24
meas tran t2 when vd=0 rise=48
let f_mhz = 24/(t2-t1)/1e6
let tend = time[length(time)-1]*1e9
echo "f_mhz_at_25c = $&f_mhz"
if tend < 2.999
  echo "error: the transient at 25 C stopped at $&tend ns, short of 3 ns"
end
option temp = 125
tran 1p 3n 0 1p
let vd = v(tp)-v(tn)
meas tran t1 when vd=0 rise=24
meas tran t2 when vd=0 rise=48
let f_mhz = 24/(t2-t1)/1e6
let tend = time[length(time)-1]*1e9
echo "f_mhz_at_125c = $&f_mhz"
if tend < 2.999
  echo "error: the transient at 125 C stopped at $&tend ns, short of 3 ns"
end
let drift = tran3.f_mhz - tran1.f_mhz
echo "drift_mhz_m40_to_125 = $&drift"
quit
.endc
.end
