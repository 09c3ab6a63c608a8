.subckt cmp va vb stb hold_ref pd out ref_sign vdd vss
* POWER-DOWN
* In pd the amplifiers' supplies open, both auto-zeros close, no strobe passes and the latches
* are preset (q low, ref_sign low), so every node has a level and the cell draws only leakage.
XPn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* HOLD_REF CONTROLS
XIhn hrb hold_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; hrb = nor(hold_ref, pd): front
XIhq hrb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; auto-zero off
XIhp hrb hold_ref ih vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1    ; twice as wide: in series
XIhr ih pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XIzn az hrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; az = hold_ref or pd
XIzp az hrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIdn hd hrb vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1       ; weak pull-down into 30 fF: the preamp
XIdp hd hrb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       ; auto-zero opens ~1.7 ns (typ) after the
XCd hd vss cap_cmim w=4.4u l=4.4u                              ; front one, once the front has settled from
XIan hdb hd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1       ; its own switch charge, so the preamp stores it
XIap hdb hd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIbn hb hdb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hb: preamp auto-zero
XIbp hb hdb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
XIen hbb hb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hbb = not hb
XIep hbb hb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
XIfn hc hbb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hc: track switches, after both auto-zeros
XIfp hc hbb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
XIgn hcb hc vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1
XIgp hcb hc vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
XIkn hcx hcb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1
XIkp hcx hcb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1

* COMPARE ENABLE
* ce = nor(hold_ref, hcx): the compare switches open one gate after hold_ref rises and close only
* after the track switches have opened, so va and vb are never joined through a bottom plate.
XCe1 ce hold_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCe2 ce hcx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCe3 ce1 hold_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCe4 ce hcx ce1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCe5 ceb ce vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCe6 ceb ce vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* REFERENCE NETWORK
* Cm stays on each input and Cx is moved from the other input to its own one, both into a held
* summing node: every input drives Cm + Cx into a virtual ground whether hold_ref is high or low.
* The charge difference (Cm + Cx) D - (Cm - Cx) D_s is zero at D = alpha D_s.
XCmp va xp cap_cmim w=2.28u l=2.28u                            ; Cm = 8.17 fF
XCmn vb xn cap_cmim w=2.28u l=2.28u
XCxp bxp xp cap_cmim w=1.36u l=1.36u                           ; Cx = 2.99 fF: alpha = 0.464 by ratio,
XCxn bxn xn cap_cmim w=1.36u l=1.36u                           ; about 0.45 with the switches
XTpn vb hc bxp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; track: bxp := vb
XTpp vb hcb bxp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XTnn va hc bxn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; track: bxn := va
XTnp va hcb bxn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XKpn va ce bxp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; compare: bxp := va
XKpp va ceb bxp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XKnn vb ce bxn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; compare: bxn := vb
XKnp vb ceb bxn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* FRONT AMPLIFIER
* One inverter a side with Cf from output to input holds xp and xn, so va and vb see Cm + Cx in
* both states. Its offset and switch charge are stored by the preamp.
XHFp hfp pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1          ; supply switch: ~1 % of the 100 kohm
XRFp hfp tp vdd rhigh w=0.5u l=6.5u b=0 m=1                     ; ~6 uA a side
XFPp fp xp tp vdd sg13_lv_pmos w=1.2u l=0.4u ng=1 m=1
XFPn fp xp vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 m=1
XHFn hfn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XRFn hfn tn vdd rhigh w=0.5u l=6.5u b=0 m=1
XFNp fn xn tn vdd sg13_lv_pmos w=1.2u l=0.4u ng=1 m=1
XFNn fn xn vss vss sg13_lv_nmos w=0.6u l=0.4u ng=1 m=1
XCfp fp xp cap_cmim w=2.2u l=2.2u                              ; Cf = 7.6 fF: gain (Cm + Cx)/Cf = 1.46
XCfn fn xn cap_cmim w=2.2u l=2.2u
XDFp fp pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; pd: fp and xp to vss
XDFn fn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XZpn xp az fp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; front auto-zero
XZpp xp hrb fp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XZnn xn az fn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XZnp xn hrb fn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* PREAMP INPUT (CROSSED: THE FRONT INVERTS)
XCcp fn gp cap_cmim w=8.1u l=8.1u                              ; 99.7 fF
XCcn fp gn cap_cmim w=8.1u l=8.1u

