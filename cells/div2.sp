.subckt div2 inp inn rst outp outn vbt vcc vss k=15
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
* pr: 0.8 vcc in preset, where XQpm and XQps take both tails from the clock pairs, and 0 V
* released, so no current flows in it while the chain runs. Thick-oxide devices, because rsb
* and pr swing in the vcc domain. An HBT switched at its emitter by rst saw its collector's
* whole fall as VCE at each release, so none is used here. At release rst's fall pulls pr
* down about 1 V through XCk at once, and pr stays under the clock's low level until XMrb
* takes over, so the release is sharp though XRra is weak.
XMra rsb rst vss vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XRra vcc rsb vss rhigh w=0.5u l=30u              ; 100 kohm, 25 uA in preset only
XMpp prp rsb vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XRp prp pr vss rhigh w=0.5u l=4.8u               ; 16 kohm
XRg pr vss vss rhigh w=0.5u l=25.2u              ; 84 kohm: 25 uA in preset only
XMrb pr rsb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XCk rst pr cap_cmim w=7u l=7u

* WIRE LOAD
Cw_outp outp vss 5f                              ; about 15 um to the next stage
Cw_outn outn vss 5f
.ends div2
