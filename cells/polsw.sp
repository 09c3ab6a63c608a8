* polsw: CML crossing switch after stage 1 with its control retimed on d2; on vcc (CML)
* and vdd (one inverter). d2p/d2n: div1's emitter-follower outputs (clock-pair level).
* d2sp/d2sn: collector level (vcc .. vcc-0.3 V) for div2's input followers.
* d2s = d2 xor pol', pol' the retimed pol. The switch is a Gilbert cell whose two upper
* pairs have their own controls: the left pair carries the current while d2 is high and
* takes its control ql from a latch that moves only early in d2-low; the right pair carries
* it while d2 is low and takes qr from a latch that moves only early in d2-high. Each
* control thus changes while its pair is idle: a change of pol stretches one half-period of
* d2s into two (one VCO cycle later, never earlier), with no runt, whatever pol's arrival.
* pol: 1.2 V CMOS, any time; two latches (L0, L1) resolve its arrival before the swap latches.
* Latency pol -> swap about 0.5 ns.
* Every npn13G2 here has selft=0 (self-heating off): with it on, the kit's thermal node goes
* NaN and the divider chain's operating point fails (the kit's known cure). ~0.5 mW a device.
.subckt polsw d2p d2n pol d2sp d2sn vbt vdd vcc vss

* pol and its complement; polb's NMOS sinks the 46 uA of XQb when polb is low
XMip polb pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMin polb pol vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* level shift to the collector level: XQa sinks (vbt-Vbe)/4.7k = 46 uA while pol is low,
* pa = vcc-0.28 V; 25 kohm in its collector keeps its VCE near 1.1 V yet leaves pa a light
* 6 kohm node. pol high: no current, pa = vcc. pb likewise from polb. The minimum cap_cmim
* from collector to emitter drags the high-impedance collector along with pol's edges, so that
* VCE never swings up to vcc as the device turns on.
XQa ca vbt ea vss npn13G2 Nx=1 selft=0
XCa ca ea cap_cmim w=7u l=7u
XRa ea pol vss rhigh w=0.5u l=1.35u
XRca pa ca vss rhigh w=0.5u l=7.6u
XRpa vcc pa vss rhigh w=0.5u l=1.75u
XQb cb vbt eb vss npn13G2 Nx=1 selft=0
XCb cb eb cap_cmim w=7u l=7u
XRb eb polb vss rhigh w=0.5u l=1.35u
XRcb pb cb vss rhigh w=0.5u l=7.6u
XRpb vcc pb vss rhigh w=0.5u l=1.75u

* L0, 0.1 mA: tracks (pa,pb) while d2 is high (first synchroniser latch; it only has to
* settle within a d2 half-period, and pa/pb move rarely)
XQ0c1 t0 d2p tl0 vss npn13G2 Nx=1 selft=0
XQ0c2 h0 d2n tl0 vss npn13G2 Nx=1 selft=0
XQ0t tl0 vbt e0 vss npn13G2 Nx=1 selft=0
XR0t e0 vss vss rppd w=1u l=7.5u
XQ0d1 q0n pa t0 vss npn13G2 Nx=1 selft=0
XQ0d2 q0p pb t0 vss npn13G2 Nx=1 selft=0
XQ0h1 q0n q0p h0 vss npn13G2 Nx=1 selft=0
XQ0h2 q0p q0n h0 vss npn13G2 Nx=1 selft=0
XR0p vcc q0p vss rppd w=1u l=11.4u
XR0n vcc q0n vss rppd w=1u l=11.4u