* PREAMP AUTO-ZERO
XA1n gp hb on vss sg13_lv_nmos w=0.6u l=0.26u ng=1 m=1
XA1p gp hbb on vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1
XA2n gn hb op vss sg13_lv_nmos w=0.6u l=0.26u ng=1 m=1
XA2p gn hbb op vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1

* PREAMP
XHT ht pd vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1            ; supply switch: ~2 % of the tail
XRT ht ps vdd rhigh w=0.5u l=6.5u b=0 m=1                      ; tail ~17 kohm: ~20 uA
XMA1 on gp ps vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1           ; gp up: less current into on
XMA2 op gn ps vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XRL1 on vss vss rhigh w=0.5u l=13u b=0 m=1                     ; load ~35 kohm
XRL2 op vss vss rhigh w=0.5u l=13u b=0 m=1
XCon on vss cap_cmim w=4.4u l=4.4u                             ; without it the latch kicked on and op
XCop op vss cap_cmim w=4.4u l=4.4u                             ; 0.5 V below vss and turned XA1n or XA2n on

* LATCH CLOCK
* Strobes pass only while ces is high: until the compare switches close, the front sits at its
* auto-zero point and a decision means nothing.
XK1a scb stb kx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XK1b kx ces vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XK1c scb stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XK1d scb ces vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* STRONGARM LATCH
XMT st scb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1          ; tail switch, on while strobed
XM1 ni op st vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1            ; op high: less current into ni;
*                                                               pair sigma ~3 mV, /5 at the input
XM2 nj on st vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XM3 la lb ni vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1            ; latch devices at L = 0.26u: their
XM4 lb la nj vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1            ; offsets are divided by the pair's gain
XM5 la lb vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XM6 lb la vss vss sg13_lv_nmos w=1u l=0.26u ng=1 m=1
XR1 la scb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1        ; reset to vss between strobes
XR2 lb scb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR3 ni scb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XR4 nj scb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* SR LATCH
XS1a q la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; q = NOR(la, qb, pd)
XS1b q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS1e q pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS1f s0 pd vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XS1c s1 la s0 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XS1d q qb s1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XS2a qb lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; qb = NOR(lb, q)
XS2b qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS2c s2 lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS2d qb q s2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* FIRST-STROBE WINDOW
* ces is ce delayed and taken while stb is low, so no strobe is cut short; ref_sign follows q from
* ces rising to the end of the first whole strobe. Latches of clocked inverters: each holds under
* 3.3 ns.
XDa cdb ce vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1        ; weak pull-down into 30 fF: a strobe that
XDb cdb ce vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1        ; came 0.2 ns after ce read the front before
XCdd cdb vss cap_cmim w=4.4u l=4.4u                            ; it had settled (wrong ref_sign at typ)
XDc cd cdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDd cd cdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XSbn stbb stb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XSbp stbb stb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG1a n1 cd u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1         ; n1 := not cd while stb is low
XG1b u1 stb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG1c n1 cd d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG1d d1 stbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG1n ces n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; ces = nor(n1, pd): no strobe in pd
XG1q ces pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG1p ces n1 g1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XG1r g1 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XG2a n2 ces u2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1        ; n2 := not ces while stb is high
XG2b u2 stbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG2c n2 ces d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG2d d2 stb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG2n cesd n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG2p cesd n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG3a n3 cesd u3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       ; n3 := not cesd while stb is low
XG3b u3 stb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG3c n3 cesd d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG3d d3 stbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XWa hwb ces wm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; hwb = nand(ces, n3)
XWb wm n3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XWc hwb ces vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XWd hwb n3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XW3n hw hwb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XW3p hw hwb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* REF_SIGN LATCH
XL1n q hw lm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1p q hwb lm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL2n ref_sign hwb lm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; keep while hw is low
XL2p ref_sign hw lm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL3n rsb lm l3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1         ; rsb = nand(lm, pdb): ref_sign
XL3m l3 pdb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1        ; low in pd, held by XL2
XL3p rsb lm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL3q rsb pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XL4n ref_sign rsb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; drives the logic
XL4p ref_sign rsb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* OUTPUT SELECT
XX1n qb ref_sign x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XX1p qb rsb x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XX2n q rsb x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XX2p q ref_sign x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XO1n out x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XO1p out x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* WIRE LOADS
Cw_out out vss 12f
Cw_ref_sign ref_sign vss 12f
.ends cmp
