* div1: input buffer and first CML divide-by-2 (19.2 -> 9.6 GHz), on vcc. The drawn block.
* tp/tn: VCO tank (common mode set by the VCO, 0.25-0.7 V single-ended), AC-coupled here,
* so div1 works at any tank common mode; each tank node sees about 5 fF and 0.13-0.17 mS.
* d2p/d2n: emitter-follower outputs at the clock-pair level (about vcc-1.0 V, 0.3 V swing),
* falling on the first slave-track edge after rst falls.
* rst high (1.2 V CMOS): master held with its p side high, so d2p stays high while the
* VCO runs. rst low sinks about 48 uA from the rst driver, which also sees 73 fF (the
* release kick); with vbt at 0 V nothing flows.
* Every npn13G2 here has selft=0 (self-heating off): with it on, the kit's thermal node goes
* NaN and the divider chain's operating point fails (the kit's known cure). ~0.5 mW a device.
.subckt div1 tp tn rst d2p d2n vbt vcc vss

* bias string, 100 uA from one unit tail: vb1 = vcc-0.7 V (buffer bases), vb2 = vcc-0.95 V
* (clock-pair bases, one Vbe under the latch emitters); 3 kohm more under vb2 keeps the sink's
* VCE near 1.4 V at 2.625 V.
XRb1 vcc vb1 vss rppd w=1u l=26.9u
XRb2 vb1 vb2 vss rppd w=1u l=9.45u
XRbc vb2 cbs vss rppd w=1u l=11.4u
XQbs cbs vbt ebs vss npn13G2 Nx=1 selft=0
XRbs ebs vss vss rppd w=1u l=7.5u

* tank coupling: minimum cap_cmim (73 fF), 10 kohm bias (corner 190 MHz, tank Q kept)
XCip tp bp cap_cmim w=7u l=7u
XCin tn bn cap_cmim w=7u l=7u
XRip vb1 bp vss rhigh w=0.5u l=3u
XRin vb1 bn vss rhigh w=0.5u l=3u

* input buffer: a limiting pair, 0.5 mA, 600 ohm loads = 0.3 V whatever the tank amplitude;
* bases at vcc-0.7 V keep VCE <= 1.4 V DC and the base under the collector +0.5 V at 0.7 V input;
* 800 ohm over the tail: the emitters ride up to vcc-0.8 V at the input peaks
XQbp on bp eb vss npn13G2 Nx=1 selft=0
XQbn op bn eb vss npn13G2 Nx=1 selft=0
XRbtc eb cbt vss rppd w=1u l=15.3u m=5
XQbt cbt vbt ebt vss npn13G2 Nx=1 selft=0 m=5
XRbt ebt vss vss rppd w=1u l=7.5u m=5
XRop vcc op vss rppd w=1u l=11.4u m=5
XRon vcc on vss rppd w=1u l=11.4u m=5

* buffer to clock pairs: minimum cap_cmim, 10 kohm to vb2
XCcp op cp cap_cmim w=7u l=7u
XCcn on cn cap_cmim w=7u l=7u
XRcp vb2 cp vss rhigh w=0.5u l=3u
XRcn vb2 cn vss rhigh w=0.5u l=3u

* master latch, 0.5 mA: tracks not(slave) while cn is high, holds while cp is high
XQc1 tm cn tlm vss npn13G2 Nx=1 selft=0
XQc2 hm cp tlm vss npn13G2 Nx=1 selft=0
XQtm tlm vbt etm vss npn13G2 Nx=1 selft=0 m=5
XRtm etm vss vss rppd w=1u l=7.5u m=5
XQd1 mn sn tm vss npn13G2 Nx=1 selft=0
XQd2 mp sp tm vss npn13G2 Nx=1 selft=0
XQh1 mn mp hm vss npn13G2 Nx=1 selft=0
XQh2 mp mn hm vss npn13G2 Nx=1 selft=0
XRmp vcc mp vss rppd w=1u l=11.4u m=5
XRmn vcc mn vss rppd w=1u l=11.4u m=5
* preset: with pr at vcc this device (twice the track devices' size) outvotes the track pair,
* pulling mn low (mp high) in every track phase; the hold phases keep it, so the master and
* the slave stand still while the VCO runs
XQpm mn pr tm vss npn13G2 Nx=2 selft=0

* slave latch, 0.5 mA: tracks the master while cp is high, holds while cn is high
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

* output emitter followers, 0.4 mA each: d2 at the clock-pair level for polsw (five bases a
* side); 500 ohm over each tail keeps its VCE under 1.5 V at the top of the swing
XQep vcc sp d2p vss npn13G2 Nx=1 selft=0
XQen vcc sn d2n vss npn13G2 Nx=1 selft=0
XRepc d2p cep vss rppd w=1u l=7.5u m=4
XQept cep vbt eep vss npn13G2 Nx=1 selft=0 m=4
XReps eep vss vss rppd w=1u l=7.5u m=4
XRenc d2n cen vss rppd w=1u l=7.5u m=4
XQent cen vbt een vss npn13G2 Nx=1 selft=0 m=4
XRens een vss vss rppd w=1u l=7.5u m=4

* rst level shift: rst low -> XQls sinks 48 uA over 6 kohm, pr = vcc-0.3 V (preset off: that
* is 0.3 V under the higher track-pair base); 25 kohm more in its collector keeps its VCE under
* 1.3 V; its collector follows pr's release kick within ~80 ps, so VCE peaks near 1.9 V for
* that time as each release begins (base held by vbt). rst high or vbt at 0 ->
* no current, pr = vcc less ~5 mV of base current (preset on).
XRlc pr cls vss rhigh w=0.5u l=7.5u
XQls cls vbt els vss npn13G2 Nx=1 selft=0
XRls els rst vss rhigh w=0.5u l=1.5u
XRp vcc pr vss rhigh w=0.5u l=1.8u
* release kick: rst's fall pulls pr down ~1 V at once through the minimum cap_cmim, a sharp
* release that keeps the window where it meets a master transition narrow; pr then settles
* to vcc-0.3 V in ~0.5 ns. (On rst's rise the kick lifts pr above vcc for ~0.3 ns; the
* preset device clamps it through its base-collector junction.)
XCk rst pr cap_cmim w=7u l=7u

* wire load: 2 fF + 0.2 fF/um over about 20 um to polsw
Cw_d2p d2p vss 6f
Cw_d2n d2n vss 6f
.ends div1
