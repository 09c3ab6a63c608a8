.subckt c2c inp inn d16 vbt vdd vcc vss
* Every npn13G2 has selft=0: with self-heating on, the kit's thermal node went NaN and the
* divider chain's operating point failed (about 0.5 mW a device).
* With vbt at 0 V (standby) the followers float up to about vcc-0.4 V. Only the thick-oxide
* gates see that, nothing conducts, and no 1.2 V device sees more than vdd.

* LEVEL SHIFT
* A follower, then 3 kohm at 0.1 mA: gp, gn sit about vcc-1.25 V (1.1 to 1.4 V over corners)
XQfp vcc inp fp vss npn13G2 Nx=1 selft=0
XRlp fp gp vss rppd w=1u l=11.4u
XClp fp gp cap_cmim w=7u l=7u                    ; passes the edges without the RC
XQsp gp vbt esp vss npn13G2 Nx=1 selft=0
XRsp esp vss vss rppd w=1u l=7.5u
XQfn vcc inn fn vss npn13G2 Nx=1 selft=0
XRln fn gn vss rppd w=1u l=11.4u
XCln fn gn cap_cmim w=7u l=7u
XQsn gn vbt esn vss npn13G2 Nx=1 selft=0
XRsn esn vss vss rppd w=1u l=7.5u

* THICK-OXIDE PAIR
* Sources at 0.25-0.5 V, 80-130 uA; XMt opens the tail only while the bias is up
XMp dn gp cs vss sg13_hv_nmos w=6u l=0.45u ng=2 m=1   ; switches fully on 0.3 V, light on its drain
XMn dp gn cs vss sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XRt cs ct vss rppd w=1u l=11.4u
XMt ct vbt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* MIRROR INTO VDD
XMl1 dn dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1   ; 4 um keeps the diode above the pair's sources
XMl2 dp dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1

* INVERTERS
XMi1p x dp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1  ; skewed 4x to meet dp's slower fall, for 50 % duty
XMi1n x dp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMi2p d16 x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMi2n d16 x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1

* WIRE LOAD
Cw_d16 d16 vss 6f                                ; about 20 um to tspc2
.ends c2c
