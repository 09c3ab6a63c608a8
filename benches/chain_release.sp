chain_release: the tail line's dip and d32's first intervals at the release, real bias cell
.include header.spice
.include cells.spice
.options method=trap

* SUPPLIES AND BIAS
* Ramped over 10 ns from zero (uic); the bias cell makes the lines, as in the loop
Vcc vcc 0 pwl(0 0 10n {vcc})
Vdd vdd 0 pwl(0 0 10n {vdd})
Evh vh 0 vdd 0 0.5
Xbias 0 vbt vbr vbm vmid vdd vcc 0 bias

* CML SOURCE IN PLACE OF THE TANK
* 19.2 GHz, 0.5 V a side with edges of about 8 ps (tanh of a sine) through 50 ohm; its period
* is exact, so any interval off 1666.667 ps is the chain's. obuf loads it and vbt as in the loop.
Btp tps 0 V=min(time/10n,1)*(1.9 + 0.5*tanh(2.5*sin(2*pi*19.2e9*time))/tanh(2.5))
Btn tns 0 V=min(time/10n,1)*(1.9 - 0.5*tanh(2.5*sin(2*pi*19.2e9*time))/tanh(2.5))
Rtp tps tp 50
Rtn tns tn 50
Xobuf tp tn outp outn vbt vcc 0 obuf
Cop outp 0 100f
Con outn 0 100f

* RST DRIVER
* Released at 16 ns, 6 ns after the ramp, once the bias lines have settled
Vrr rstr 0 pwl(0 1 16n 1 16.03n 0)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Vpol pol 0 0

* CHAIN
X1 tp tn rst d2p d2n vbt vbr vcc 0 div1
X2 d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vbr vcc 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vbr vcc 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vbr vcc 0 div2 k=7
X6 d16p d16n d16 vbt vdd vcc 0 c2c
X7 d16 rst d32 vdd 0 tspc2
Cd32 d32 0 25f                                   ; nov and tspc8

.control
set num_threads=1
tran 1.042p 25.2n 0 1.042p uic
let tend = time[length(time)-1]*1e9
echo "t_end_ns = $&tend"
meas tran tr when v(rst)=v(vh) fall=1 from=15n

* TAIL LINE
* Its level over the last ns before the release and its lowest point in the 3 ns after
meas tran vbt_pre avg v(vbt) from=15n to=15.95n
meas tran vbt_min min v(vbt) from=16n to=19n
meas tran vbt_end avg v(vbt) from=23n to=24n
let vbt_dip_mv = (vbt_pre - vbt_min)*1e3
echo "vbt_pre_v = $&vbt_pre"
echo "vbt_min_v = $&vbt_min"
echo "vbt_end_v = $&vbt_end"
echo "vbt_dip_mv = $&vbt_dip_mv"
meas tran vbr_pre avg v(vbr) from=15n to=15.95n
meas tran vbr_min min v(vbr) from=16n to=19n
let vbr_dip_mv = (vbr_pre - vbr_min)*1e3
echo "vbr_pre_v = $&vbr_pre"
echo "vbr_dip_mv = $&vbr_dip_mv"

* D32 INTERVALS
* The first four rise-to-rise intervals after the release, off 32 source periods
meas tran r1 when v(d32)=v(vh) rise=1 from=tr
meas tran r2 when v(d32)=v(vh) rise=2 from=tr
meas tran r3 when v(d32)=v(vh) rise=3 from=tr
meas tran r4 when v(d32)=v(vh) rise=4 from=tr
meas tran r5 when v(d32)=v(vh) rise=5 from=tr
let lat = (r1-tr)*1e12
echo "l_d32_ps = $&lat"
let i1 = (r2-r1)*1e12 - 1666.667
let i2 = (r3-r2)*1e12 - 1666.667
let i3 = (r4-r3)*1e12 - 1666.667
let i4 = (r5-r4)*1e12 - 1666.667
echo "d32_i1_off_ps = $&i1"
echo "d32_i2_off_ps = $&i2"
echo "d32_i3_off_ps = $&i3"
echo "d32_i4_off_ps = $&i4"

* FIRST EDGES
* How early each stage's first crossing after the release comes of its steady train, that
* train taken about 2.5 ns on over two whole periods (d16 and d32 alternate by a few ps with
* d32's state) and extrapolated back
let d2 = v(d2p)-v(d2n)
let d2s = v(d2sp)-v(d2sn)
let d4 = v(d4p)-v(d4n)
let d8 = v(d8p)-v(d8n)
let d16c = v(d16p)-v(d16n)
let d16m = v(d16)-v(vh)
foreach sig d2 d2s d4 d8 d16c d16m
  if $sig = d2
    let m = 97
  end
  if $sig = d2s
    let m = 97
  end
  if $sig = d4
    let m = 49
  end
  if $sig = d8
    let m = 25
  end
  if $sig = d16c
    let m = 9
  end
  if $sig = d16m
    let m = 9
  end
  let m4 = m + 4
  meas tran ca when $sig=0 cross=1 from=tr
  meas tran cm when $sig=0 cross=$&m from=tr
  meas tran cn when $sig=0 cross=$&m4 from=tr
  let early = (cm - (m-1)/4*(cn-cm) - ca)*1e12
  echo early_$sig{_ps} = $&early
end

* C2C
* Its delay on the first rise and fall after the release against the fifth, of the same
* parity of d32
meas tran cr1 when d16c=0 rise=1 from=tr
meas tran cr5 when d16c=0 rise=5 from=tr
meas tran cf1 when d16c=0 fall=1 from=tr
meas tran cf5 when d16c=0 fall=5 from=tr
meas tran or1 when v(d16)=v(vh) rise=1 from=cr1
meas tran or5 when v(d16)=v(vh) rise=1 from=cr5
meas tran of1 when v(d16)=v(vh) fall=1 from=cf1
meas tran of5 when v(d16)=v(vh) fall=1 from=cf5
let c2c_rise1_ps = (or1-cr1)*1e12
let c2c_rise5_ps = (or5-cr5)*1e12
let c2c_fall1_ps = (of1-cf1)*1e12
let c2c_fall5_ps = (of5-cf5)*1e12
echo "c2c_rise1_ps = $&c2c_rise1_ps"
echo "c2c_rise5_ps = $&c2c_rise5_ps"
echo "c2c_fall1_ps = $&c2c_fall1_ps"
echo "c2c_fall5_ps = $&c2c_fall5_ps"
quit
.endc
.end
