rbuf: start-up and wake without .ic, slew at the master capacitor, duty error, current
.include header.spice
.include cells.spice
.options method=trap reltol=1e-4
.param fr=300e6

* REFERENCE
Vin ref_src 0 SIN({vdd/2} 0.4 {fr})
Rsa ref_src ref_a 50
Rsb ref_src ref_b 50

* POWER-UP INSTANCE
* Its supply starts at 0 V in the operating point and ramps in 10 ns, as silicon's does. After
* 150 ns a 100 ns standby, then a wake with the kept nodes close to their settled values.
Vdda vdda 0 PWL(0 0 10n {vdd})
Vdra vdra 0 PWL(0 0 10n {vdd})
Vpda pda 0 PWL(0 0 150n 0 150.1n {vdd} 250n {vdd} 250.1n 0)
Xrba ref_a pda vra vdra 0 rbuf
Xpda vra vdda 0 0 vdda 0 0 vaa vba vdda 0 dspd
Xcka vra pda 0 clka vdda 0 ckdiv

* WAKE INSTANCE
* pd is high in the operating point, which is therefore the state after an unbounded standby:
* every kept node has drooped to its leakage balance. pd falls at 20 ns.
Vddb vddb 0 {vdd}
Vdrb vdrb 0 {vdd}
Vpdw pdw 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Xrbb ref_b pdw vrb vdrb 0 rbuf
Xpdb vrb vddb 0 0 vddb 0 0 vab vbb vddb 0 dspd
Xckb vrb pdw 0 clkb vddb 0 ckdiv

* LOAD OF VR
* a third master on a 10 mV, 100 MHz sine about vdd/2 measures the capacitance that vr drives
Vvrc vrc 0 SIN({vdd/2} 0.01 100e6)
Xpdc vrc vddb 0 0 vddb 0 0 vac vbc vddb 0 dspd

.control
set num_threads=1
tran 5p 350n 0 10p
let vd = v(vddb)[0]
let h = vd/2
let tt = time[1,length(time)-1]
let dca = deriv(v(xpda.c1))
let dcb = deriv(v(xpdb.c1))

* SETTLED EDGES (300-350 NS)
meas tran trs when v(xpdb.c1)=$&h rise=last from=300n to=350n
meas tran tfs when v(xpdb.c1)=$&h fall=last from=300n to=350n
meas tran srr find dcb at=trs
meas tran srf find dcb at=tfs
let srr = srr/1e9
let srf = -srf/1e9

* FIRST EDGE AFTER WHICH EVERY EDGE IS WITHIN 5 % OF ITS SETTLED SLEW
* Cases are the power-up from 0 ns, the wake after the short standby at 250 ns and the wake
* from the drooped state at 20 ns.
let t0 = vector(3)
let t1 = vector(3)
let t0[0] = 0
let t1[0] = 150n
let t0[1] = 250.1n
let t1[1] = 350n
let t0[2] = 20.1n
let t1[2] = 150n
let settle = vector(3)
let k = 0
while k < 3
  if k < 2
    set node = xpda.c1
    let dc = dca
  else
    set node = xpdb.c1
    let dc = dcb
  end
  let ta = t0[k]
  let tb = t1[k]
  let s = v($node) gt h
  let win = (tt gt ta)*(tt lt tb)
  let nr = mean(((s[1,length(s)-1] - s[0,length(s)-2]) gt 0.5)*win)*length(win)
  let nf = mean(((s[0,length(s)-2] - s[1,length(s)-1]) gt 0.5)*win)*length(win)
  let tgood = -1
  let n = 1
  while n <= nr
    meas tran tx when v($node)=$&h rise=$&n from=$&ta
    meas tran sx find dc at=tx
    if abs(sx/1e9/srr - 1) > 0.05
      let tgood = -1
    else
      if tgood < 0
        let tgood = tx
      end
    end
    let n = n + 1
  end
  let tgr = tgood
  let tgood = -1
  let n = 1
  while n <= nf
    meas tran tx when v($node)=$&h fall=$&n from=$&ta
    meas tran sx find dc at=tx
    if abs(-sx/1e9/srf - 1) > 0.05
      let tgood = -1
    else
      if tgood < 0
        let tgood = tx
      end
    end
    let n = n + 1
  end
  let settle[k] = 1e-6
  if tgr > 0
    if tgood > 0
      let settle[k] = tgr
      if tgood > tgr
        let settle[k] = tgood
      end
    end
  end
  let settle[k] = (settle[k] - ta)*1e9
  let k = k + 1
