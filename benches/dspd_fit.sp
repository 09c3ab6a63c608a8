dspd_fit: detector delay, slave pole and gain from a timing modulation of p1/p1b
.include header.spice
.include cells.spice
.param fr=300e6 aa=40 tg=40p tw=900p
.param s0={sin(6.283185307*fr*tg)} cw={cos(6.283185307*fr*tw)}
.param tl=300n hrv=0
Vdd vdd 0 {vdd}
Vin ref_in 0 SIN({vdd/2} 0.4 {fr})
Vpd pd 0 0
Xrb ref_in pd vr vdd 0 rbuf
Cck vr 0 5f

* IDEAL PHASES: p1b SERVES AS p1x, p1 AS p1bx
* p2a and p2b follow NOV's slave phases: high from tg to tw after their master's sampling edge,
* the first d32 pulse of its hold.
Bp1 p1 0 V={vdd}/2*(1+tanh({aa}*sin(6.283185307*{fr}*(time-1e-9*v(dt)))))
Bp1b p1b 0 V={vdd}/2*(1-tanh({aa}*sin(6.283185307*{fr}*(time-1e-9*v(dt)))))
Bp2a p2a 0 V={vdd}/4*(1+tanh({aa}*(-sin(6.283185307*{fr}*(time-1e-9*v(dt)))-{s0})))
+ *(1+tanh({aa}*(-cos(6.283185307*{fr}*(time-1e-9*v(dt)))-{cw})))
Bp2b p2b 0 V={vdd}/4*(1+tanh({aa}*(sin(6.283185307*{fr}*(time-1e-9*v(dt)))-{s0})))
+ *(1+tanh({aa}*(cos(6.283185307*{fr}*(time-1e-9*v(dt)))-{cw})))
Xpd vr p1 p1b p1b p1 p2a p2b va vb vdd 0 dspd
Cga va 0 6f                 ; gm input followers
Cgb vb 0 6f
Vstb stb 0 0
Vhr hr 0 {hrv*vdd}
Xcm va vb stb hr 0 cout rsign vdd 0 cmp

* LOCK INTEGRATOR (THIS BENCH ONLY), HELD FROM tl
Ven en 0 PWL(0 0 150n 0 150.1n 1 {tl} 1 {tl+1n} 0)
Cdl dl 0 1p
Rdl dl 0 1e12
Bdl dl 0 I=3.5e-6*v(en)*(v(va)-v(vb))

* TEST OFFSETS (ns): A 4 ps STEP AT 310 ns, THEN 3 ps AT 10, 30 AND 100 MHz FROM 410 ns
Bst st 0 V=((time>310e-9)&&(time<370e-9)) ? 0.004 : ((time>410e-9) ? 0.003*(sin(6.283185307e7*(time-410e-9))+sin(1.884955592e8*(time-410e-9))+sin(6.283185307e8*(time-410e-9))) : 0)
Bdt dt 0 V=2.25+v(dl)+v(st)

* C1 from the drawn cmim (8u x 8u) at this corner's cap_carea; absolute temperature
Vc1 c1cap 0 {64*cap_carea+32*40e-18}
Btk tk 0 V=temper+273.15
* rbuf's core starts from its settled bias: its own bench shows its start-up
.ic v(xrb.a)=0.45 v(xrb.b)=0.88 v(xrb.c)=0.6 v(xrb.d)=0.49 v(xrb.e)=0.55
.options method=trap reltol=1e-4 klu
.control
set num_threads=1
tran 4p 610n 0 4p
let tp=1/300e6
meas tran dlock find v(dt) at=305e-9
let dlk=dlock*1e-9
* STEP: SLAVE VALUES held in the middle of p1 high (va) and of p1b high (vb)
let k0=floor((310e-9-dlk)/tp)
let vah=vector(12)
let vbh=vector(12)
let n=0
while n < 12
  let ta=dlk+(k0-1+n)*tp+tp/4
  let tb=ta+tp/2
  meas tran ma find v(va) at=$&ta
  meas tran mb find v(vb) at=$&tb
  let vah[n]=ma
  let vbh[n]=mb
  let n=n+1
