.subckt gm va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc vss
* ENABLE
XNS ns vbm vss vss sg13_lv_nmos w=2u l=1u m=8                ; 80 uA capacity for up to 48 uA of pull-downs
* In standby vbm is 0 V: XPs then lifts ns to vdd, so the level shifts let go and the rhigh
* pull-ups open every switch; ns high also pulls the nodes below the switches to 0 V (BR-26).
XPs ns vbm vdd vdd sg13_lv_pmos w=0.5u l=10u                 ; ~0.3 uA against XNS in use, ~1 uA in standby
XPv vtb ns vss vss sg13_hv_nmos w=0.5u l=0.45u                ; the followers' and cells' top to 0 V in standby
XPx x ns vss vss sg13_lv_nmos w=0.5u l=0.5u                   ; the mirror's input to 0 V in standby

* EXPONENT DECODE
* The code is a small float, Gm = Gu (16 + c[3:0]) 2^c[5:4], so a step is never more than 1/16 of
* the value. Each group holds a base of 16 atoms and bits of 1 to 8 atoms. Group 0 is always on,
* group 1 (the same size) joins for c[5:4] >= 1, group 2 (twice) for c5, group 3 (four times)
* for both.
XO1p o1 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XO2p t1b c5 o1 vdd sg13_lv_pmos w=0.6u l=0.13u
XO1n t1b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XO2n t1b c5 vss vss sg13_lv_nmos w=0.3u l=0.13u
XI1p t1 t1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u              ; t1 = c4 or c5
XI1n t1 t1b vss vss sg13_lv_nmos w=0.3u l=0.13u
XA1p t3b c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XA2p t3b c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XA1n t3b c4 a1 vss sg13_lv_nmos w=0.6u l=0.13u
XA2n a1 c5 vss vss sg13_lv_nmos w=0.6u l=0.13u
XI3p t3 t3b vdd vdd sg13_lv_pmos w=0.6u l=0.13u              ; t3 = c4 and c5
XI3n t3 t3b vss vss sg13_lv_nmos w=0.3u l=0.13u

* GROUP 0 BASE SWITCH
* Each cell top comes from vcc through an hv PMOS whose gate is held up by rhigh and pulled down
* through hv NMOS on the code bits, so a shifter is one or two devices. vbm at 0 V opens them all.
XRpb vcc gb vss rhigh w=0.5u l=330u                         ; ~1 Mohm: 2.4 uA when pulled down
XLb gb vdd ns vss sg13_hv_nmos w=0.5u l=0.5u                ; gate at vdd: on whenever vbm is up
XSb vtb gb vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=15         ; ~0.15 mA at <= 40 mV (16 atoms + feeds)

* GROUP 0 BIT SWITCHES
XRp00 vcc g00 vss rhigh w=0.5u l=330u
XL00 g00 c0 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS00 vt00 g00 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1          ; m = atoms / 8: ~5-20 mV in every cell
XRp01 vcc g01 vss rhigh w=0.5u l=330u
XL01 g01 c1 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS01 vt01 g01 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp02 vcc g02 vss rhigh w=0.5u l=330u
XL02 g02 c2 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS02 vt02 g02 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp03 vcc g03 vss rhigh w=0.5u l=330u
XL03 g03 c3 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS03 vt03 g03 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1

* GROUP 1 SWITCHES
XRp1b vcc g1b vss rhigh w=0.5u l=330u
XL1b g1b t1 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS1b vt1b g1b vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=2
XRp10 vcc g10 vss rhigh w=0.5u l=330u
XL10 g10 c0 n10 vss sg13_hv_nmos w=0.5u l=0.5u
XT10 n10 t1 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS10 vt10 g10 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp11 vcc g11 vss rhigh w=0.5u l=330u
XL11 g11 c1 n11 vss sg13_hv_nmos w=0.5u l=0.5u
XT11 n11 t1 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS11 vt11 g11 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp12 vcc g12 vss rhigh w=0.5u l=330u
XL12 g12 c2 n12 vss sg13_hv_nmos w=0.5u l=0.5u
XT12 n12 t1 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS12 vt12 g12 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp13 vcc g13 vss rhigh w=0.5u l=330u
XL13 g13 c3 n13 vss sg13_hv_nmos w=0.5u l=0.5u
XT13 n13 t1 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS13 vt13 g13 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1

