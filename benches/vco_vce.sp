vco_vce: HBT VCE and base-collector bias in vco and obuf, and the stress on the 1.2 V devices
.include header.spice
.include cells.spice

.param band=31
.param b0v={vdd*(band-2*floor(band/2))}
.param b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))}
.param b3v={vdd*(floor(band/8)-2*floor(band/16))}
.param b4v={vdd*floor(band/16)}

* SUPPLIES
Vccv vccv 0 {vcc}
Vcco vcco 0 {vcc}
Vddv vddv 0 {vdd}
Vccr vccr 0 {vcc}
Vccd vccd 0 {vcc}

* BIAS LINE
Iref vccr r 100u
XQr r r er 0 npn13G2 Nx=1
XRr er 0 0 rppd w=2u l=15.2u b=0
Ebt vbt 0 r 0 1
* The nodesets keep the first Newton pass off the npn13G2 thermal limiter's NaN away from 25 C
* (self-heating nodes t in kelvin above ambient).
.nodeset v(r)={0.4*vcc} v(er)=0.2 v(tp)={vcc-0.1} v(tn)={vcc-0.1} v(ct)={vcc-0.1}
+ v(xvco.bp)={vcc-0.5} v(xvco.bn)={vcc-0.5} v(xvco.bb)={vcc-0.5} v(xvco.e)={vcc-1.35}
+ v(xvco.tb)={0.4*vcc} v(xvco.et)=0.2 v(xobuf.bp)={vcc-0.6} v(xobuf.bn)={vcc-0.6} v(xobuf.bo)={vcc-0.6}
+ v(xobuf.e)={vcc-1.45} v(outp)={vcc-0.2} v(outn)={vcc-0.2} v(xobuf.et)=0.2
+ v(xqr.t)=1 v(xvco.xq1.t)=10 v(xvco.xq2.t)=10 v(xvco.xqt.t)=1 v(xobuf.xq1.t)=8 v(xobuf.xq2.t)=8 v(xobuf.xqt.t)=1

* CONTROLS
Vctrl vctrl 0 1.0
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
Ik tn tp pulse(0 100u 10p 2p 2p 10p 1)

.options method=trap rshunt=1e9
.save v(tp) v(tn) v(ct) v(outp) v(outn) v(vbt) v(vctrl) v(vddv)
+ v(xvco.bp) v(xvco.bn) v(xvco.e) v(xvco.et) v(xvco.tb) v(xvco.sc) v(xvco.es)
+ v(xobuf.bp) v(xobuf.bn) v(xobuf.e) v(xobuf.et) v(xobuf.cs) v(xobuf.es)
+ v(xvco.sp) v(xvco.sn) v(xvco.gb)
+ v(xvco.x0p) v(xvco.x0n) v(xvco.x1p) v(xvco.x1n) v(xvco.x2p) v(xvco.x2n)
+ v(xvco.x3p) v(xvco.x3n) v(xvco.x4p) v(xvco.x4n)
+ v(xvco.g0) v(xvco.g1) v(xvco.g2) v(xvco.g3) v(xvco.g4)

.control
set num_threads=1

* DC VCE AT THE OPERATING POINT
op
let dq1 = v(tp)-v(xvco.e)
let dq2 = v(tn)-v(xvco.e)
let dqt = v(xvco.e)-v(xvco.et)
let dqs = v(xvco.sc)-v(xvco.es)
let do1 = v(outn)-v(xobuf.e)
let do2 = v(outp)-v(xobuf.e)
let dot = v(xobuf.e)-v(xobuf.et)
let dos = v(xobuf.cs)-v(xobuf.es)
let dcmax = max(max(max(dq1,dq2),max(dqt,dqs)),max(max(do1,do2),max(dot,dos)))
echo "vco_pair_vce_dc_v = $&dq1"
echo "vco_tail_vce_dc_v = $&dqt"
echo "vco_sink_vce_dc_v = $&dqs"
echo "obuf_pair_vce_dc_v = $&do1"
echo "obuf_tail_vce_dc_v = $&dot"
echo "obuf_sink_vce_dc_v = $&dos"
echo "vce_dc_max_v = $&dcmax"