end
* vah[0], vah[1] before the first shifted sample; settled by vah[11]
let dva=vah[11]-vah[1]
let dvb=vbh[11]-vbh[1]
let ra=(vah[11]-vah[3])/(vah[11]-vah[2])
let ra2=(vah[11]-vah[4])/(vah[11]-vah[3])
let rb=(vbh[11]-vbh[3])/(vbh[11]-vbh[2])
let rb2=(vbh[11]-vbh[4])/(vbh[11]-vbh[3])
let ret=(ra+ra2+rb+rb2)/4
let ktdc=(dva-dvb)/4*1000
* latency: first p1 fall after the step to va crossing half of its first update
let tfall=dlk+(k0+0.5)*tp
let vhalf=(vah[1]+vah[2])/2
meas tran tlat when v(va)=$&vhalf cross=1 from=$&tfall
let lat=tlat-tfall
* two interleaved holds with the slave pole: tau = L + T/2 + a T/(1-a)
let tau=lat+tp/2+ret*tp/(1-ret)
* TONES: FOURIER SUMS OF va - vb OVER 510-610 ns
let dvab=v(va)-v(vb)
let w1=6.283185307e7
let s1v=dvab*sin(w1*(time-410e-9))
let c1v=dvab*cos(w1*(time-410e-9))
let s3v=dvab*sin(3*w1*(time-410e-9))
let c3v=dvab*cos(3*w1*(time-410e-9))
let s10v=dvab*sin(10*w1*(time-410e-9))
let c10v=dvab*cos(10*w1*(time-410e-9))
meas tran s1 integ s1v from=510e-9 to=610e-9
meas tran c1 integ c1v from=510e-9 to=610e-9
meas tran s3 integ s3v from=510e-9 to=610e-9
meas tran c3 integ c3v from=510e-9 to=610e-9
meas tran s10 integ s10v from=510e-9 to=610e-9
meas tran c10 integ c10v from=510e-9 to=610e-9
* gain (mV/ps) = 2/Tw sqrt(s^2+c^2)/A; phase lag from atan2(-c, s)
let g1=2/100e-9*sqrt(s1^2+c1^2)/3
let g3=2/100e-9*sqrt(s3^2+c3^2)/3
let g10=2/100e-9*sqrt(s10^2+c10^2)/3
let ph1=atan(-c1/s1)
if s1 < 0
  let ph1=ph1+3.14159265
end
let ph3=atan(-c3/s3)
if s3 < 0
  let ph3=ph3+3.14159265
end
let ph10=atan(-c10/s10)
if s10 < 0
  let ph10=ph10+3.14159265
end
let d1=ph1/w1*1e9
let d3=ph3/(3*w1)*1e9
let d10=ph10/(10*w1)*1e9
let g1m=g1*1000
let g3m=g3*1000
let g10m=g10*1000
let latn=lat*1e9
let taun=tau*1e9
let polen=ret*tp/(1-ret)*1e9
* kT/C jitter: per side, referred to the input of a slave, 2kT/C1 + kT/C3 (master sample, and
* the sharing switch whose noise the slave pole scales by 1/(1-a)); C3 = a C1/(1-a) from the
* measured retention. Differential over K_t = 2 SR, white at 300 MHz per hold, in a closed-loop
* noise bandwidth of 15 MHz (1.5 x the 10 MHz bandwidth): sigma_t sqrt(2 x 15 MHz / 300 MHz).
meas tran c1f find v(c1cap) at=1n
meas tran tkv find v(tk) at=1n
let c3f=ret*c1f/(1-ret)
let vn=sqrt(1.380649e-23*tkv*(2/c1f+1/c3f))
let srn=ktdc/2*1e9
let jit=vn/(sqrt(2)*srn)*sqrt(2*15e6/300e6)*1e15
let c1ff=c1f*1e15
let c3ff=c3f*1e15
echo "retention = $&ret"
echo "retention_hold_ref_low = $&ret"
echo "c1_cmim_ff = $&c1ff"
echo "c3_eff_ff = $&c3ff"
echo "ktc_jitter_fs = $&jit"
echo "retention_va_first = $&ra"
echo "retention_vb_first = $&rb"
echo "kt_dc_mv_per_ps = $&ktdc"
echo "latency_ns = $&latn"
echo "slave_pole_delay_ns = $&polen"
echo "fitted_delay_ns = $&taun"
echo "gain_10mhz_mv_per_ps = $&g1m"
echo "gain_30mhz_mv_per_ps = $&g3m"
echo "gain_100mhz_mv_per_ps = $&g10m"
echo "delay_10mhz_ns = $&d1"
echo "delay_30mhz_ns = $&d3"
echo "delay_100mhz_ns = $&d10"
meas tran tend when v(ref_in)=0.6 cross=last
let tendn = tend*1e9
echo "t_end_ns = $&tendn"

* RETENTION WITH hold_ref HIGH (THE COMPARATOR TAKING ITS REFERENCE)
alterparam hrv=1
reset
tran 4p 380n 0 4p
let tp=1/300e6
meas tran dlock find v(dt) at=305e-9
let dlk=dlock*1e-9
let k0=floor((310e-9-dlk)/tp)
let vah=vector(12)
let vbh=vector(12)
let n=0
while n < 12
  let ta=dlk+(k0-1+n)*tp+tp/4
  let tb=ta+tp/2
  meas tran ma find v(va) at=$&ta
  meas tran mb find v(vb) at=$&tb
  let vah[n]=ma
  let vbh[n]=mb
  let n=n+1
end
let ra=(vah[11]-vah[3])/(vah[11]-vah[2])
let ra2=(vah[11]-vah[4])/(vah[11]-vah[3])
let rb=(vbh[11]-vbh[3])/(vbh[11]-vbh[2])
let rb2=(vbh[11]-vbh[4])/(vbh[11]-vbh[3])
let reth=(ra+ra2+rb+rb2)/4
let ktdch=(vah[11]-vah[1]-vbh[11]+vbh[1])/4*1000
echo "retention_hold_ref_high = $&reth"
echo "kt_dc_hold_ref_high_mv_per_ps = $&ktdch"
meas tran tend2 when v(ref_in)=0.6 cross=last
let tendn2 = tend2*1e9
echo "t_end_high_ns = $&tendn2"
quit
.endc
.end
