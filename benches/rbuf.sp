rbuf: slew at the master capacitor, duty error, current, wake from pd
* rbuf from the ideal 300 MHz, 0.8 Vpp sine, loaded by dspd (with the Gm's 20 fF and the
* transistor cmp on va/vb) and ckdiv's 5 fF. Phases ideal (as in benches/dspd.sp).
*   A 0-250 ns: a behavioural integrator on va - vb (from 80 ns) locks the phases (p1 falls on vr's rising
*     edge); 250-300 ns at lock: va (lock level) and the rbuf supply current. The slew that
*     the detector sees at lock is K_t/2 from benches/dspd.sp.
*   B 300-400 ns: p1 = 1, p1b = p2a = p2b = 0: C1 follows every edge; slope at vdd/2 and
*     20-80 %, duty of C1 (the master) and of vr.
*   C 400-1400 ns: pd high (rbuf stopped, vr low); 1400-1650 ns: pd low. t_valid: from pd's
*     fall to the first C1 edge after which every C1 edge (both directions) is within 1 % of
*     the period (33 ps) of its place in B.
* Side circuit: a second dspd (p1 = 1) on vdd/2 + 10 mV at 100 MHz: the capacitance vr drives.
.include header.spice
.include cells.spice
.param fr=300e6 aa=40 tg=40p
.param s0={sin(6.283185307*fr*tg)}
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vin ref_in 0 SIN({vdd/2} 0.4 {fr})
Vpd pd 0 PWL(0 0 400n 0 400.1n {vdd} 1400n {vdd} 1400.1n 0)
Xrb ref_in pd vr vddr 0 rbuf
Cck vr 0 5f
Vmd md 0 PWL(0 0 300n 0 300.1n 1)
Bp1 p1 0 V=v(md) > 0.5 ? {vdd} : {vdd}/2*(1+tanh({aa}*sin(6.283185307*{fr}*(time-1e-9*v(dl)))))
Bp1b p1b 0 V=v(md) > 0.5 ? 0 : {vdd}/2*(1-tanh({aa}*sin(6.283185307*{fr}*(time-1e-9*v(dl)))))
Bp2a p2a 0 V=v(md) > 0.5 ? 0 : {vdd}/2*(1+tanh({aa}*(-sin(6.283185307*{fr}*(time-1e-9*v(dl)))-{s0})))
Bp2b p2b 0 V=v(md) > 0.5 ? 0 : {vdd}/2*(1+tanh({aa}*(sin(6.283185307*{fr}*(time-1e-9*v(dl)))-{s0})))
Xpd vr p1 p1b p2a p2b va vb vdd 0 dspd
Cga va 0 20f
Cgb vb 0 20f
Vstb stb 0 0
Vhr hr 0 0
Xcm va vb stb hr cout rsign vdd 0 cmp
Ven en 0 PWL(0 0 80n 0 80.1n 1 250n 1 251n 0)
Cdl dl 0 1p
Rdl dl 0 1e12
Bdl dl 0 I=3.5e-6*v(en)*(v(va)-v(vb))
* side circuit for the load of vr
Vvr2 vr2 0 SIN({vdd/2} 0.01 100e6)
Vp1h p1h 0 {vdd}
X2 vr2 p1h 0 0 0 va2 vb2 vdd 0 dspd
C2ga va2 0 20f
C2gb vb2 0 20f
.ic v(dl)=2.25 v(xrb.a)=0.45 v(xrb.b)=0.88 v(xrb.c)=0.6 v(xrb.d)=0.49 v(xrb.e)=0.55
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 5p 1650n 0 5p
let vd=v(vdd)[2]
let h=vd/2
let tp=1/300e6
* --- A: at lock
meas tran dlk find v(dl) at=250e-9
let dc1=deriv(v(xpd.c1))
let dc2=deriv(v(xpd.c2))
meas tran vhold avg v(va) from=260e-9 to=293.3333e-9
meas tran iav avg i(Vddr) from=260e-9 to=293.3333e-9
* --- B: every edge on C1
meas tran tr1 when v(xpd.c1)=$&h rise=1 from=340e-9
meas tran tf1 when v(xpd.c1)=$&h fall=1 from=tr1
meas tran tr2 when v(xpd.c1)=$&h rise=1 from=tf1
meas tran srr find dc1 at=tr1
meas tran srf find dc1 at=tf1
let v2=0.2*vd
let v8=0.8*vd
meas tran ta when v(xpd.c1)=$&v2 rise=1 from=340e-9
meas tran tb when v(xpd.c1)=$&v8 rise=1 from=ta
meas tran tc when v(xpd.c1)=$&v8 fall=1 from=tb
meas tran td when v(xpd.c1)=$&v2 fall=1 from=tc
meas tran vr1 when v(vr)=$&h rise=1 from=340e-9
meas tran vf1 when v(vr)=$&h fall=1 from=vr1
meas tran vr2 when v(vr)=$&h rise=1 from=vf1
meas tran trb when v(xpd.c1)=$&h rise=last from=340e-9 to=400e-9
meas tran tfb when v(xpd.c1)=$&h fall=last from=340e-9 to=400e-9
let duty=100*(tf1-tr1)/(tr2-tr1)
let dutyv=100*(vf1-vr1)/(vr2-vr1)
let sr2080r=0.6*vd/(tb-ta)/1e9
let sr2080f=0.6*vd/(td-tc)/1e9
* --- C: wake. Errors of the C1 crossings against their places in B
let tw=1400e-9
let lastbad=0
let n=1
while n < 25
  meas tran tx when v(xpd.c1)=$&h rise=$&n from=$&tw
  let er=tx-trb-floor((tx-trb)/tp+0.5)*tp
  meas tran ty when v(xpd.c1)=$&h fall=$&n from=$&tw
  let ef=ty-tfb-floor((ty-tfb)/tp+0.5)*tp
  if abs(er) > 33e-12
    let lastbad=n
  end
  if abs(ef) > 33e-12
    let lastbad=n
  end
  let n=n+1
