.subckt div2 inp inn rst outp outn vbt vbr vcc vss k=15
* Every npn13G2 has selft=0: with self-heating on, the kit's thermal node went NaN and the
* divider chain's operating point failed (about 0.5 mW a device).
* k=15: followers 2x2, latches 2x5 units; k=10: 2x1, 2x4; k=7: 2x1, 2x2 (100 uA a unit)
.param me={k>=12 ? 2 : 1}
.param ml={floor((k-2*me)/2)}

* INPUT FOLLOWERS
XQfp vcc inp cp vss npn13G2 Nx=1 selft=0
XQfn vcc inn cn vss npn13G2 Nx=1 selft=0
XRfpc cp cfp vss rppd w=1u l=7.5u m={me}         ; 2 kohm a unit keeps the tail's VCE under 1.5 V
XQfpt cfp vbt efp vss npn13G2 Nx=1 selft=0 m={me}
XRfpt efp vss vss rppd w=1u l=7.5u m={me}
XRfnc cn cfn vss rppd w=1u l=7.5u m={me}
XQfnt cfn vbt efn vss npn13G2 Nx=1 selft=0 m={me}
XRfnt efn vss vss rppd w=1u l=7.5u m={me}

* MASTER LATCH
XQc1 tm cn tlm vss npn13G2 Nx=1 selft=0
XQc2 hm cp tlm vss npn13G2 Nx=1 selft=0
XQtm tlm vbt etm vss npn13G2 Nx=1 selft=0 m={ml}
XRtm etm vss vss rppd w=1u l=7.5u m={ml}
XQd1 mn outn tm vss npn13G2 Nx=1 selft=0
XQd2 mp outp tm vss npn13G2 Nx=1 selft=0
XQh1 mn mp hm vss npn13G2 Nx=1 selft=0
XQh2 mp mn hm vss npn13G2 Nx=1 selft=0
XRmp vcc mp vss rppd w=1u l=11.4u m={ml}         ; 3 kohm a unit: 0.3 V swing at any k
XRmn vcc mn vss rppd w=1u l=11.4u m={ml}
* Preset branch: with pr over the clock's high level XQpm takes the whole tail, and XQpmc,
* its base at vcc, passes it to mn. The cascode keeps XQpm's VCE at the clock devices' value,
* and XRpm holds pm a Vbe under vcc while XQpm is off.
XQpm pm pr tlm vss npn13G2 Nx=1 selft=0
XQpmc mn vcc pm vss npn13G2 Nx=1 selft=0
XRpm pm tlm vss rhigh w=0.5u l=36u               ; 120 kohm, 10 uA of the tail

* SLAVE LATCH
XQc3 ts cp tls vss npn13G2 Nx=1 selft=0
XQc4 hs cn tls vss npn13G2 Nx=1 selft=0
XQts tls vbt ets vss npn13G2 Nx=1 selft=0 m={ml}
XRts ets vss vss rppd w=1u l=7.5u m={ml}
XQd3 outn mp ts vss npn13G2 Nx=1 selft=0
XQd4 outp mn ts vss npn13G2 Nx=1 selft=0
XQh3 outn outp hs vss npn13G2 Nx=1 selft=0
XQh4 outp outn hs vss npn13G2 Nx=1 selft=0
XRsp vcc outp vss rppd w=1u l=11.4u m={ml}
XRsn vcc outn vss rppd w=1u l=11.4u m={ml}
XQps ps pr tls vss npn13G2 Nx=1 selft=0          ; preset: outn low, whatever the clock
XQpsc outn vcc ps vss npn13G2 Nx=1 selft=0
XRps ps tls vss rhigh w=0.5u l=36u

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
Cw_outp outp vss 5f                              ; about 15 um to the next stage
Cw_outn outn vss 5f
.ends div2