* GROUP 2 SWITCHES
XRp2b vcc g2b vss rhigh w=0.5u l=330u
XL2b g2b c5 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS2b vt2b g2b vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=4
XRp20 vcc g20 vss rhigh w=0.5u l=330u
XL20 g20 c0 n20 vss sg13_hv_nmos w=0.5u l=0.5u
XT20 n20 c5 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS20 vt20 g20 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp21 vcc g21 vss rhigh w=0.5u l=330u
XL21 g21 c1 n21 vss sg13_hv_nmos w=0.5u l=0.5u
XT21 n21 c5 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS21 vt21 g21 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp22 vcc g22 vss rhigh w=0.5u l=330u
XL22 g22 c2 n22 vss sg13_hv_nmos w=0.5u l=0.5u
XT22 n22 c5 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS22 vt22 g22 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp23 vcc g23 vss rhigh w=0.5u l=330u
XL23 g23 c3 n23 vss sg13_hv_nmos w=0.5u l=0.5u
XT23 n23 c5 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS23 vt23 g23 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=2

* GROUP 3 SWITCHES
XRp3b vcc g3b vss rhigh w=0.5u l=330u
XL3b g3b t3 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS3b vt3b g3b vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=8
XRp30 vcc g30 vss rhigh w=0.5u l=330u
XL30 g30 c0 n30 vss sg13_hv_nmos w=0.5u l=0.5u
XT30 n30 t3 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS30 vt30 g30 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp31 vcc g31 vss rhigh w=0.5u l=330u
XL31 g31 c1 n31 vss sg13_hv_nmos w=0.5u l=0.5u
XT31 n31 t3 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS31 vt31 g31 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=1
XRp32 vcc g32 vss rhigh w=0.5u l=330u
XL32 g32 c2 n32 vss sg13_hv_nmos w=0.5u l=0.5u
XT32 n32 t3 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS32 vt32 g32 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=2
XRp33 vcc g33 vss rhigh w=0.5u l=330u
XL33 g33 c3 n33 vss sg13_hv_nmos w=0.5u l=0.5u
XT33 n33 t3 ns vss sg13_hv_nmos w=0.5u l=0.5u
XS33 vt33 g33 vcc vcc sg13_hv_pmos w=1.2u l=0.45u m=4

* INPUT FOLLOWERS
XRfa vtb fa vss rppd w=0.5u l=60u                            ; 30 kohm: ~40 uA
XRfb vtb fb vss rppd w=0.5u l=60u
XFa fd va fa fa sg13_lv_pmos w=8u l=0.3u                    ; bulk at source; gain ~0.9, pole ~0.4 GHz
XFb fd vb fb fb sg13_lv_pmos w=8u l=0.3u
XD fd fd vss vss sg13_lv_nmos w=2u l=0.5u                   ; keeps the followers' source-drain under 1.32 V
*                                                           ; at va = vdd and above 0.15 V at va = 0.27 V

