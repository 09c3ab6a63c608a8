* dspd: double-sampling phase detector (Zhao, Forghani, Razavi, Section III-A).
* C1 tracks vr while p1 is high and holds its value at p1's fall (vr's rising mid-crossing at
* lock); C2 likewise with p1b (vr's falling edges). p2a (in p1's low half) shares C1 with the
* slave on va, p2b (in p1b's low half) shares C2 with the slave on vb.
* Slave capacitance: cap_cmim's smallest size is 7u x 7u (75 fF), which is the drawn slave C3
* (C4); va/vb also carry the comparator's input network (~45 fF), the Gm pair (~20 fF) and the
* wire (~8 fF), about 56 fF more as measured, so C1 = C2 ~ 349 fF keeps C3/(C1+C3) ~ 0.29
* (the dspd_fit bench measures it at each corner). The paper's 100 fF / 40 fF cannot be drawn;
* the larger caps also lower the kT/C noise, at the price of rbuf's edge current.
* Switches: CMOS pairs. The masters use p1/p1b as each other's complement; the slaves get
* their complements from local inverters.
.subckt dspd vr p1 p1b p2a p2b va vb vdd vss
* --- masters
XC1 c1 vss cap_cmim w=15.2u l=15.2u                            ; C1 ~ 349 fF: with C3 below, retention ~0.29
XC2 c2 vss cap_cmim w=15.2u l=15.2u                            ; C2 = C1
XS1n vr p1 c1 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1          ; ~100 ohm at mid-rail: the edge
XS1p vr p1b c1 vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1         ; current into C1 (~1.5 mA) drops ~0.15 V
XS2n vr p1b c2 vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XS2p vr p1 c2 vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1
* --- slaves: a drawn 7u x 7u cmim (75 fF) each, plus the loads on va/vb (comparator ~45 fF,
* Gm 20 fF, wire 8 fF)
XC3 va vss cap_cmim w=7u l=7u                                  ; C3 = 75 fF
XC4 vb vss cap_cmim w=7u l=7u                                  ; C4 = C3
* --- slave switches: C1 -> va on p2a, C2 -> vb on p2b
XIan p2ab p2a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIap p2ab p2a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XIbn p2bb p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIbp p2bb p2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XS3n c1 p2a va vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1          ; sharing settles in ~0.1 ns
XS3p c1 p2ab va vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XS4n c2 p2b vb vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS4p c2 p2bb vb vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* --- wire loads of va, vb (to gm and cmp, ~30 um)
Cw_va va vss 8f
Cw_vb vb vss 8f
.ends dspd