* TRANSIENTS: BANDS 0, 28 AND 31 AT VCTRL 0.2 AND 1.0 V
set vbcfwd = -10
set vcepeak = 0
set vcbpeak = 0
set lvpeak = 0
foreach bd 0 28 31
  foreach vc 0.2 1.0
    alterparam band = $bd
    reset
    alter vctrl dc = $vc
    tran 1p 3n 0 1p

*   VCE peaks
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

*   collector over base (breakdown side)
    let cb1 = v(tp)-v(xvco.bp)
    let cb2 = v(tn)-v(xvco.bn)
    let cbt = v(xvco.e)-v(xvco.tb)
    let cbo1 = v(outn)-v(xobuf.bp)
    let cbo2 = v(outp)-v(xobuf.bn)
    let cbot = v(xobuf.e)-v(vbt)
    meas tran pcb1 max cb1 from=1n to=3n
    meas tran pcb2 max cb2 from=1n to=3n
    meas tran pcbt max cbt from=1n to=3n
    meas tran pcbo1 max cbo1 from=1n to=3n
    meas tran pcbo2 max cbo2 from=1n to=3n
    meas tran pcbot max cbot from=1n to=3n

*   base over collector (saturation side)
    let bc_cb1 = -cb1
    meas tran fq1 max bc_cb1 from=1n to=3n
    let bc_cb2 = -cb2
    meas tran fq2 max bc_cb2 from=1n to=3n
    let bc_cbt = -cbt
    meas tran fqt max bc_cbt from=1n to=3n
    let bcs = v(xvco.tb)-v(xvco.sc)
    meas tran fqs max bcs from=1n to=3n
    let bc_cbo1 = -cbo1
    meas tran fo1 max bc_cbo1 from=1n to=3n
    let bc_cbo2 = -cbo2
    meas tran fo2 max bc_cbo2 from=1n to=3n
    let bc_cbot = -cbot
    meas tran fot max bc_cbot from=1n to=3n
    let bcos = v(vbt)-v(xobuf.cs)
    meas tran fos max bcos from=1n to=3n

*   1.2 V devices: varactor sections, bank switches, the pd device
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
    let vd = v(tp)-v(tn)
    meas tran tankmax max vd from=1n to=3n

    let vcepk = max(max(max(pq1,pq2),max(pqt,po1)),max(po2,pot))
    let vcbpk = max(max(max(pcb1,pcb2),max(pcbt,pcbo1)),max(pcbo2,pcbot))
    let vcofwd = max(max(fq1,fq2),max(fqt,fqs))
    let obuffwd = max(max(fo1,fo2),max(fot,fos))
    let lvpk = max(max(max(pva1,pva2),max(pvb1,ps4)),max(max(ps3,ps2),max(max(ps1,ps0),max(psx,ppd))))
    let tend = time[length(time)-1]*1e9
    let fwd = max(vcofwd,obuffwd)
    if fwd > $vbcfwd
      set vbcfwd = "$&fwd"
    end
    if vcepk > $vcepeak
      set vcepeak = "$&vcepk"
    end
    if vcbpk > $vcbpeak
      set vcbpeak = "$&vcbpk"
    end
    if lvpk > $lvpeak
      set lvpeak = "$&lvpk"
    end
    set tag = "b{$bd}_v{$vc}"
    echo "tank_pk_v_$tag = $&tankmax"
    echo "vce_pk_v_$tag = $&vcepk"
    echo "vcb_pk_v_$tag = $&vcbpk"
    echo "vco_vbc_fwd_pk_v_$tag = $&vcofwd"
    echo "vco_pair_vbc_fwd_pk_v_$tag = $&fq1"
    echo "vco_tail_vbc_fwd_pk_v_$tag = $&fqt"
    echo "obuf_vbc_fwd_pk_v_$tag = $&obuffwd"
    echo "obuf_pair_vbc_fwd_pk_v_$tag = $&fo1"
    echo "obuf_tail_vbc_fwd_pk_v_$tag = $&fot"
    echo "lv_pk_v_$tag = $&lvpk"
    echo "tend_ns_$tag = $&tend"
    if tend < 2.999
      echo "error: the transient stopped at $&tend ns, short of 3 ns"
    end
  end
end

* LARGEST OVER ALL RUNS
echo "vbc_fwd_max_v = $vbcfwd"
echo "vce_pk_max_v = $vcepeak"
echo "vcb_pk_max_v = $vcbpeak"
echo "lv_pk_max_v = $lvpeak"
quit
.endc
.end
