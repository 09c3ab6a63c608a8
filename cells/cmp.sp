.subckt cmp va vb stb pol hold_ref pd out ref_sign polr vdd vss
* POWER-DOWN
* In pd the amplifiers' supplies open, both auto-zeros close, no strobe passes and the latches
* are preset (q low, ref_sign low), so every node has a level and the cell draws only leakage.
XPn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* STROBE CLOCK
* stb is nov's short pulse (0.35 ns at slow, peaking near 1 V), so it drives one small inverter
* (sa), and skb and stbb are rebuilt from it, each loaded about three times its own size. Every
* clocked stage below takes skb and stbb, so none sees their skew against stb, but for polr's
* slave, whose NMOS takes sa to gain a stage on the timed path.
XSbn sa stb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XSbp sa stb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XKc skb sa vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1         ; skb = stb
XKd skb sa vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XKe stbb skb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1       ; stbb = not stb
XKf stbb skb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1

* RETIMING ON THE STROBE'S FALL
* pol and hold_ref leave the logic on the same clk_log edge and are taken here on the same
* strobe fall, about 0.1 ns after a d32 edge that makes a C1 sample. polr then reaches polsw
* 1.2 to 1.5 ns ahead of the next d32 edge, which makes a C2 sample and carries the step (the
* swap needs 0.5 to 1 ns). hr2 is hr a strobe period later. The front's auto-zero opens as the
* strobe after that rises (hl), once C2's slave has taken the step twice and C1's once, and the
* preamp's as it falls (hk), so no update falls between them. hr rises on the fall of the
* strobe that reads the residual, two logic cycles after the step, and out keeps its decision.
XRa pol skb rm vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1        ; pol: master open while stb is high
XRb pol stbb rm vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XRc rmb rm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1        ; drives the slave's wide gate
XRd rmb rm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XRe rm rmb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1          ; keeper: long, so the gate overrides it
XRf rm rmb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XRg rmb sa rs vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1           ; slave open while stb is low: its NMOS
XRh rmb skb rs vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1          ; opens one stage after stb falls
XRi polr rs vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1         ; about 40 fF: wire and polsw's level shift
XRj polr rs vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRk rs polr vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XRl rs polr vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XHa hold_ref skb hm vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1   ; hold_ref: the same flop
XHb hold_ref stbb hm vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XHc hmb hm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XHd hmb hm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XHe hm hmb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XHf hm hmb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XHg hmb stbb hs vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XHh hmb skb hs vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XHi hr hs vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1        ; strong enough to flip the next master
XHj hr hs vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1         ; within a 0.3 ns strobe (slow, cold)
XHk hs hr vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XHl hs hr vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XJa hr skb jm vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1         ; hr2: hr a strobe period later
XJb hr stbb jm vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XJc jmb jm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XJd jmb jm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XJe jm jmb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XJf jm jmb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1
XJg jmb stbb js vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XJh jmb skb js vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XJi hr2 js vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XJj hr2 js vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XJk js hr2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XJl js hr2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XJm hr2n hr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1      ; hr2n = not hr2
XJn hr2n hr2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XLa hr2 skb hl vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1        ; hl: hr2, open while stb is high
XLb hr2 stbb hl vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XLc hlb hl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XLd hlb hl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XLe hl hlb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XLf hl hlb vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1

