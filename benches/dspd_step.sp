dspd_step: slave retention and update delay, from a step of the sampled level
.include header.spice
.include cells.spice
.options method=trap
Vdd vdd 0 {vdd}
Vcc vcc 0 {vcc}

* PHASES
* Ideal phases as in the detector's delay bench, so the slaves' own charge sharing is measured
* apart from NOV: p1b serves as p1x, p1 as p1bx, and each slave phase sits 40 ps inside its
* master's hold.
.param fr=300e6 aa=40 tg=40p
.param s0={sin(6.283185307*fr*tg)}
Bp1 p1 0 V={vdd}/2*(1+tanh({aa}*sin(6.283185307*{fr}*time)))
Bp1b p1b 0 V={vdd}/2*(1-tanh({aa}*sin(6.283185307*{fr}*time)))
Bp2a p2a 0 V={vdd}/2*(1+tanh({aa}*(-sin(6.283185307*{fr}*time)-{s0})))
Bp2b p2b 0 V={vdd}/2*(1+tanh({aa}*(sin(6.283185307*{fr}*time)-{s0})))

* SAMPLED LEVEL
* vcm -50 mV, up 100 mV at 8 ns, back down at 45.28 ns, through rbuf's output resistance. The
* step down starts off 45.33 ns, a whole number of reference periods from 32 ns, where it started
* before: a step at 32 ns met a NaN in the bias cell's HBTs' self-heating at slow.
Vlev levs 0 PWL(0 {vdd/2-0.05} 8n {vdd/2-0.05} 8.1n {vdd/2+0.05} 45.283n {vdd/2+0.05} 45.383n {vdd/2-0.05})
Rlev levs vr 300

* STROBES AND HOLD_REF
* hold_ref reaches the comparator only through its strobe, so a 0.37 ns strobe runs after each
* p2b, as nov gives (these ideal phases leave it overlapping p2a's first 0.3 ns). hold_ref rises
* at 30 ns, after the first step's last sample; the comparator takes it on the strobe's fall at
* 32.0 ns and is back in auto-zero from 38.7 ns, before the second step.
Vstb stb 0 PULSE(0 {vdd} 1.625n 30p 30p 0.37n {1/fr})
Vhr hold_ref 0 PWL(0 0 30n 0 30.05n {vdd})

* DETECTOR AND ITS LOADS
Vpol pol 0 0
Xpd vr p1 p1b p1b p1 p2a p2b va vb vdd 0 dspd
Xcmp va vb stb pol hold_ref 0 cmpo ref_sign polr vdd 0 cmp
* the comparator's latches at their states for pol and hold_ref low: without it the operating
* point at slow went to NaN in the bias cell's HBTs
.nodeset v(xcmp.rm)=0 v(xcmp.hm)=0 v(xcmp.jm)=0 v(xcmp.hl)=0 v(xcmp.hk)=1.1 v(xcmp.lk)=0 v(xcmp.lkb)=1.1 v(xcmp.xo)=0
Vpd pd 0 0
Xbias pd vbt vbr vbm vmid vdd vcc 0 bias
Vo vctrl 0 0.6
XG va vb 0 0 0 0 0 vdd 0 vctrl vbm vdd vcc 0 gm

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 4p 70.33n 0 4p
wrdata dspd_step.dat v(p1) v(p1b) v(va) v(vb)
let t_end = time[length(time)-1]
echo t_end = $&t_end
quit
.endc
.end
