.subckt rbuf ref_in pd vr vdd vss
* PD INVERTER
XIpn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XIpp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* INPUT COUPLING AND SELF-BIASED INVERTER
* x and y float on Cc and Rf in pd, so the inverter's trip point is kept for the wake.
XCc ref_in x cap_cmim w=14u l=14u                              ; 300 fF: ~95 % of the sine reaches x
XRf y x vss rhigh w=0.5u l=18.5u b=0 m=1                       ; 50 kohm: x droops in standby and must be back in ~10 ns
XN1 y x n1s vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1            ; small, its crossbar is ~40 uA;
*                                                               N/P ratio trims the duty of vr
XN1g n1s pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1         ; footer, off in pd
XP1 y x p1s vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XP1g p1s pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1          ; header, off in pd

* SHARPENER y2 = NOR(y, pd)
* y2 is held low in pd, so the floating y draws no crossbar current.
XN2 y2 y vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1             ; a few V/ns: switches on within ~50 ps
XN2p y2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 y2 y p2s vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XP2p p2s pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1

* PREDRIVER z = NAND(y2, pdb)
XZ1 z y2 zx vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1             ; drives ~35 um of switch gates and Sa
XZ2 zx pdb vss vss sg13_lv_nmos w=12u l=0.13u ng=4 m=1
XZ3 z y2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
XZ4 z pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* CURRENT REFERENCE I = Vgs(M1) f C_ref
* The resistor is C_ref switched by z at 300 MHz, so the edge current is a cmim ratio times
* Vgs f and holds over the cap corners, where a resistor gave a 1.5x spread. Vgs at ~10 uA a
* square is nearly flat over the corners.
XM1 b a m1s vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1               ; Vgs reference, ~10 uA
XM1g m1s pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1        ; footer, off in pd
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
XCa a vss cap_cmim w=13u l=13u                                 ; 0.25 pF: small, because a only falls through C_ref
XCb b vss cap_cmim w=18u l=18u                                 ; 0.5 pF: dominant pole, twice C_a
XM2 c b a vss sg13_lv_nmos w=4u l=0.26u ng=1 m=1               ; follower closes the loop
XMh vh pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1           ; header, off in pd: a to e float and are kept
XMP1 c c vh vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1             ; core PMOS diode
XMP2 b c vh vdd sg13_lv_pmos w=2u l=0.26u ng=1 m=1             ; feeds M1

* START-UP
* The core has a stable state at zero current. While M1's current, sensed by Msn on a, is
* below about half its settled value, Msk pushes tens of uA into b, which needs no edge. The
* kick goes into b and not the PMOS diode, so d and e are not overdriven. It stops before b
* reaches its settled value, because a kick that drove b near vdd left the core at fast in a
* second state with 30 % more current.
XMsn sn a vss vss sg13_lv_nmos w=0.75u l=1u ng=1 m=1           ; M1's W/L x 3/8: ~2 uA settled
XMsp sn vss vh vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1          ; ~1 uA pull-up: sn falls at ~half of I
XMsi1 snb sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMsi2 snb sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMsk b snb vh vdd sg13_lv_pmos w=2u l=1u ng=1 m=1              ; the kick, off in pd with vh

* OUTPUT REFERENCES
* Diode-connected units at moderate density (Vov ~0.2 V). Footers and the header keep d and
* e floating in pd.
XMP3 d c vh vdd sg13_lv_pmos w=8.5u l=0.26u ng=4 m=1           ; 4.25 I ~ 43 uA a unit (sets the slew)
XMnd d d nf vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1              ; NMOS unit diode
XMn4 e d nf vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1              ; copy
XMnf nf pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1         ; footer, off in pd
XMpe e e vh vdd sg13_lv_pmos w=8u l=0.26u ng=2 m=1             ; PMOS unit diode
* The bypass of d and e is a MOS capacitor, 7x denser than cmim. Its ~2 pF trades the ripple
* from the channel charge switched every edge against the settling time at the wake.
XCd vdd d vdd vdd sg13_lv_pmos w=20u l=10u ng=1 m=1            ; 200 um2, inverted (Vsg ~0.7 V)
XCe vss e vss vss sg13_lv_nmos w=20u l=10u ng=1 m=1            ; 200 um2, inverted (Vgs ~0.6 V)

* OUTPUT SOURCES AND SWITCHES
XMns ns d vss vss sg13_lv_nmos w=76u l=0.5u ng=19 m=1          ; falling edge, 19 units (~0.8 mA)
XMnw vr z ns vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1            ; switch, a cascode while vr is high
XMps ps e vdd vdd sg13_lv_pmos w=140u l=0.26u ng=35 m=1        ; rising edge, 35 fingers (stronger per unit)
XMpw vr z ps vdd sg13_lv_pmos w=24u l=0.13u ng=6 m=1           ; switch
XMpdv vr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1         ; vr low in pd

* WIRE LOAD (VR TO DSPD AND CKDIV, ~60 UM)
Cw_vr vr vss 14f
.ends rbuf