end
let nv=lastbad+1
meas tran tv when v(xpd.c1)=$&h rise=$&nv from=$&tw
let tval=(tv-tw)*1e9
meas tran t1st when v(xpd.c1)=$&h rise=1 from=$&tw
let tfirst=(t1st-tw)*1e9
meas tran ipd avg i(Vddr) from=900e-9 to=1400e-9
meas tran tend when v(ref_in)=0.6 cross=last
* --- figures
let x3=srr/1e9
let x4=-srf/1e9
let ima=-iav*1000
let ipu=-ipd*1e6
let dte=duty-50
let dtv=dutyv-50
echo "va_lock_v = $&vhold"
echo "sr_mid_rise_v_per_ns = $&x3"
echo "sr_mid_fall_v_per_ns = $&x4"
echo "sr_2080_rise_v_per_ns = $&sr2080r"
echo "sr_2080_fall_v_per_ns = $&sr2080f"
echo "duty_error_master_pct = $&dte"
echo "duty_error_vr_pct = $&dtv"
echo "i_ma = $&ima"
echo "i_pd_ua = $&ipu"
echo "t_first_edge_ns = $&tfirst"
echo "t_valid_ns = $&tval"
echo "t_end_ns = $&tend"
* --- the load of vr (side circuit, p1 high, at vdd/2): in-phase-with-cos part of its current
let icos=-i(Vvr2)*cos(6.283185307e8*time)
meas tran qc integ icos from=1400e-9 to=1600e-9
let cd=qc/100e-9/(6.283185307e8*0.01)*1e15
let cf=cd+5+14
echo "c_vr_dspd_ff = $&cd"
echo "c_vr_total_ff = $&cf"
quit
.endc
.end
