* div2: CML divide-by-2 with preset (stages 2, 3, 4 of the divider chain), on vcc.
* inp/inn: CML input at the collector level (vcc .. vcc-0.3 V) from the stage before;
* outp/outn: slave collectors, same level, toggling on each rising edge of inp-inn.
* k = tail current in units of 100 uA (unit = npn13G2 Nx=1 over 2 kohm rppd on vbt):
* two input emitter followers of me units and two latches of ml units each.
* rst high (1.2 V CMOS): master and slave held with outp high, whatever the clock level.
* rst low sinks about 48 uA from the rst driver, which also sees 73 fF (the release kick);
* with vbt at 0 V the cell draws nothing.
* Every npn13G2 here has selft=0 (self-heating off): with it on, the kit's thermal node goes
* NaN and the divider chain's operating point fails (the kit's known cure). ~0.5 mW a device.
.subckt div2 inp inn rst outp outn vbt vcc vss k=15
.param me={k>=12 ? 2 : 1}
.param ml={floor((k-2*me)/2)}

* input emitter followers: drop the clock one Vbe to the lower (clock-pair) level; 2 kohm a
* unit over each tail keeps its VCE under 1.5 V at the top of the swing
XQfp vcc inp cp vss npn13G2 Nx=1 selft=0
XQfn vcc inn cn vss npn13G2 Nx=1 selft=0
XRfpc cp cfp vss rppd w=1u l=7.5u m={me}
XQfpt cfp vbt efp vss npn13G2 Nx=1 selft=0 m={me}
XRfpt efp vss vss rppd w=1u l=7.5u m={me}
XRfnc cn cfn vss rppd w=1u l=7.5u m={me}
XQfnt cfn vbt efn vss npn13G2 Nx=1 selft=0 m={me}
XRfnt efn vss vss rppd w=1u l=7.5u m={me}

* master latch: tracks not(slave) while cn is high, holds while cp is high
XQc1 tm cn tlm vss npn13G2 Nx=1 selft=0
XQc2 hm cp tlm vss npn13G2 Nx=1 selft=0
XQtm tlm vbt etm vss npn13G2 Nx=1 selft=0 m={ml}
XRtm etm vss vss rppd w=1u l=7.5u m={ml}
XQd1 mn outn tm vss npn13G2 Nx=1 selft=0
XQd2 mp outp tm vss npn13G2 Nx=1 selft=0
XQh1 mn mp hm vss npn13G2 Nx=1 selft=0
XQh2 mp mn hm vss npn13G2 Nx=1 selft=0
* 3 kohm per unit: 0.3 V single-ended swing at any k
XRmp vcc mp vss rppd w=1u l=11.4u m={ml}
XRmn vcc mn vss rppd w=1u l=11.4u m={ml}
* preset: with pr at vcc this device outvotes the hold pair (the hold pair's own pull-down
* weakens its drive), pulling mn low (mp high); the clock stands still in preset, so the
* hold pair follows it. Minimum size: pr then falls fast at release.
XQpm mn pr hm vss npn13G2 Nx=1 selft=0

* slave latch: tracks the master while cp is high, holds while cn is high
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
* preset: pulls sn low (sp high), the value the slave copies from the preset master
XQps outn pr hs vss npn13G2 Nx=1 selft=0

* rst level shift: rst low -> XQls sinks (vbt-Vbe)/5k = 48 uA over 6 kohm, pr = vcc-0.3 V
* (preset off: 0.3 V under the higher hold-pair base); 25 kohm more in its collector keeps its
* VCE under 1.3 V; its collector follows pr's release kick within ~80 ps, so VCE peaks near
* 1.9 V for that time as each release begins (base held by vbt).
* rst high or vbt at 0 -> no current, pr = vcc less ~5 mV of base current (preset on).
XRlc pr cls vss rhigh w=0.5u l=7.5u
XQls cls vbt els vss npn13G2 Nx=1 selft=0
XRls els rst vss rhigh w=0.5u l=1.5u
XRp vcc pr vss rhigh w=0.5u l=1.8u
* release kick: rst's fall pulls pr down ~1 V at once through the minimum cap_cmim, so that
* stages 2-4 are free at rst's fall, before div1's first d2 edge reaches them; pr then
* settles to vcc-0.3 V in ~0.5 ns. (On rst's rise the kick lifts pr above vcc for ~0.3 ns;
* the preset devices clamp it through their base-collector junctions.)
XCk rst pr cap_cmim w=7u l=7u

* wire load: 2 fF + 0.2 fF/um over about 15 um to the next stage
Cw_outp outp vss 5f
Cw_outn outn vss 5f
.ends div2