* GROUP 0 CELLS
XRa0b vtb sa0b vss rppd w=0.5u l=50.31u m=1
XRb0b vtb sb0b vss rppd w=0.5u l=50.31u m=1
XMa0b x fa sa0b sa0b sg13_hv_pmos w=0.6u l=0.4u m=16
XMb0b xb fb sb0b sb0b sg13_hv_pmos w=0.6u l=0.4u m=16
XRa00 vt00 sa00 vss rppd w=0.5u l=805u m=1   ; 805u / atoms: Gu ~1.7 uS with the arm's 1/gm
XRb00 vt00 sb00 vss rppd w=0.5u l=805u m=1
XMa00 x fa sa00 sa00 sg13_hv_pmos w=0.6u l=0.4u m=1   ; one 0.6u finger per atom: 1/gm ~20 % of R in every cell
XMb00 xb fb sb00 sb00 sg13_hv_pmos w=0.6u l=0.4u m=1
XRa01 vt01 sa01 vss rppd w=0.5u l=402.5u m=1
XRb01 vt01 sb01 vss rppd w=0.5u l=402.5u m=1
XMa01 x fa sa01 sa01 sg13_hv_pmos w=0.6u l=0.4u m=2
XMb01 xb fb sb01 sb01 sg13_hv_pmos w=0.6u l=0.4u m=2
XRa02 vt02 sa02 vss rppd w=0.5u l=201.2u m=1
XRb02 vt02 sb02 vss rppd w=0.5u l=201.2u m=1
XMa02 x fa sa02 sa02 sg13_hv_pmos w=0.6u l=0.4u m=4
XMb02 xb fb sb02 sb02 sg13_hv_pmos w=0.6u l=0.4u m=4
XRa03 vt03 sa03 vss rppd w=0.5u l=100.6u m=1
XRb03 vt03 sb03 vss rppd w=0.5u l=100.6u m=1
XMa03 x fa sa03 sa03 sg13_hv_pmos w=0.6u l=0.4u m=8
XMb03 xb fb sb03 sb03 sg13_hv_pmos w=0.6u l=0.4u m=8

* GROUP 1 CELLS
XRa1b vt1b sa1b vss rppd w=0.5u l=50.31u m=1
XRb1b vt1b sb1b vss rppd w=0.5u l=50.31u m=1
XMa1b x fa sa1b sa1b sg13_hv_pmos w=0.6u l=0.4u m=16
XMb1b xb fb sb1b sb1b sg13_hv_pmos w=0.6u l=0.4u m=16
XRa10 vt10 sa10 vss rppd w=0.5u l=805u m=1
XRb10 vt10 sb10 vss rppd w=0.5u l=805u m=1
XMa10 x fa sa10 sa10 sg13_hv_pmos w=0.6u l=0.4u m=1
XMb10 xb fb sb10 sb10 sg13_hv_pmos w=0.6u l=0.4u m=1
XRa11 vt11 sa11 vss rppd w=0.5u l=402.5u m=1
XRb11 vt11 sb11 vss rppd w=0.5u l=402.5u m=1
XMa11 x fa sa11 sa11 sg13_hv_pmos w=0.6u l=0.4u m=2
XMb11 xb fb sb11 sb11 sg13_hv_pmos w=0.6u l=0.4u m=2
XRa12 vt12 sa12 vss rppd w=0.5u l=201.2u m=1
XRb12 vt12 sb12 vss rppd w=0.5u l=201.2u m=1
XMa12 x fa sa12 sa12 sg13_hv_pmos w=0.6u l=0.4u m=4
XMb12 xb fb sb12 sb12 sg13_hv_pmos w=0.6u l=0.4u m=4
XRa13 vt13 sa13 vss rppd w=0.5u l=100.6u m=1
XRb13 vt13 sb13 vss rppd w=0.5u l=100.6u m=1
XMa13 x fa sa13 sa13 sg13_hv_pmos w=0.6u l=0.4u m=8
XMb13 xb fb sb13 sb13 sg13_hv_pmos w=0.6u l=0.4u m=8

