restart_first: first sampling instant after the release against the V_R edge it meets
.include header.spice
.include cells.spice
.options method=trap klu
.param pol=0

* SUPPLIES AND BIAS
* Ramped from zero (uic) in 10 ns, released 2 ns after. A shorter start moves the first sample
* by a whole VCO cycle: a 2.5 ns ramp released 6.2 ns after it samples one cycle early at fast.
Vcc vcc 0 pwl(0 0 10n {vcc})
Vdd vdd 0 pwl(0 0 10n {vdd})
Iref 0 vbtr pwl(0 0 10n 100u)
XQref vbtr vbtr eref 0 npn13G2 Nx=1 selft=0
XRref eref 0 0 rppd w=1u l=7.5u
Ebt vbt 0 vbtr 0 1
Ebr vbr 0 vbtr 0 1                               ; the preset level shifts' line
Evh vh 0 vdd 0 0.5

* TANK
* 19.2 GHz, 0.5 V a side through 50 ohm, running from the start at phase 0
Vtcm tcm 0 pwl(0 0 10n 1.9)
Vtp tps tcm sin(0 0.5 19.2g 0 0 0)
Vtn tns tcm sin(0 -0.5 19.2g 0 0 0)
Rtp tps tp 50
Rtn tns tn 50

* V_R
* 300 MHz, 250 ps edges through 200 ohm; falling mid-crossing at 11.787 ns
Vvr vrs 0 pulse(0 1.2 0 0.24n 0.24n 1.4267n 3.33333n)
Rvr vrs vr 200

* RST, REL AND POL DRIVERS
* rst falls 0.2 ns after that V_R edge (ckdiv and the logic); rel rises with it
Vrr rstr 0 pwl(0 1 11.987n 1 12.017n 0)
Brr rsti 0 V=v(rstr)*v(vdd)
XMa1 rstb rsti vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa2 rstb rsti 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMb1 rst rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMb2 rst rstb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMc1 rel rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMc2 rel rst 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Vpr polr 0 {pol}
Bpi poli 0 V=(1-v(polr))*v(vdd)
XMp1 pol poli vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMp2 pol poli 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* CHAIN
X1 tp tn rst d2p d2n vbt vbr vcc 0 div1
X2 d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc 0 polsw
X3 d2sp d2sn rst d4p d4n vbt vbr vcc 0 div2 k=15
X4 d4p d4n rst d8p d8n vbt vbr vcc 0 div2 k=10
X5 d8p d8n rst d16p d16n vbt vbr vcc 0 div2 k=7
X6 d16p d16n d16 vbt vdd vcc 0 c2c
X7 d16 rst d32 vdd 0 tspc2
Cd32 d32 0 5f                                    ; tspc8
X8 d32 rel p1 p1x p1b p1bx p2a p2b stb vdd 0 nov
X9 vr p1 p1x p1b p1bx p2a p2b va vb vdd 0 dspd
Cstb stb 0 5f                                    ; cmp

.control
set num_threads=1
set numdgt=10
tran 1.042p 14.7n 0 1.042p uic
meas tran tr when v(rst)=v(vh) fall=1 from=11n
meas tran tp1 when v(p1)=v(vh) fall=1 from=tr
meas tran tvr when v(vr)=v(vh) rise=1 from=tr
echo t_p1_s = $&tp1
echo t_vr_s = $&tvr
let t_end = time[length(time)-1]
echo t_end = $&t_end
quit
.endc
.end
