.subckt polsw d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc vss
* Every npn13G2 has selft=0: with self-heating on, the kit's thermal node went NaN and the
* divider chain's operating point failed (about 0.5 mW a device).

* POL AND ITS COMPLEMENT
XMip polb pol vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMin polb pol vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1     ; sinks XQb's 46 uA

* LEVEL SHIFT
* pa = vcc-0.28 V while pol is low, vcc while it is high; pb likewise from polb. XCa drags the
* high-impedance collector along with pol's edges, so that VCE never swings up to vcc as XQa
* turns on.
XQa ca vbt ea vss npn13G2 Nx=1 selft=0
XCa ca ea cap_cmim w=7u l=7u
XRa ea pol vss rhigh w=0.5u l=1.35u              ; 4.7 kohm: 46 uA
XRca pa ca vss rhigh w=0.5u l=7.6u               ; 25 kohm: VCE near 1.1 V, pa still a light node
XRpa vcc pa vss rhigh w=0.5u l=1.75u
XQb cb vbt eb vss npn13G2 Nx=1 selft=0
XCb cb eb cap_cmim w=7u l=7u
XRb eb polb vss rhigh w=0.5u l=1.35u
XRcb pb cb vss rhigh w=0.5u l=7.6u
XRpb vcc pb vss rhigh w=0.5u l=1.75u

* L0
* Tracks pa, pb while d2 is high. 0.1 mA, because it only has to settle within a d2
* half-period and pa, pb move rarely.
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

* L1
* Tracks L0 while d2 is low. 0.2 mA for regeneration speed, which sets how rarely a late L0
* decision reaches the swap latches.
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

* L2
* Tracks L1 while d2 is high and controls the right pair, idle then. 0.2 mA, so that qr has
* settled about 20 ps before d2 falls.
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

* L3
* Tracks L2 while d2 is low and controls the left pair, idle then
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

* PRESET
* rst makes L1 and L3 transparent, so the whole chain follows pol and pol' is defined at
* release (d2 stands high in preset, which already opens L0 and L2). ps is made as div1's pr:
* about 0.3 V under vcc in preset, over the clock's high level, and 0 V released and in
* standby, drawing nothing then. XMk and XMv sit on vbr, so the release's burst leaves the
* tails' vbt alone (BR-25).
XMra rsb rst rsv vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMv rsv vbr vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRra vcc rsb vss rhigh w=0.5u l=6u               ; 20 kohm, 120 uA in preset only
XMpp psp rsb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XRp psp ps vss rhigh w=0.5u l=2u                 ; 6.6 kohm
XMrb ps rsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMk vbr psp vk vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMz vk rsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQk ck vk ek vss npn13G2 Nx=1 selft=0
XRck ps ck vss rhigh w=0.5u l=10u                ; 33 kohm keeps VCE under 1.5 V
XRek ek vss vss rhigh w=0.5u l=2.4u              ; 8 kohm: 30 uA
XCk rst ps cap_cmim w=7u l=7u
XQ1p t1 ps tl1 vss npn13G2 Nx=1 selft=0
XQ3p t3 ps tl3 vss npn13G2 Nx=1 selft=0

* CROSSING SWITCH
* d2 steers the tail to the left pair (d2 high) or the right pair (d2 low). Each pair's control
* changes only while that pair is idle, so a change of pol stretches one half-period of d2s
* into two, one VCO cycle later and never earlier, with no runt.
XQsl lft d2p es vss npn13G2 Nx=1 selft=0
XQsr rgt d2n es vss npn13G2 Nx=1 selft=0
XQst es vbt est vss npn13G2 Nx=1 selft=0 m=2
XRst est vss vss rppd w=1u l=7.5u m=2
XQl1 d2sn qln lft vss npn13G2 Nx=1 selft=0
XQl2 d2sp qlp lft vss npn13G2 Nx=1 selft=0
XQr1 d2sp qrn rgt vss npn13G2 Nx=1 selft=0
XQr2 d2sn qrp rgt vss npn13G2 Nx=1 selft=0
XRsp vcc d2sp vss rppd w=1u l=11.4u m=2          ; 1.5 kohm: 0.3 V into div2's followers only
XRsn vcc d2sn vss rppd w=1u l=11.4u m=2

* WIRE LOAD
Cw_d2sp d2sp vss 5f                              ; about 15 um to stage 2
Cw_d2sn d2sn vss 5f
.ends polsw
