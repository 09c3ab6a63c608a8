dspd: detector gain K_t and linear range, driven by rbuf, ideal p1/p1b/p2a/p2b
.include header.spice
.include cells.spice
.param fr=300e6 aa=40 tg=40p
.param s0={sin(6.283185307*fr*tg)}
.param tl=300n tw=30n
Vdd vdd 0 {vdd}
Vin ref_in 0 SIN({vdd/2} 0.4 {fr})
Vpd pd 0 0
Xrb ref_in pd vr vdd 0 rbuf
Cck vr 0 5f

* IDEAL PHASES FROM ONE PHASE VARIABLE
* p1 falls at T/2 + dt (ns), vr's rising mid-crossing at lock; p1b is its complement and serves
* as p1x, p1 as p1bx; p2a and p2b sit in the low halves with 40 ps gaps.
Bp1 p1 0 V={vdd}/2*(1+tanh({aa}*sin(6.283185307*{fr}*(time-1e-9*v(dt)))))
Bp1b p1b 0 V={vdd}/2*(1-tanh({aa}*sin(6.283185307*{fr}*(time-1e-9*v(dt)))))
Bp2a p2a 0 V={vdd}/2*(1+tanh({aa}*(-sin(6.283185307*{fr}*(time-1e-9*v(dt)))-{s0})))
Bp2b p2b 0 V={vdd}/2*(1+tanh({aa}*(sin(6.283185307*{fr}*(time-1e-9*v(dt)))-{s0})))
Xpd vr p1 p1b p1b p1 p2a p2b va vb vdd 0 dspd
Cga va 0 6f                 ; gm input followers
Cgb vb 0 6f
Vstb stb 0 0
Vhr hr 0 0
Xcm va vb stb hr 0 cout rsign vdd 0 cmp
* LOCK INTEGRATOR (THIS BENCH ONLY), HELD FROM tl
* d(dl)/dt = -gi (va - vb)/Cdl while en = 1, dl in ns
Ven en 0 PWL(0 0 150n 0 150.1n 1 {tl} 1 {tl+1n} 0)
Cdl dl 0 1p
Rdl dl 0 1e12
Bdl dl 0 I=3.5e-6*v(en)*(v(va)-v(vb))
* TIMING OFFSETS AFTER LOCK (ns), EACH HELD tw
Vst st 0 PWL(0 0 {tl+1*tw} 0 {tl+1*tw+0.1n} 0.005 {tl+2*tw} 0.005 {tl+2*tw+0.1n} -0.005
+ {tl+3*tw} -0.005 {tl+3*tw+0.1n} 0.010 {tl+4*tw} 0.010 {tl+4*tw+0.1n} -0.010
+ {tl+5*tw} -0.010 {tl+5*tw+0.1n} 0.020 {tl+6*tw} 0.020 {tl+6*tw+0.1n} -0.020
+ {tl+7*tw} -0.020 {tl+7*tw+0.1n} 0.040 {tl+8*tw} 0.040 {tl+8*tw+0.1n} -0.040
+ {tl+9*tw} -0.040 {tl+9*tw+0.1n} 0.060 {tl+10*tw} 0.060 {tl+10*tw+0.1n} -0.060
+ {tl+11*tw} -0.060 {tl+11*tw+0.1n} 0.080 {tl+12*tw} 0.080 {tl+12*tw+0.1n} -0.080
+ {tl+13*tw} -0.080 {tl+13*tw+0.1n} 0.100 {tl+14*tw} 0.100 {tl+14*tw+0.1n} -0.100
+ {tl+15*tw} -0.100 {tl+15*tw+0.1n} 0.150 {tl+16*tw} 0.150 {tl+16*tw+0.1n} -0.150)
Bdt dt 0 V=2.25+v(dl)+v(st)
* rbuf's core starts from its settled bias: its own bench shows its start-up
.ic v(xrb.a)=0.45 v(xrb.b)=0.88 v(xrb.c)=0.6 v(xrb.d)=0.49 v(xrb.e)=0.55
.options method=trap reltol=1e-4
.control
set num_threads=1
tran 4p 830n 0 4p

* level k is held over [tl+k*tw, tl+(k+1)*tw]; va - vb averaged over its last 6.67 ns
let tl=300e-9
let tw=30e-9
let offs=vector(17)
let dv=vector(17)
let offs[0]=0
let offv=vector(17)
let offv[0]=0
let offv[1]=5
let offv[2]=-5
let offv[3]=10
let offv[4]=-10
let offv[5]=20
let offv[6]=-20
let offv[7]=40
let offv[8]=-40
let offv[9]=60
let offv[10]=-60
let offv[11]=80
let offv[12]=-80
let offv[13]=100
let offv[14]=-100
let offv[15]=150
let offv[16]=-150
let dvab=v(va)-v(vb)
let k=0
while k < 17
  let t2=tl+(k+1)*tw
  let t1=t2-6.6667e-9
  meas tran mdv avg dvab from=$&t1 to=$&t2
  let dv[k]=mdv
  let k=k+1
end
meas tran dlock find v(dt) at=300e-9
meas tran vacm avg v(va) from=306e-9 to=329e-9
meas tran vbcm avg v(vb) from=306e-9 to=329e-9
meas tran tend when v(ref_in)=0.6 cross=last
* gain from +-5 ps (V per ps)
let kt=(dv[1]-dv[2])/10
* linear range: largest offset whose va - vb is within 10 % of kt x offset (both signs)
let lin=0
let j=1
while j < 17
  let e1=abs(dv[j]-dv[0]-kt*offv[j])/abs(kt*offv[j])
  let e2=abs(dv[j+1]-dv[0]-kt*offv[j+1])/abs(kt*offv[j+1])
  if e1 < 0.1
    if e2 < 0.1
      let lin=offv[j]
    end
  end
  let j=j+2
end
let kt_mv=kt*1000
echo "kt_mv_per_ps = $&kt_mv"
echo "linear_range_ps = $&lin"
let off0=dv[0]*1000
echo "lock_residual_mv = $&off0"
echo "lock_delay_ns = $&dlock"
echo "va_dc_v = $&vacm"
echo "vb_dc_v = $&vbcm"
let e40p=(dv[7]-dv[0])*1000
let e40n=(dv[8]-dv[0])*1000
let e60p=(dv[9]-dv[0])*1000
let e60n=(dv[10]-dv[0])*1000
let e100p=(dv[13]-dv[0])*1000
let e100n=(dv[14]-dv[0])*1000
let e150p=(dv[15]-dv[0])*1000
let e150n=(dv[16]-dv[0])*1000
echo "dv_p40ps_mv = $&e40p"
echo "dv_m40ps_mv = $&e40n"
echo "dv_p60ps_mv = $&e60p"
echo "dv_m60ps_mv = $&e60n"
echo "dv_p100ps_mv = $&e100p"
echo "dv_m100ps_mv = $&e100n"
echo "dv_p150ps_mv = $&e150p"
echo "dv_m150ps_mv = $&e150n"
let step52=kt_mv*52
echo "trim_step_52ps_mv = $&step52"
echo "t_end_ns = $&tend"
quit
.endc
.end