* GROUP 2 CELLS
XRa2b vt2b sa2b vss rppd w=0.5u l=50.31u m=2
XRb2b vt2b sb2b vss rppd w=0.5u l=50.31u m=2
XMa2b x fa sa2b sa2b sg13_hv_pmos w=0.6u l=0.4u m=32
XMb2b xb fb sb2b sb2b sg13_hv_pmos w=0.6u l=0.4u m=32
XRa20 vt20 sa20 vss rppd w=0.5u l=402.5u m=1
XRb20 vt20 sb20 vss rppd w=0.5u l=402.5u m=1
XMa20 x fa sa20 sa20 sg13_hv_pmos w=0.6u l=0.4u m=2
XMb20 xb fb sb20 sb20 sg13_hv_pmos w=0.6u l=0.4u m=2
XRa21 vt21 sa21 vss rppd w=0.5u l=201.2u m=1
XRb21 vt21 sb21 vss rppd w=0.5u l=201.2u m=1
XMa21 x fa sa21 sa21 sg13_hv_pmos w=0.6u l=0.4u m=4
XMb21 xb fb sb21 sb21 sg13_hv_pmos w=0.6u l=0.4u m=4
XRa22 vt22 sa22 vss rppd w=0.5u l=100.6u m=1
XRb22 vt22 sb22 vss rppd w=0.5u l=100.6u m=1
XMa22 x fa sa22 sa22 sg13_hv_pmos w=0.6u l=0.4u m=8
XMb22 xb fb sb22 sb22 sg13_hv_pmos w=0.6u l=0.4u m=8
XRa23 vt23 sa23 vss rppd w=0.5u l=50.31u m=1
XRb23 vt23 sb23 vss rppd w=0.5u l=50.31u m=1
XMa23 x fa sa23 sa23 sg13_hv_pmos w=0.6u l=0.4u m=16
XMb23 xb fb sb23 sb23 sg13_hv_pmos w=0.6u l=0.4u m=16

* GROUP 3 CELLS
XRa3b vt3b sa3b vss rppd w=0.5u l=50.31u m=4
XRb3b vt3b sb3b vss rppd w=0.5u l=50.31u m=4
XMa3b x fa sa3b sa3b sg13_hv_pmos w=0.6u l=0.4u m=64
XMb3b xb fb sb3b sb3b sg13_hv_pmos w=0.6u l=0.4u m=64
XRa30 vt30 sa30 vss rppd w=0.5u l=201.2u m=1
XRb30 vt30 sb30 vss rppd w=0.5u l=201.2u m=1
XMa30 x fa sa30 sa30 sg13_hv_pmos w=0.6u l=0.4u m=4
XMb30 xb fb sb30 sb30 sg13_hv_pmos w=0.6u l=0.4u m=4
XRa31 vt31 sa31 vss rppd w=0.5u l=100.6u m=1
XRb31 vt31 sb31 vss rppd w=0.5u l=100.6u m=1
XMa31 x fa sa31 sa31 sg13_hv_pmos w=0.6u l=0.4u m=8
XMb31 xb fb sb31 sb31 sg13_hv_pmos w=0.6u l=0.4u m=8
XRa32 vt32 sa32 vss rppd w=0.5u l=50.31u m=1
XRb32 vt32 sb32 vss rppd w=0.5u l=50.31u m=1
XMa32 x fa sa32 sa32 sg13_hv_pmos w=0.6u l=0.4u m=16
XMb32 xb fb sb32 sb32 sg13_hv_pmos w=0.6u l=0.4u m=16
XRa33 vt33 sa33 vss rppd w=0.5u l=50.31u m=2
XRb33 vt33 sb33 vss rppd w=0.5u l=50.31u m=2
XMa33 x fa sa33 sa33 sg13_hv_pmos w=0.6u l=0.4u m=32
XMb33 xb fb sb33 sb33 sg13_hv_pmos w=0.6u l=0.4u m=32

* SINK
* Cascode mirror of Ia whose tops are held by two equal amplifiers: XM3's gate holds the diode
* side's bottom drain ya, and XM4's the copy's yo, both at the level yr, so XM2 copies XM1 at
* equal drains over vctrl 0.2 to 1.0 V (BR-15). At zero input XM3 and XM4 carry equal currents
* from equal sources, so both amplifiers sit at one output level and their offsets cancel.
XM3 x r1 ya vss sg13_lv_nmos w=100u l=0.3u ng=10             ; equal to XM4
XM1 ya x vss vss sg13_lv_nmos w=30u l=0.4u ng=3
XM4 m rg yo vss sg13_lv_nmos w=80u l=0.3u ng=8               ; in triode at 0.6 mA, vctrl 0.2 V (slow)
XM2 yo x vss vss sg13_lv_nmos w=30u l=0.4u ng=3
XK vctrl vk m vss sg13_hv_nmos w=30u l=0.45u ng=3           ; hold switch: ~60 mV at 0.4 mA, vctrl 0.2 V (slow)
XU vdd hold m vss sg13_lv_nmos w=8u l=0.13u ng=2            ; hold: lifts m to ~0.4 V so XK sits at Vgs <= -0.2 V
XRk vg vk vss rppd w=0.5u l=40u                              ; ~20 kohm with XK's gate: XK ~1 ns behind XCL

