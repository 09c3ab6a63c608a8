.subckt cmp va vb stb hold_ref out ref_sign vdd vss
* HOLD_REF CONTROLS
XIhn hrb hold_ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; hrb = not hold_ref (auto-zero off)
XIhp hrb hold_ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIdn hb hrb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hb: hold_ref two gates later, so the
XIdp hb hrb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1       ; bottoms switch after the auto-zero opens
XIen hbb hb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 m=1       ; hbb = not hb
XIep hbb hb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 m=1

* INPUT NETWORK
* Loads va and vb with about 175 fF while hold_ref is high and 45 fF otherwise.
XCmp va gp cap_cmim w=8.1u l=8.1u                              ; Cm = 99.7 fF: alpha = 0.252
XCmn vb gn cap_cmim w=8.1u l=8.1u
XCxp bxp gp cap_cmim w=7u l=7u                                 ; Cx = 75 fF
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

* AUTO-ZERO WHILE HOLD_REF IS HIGH
XA1n gp hold_ref on vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; small: injection onto ~190 fF
XA1p gp hrb on vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XA2n gn hold_ref op vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XA2p gn hrb op vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* PREAMP
XRT vdd ps vdd rhigh w=0.5u l=6.5u b=0 m=1                     ; tail ~17 kohm: ~20 uA
XMA1 on gp ps vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1           ; gp up: less current into on
XMA2 op gn ps vdd sg13_lv_pmos w=4u l=0.26u ng=2 m=1
XRL1 on vss vss rhigh w=0.5u l=13u b=0 m=1                     ; load ~35 kohm
XRL2 op vss vss rhigh w=0.5u l=13u b=0 m=1

* LATCH CLOCK
XK1a scb stb kx vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XK1b kx hrb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XK1c scb stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XK1d scb hrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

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
XS1a q la vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; q = NOR(la, qb)
XS1b q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS1c s1 la vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS1d q qb s1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS2a qb lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; qb = NOR(lb, q)
XS2b qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XS2c s2 lb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XS2d qb q s2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* REF_SIGN WINDOW
XW1n w hrb vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 m=1        ; weak pull-down into 75 fF: ~4 ns
XW1p w hrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XCw w vss cap_cmim w=7u l=7u
XW2n hwb w vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XW2p hwb w vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XW3n hw hwb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XW3p hw hwb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1

* REF_SIGN LATCH
XL1n q hw lm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL1p q hwb lm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL2n ref_sign hwb lm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1  ; keep while hw is low
XL2p ref_sign hw lm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XL3n rsb lm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XL3p rsb lm vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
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
