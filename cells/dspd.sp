.subckt dspd vr p1 p1x p1b p1bx p2a p2b va vb vdd vss
* MASTERS
* The double-sampling detector of "A 20-GHz PLL With 20.9-fs Random Jitter", Section III-A.
* Each master's NMOS and PMOS gates come from one nov driver (p1 with p1x, p1b with p1bx).
XC1 c1 vss cap_cmim w=8u l=8u                                  ; C1 ~ 97 fF, ~110 fF with the switch junctions
XC2 c2 vss cap_cmim w=8u l=8u                                  ; C2 = C1
XS1n vr p1 c1 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1           ; ~400 ohm with S1p at mid-rail: ~45 ps of
XS1p vr p1x c1 vdd sg13_lv_pmos w=12u l=0.13u ng=3 m=1          ; tracking lag, common to both masters
XS2n vr p1b c2 vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XS2p vr p1bx c2 vdd sg13_lv_pmos w=12u l=0.13u ng=3 m=1

* SLAVES
* The slave is mostly the Gm and comparator input followers and the wire; the small drawn C3
* trims C3/(C1+C3) to ~0.29.
XC3 va vss cap_cmim w=2u l=2u                                  ; 6 fF
XC4 vb vss cap_cmim w=2u l=2u

* SLAVE SWITCHES (C1 TO va ON p2a, C2 TO vb ON p2b)
XIan p2ab p2a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIap p2ab p2a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIbn p2bb p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIbp p2bb p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XS3n c1 p2a va vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1          ; sharing settles in ~0.1 ns
XS3p c1 p2ab va vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XS4n c2 p2b vb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS4p c2 p2bb vb vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* WIRE LOADS (va, vb to gm and cmp, about 30 um)
Cw_va va vss 8f
Cw_vb vb vss 8f
.ends dspd
