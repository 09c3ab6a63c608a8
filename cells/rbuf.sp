* rbuf: AC-coupled self-biased inverter, then a current-starved output stage.
* ref_in (0.8 Vpp sine) -> Cc -> x; INV1 with Rf from y back to x biases x at its own trip
* point, so the sine crosses it at 50 % duty. y2 = NOR(y, pd) sharpens y; z = NAND(y2, not pd)
* drives the output switches; vr = not z, in phase with ref_in.
* Each edge of vr is a constant current k I (47 x ~36 uA) into its load: dspd's master
* capacitor (349 fF) with its switches (~170 fF), wiring and ckdiv (~20 fF), so the slew at the
* master is k I / C. I comes from a Vgs/R core whose R is a switched capacitor (75 fF cmim)
* clocked by z at 300 MHz: I = Vgs f C_ref, so the slew is a cmim ratio times Vgs f and holds
* over the cap corners (+-10 %), where a resistor-defined current gave a 1.5x spread.
* pd high: INV1, y2 and the core are switched off, z = 1, vr is pulled low; x and y float on Cc
* and Rf and the core's a, b, c, d, e float on their capacitors, so both bias points are kept
* and the edges come back as soon as pd falls.
* From cold (power-up) the core needs ~150 ns to settle.
.subckt rbuf ref_in pd vr vdd vss
* --- pd inverter
XIpn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIpp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* --- input: coupling and self-biased inverter
XCc ref_in x cap_cmim w=14u l=14u                              ; 300 fF: ~95 % of the sine reaches x
XRf y x vss rhigh w=0.5u l=74u b=0 m=1                         ; 200 kohm: bias tau ~ Cc Rf/(1+A) ~ 8 ns
XN1 y x n1s vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1            ; INV1: small, its crossbar is ~40 uA;
*                                                               N/P ratio trims the duty of vr
XN1g n1s pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1         ; footer, off in pd
XP1 y x p1s vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XP1g p1s pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1          ; header, off in pd
* --- y2 = NOR(y, pd) sharpens y (a few V/ns) so that the output switches turn on within
* ~50 ps; in pd it is held low, so the floating y draws no crossbar current
XN2 y2 y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XN2p y2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 y2 y p2s vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XP2p p2s pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
* --- predriver z = NAND(y2, pdb): drives ~70 um of switch gates
XZ1 z y2 zx vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XZ2 zx pdb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XZ3 z y2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
XZ4 z pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
* --- current reference I = Vgs(M1) f C_ref (Vgs at ~10 uA/square is nearly flat over corners)
XM1 b a m1s vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1               ; Vgs reference, ~10 uA
XM1g m1s pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1        ; pd: footer off, b is kept
XCref ncap vss cap_cmim w=7u l=7u                              ; C_ref 75 fF: I = C_ref f V(a) ~ 10 uA
XSa a z ncap vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1          ; z high: C_ref takes V(a)
XSg ncap g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1       ; z low: C_ref emptied
XIz1 zb z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; zd = z two gates late
XIz2 zb z vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XIz3 zd zb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XIz4 zd zb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XG1 g0 z vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1          ; g0 = NOR(z, zd): falls as z rises,
XG2 g0 zd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1         ; rises only after zd has fallen,
XG3 g1 z vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1          ; so Sg opens before Sa closes
XG4 g0 zd g1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1          ; (Sa needs z > V(a) + Vt)
XCa a vss cap_cmim w=26u l=26u                                 ; 1 pF: ripple of a ~ C_ref/C_a ~ 5 %
XCb b vss cap_cmim w=26u l=26u                                 ; 1 pF: dominant pole of the core loop
XM2 c b a vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1               ; follower closes the loop
XMh vh pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1           ; pd: header off, a, b, c, d, e float (kept)
XMP1 c c vh vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1             ; core PMOS diode
XMP2 b c vh vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1             ; feeds M1
XMst b vss vh vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1           ; start-up trickle (~1 uA)
* --- output references: diode-connected units at moderate density (Vov ~0.2 V); footers and
* the header vh keep d and e floating (held) in pd
XMP3 d c vh vdd sg13_lv_pmos w=8.5u l=0.26u ng=4 m=1           ; 4.25 I ~ 43 uA (sets the slew)
XMnd d d nf vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1              ; NMOS unit diode
XMn4 e d nf vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1              ; copy
XMnf nf pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1         ; footer, off in pd
XMpe e e vh vdd sg13_lv_pmos w=8u l=0.26u ng=2 m=1             ; PMOS unit diode
* bypass of d and e: MOS capacitors (~6 pF each, 7x denser than cmim), so the output
* devices' channel charge (switched every edge) moves d and e by only a few mV
XCd vdd d vdd vdd sg13_lv_pmos w=20u l=10u ng=1 m=3            ; 600 um2, inverted (Vsg ~0.7 V)
XCe vss e vss vss sg13_lv_nmos w=20u l=10u ng=1 m=3            ; 600 um2, inverted (Vgs ~0.6 V)
* --- output: current sources (47 NMOS and 40 PMOS unit fingers) and switches; an edge is ~2 mA
* into ~540 fF
XMns ns d vss vss sg13_lv_nmos w=188u l=0.5u ng=47 m=1         ; falling-edge current, 47 units
XMnw vr z ns vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1           ; switch (a cascode while vr is high)
XMps ps e vdd vdd sg13_lv_pmos w=320u l=0.26u ng=80 m=1        ; rising-edge current, 40 units (stronger per unit)
XMpw vr z ps vdd sg13_lv_pmos w=48u l=0.13u ng=12 m=1          ; switch
XMpdv vr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1         ; pd: vr low
* --- wire load of vr (to dspd and ckdiv, ~60 um)
Cw_vr vr vss 14f
.ends rbuf
