* cmp: clocked comparator with a switched-capacitor reference, for the Gm trim.
*
* What out means. D = va - vb; D_s = D at the falling edge of hold_ref (the reference sample).
*   hold_ref high (track): the preamp is auto-zeroed (its inputs gp/gn tied to its outputs,
*     crossed); Cx_p samples vb and Cx_n samples va; the latch is not strobed.
*   hold_ref falls: the auto-zero opens, then (about 0.1 ns later) the bottoms of Cx_p and
*     Cx_n are joined and tied to Cb (which keeps va and vb from coupling through them).
*     From then on the preamp sees, with its offset removed,
*       gp - gn = Cm (D - alpha D_s) / Ctot,   alpha = 1 - Cx/Cm = 1 - 74.6/99.7 = 0.252
*     (a ratio of two cap_cmim, independent of the MOS capacitances on gp/gn).
*   On each stb rising edge while hold_ref is low: q = 1 when D > alpha D_s.
*   ref_sign: q as decided by the strobes in the first ~4 ns after hold_ref falls (there
*     D is still D_s, so q = sign of D_s); it then holds until the next hold_ref.
*   out = q when ref_sign = 1, out = not q when ref_sign = 0: out = 1 while the residual
*     va - vb is still beyond alpha x D_s in the direction of D_s. out and ref_sign are
*     static between strobes.
* Protocol: hold_ref high for >= 3 ns (auto-zero settling) and falls at the wanted sample;
* at least one stb must come 0.5 to 3.5 ns after the fall (for ref_sign).
* Loads on va (vb): Cm (100 fF) into the auto-zeroed preamp and Cx_n (75 fF) while hold_ref is
* high, i.e. 175 fF; Cm in series with Cx + gate (~45 fF) while hold_ref is low (normal
* operation and residual phase). No strobe kick reaches va/vb (static preamp between);
* va-vb coupling through the network is ~3 % (35 % without Cb).
* Offset: the preamp's is stored by the auto-zero (residual ~ Vos/(1+A)); the latch's is
* divided by the preamp gain (~8) and the input attenuation Cm/Ctot (~0.5).
* Supply: the preamp takes ~20 uA all the time (there is no pd pin).
.subckt cmp va vb stb hold_ref out ref_sign vdd vss
* --- hold_ref derived controls
XIhn hrb hold_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; hrb = not hold_ref (auto-zero off)
XIhp hrb hold_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIdn hb hrb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hb: hold_ref two gates later, so the
XIdp hb hrb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1       ; bottoms switch after the auto-zero opens
XIen hbb hb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hbb = not hb
XIep hbb hb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
* --- input network: alpha = 1 - Cx/Cm
XCmp va gp cap_cmim w=8.1u l=8.1u                              ; Cm = 99.7 fF: alpha = 0.252
XCmn vb gn cap_cmim w=8.1u l=8.1u
XCxp bxp gp cap_cmim w=7u l=7u                                 ; Cx = 75 fF (the smallest cmim)
XCxn bxn gn cap_cmim w=7u l=7u
XB1n vb hb bxp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1        ; track: bxp := vb (crossed)
XB1p vb hbb bxp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XB2n va hb bxn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1        ; track: bxn := va
XB2p va hbb bxn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XB3n bxp hbb bxn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      ; hold: join the two bottoms
XB3p bxp hb bxn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XB4n bxp hbb bxc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1      ; hold: and tie them to Cb, so the
XB4p bxp hb bxc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1       ; joined node is an AC ground
XCb bxc vss cap_cmim w=28u l=28u                               ; 1.2 pF: without it va and vb couple
*                                                               ~35 % through Cm-Cx-Cx-Cm (common mode); ~3 % with it
* --- auto-zero: gp := on, gn := op (unity negative feedback) while hold_ref is high
XA1n gp hold_ref on vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; small: injection onto ~190 fF
XA1p gp hrb on vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA2n gn hold_ref op vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XA2p gn hrb op vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* --- static preamp: PMOS pair, rhigh tail and loads; gain ~8; output CM ~0.35 V
XRT vdd ps vdd rhigh w=0.5u l=6.5u b=0 m=1                     ; tail ~17 kohm: ~20 uA
XMA1 on gp ps vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1           ; gp up: less current into on
XMA2 op gn ps vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XRL1 on vss vss rhigh w=0.5u l=13u b=0 m=1                     ; load ~35 kohm
XRL2 op vss vss rhigh w=0.5u l=13u b=0 m=1
* op - on = A (gp - gn), A ~ 8
* --- latch clock: strobes only while hold_ref is low: scb = NAND(stb, hrb)
XK1a scb stb kx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XK1b kx hrb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XK1c scb stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XK1d scb hrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* --- StrongARM, PMOS input (inputs at ~0.35 V: 0.8 V of source-gate drive)
XMT st scb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1          ; tail switch, on while strobed
XM1 ni op st vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1            ; op high: less current into ni
XM2 nj on st vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1
XM3 la lb ni vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM4 lb la nj vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM5 la lb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM6 lb la vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR1 la scb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; reset to vss between strobes
XR2 lb scb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR3 ni scb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XR4 nj scb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* lb rises when op > on (D > alpha D_s); la rises otherwise.
* --- NOR SR latch: lb sets q, la resets q
XS1a q la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; q = NOR(la, qb)
XS1b q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS1c s1 la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS1d q qb s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS2a qb lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; qb = NOR(lb, q)
XS2b qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS2c s2 lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS2d qb q s2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* --- ref_sign window: hw stays high ~4 ns after hold_ref falls
XW1n w hrb vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1        ; weak pull-down into 75 fF: ~4 ns
XW1p w hrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCw w vss cap_cmim w=7u l=7u
XW2n hwb w vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XW2p hwb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XW3n hw hwb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XW3p hw hwb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* --- ref_sign: latch of q, transparent while hw is high
XL1n q hw lm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1p q hwb lm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL2n ref_sign hwb lm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; keep while hw is low
XL2p ref_sign hw lm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL3n rsb lm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL3p rsb lm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL4n ref_sign rsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives the logic
XL4p ref_sign rsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* --- out = ref_sign ? q : not q  (the mux gives its complement x)
XX1n qb ref_sign x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XX1p qb rsb x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XX2n q rsb x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XX2p q ref_sign x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XO1n out x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XO1p out x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* --- wire loads of the outputs (to the logic, ~50 um)
Cw_out out vss 12f
Cw_ref_sign ref_sign vss 12f
.ends cmp
