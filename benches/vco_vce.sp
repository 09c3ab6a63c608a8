vco_vce: DR-9 and the 1.32 V rule - HBT VCE (DC and peak) in vco and obuf, 1.2 V device stress
* Same set-up as vco_band.sp (VCO + coil, obuf into 100 fF per side, div1 running). Band 31 has
* the largest tank swing; it is run at vctrl 1.0 V (varactor S/D highest, its swing share largest)
* and 0.2 V (S/D lowest under the gate at vdd). DC VCE from the operating point; peaks over the
* last 2 ns of a 3 ns transient (trap, 1 ps max step). Meant for the fast corner (2.625 V, -40 C).
.include header.spice
.include cells.spice

.param band=31
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))}
.param b3v={vdd*(floor(band/8)-2*floor(band/16))}
.param b4v={vdd*floor(band/16)}

Vccv vccv 0 {vcc}
Vcco vcco 0 {vcc}
Vddv vddv 0 {vdd}
Vccr vccr 0 {vcc}
Vccd vccd 0 {vcc}
* bias line: unit reference, buffered to a low impedance
Iref vccr r 100u
XQr r r er 0 npn13G2 Nx=1
XRr er 0 0 rppd w=2u l=15.2u b=0
Ebt vbt 0 r 0 1
* nodesets (self-heating nodes t included) keep the operating point off the npn13G2 thermal
* limiter's NaN away from 25 C; see vco_band.sp.
.nodeset v(r)={0.4*vcc} v(er)=0.2 v(tp)={vcc-0.5} v(tn)={vcc-0.5} v(ct)={vcc-0.5} v(xvco.e)={vcc-1.35}
+ v(xvco.tb)={0.4*vcc} v(xvco.et)=0.2 v(xobuf.e)={vcc-1.35} v(outp)={vcc-0.2} v(outn)={vcc-0.2} v(xobuf.et)=0.2
+ v(xqr.t)=1 v(xvco.xq1.t)=10 v(xvco.xq2.t)=10 v(xvco.xqt.t)=1 v(xobuf.xq1.t)=8 v(xobuf.xq2.t)=8 v(xobuf.xqt.t)=1

Vctrl vctrl 0 1.0
Vpd pd 0 0
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vb4 b4 0 {b4v}

Xvco vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vddv vccv 0 vco
Xcoil tp tn ct 0 coil
Xobuf tp tn outp outn vbt vcco 0 obuf
Clp outp 0 100f
Cln outn 0 100f
Xd1 tp tn 0 d2p d2n vbt vccd 0 div1
Ik tn tp pulse(0 100u 10p 2p 2p 10p 1)

.options method=trap rshunt=1e9
.save v(tp) v(tn) v(outp) v(outn) v(xvco.e) v(xvco.et) v(xvco.tb) v(xobuf.e) v(xobuf.et)
+ v(vbt) v(xvco.sp) v(xvco.sn) v(xvco.gb) v(vctrl) v(vddv)
+ v(xvco.x0p) v(xvco.x0n) v(xvco.x1p) v(xvco.x1n) v(xvco.x2p) v(xvco.x2n)
+ v(xvco.x3p) v(xvco.x3n) v(xvco.x4p) v(xvco.x4n)
+ v(xvco.g0) v(xvco.g1) v(xvco.g2) v(xvco.g3) v(xvco.g4)

.control
set num_threads=1
* --- DC: every HBT's VCE at the operating point
op
let dq1 = v(tp)-v(xvco.e)
let dq2 = v(tn)-v(xvco.e)
let dqt = v(xvco.e)-v(xvco.et)
let do1 = v(outn)-v(xobuf.e)
let do2 = v(outp)-v(xobuf.e)
let dot = v(xobuf.e)-v(xobuf.et)
let dcmax = max(max(max(dq1,dq2),max(dqt,do1)),max(do2,dot))
echo "vco_pair_vce_dc_v = $&dq1"
echo "vco_tail_vce_dc_v = $&dqt"
echo "obuf_pair_vce_dc_v = $&do1"
echo "obuf_tail_vce_dc_v = $&dot"
echo "vce_dc_max_v = $&dcmax"
* --- transients at vctrl 1.0 and 0.2 V
foreach vc 1.0 0.2
  alter vctrl dc = $vc
  tran 1p 3n 0 1p
  let q1 = v(tp)-v(xvco.e)
  let q2 = v(tn)-v(xvco.e)
  let qt = v(xvco.e)-v(xvco.et)
  let o1 = v(outn)-v(xobuf.e)
  let o2 = v(outp)-v(xobuf.e)
  let ot = v(xobuf.e)-v(xobuf.et)
  meas tran pq1 max q1 from=1n to=3n
  meas tran pq2 max q2 from=1n to=3n
  meas tran pqt max qt from=1n to=3n
  meas tran po1 max o1 from=1n to=3n
  meas tran po2 max o2 from=1n to=3n
  meas tran pot max ot from=1n to=3n