* AUTO-ZERO CONTROLS
XIhn hrb hl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; hrb = nor(hl, pd): front
XIhq hrb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; auto-zero off
XIhp hrb hl ih vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1          ; twice as wide: in series
XIhr ih pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XIzn az hrb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; az = hl or pd
XIzp az hrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMa hlb stbb hk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; hk: not hl, open while stb is low, so the
XMb hlb skb hk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1        ; preamp's auto-zero opens on the strobe's
XMc hkb hk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1        ; fall, before C1's next update, once the
XMd hkb hk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1       ; front has settled from its own switch
XMe hk hkb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1          ; charge
XMf hk hkb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XIan hdb hkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1      ; hdb = nor(hkb, pd)
XIaq hdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIap ia hkb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XIar hdb pd ia vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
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
* ce = nor(hr, hcx): the compare switches open one gate after hr rises and close only after the
* track switches have opened, so va and vb are never joined through a bottom plate.
XCe1 ce hr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCe2 ce hcx vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCe3 ce1 hr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCe4 ce hcx ce1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XCe5 ceb ce vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XCe6 ceb ce vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* REFERENCE NETWORK
* Cm stays on each input and Cx is moved from the other input to its own one, both into a held
* summing node: every input drives Cm + Cx into a virtual ground whether tracking or comparing.
* The charge difference (Cm + Cx) D - (Cm - Cx) D_s is zero at D = alpha D_s.
XCmp va xp cap_cmim w=2.28u l=2.28u                            ; Cm = 8.17 fF
XCmn vb xn cap_cmim w=2.28u l=2.28u
XCxp bxp xp cap_cmim w=1.36u l=1.36u                           ; Cx = 2.99 fF: alpha = 0.464 by ratio,
XCxn bxn xn cap_cmim w=1.36u l=1.36u                           ; about 0.44 with the switches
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
* auto-zero point and a decision means nothing. nov's strobe is too short for the latch at slow
* (0.35 ns, peaking near 1 V), so the gated strobe g fires a one-shot: lk rises with g and falls
* when its own delayed copy r rises, 0.4 to 0.8 ns later at every corner. r falls only as long
* again after lk, when g has ended, so one strobe gives one evaluation.
XK1a kg skb kx vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1        ; kg = nand(skb, ces)
XK1b kx ces vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XK1c kg skb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XK1d kg ces vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XK2n g kg vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XK2p g kg vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XK3a lkb g vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1        ; lkb = nor(g, lk)
XK3b lkb lk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XK3c k3 g vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XK3d lkb lk k3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XK4a lk lkb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1       ; lk = nor(lkb, r)
XK4b lk r vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XK4c k4 r vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XK4d lk lkb k4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XK5n k5 lk vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1         ; r: lk through four long inverters
XK5p k5 lk vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XK6n k6 k5 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XK6p k6 k5 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XK7n k7 k6 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XK7p k7 k6 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XK8n r k7 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
XK8p r k7 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 m=1
XK9n scb lk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1         ; scb = not lk: drives the 6 um tail
XK9p scb lk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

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
* ces is ce taken while stb is low, so no strobe is cut short; ref_sign follows q from ces rising
* until the second whole strobe rises. nov's strobe is only 0.35 to 0.6 ns wide, and q settles up
* to 0.2 ns after it falls. ce closes about 0.5 ns after a strobe's fall, so ces rises in the same
* gap and the first strobe comes 2.5 ns after the compare switches closed. Latches of clocked
* inverters: each holds under 3.3 ns.
XDa cdb ce vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDb cdb ce vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XDc cd cdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XDd cd cdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG1a n1 cd u1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1         ; n1 := not cd while stb is low
XG1b u1 skb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG1c n1 cd d1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG1d d1 stbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG1n ces n1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; ces = nor(n1, pd): no strobe in pd
XG1q ces pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG1p ces n1 g1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XG1r g1 pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XG2a n2 ces u2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1        ; n2 := not ces while stb is high
XG2b u2 stbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG2c n2 ces d2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG2d d2 skb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG2n cesd n2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG2p cesd n2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG3a n3 cesd u3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       ; n3 := not cesd while stb is low
XG3b u3 skb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG3c n3 cesd d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG3d d3 stbb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG4n n3b n3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XG4p n3b n3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XG5a n4 n3b u5 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1        ; n4 := n3 while stb is high
XG5b u5 stbb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG5c n4 n3b d5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XG5d d5 skb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XWa hwb ces wm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; hwb = nand(ces, n4)
XWb wm n4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XWc hwb ces vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XWd hwb n4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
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
XX1n q ref_sign x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XX1p q rsb x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XX2n qb rsb x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XX2p qb ref_sign x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XXin xi x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1          ; drives the latch: two pass gates in a row
XXip xi x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1          ; lost to the keeper at slow and cold

* OUTPUT LATCH (OPEN WHILE hr2 IS LOW)
* It closes a strobe period after hr rises: no strobe passes by then, and the residual's decision
* has had 3 ns to reach it.
XOa xi hr2n xo vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XOb xi hr2 xo vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XO1n out xo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XO1p out xo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XOc xo out vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 m=1
XOd xo out vss vss sg13_lv_nmos w=0.15u l=2u ng=1 m=1

* WIRE LOADS
Cw_out out vss 12f
Cw_ref_sign ref_sign vss 12f
Cw_polr polr vss 32f                                           ; to polsw in the divider chain, about 150 um
.ends cmp
