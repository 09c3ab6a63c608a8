.subckt div1 tp tn rst d2p d2n vbt vbr vcc vss
* Every npn13G2 has selft=0: with self-heating on, the kit's thermal node went NaN and the
* divider chain's operating point failed (about 0.5 mW a device).

* BIAS STRING
XRb1 vcc vb1 vss rppd w=1u l=26.9u               ; vb1 = vcc-0.7 V, buffer bases
XRb2 vb1 vb2 vss rppd w=1u l=9.45u               ; vb2 = vcc-0.95 V, one Vbe under the latch emitters
XRbc vb2 cbs vss rppd w=1u l=11.4u               ; keeps the sink's VCE near 1.4 V at 2.625 V
XQbs cbs vbt ebs vss npn13G2 Nx=1 selft=0
XRbs ebs vss vss rppd w=1u l=7.5u

* TANK COUPLING
XCip tp bp cap_cmim w=7u l=7u                    ; minimum cap_cmim, 4-6 fF on the tank
XCin tn bn cap_cmim w=7u l=7u
XRip vb1 bp vss rhigh w=0.5u l=3u                ; 10 kohm: corner at 190 MHz, tank Q kept
XRin vb1 bn vss rhigh w=0.5u l=3u

* INPUT BUFFER
XQbp on bp eb vss npn13G2 Nx=1 selft=0
XQbn op bn eb vss npn13G2 Nx=1 selft=0
XRbtc eb cbt vss rppd w=1u l=15.3u m=5           ; 800 ohm: room for the emitters at the input peaks
XQbt cbt vbt ebt vss npn13G2 Nx=1 selft=0 m=5    ; 0.5 mA
XRbt ebt vss vss rppd w=1u l=7.5u m=5
XRop vcc op vss rppd w=1u l=11.4u m=5            ; 600 ohm: 0.3 V whatever the tank amplitude
XRon vcc on vss rppd w=1u l=11.4u m=5

* BUFFER TO CLOCK PAIRS
XCcp op cp cap_cmim w=7u l=7u
XCcn on cn cap_cmim w=7u l=7u
XRcp vb2 cp vss rhigh w=0.5u l=3u
XRcn vb2 cn vss rhigh w=0.5u l=3u

* MASTER LATCH
XQc1 tm cn tlm vss npn13G2 Nx=1 selft=0
XQc2 hm cp tlm vss npn13G2 Nx=1 selft=0
XQtm tlm vbt etm vss npn13G2 Nx=1 selft=0 m=5    ; 0.5 mA
XRtm etm vss vss rppd w=1u l=7.5u m=5
XQd1 mn sn tm vss npn13G2 Nx=1 selft=0
XQd2 mp sp tm vss npn13G2 Nx=1 selft=0
XQh1 mn mp hm vss npn13G2 Nx=1 selft=0
XQh2 mp mn hm vss npn13G2 Nx=1 selft=0
XRmp vcc mp vss rppd w=1u l=11.4u m=5
XRmn vcc mn vss rppd w=1u l=11.4u m=5
* Preset branch: with pr over the clock's high level XQpm takes the whole tail, and XQpmc,
* its base at vcc, passes it to mn. The cascode keeps XQpm's VCE at the clock devices' value,
* and XRpm holds pm a Vbe under vcc while XQpm is off.
XQpm pm pr tlm vss npn13G2 Nx=1 selft=0
XQpmc mn vcc pm vss npn13G2 Nx=1 selft=0
XRpm pm tlm vss rhigh w=0.5u l=36u               ; 120 kohm, 10 uA of the tail

* SLAVE LATCH
XQc3 ts cp tls vss npn13G2 Nx=1 selft=0
XQc4 hs cn tls vss npn13G2 Nx=1 selft=0
XQts tls vbt ets vss npn13G2 Nx=1 selft=0 m=5
XRts ets vss vss rppd w=1u l=7.5u m=5
XQd3 sn mp ts vss npn13G2 Nx=1 selft=0
XQd4 sp mn ts vss npn13G2 Nx=1 selft=0
XQh3 sn sp hs vss npn13G2 Nx=1 selft=0
XQh4 sp sn hs vss npn13G2 Nx=1 selft=0
XRsp vcc sp vss rppd w=1u l=11.4u m=5
XRsn vcc sn vss rppd w=1u l=11.4u m=5
XQps ps pr tls vss npn13G2 Nx=1 selft=0          ; preset: sn low, d2p high, even with the VCO still
XQpsc sn vcc ps vss npn13G2 Nx=1 selft=0
XRps ps tls vss rhigh w=0.5u l=36u

* OUTPUT FOLLOWERS
XQep vcc sp d2p vss npn13G2 Nx=1 selft=0         ; d2 at the clock-pair level for polsw
XQen vcc sn d2n vss npn13G2 Nx=1 selft=0
XRepc d2p cep vss rppd w=1u l=7.5u m=4           ; 500 ohm keeps the tail's VCE under 1.5 V
XQept cep vbt eep vss npn13G2 Nx=1 selft=0 m=4   ; 0.4 mA
XReps eep vss vss rppd w=1u l=7.5u m=4
XRenc d2n cen vss rppd w=1u l=7.5u m=4
XQent cen vbt een vss npn13G2 Nx=1 selft=0 m=4
XRens een vss vss rppd w=1u l=7.5u m=4

* RST LEVEL SHIFT
* pr sits about 0.3 V under vcc in preset, over the clock's high level by a Vbe less 0.3 V at
* every corner, and at 0 V released. Thick-oxide devices, because rsb and pr swing in the vcc
* domain. XMv cuts XRra's current while vbr is at 0 V, so in standby rsb rises, pr falls to
* 0 V and nothing flows; the preset returns with the tails at wake. The drop comes from XQk
* on vbr, switched off through vk when released because its collector then falls to 0 V.
* XMk and XMz conduct together for a moment at the release; vbr, not the tails' vbt, takes
* that burst (BR-25).
* At release rst's fall pulls pr down through XCk at once, and XRra is strong enough that
* XMrb takes over before XMpp can pull pr back over the clock.
XMra rsb rst rsv vss sg13_hv_nmos w=8u l=0.45u ng=1 m=1
XMv rsv vbr vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1      ; rsv stays under rst less a threshold
XRra vcc rsb vss rhigh w=0.5u l=6u               ; 20 kohm, 120 uA in preset only
XMpp prp rsb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XRp prp pr vss rhigh w=0.5u l=2u                 ; 6.6 kohm: 0.2 V of the drop, XMpp 0.1 V
XMrb pr rsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMk vbr prp vk vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMz vk rsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XQk ck vk ek vss npn13G2 Nx=1 selft=0
XRck pr ck vss rhigh w=0.5u l=10u                ; 33 kohm keeps VCE under 1.5 V
XRek ek vss vss rhigh w=0.5u l=2.4u              ; 8 kohm: 30 uA
XCk rst pr cap_cmim w=7u l=7u

* WIRE LOAD
Cw_d2p d2p vss 6f                                ; about 20 um to polsw
Cw_d2n d2n vss 6f
.ends div1
