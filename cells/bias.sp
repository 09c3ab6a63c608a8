* bias: constant-gm core with start-up (always on, also in standby) and the three lines.
*   vbt  base line of the npn13G2 unit tails (Nx=1 over 2 kohm rppd, 100 uA): a beta-helper loop
*        copies 100 uA into a reference unit and drives the line from an emitter follower;
*        0 V in standby.
*   vbm  gate line of the NMOS unit tails (sg13_lv_nmos 2u/1u at 10 uA); 0 V in standby.
*   vmid vdd/2 from a 2 x 6 kohm divider (3 kohm source); floats in standby (both ends open).
* Core: beta multiplier M1 (W/L 2) / M2 (4 x M1) with Rs, ~4.7 uA a branch. Rs is rppd in series
* with rsil (tc +3100 ppm/K) so that Rs rises ~900 ppm/K: with I ~ 1/(mu Rs^2) this offsets
* the mobility fall with temperature, and since the slow corner is hot with high R and the fast
* corner cold with low R, the unit current stays within a few % over the three corners.
.subckt bias pd vbt vbm vmid vdd vcc vss
* --- pd inverter
XIp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XIn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* --- constant-gm core: NMOS L = 2u for matching; PMOS L = 1u keeps the n2 node (which also
*     feeds the gated mirrors) light, so that the wake switching settles in tens of ns
XM1 ng ng vss vss sg13_lv_nmos w=4u l=2u                ; W/L 2, diode
XM2 n2 ng ns vss sg13_lv_nmos w=4u l=2u m=4             ; K = 4
XRs1 ns nr vss rppd w=1u l=49u b=0                     ; Rs, rppd part
XRs2 nr vss vss rsil w=0.5u l=292u b=0                  ; Rs, rsil part (temperature slope)
XM3 n2 n2 vdd vdd sg13_lv_pmos w=3u l=1u                 ; PMOS mirror diode (W/L 3: Vsg < 0.6 V at 1.14 V)
XM4 ng n2 vdd vdd sg13_lv_pmos w=3u l=1u
* --- start-up: st high while ng is low pulls n2 into ng; off once the core conducts
XS1 st vss vdd vdd sg13_lv_pmos w=0.15u l=10u            ; weak pull-up, < 0.2 uA when running
XS2 st ng vss vss sg13_lv_nmos w=1u l=0.5u
XS3 n2 st ng vss sg13_lv_nmos w=0.5u l=0.5u
* --- vbm: 10 uA (2 x the branch) into the 2u/1u unit diode; gated by pd
XMb b1 n2 vdd vdd sg13_lv_pmos w=2.8u l=1u m=2
XSb vbm pd b1 vdd sg13_lv_pmos w=1u l=0.13u              ; open in standby
XDb vbm vbm vss vss sg13_lv_nmos w=2u l=1u               ; the unit tail, diode-connected
XPb vbm pd vss vss sg13_lv_nmos w=0.5u l=0.13u           ; vbm to 0 V in standby
* --- 100 uA reference into x: 20 uA from the core's PMOS side into its own NMOS diode nq (so the
*     switching on wake kicks nq, not the slow 5 uA core node), copied 1:1 into a sink under an
*     hv cascode gated by pdb, then an hv PMOS 1:5 mirror on vcc. L = 4u on the NMOS pair: the
*     sink sits ~0.2 V above its diode
XMq q1 n2 vdd vdd sg13_lv_pmos w=3.2u l=1u m=4            ; 4.3 x the 4.7 uA branch: 20 uA
XSq nq pd q1 vdd sg13_lv_pmos w=1u l=0.13u               ; open in standby
XDr nq nq vss vss sg13_lv_nmos w=8u l=4u                 ; 20 uA diode
XMr r1 nq vss vss sg13_lv_nmos w=8u l=4u
XCr pr pdb r1 vss sg13_hv_nmos w=8u l=0.45u              ; shields the lv sink from vcc; off in standby
XPd pr pr vcc vcc sg13_hv_pmos w=4u l=1u                 ; L = 1u: copy error < 3 %
XPr x pr vcc vcc sg13_hv_pmos w=4u l=1u m=5
* --- beta-helper loop: the reference unit Qref carries the 100 uA at the emitter follower's
*     output vbt; Qd drops one Vbe so that Qref sits at VCE ~ Vbe (VCB ~ 0), like a diode
XQd x x cq vss npn13G2 Nx=1
XQref cq vbt eq vss npn13G2 Nx=1                         ; the reference unit tail
XRe eq vss vss rppd w=2u l=15.2u b=0                     ; its 2 kohm emitter resistor
XQf cf x vbt vss npn13G2 Nx=1                            ; emitter follower driving the line
XRc vcc cf vss rppd w=2u l=15.2u b=0                     ; 2 kohm: keeps VCE(Qf) < 1.5 V at 2.625 V
XCc x vss cap_cmim w=26u l=26u                           ; 1 pF loop compensation at x
XMs vbt vbm vss vss sg13_lv_nmos w=2u l=1u m=10          ; 100 uA follower pull-down (off in standby)
XPx x pd vss vss sg13_hv_nmos w=1u l=0.45u               ; x to 0 V in standby
XPt vbt pd vss vss sg13_lv_nmos w=2u l=0.13u             ; vbt to 0 V in standby
* --- vmid divider
XVt t1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u              ; top switch, open in standby
XR1 t1 vmid vss rppd w=1u l=22.8u b=0                    ; 6 kohm
XR2 vmid t2 vss rppd w=1u l=22.8u b=0                    ; 6 kohm
XVb t2 pdb vss vss sg13_lv_nmos w=2u l=0.13u             ; bottom switch, open in standby
* --- wire loads (2 fF + 0.2 fF/um of planned run)
Cw_pd pd vss 42f         ; 200 um from the logic
Cw_vbt vbt vss 302f      ; 1500 um to vco, obuf, dividers, polsw, c2c
Cw_vbm vbm vss 102f      ; 500 um to the 1.2 V blocks
Cw_vmid vmid vss 42f     ; 200 um to lpf
.ends bias
