* c2c: CML to CMOS at 1.2 GHz. inp/inn: stage 4's collectors (vcc .. vcc-0.3 V).
* d16: rail-to-rail on vdd, high while inp > inn.
* An emitter follower and a 0.3 V drop put the signal at about vcc-1.25 V (1.1-1.4 V over the
* corners) onto the gates of
* thick-oxide NMOS (3.3 V devices) whose drains sit in the vdd domain; a PMOS mirror turns
* their difference into one rail-to-rail node. With vbt at 0 V (standby) the followers float
* up to about vcc-0.4 V: only those thick gates see it; nothing conducts and no 1.2 V device
* sees more than vdd.
* Every npn13G2 here has selft=0 (self-heating off): with it on, the kit's thermal node goes
* NaN and the divider chain's operating point fails (the kit's known cure). ~0.5 mW a device.
.subckt c2c inp inn d16 vbt vdd vcc vss

* level shift, 0.1 mA a side (unit tails on vbt): follower then 3 kohm, 1.25 V under the
* collector level; the minimum cap_cmim across the 3 kohm passes the edges without its RC
XQfp vcc inp fp vss npn13G2 Nx=1 selft=0
XRlp fp gp vss rppd w=1u l=11.4u
XClp fp gp cap_cmim w=7u l=7u
XQsp gp vbt esp vss npn13G2 Nx=1 selft=0
XRsp esp vss vss rppd w=1u l=7.5u
XQfn vcc inn fn vss npn13G2 Nx=1 selft=0
XRln fn gn vss rppd w=1u l=11.4u
XCln fn gn cap_cmim w=7u l=7u
XQsn gn vbt esn vss npn13G2 Nx=1 selft=0
XRsn esn vss vss rppd w=1u l=7.5u

* thick-oxide NMOS pair over a 3 kohm tail: its sources sit at 0.25-0.5 V (gate level less the
* thick-oxide Vgs), 80-130 uA; a 1.2 V NMOS on vbt opens the tail only while the bias is up.
* 6 um: wide enough to switch fully on the 0.3 V input, narrow enough for its drain load
XMp dn gp cs vss sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XMn dp gn cs vss sg13_hv_nmos w=6u l=0.45u ng=2 m=1
XRt cs ct vss rppd w=1u l=11.4u
XMt ct vbt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
* PMOS mirror into vdd (4 um: its diode stays above the pair's sources): dp rises when inp > inn
XMl1 dn dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMl2 dp dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
* two inverters to full swing; the first is skewed (PMOS 4x) to meet dp's slower fall, for ~50 % duty
XMi1p x dp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMi1n x dp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMi2p d16 x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMi2n d16 x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1

* wire load: 2 fF + 0.2 fF/um over about 20 um to tspc2
Cw_d16 d16 vss 6f
.ends c2c