* L1, 0.2 mA: tracks L0 while d2 is low (second synchroniser latch; the extra current is for
* regeneration speed, which sets how rarely a late L0 decision reaches the swap latches)
XQ1c1 t1 d2n tl1 vss npn13G2 Nx=1 selft=0
XQ1c2 h1 d2p tl1 vss npn13G2 Nx=1 selft=0
XQ1t tl1 vbt e1 vss npn13G2 Nx=1 selft=0 m=2
XR1t e1 vss vss rppd w=1u l=7.5u m=2
XQ1d1 q1n q0p t1 vss npn13G2 Nx=1 selft=0
XQ1d2 q1p q0n t1 vss npn13G2 Nx=1 selft=0
XQ1h1 q1n q1p h1 vss npn13G2 Nx=1 selft=0
XQ1h2 q1p q1n h1 vss npn13G2 Nx=1 selft=0
XR1p vcc q1p vss rppd w=1u l=11.4u m=2
XR1n vcc q1n vss rppd w=1u l=11.4u m=2

* L2, 0.2 mA: tracks L1 while d2 is high -> control of the right pair (idle while d2 is high);
* 0.2 mA so that qr has settled ~20 ps before d2 falls
XQ2c1 t2 d2p tl2 vss npn13G2 Nx=1 selft=0
XQ2c2 h2 d2n tl2 vss npn13G2 Nx=1 selft=0
XQ2t tl2 vbt e2 vss npn13G2 Nx=1 selft=0 m=2
XR2t e2 vss vss rppd w=1u l=7.5u m=2
XQ2d1 qrn q1p t2 vss npn13G2 Nx=1 selft=0
XQ2d2 qrp q1n t2 vss npn13G2 Nx=1 selft=0
XQ2h1 qrn qrp h2 vss npn13G2 Nx=1 selft=0
XQ2h2 qrp qrn h2 vss npn13G2 Nx=1 selft=0
XR2p vcc qrp vss rppd w=1u l=11.4u m=2
XR2n vcc qrn vss rppd w=1u l=11.4u m=2

* L3, 0.2 mA: tracks L2 while d2 is low -> control of the left pair (idle while d2 is low);
* likewise settled ~25 ps before d2 rises
XQ3c1 t3 d2n tl3 vss npn13G2 Nx=1 selft=0
XQ3c2 h3 d2p tl3 vss npn13G2 Nx=1 selft=0
XQ3t tl3 vbt e3 vss npn13G2 Nx=1 selft=0 m=2
XR3t e3 vss vss rppd w=1u l=7.5u m=2
XQ3d1 qln qrp t3 vss npn13G2 Nx=1 selft=0
XQ3d2 qlp qrn t3 vss npn13G2 Nx=1 selft=0
XQ3h1 qln qlp h3 vss npn13G2 Nx=1 selft=0
XQ3h2 qlp qln h3 vss npn13G2 Nx=1 selft=0
XR3p vcc qlp vss rppd w=1u l=11.4u m=2
XR3n vcc qln vss rppd w=1u l=11.4u m=2

* crossing switch, 0.2 mA, 1.5 kohm loads (0.3 V; it drives only div2's input followers):
* d2 steers the tail to the left pair (d2 high) or the right pair (d2 low); with pol'=0 d2s
* follows d2, with pol'=1 it is inverted
XQsl lft d2p es vss npn13G2 Nx=1 selft=0
XQsr rgt d2n es vss npn13G2 Nx=1 selft=0
XQst es vbt est vss npn13G2 Nx=1 selft=0 m=2
XRst est vss vss rppd w=1u l=7.5u m=2
XQl1 d2sn qln lft vss npn13G2 Nx=1 selft=0
XQl2 d2sp qlp lft vss npn13G2 Nx=1 selft=0
XQr1 d2sp qrn rgt vss npn13G2 Nx=1 selft=0
XQr2 d2sn qrp rgt vss npn13G2 Nx=1 selft=0
XRsp vcc d2sp vss rppd w=1u l=11.4u m=2
XRsn vcc d2sn vss rppd w=1u l=11.4u m=2

* wire load: 2 fF + 0.2 fF/um over about 15 um to stage 2
Cw_d2sp d2sp vss 5f
Cw_d2sn d2sn vss 5f
.ends polsw
