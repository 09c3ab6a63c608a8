vco_start: VCO start-up from pd falling, and pd alone stopping it
.include header.spice
.include cells.spice

.param band=0 vc=0.6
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

* BIAS LINE, GATED IN STANDBY
Iref vccr r 100u
XQr r r er 0 npn13G2 Nx=1
XRr er 0 0 rppd w=2u l=15.2u b=0
Vsb sb 0 pwl(0 1 0.19n 1 0.21n 0)
Ebt vbt 0 vol='V(r)*(1-V(sb))'
* The nodesets (self-heating nodes t in kelvin above ambient) keep the first Newton pass off the
* npn13G2 thermal limiter's NaN away from 25 C.
.nodeset v(r)=0.95 v(er)=0.2
+ v(xqr.t)=1 v(xvco.xq1.t)=10 v(xvco.xq2.t)=10 v(xvco.xqt.t)=1 v(xobuf.xq1.t)=8 v(xobuf.xq2.t)=8 v(xobuf.xqt.t)=1

* CONTROLS
Vctrl vctrl 0 {vc}
Vpd pd 0 pwl(0 {vdd} 0.19n {vdd} 0.21n 0 3.49n 0 3.51n {vdd})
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
* 10 uA, 10 ps kicks every 100 ps stand for the noise that starts a real oscillator
Ik tn tp pulse(0 10u 0.25n 2p 2p 10p 100p)

.options method=trap rshunt=1e9
.save v(tp) v(tn) v(outp) v(outn) i(vccv) i(vddv)
.tran 1p 5n 0 1p

.control
set num_threads=1
run
let vd = v(tp)-v(tn)
meas tran apk max vd from=3.0n to=3.5n
let a90 = 0.9*apk
meas tran t90 when vd=$&a90 rise=1
let start_ns = (t90-0.2e-9)*1e9
meas tran aoff max vd from=4.5n to=5.0n
let stop_ratio = aoff/apk
meas tran ion avg i(vccv) from=3.0n to=3.5n
meas tran ioff avg i(vccv) from=4.5n to=5.0n
let tend = time[length(time)-1]*1e9
let settled_vpk = apk
let vco_on_ma = -ion*1000
let vco_pd_ma = -ioff*1000
echo "start_ns = $&start_ns"
echo "settled_vpk_v = $&settled_vpk"
echo "stop_ratio = $&stop_ratio"
echo "vco_on_ma = $&vco_on_ma"
echo "vco_pd_ma = $&vco_pd_ma"
echo "tend_ns = $&tend"
if tend < 4.999
  echo "error: the transient stopped at $&tend ns, short of 5 ns"
end
quit
.endc
.end