* SINK REGULATION
* hv pairs on a vcc tail: Vsg ~0.8 V leaves room for the tops' gates up to ~0.65 V.
XRb rb vbm vss vss sg13_lv_nmos w=2u l=1u m=8                ; 80 uA from the bias unit
XRd rb rb vcc vcc sg13_hv_pmos w=4u l=1u m=8
XRy yr rb vcc vcc sg13_hv_pmos w=4u l=1u                     ; 10 uA into XRr
XRr yr vss vss rppd w=0.5u l=19u                             ; ~10 kohm: yr ~0.1 V
XRt1 t1r rb vcc vcc sg13_hv_pmos w=4u l=1u m=8               ; tail 80 uA: loop ~0.4 GHz
XRa1 a1r yr t1r t1r sg13_hv_pmos w=48u l=1.5u                ; gain ~25 is enough: the offsets cancel
XRo1 r1 ya t1r t1r sg13_hv_pmos w=48u l=1.5u
XRl1 a1r a1r vss vss sg13_lv_nmos w=40u l=8u                 ; long: little DIBL up to ~0.65 V
XRm1 r1 a1r vss vss sg13_lv_nmos w=40u l=8u
XRz1 r1 ns vss vss sg13_lv_nmos w=0.5u l=1u                  ; tops off in standby
XRt2 t2r rb vcc vcc sg13_hv_pmos w=4u l=1u m=8
XRa2 a2r yr t2r t2r sg13_hv_pmos w=48u l=1.5u
XRo2 rg yo t2r t2r sg13_hv_pmos w=48u l=1.5u
XRl2 a2r a2r vss vss sg13_lv_nmos w=40u l=8u
XRm2 rg a2r vss vss sg13_lv_nmos w=40u l=8u
XRz2 rg ns vss vss sg13_lv_nmos w=0.5u l=1u

* SOURCE
* Nothing but XCL sources into vctrl, so vctrl cannot rise above about vdd.
XCL xb vg vctrl vss sg13_hv_nmos w=60u l=0.45u ng=6         ; passes ~0.35 mA at vctrl 1.0 V, vdd 1.14 V
XRc vtb vg vss rppd w=0.5u l=30u                             ; ~15 kohm: ~20 uA into XDc, ~3 ns hold release
XDc vg vg vdd vss sg13_hv_nmos w=5u l=0.45u                 ; vg = vdd + Vgs (~2.1-2.2 V); XCL/XDc = 12

* HOLD
* In hold XH pulls vg low, turning off XCL and (through XRk) XK. XHb then carries Ib into the mirror
* to keep xb near 1.3 V, so little charge is dumped on release and the cells keep running.
XH vg hold vss vss sg13_hv_nmos w=40u l=0.45u ng=4         ; vg to ~20 mV against ~160 uA from XRc
XHb x vg xb vcc sg13_hv_pmos w=32u l=0.45u ng=4             ; on only while vg is low

* WIRE LOADS
Cw_va va vss 6f        ; 20 um to the dspd slave
Cw_vb vb vss 6f
Cw_c0 c0 vss 42f       ; 200 um from the logic
Cw_c1 c1 vss 42f
Cw_c2 c2 vss 42f
Cw_c3 c3 vss 42f
Cw_c4 c4 vss 42f
Cw_c5 c5 vss 42f
Cw_hold hold vss 42f
Cw_vctrl vctrl vss 22f ; 100 um to lpf and vco
Cw_vbm vbm vss 42f     ; 200 um from bias
.ends gm
