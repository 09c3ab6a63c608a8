vco_band: VCO frequency, swing and currents for one band code at one vctrl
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
* The nodesets (scaled to the corner's vcc, self-heating nodes t in kelvin above ambient) keep the
* first Newton pass off a NaN in the npn13G2 thermal limiter away from 25 C. rshunt 1 Gohm ties
* the resistors' unused thermal nodes.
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
.save v(tp) v(tn) v(outp) v(outn) v(ct) v(xvco.bp) v(xvco.bn) v(xvco.bb) v(xvco.e) i(vccv) i(vcco) i(vddv)
.tran 1p 3n 0 1p

.control
set num_threads=1
run
let vd = v(tp)-v(tn)
let vo = v(outp)-v(outn)
meas tran t1 when vd=0 rise=24
meas tran t2 when vd=0 rise=48
let f_ghz = 24/(t2-t1)/1e9
meas tran vdmax max vd from=t1 to=t2
meas tran vdmin min vd from=t1 to=t2
meas tran vomax max vo from=t1 to=t2
meas tran vomin min vo from=t1 to=t2
meas tran ivco avg i(vccv) from=t1 to=t2
meas tran idd avg i(vddv) from=t1 to=t2
meas tran iob avg i(vcco) from=t1 to=t2
meas tran vcm avg v(tp) from=t1 to=t2
meas tran vtpmax max v(tp) from=t1 to=t2
meas tran vtpmin min v(tp) from=t1 to=t2
let tend = time[length(time)-1]*1e9
let tank_vppd = vdmax-vdmin
let tank_se_pk = (vtpmax-vtpmin)/2
let swing_mvpp = (vomax-vomin)*1000
let vco_ma = -(ivco+idd)*1000
let obuf_ma = -iob*1000
echo "f_ghz = $&f_ghz"
echo "tank_vppd_v = $&tank_vppd"
echo "tank_cm_v = $&vcm"
echo "tank_se_pk_v = $&tank_se_pk"
echo "swing_mvpp = $&swing_mvpp"
echo "vco_ma = $&vco_ma"
echo "obuf_ma = $&obuf_ma"
echo "tend_ns = $&tend"
if tend < 2.999
  echo "error: the transient stopped at $&tend ns, short of 3 ns"
end
quit
.endc
.end
