.subckt bias pd vbt vbr vbm vmid vdd vcc vss
* PD INVERTER
XIp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* CONSTANT-GM CORE
* Short devices keep the core nodes settling in about 2 ns after a 10 ns supply ramp. The
* NMOS stay at L = 0.5u because shorter ones raise the fast-corner current by about 15 %.
XM1 ng ng vss vss sg13_lv_nmos w=2u l=0.5u                ; W/L 4, diode, 10 uA
XM2 n2 ng ns vss sg13_lv_nmos w=2u l=0.5u m=4             ; K = 4
XRs ns vss vss rppd w=1u l=32.3u b=0                       ; Rs, rppd only: rsil's TC over-corrects with short devices
XM3 n2 n2 vdd vdd sg13_lv_pmos w=2.1u l=0.35u             ; PMOS mirror diode (W/L 6: Vsg < 0.6 V at 1.14 V)
XM4 ng n2 vdd vdd sg13_lv_pmos w=2.1u l=0.35u
* START-UP
* XCs lifts st with the vdd ramp, so S3 injects hard until S2 sinks the coupled current,
* at about two thirds of the core current. S1 alone still starts the core on a slow ramp.
XS1 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u             ; weak pull-up for a DC start
XS2 st ng vss vss sg13_lv_nmos w=3.5u l=0.5u              ; 1.75 x M1
XS3 n2 st ng vss sg13_lv_nmos w=6u l=0.13u                ; injection into ng
XCs vdd st cap_cmim w=8u l=8u                             ; 100 fF ramp kick
* VBM LINE
XMb b1 n2 vdd vdd sg13_lv_pmos w=0.95u l=0.35u m=8        ; 3.6 x the core: 40 uA
XSb vbm pd b1 vdd sg13_lv_pmos w=2u l=0.13u               ; open in standby
XDb vbm vbm vss vss sg13_lv_nmos w=2u l=1u m=4            ; four unit tails, diode-connected, for a fast vbm under gm's gates
XPb vbm pd vss vss sg13_lv_nmos w=0.5u l=0.13u            ; vbm to 0 V in standby
XSv vdd st vbm vss sg13_lv_nmos w=2u l=0.13u              ; pre-charges vbm while st is high
* 100 UA REFERENCE INTO X
* The 20 uA leg has its own diode nq, so the switching at wake kicks nq and not the core.
XMq q1 n2 vdd vdd sg13_lv_pmos w=1.08u l=0.35u m=4        ; 2 x the core: 20 uA
XSq nq pd q1 vdd sg13_lv_pmos w=1u l=0.13u                ; open in standby
XDr nq nq vss vss sg13_lv_nmos w=2u l=1u                  ; 20 uA diode
XMr r1 nq vss vss sg13_lv_nmos w=2u l=1u
XCr pr pdb r1 vss sg13_hv_nmos w=8u l=0.45u               ; shields the lv sink from vcc; off in standby
XPd pr pr vcc vcc sg13_hv_pmos w=2u l=0.5u                ; short, because 20 uA must pull pr down from vcc at start-up
XPr x pr vcc vcc sg13_hv_pmos w=2u l=0.5u m=5
* BETA-HELPER LOOP
* Qd drops one Vbe to hold Qref at VCB ~ 0, like a diode.
XQd x x cq vss npn13G2 Nx=1
XQref cq vbt eq vss npn13G2 Nx=1                         ; the reference unit tail
XRe eq vss vss rppd w=2u l=15.2u b=0                     ; its 2 kohm emitter resistor
XQf cf x vbt vss npn13G2 Nx=1                            ; emitter follower driving the line
XRc vcc cf vss rppd w=2u l=15.2u b=0                     ; 2 kohm: keeps VCE(Qf) < 1.5 V at 2.625 V
* About 70 % of the compensation goes to vcc, so x follows the supply ramp to about its
* working level instead of slewing on the 100 uA. Note that vcc noise above the loop
* bandwidth then reaches vbt.
XCc x vss cap_cmim w=11u l=11u                            ; 0.18 pF
XCv vcc x cap_cmim w=17u l=17u                            ; 0.43 pF
XMs vbt vbm vss vss sg13_lv_nmos w=10u l=0.5u             ; follower pull-down, ~100 uA (off in standby); short to keep vbm light
XPx x pd vss vss sg13_hv_nmos w=1u l=0.45u               ; x to 0 V in standby
XPt vbt pd vss vss sg13_lv_nmos w=2u l=0.13u             ; vbt to 0 V in standby
* VBR LINE
* The dividers' preset level shifts draw a burst at the release (BR-25), so they have a
* follower of their own on x, and that burst no longer moves the tails. The diode in its
* collector keeps VCE near 0.7 V at any burst, where a resistor would let it saturate and
* pull x. 0 V in standby.
XQdr vcc vcc cr vss npn13G2 Nx=1                         ; collector diode
XQfr cr x er vss npn13G2 Nx=1                            ; follower driving vbr
XRr er vbr vss rppd w=1u l=11.4u b=0                      ; 3 kohm: 60 mV, the Vbe XQfr lacks at 20 uA against XQf
XMsr vbr vbm vss vss sg13_lv_nmos w=2u l=0.5u            ; follower pull-down, ~20 uA (off in standby)
XPtr vbr pd vss vss sg13_lv_nmos w=1u l=0.13u            ; vbr to 0 V in standby
* VMID DIVIDER
XVt t1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u              ; top switch, open in standby
XR1 t1 vmid vss rppd w=1u l=22.8u b=0                    ; 6 kohm
XR2 vmid t2 vss rppd w=1u l=22.8u b=0                    ; 6 kohm
XVb t2 pdb vss vss sg13_lv_nmos w=2u l=0.13u             ; bottom switch, open in standby
* WIRE LOADS (2 FF + 0.2 FF/UM)
Cw_pd pd vss 42f         ; 200 um from the logic
Cw_vbt vbt vss 302f      ; 1500 um to vco, obuf, dividers, polsw, c2c
Cw_vbr vbr vss 162f      ; 800 um to div1, polsw and the three div2
Cw_vbm vbm vss 102f      ; 500 um to the 1.2 V blocks
Cw_vmid vmid vss 42f     ; 200 um to lpf
.ends bias