* collector-base (breakdown side): c above b
  let cb1 = v(tp)-v(tn)
  let cbt = v(xvco.e)-v(xvco.tb)
  let cbo1 = v(outn)-v(tp)
  let cbot = v(xobuf.e)-v(vbt)
  meas tran pcb1 max cb1 from=1n to=3n
  meas tran pcbt max cbt from=1n to=3n
  meas tran pcbo1 max cbo1 from=1n to=3n
  meas tran pcbot max cbot from=1n to=3n
* base-collector forward (saturation side)
  let bc1 = -cb1
  let bco1 = -cbo1
  meas tran sat1 max bc1 from=1n to=3n
  meas tran sato1 max bco1 from=1n to=3n
* 1.2 V devices: varactor A (S/D vs gate at vdd, vs bulk), B (S/D vs gate gb), bank switches
  let va1 = abs(v(xvco.sp)-v(vddv))
  let va2 = v(xvco.sp)
  let vb1 = abs(v(xvco.sp)-v(xvco.gb))
  let s4 = max(abs(v(xvco.x4p)-v(xvco.g4)), abs(v(xvco.x4p)-v(xvco.x4n)))
  let s3 = max(abs(v(xvco.x3p)-v(xvco.g3)), abs(v(xvco.x3p)-v(xvco.x3n)))
  let s2 = max(abs(v(xvco.x2p)-v(xvco.g2)), abs(v(xvco.x2p)-v(xvco.x2n)))
  let s1 = max(abs(v(xvco.x1p)-v(xvco.g1)), abs(v(xvco.x1p)-v(xvco.x1n)))
  let s0 = max(abs(v(xvco.x0p)-v(xvco.g0)), abs(v(xvco.x0p)-v(xvco.x0n)))
  let sx = max(max(abs(v(xvco.x4p)),abs(v(xvco.x3p))),max(abs(v(xvco.x2p)),max(abs(v(xvco.x1p)),abs(v(xvco.x0p)))))
  let pdm = v(xvco.tb)
  meas tran pva1 max va1 from=1n to=3n
  meas tran pva2 max va2 from=1n to=3n
  meas tran pvb1 max vb1 from=1n to=3n
  meas tran ps4 max s4 from=1n to=3n
  meas tran ps3 max s3 from=1n to=3n
  meas tran ps2 max s2 from=1n to=3n
  meas tran ps1 max s1 from=1n to=3n
  meas tran ps0 max s0 from=1n to=3n
  meas tran psx max sx from=1n to=3n
  meas tran ppd max pdm from=1n to=3n
  let vcepk = max(max(max(pq1,pq2),max(pqt,po1)),max(po2,pot))
  let vcbpk = max(max(pcb1,pcbt),max(pcbo1,pcbot))
  let lvpk = max(max(max(pva1,pva2),max(pvb1,ps4)),max(max(ps3,ps2),max(max(ps1,ps0),max(psx,ppd))))
  let tend = time[length(time)-1]*1e9
  set tag = "$vc"
  echo "vce_pk_v_at_$tag = $&vcepk"
  echo "vco_pair_vce_pk_v_at_$tag = $&pq1"
  echo "vco_tail_vce_pk_v_at_$tag = $&pqt"
  echo "obuf_pair_vce_pk_v_at_$tag = $&po1"
  echo "obuf_tail_vce_pk_v_at_$tag = $&pot"
  echo "vcb_pk_v_at_$tag = $&vcbpk"
  echo "vco_pair_vbc_fwd_pk_v_at_$tag = $&sat1"
  echo "obuf_pair_vbc_fwd_pk_v_at_$tag = $&sato1"
  echo "lv_pk_v_at_$tag = $&lvpk"
  echo "varactor_pk_v_at_$tag = $&pva1 $&pva2 $&pvb1"
  echo "tend_ns_at_$tag = $&tend"
end
quit
.endc
.end