end
let t_pu = settle[0]
let t_wake_short = settle[1]
let t_wake_drooped = settle[2]

* DUTY OF VR AND THE MASTER (330-340 NS)
meas tran r1 when v(xpdb.c1)=$&h rise=1 from=330n
meas tran f1 when v(xpdb.c1)=$&h fall=1 from=r1
meas tran r2 when v(xpdb.c1)=$&h rise=1 from=f1
meas tran vr1 when v(vrb)=$&h rise=1 from=330n
meas tran vf1 when v(vrb)=$&h fall=1 from=vr1
meas tran vr2 when v(vrb)=$&h rise=1 from=vf1
let duty_master = 100*(f1 - r1)/(r2 - r1) - 50
let duty_vr = 100*(vf1 - vr1)/(vr2 - vr1) - 50
let v2 = 0.2*vd
let v8 = 0.8*vd
meas tran ta2 when v(xpdb.c1)=$&v2 rise=1 from=330n
meas tran tb8 when v(xpdb.c1)=$&v8 rise=1 from=ta2
meas tran tc8 when v(xpdb.c1)=$&v8 fall=1 from=tb8
meas tran td2 when v(xpdb.c1)=$&v2 fall=1 from=tc8
let sr2080r = 0.6*vd/(tb8 - ta2)/1e9
let sr2080f = 0.6*vd/(td2 - tc8)/1e9

* CURRENT
meas tran ia avg i(Vdrb) from=300n to=346.6667n
meas tran ipd avg i(Vdra) from=200n to=250n
let i_ma = -ia*1000
let i_pd_ua = -ipd*1e6

* SETTLED BIAS NODES (TWO PERIODS)
meas tran x_v avg v(xrbb.x) from=340n to=346.6667n
meas tran y_v avg v(xrbb.y) from=340n to=346.6667n
meas tran a_v avg v(xrbb.a) from=340n to=346.6667n
meas tran b_v avg v(xrbb.b) from=340n to=346.6667n
meas tran c_v avg v(xrbb.c) from=340n to=346.6667n
meas tran d_v avg v(xrbb.d) from=340n to=346.6667n
meas tran e_v avg v(xrbb.e) from=340n to=346.6667n

* CAPACITANCE OF ONE MASTER ON VR
* in-phase part of the side master's current over 20 periods of its 100 MHz sine
let icos = -i(Vvrc)*cos(6.283185307e8*time)
meas tran qc integ icos from=100n to=300n
let c_master_ff = qc/200e-9/(6.283185307e8*0.01)*1e15

echo "sr_mid_rise_v_per_ns = $&srr"
echo "sr_mid_fall_v_per_ns = $&srf"
echo "sr_2080_rise_v_per_ns = $&sr2080r"
echo "sr_2080_fall_v_per_ns = $&sr2080f"
echo "duty_error_master_pct = $&duty_master"
echo "duty_error_vr_pct = $&duty_vr"
echo "t_powerup_ns = $&t_pu"
echo "t_wake_short_ns = $&t_wake_short"
echo "t_wake_drooped_ns = $&t_wake_drooped"
echo "i_ma = $&i_ma"
echo "i_pd_ua = $&i_pd_ua"
echo "c_master_ff = $&c_master_ff"
echo "node_x_v = $&x_v"
echo "node_y_v = $&y_v"
echo "node_a_v = $&a_v"
echo "node_b_v = $&b_v"
echo "node_c_v = $&c_v"
echo "node_d_v = $&d_v"
echo "node_e_v = $&e_v"
let tend = tt[length(tt)-1]*1e9
echo "t_end_ns = $&tend"
quit
.endc
.end
