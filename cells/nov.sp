.subckt nov d32 rel p1 p1x p1b p1bx p2a p2b stb vdd vss
* PRESET LINE
XMR1 relb rel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMR2 relb rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* FLOP A (a TOGGLES, D = a)
XMA1 sa1x a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMA2 sa1 d32 sa1x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMA3 sa1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA4 sa2x relb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1      ; preset cuts the precharge
XMA5 sa2 d32 sa2x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMA6 sa2y sa1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1       ; data at the foot, clock at the top,
XMA7 sa2 d32 sa2y vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1       ; so sa2's fall does not couple into sa1
XMA8 sa2 relb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1       ; preset holds sa2 low, so a = 1
XMA9 a sa2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMA10 a d32 sa3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1          ; sampling edge: d32 next to the output
XMA11 sa3 sa2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* FLOP B (b = NOT a AFTER EVERY EDGE, D = sa1)
* D is sa1, not the complement of a: sa1 stays put while B evaluates, whereas a flips right
* after the edge and would starve B's evaluate.
XMB0 sb1w relb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMB1 sb1x sa1 sb1w vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMB2 sb1 d32 sb1x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMB3 sb1 sa1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB4 sb1 relb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1       ; preset: sb2 stays high, b's pull-up off
XMB5 sb2 d32 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMB6 sb2y sb1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMB7 sb2 d32 sb2y vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMB9 b sb2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMB10 b d32 sb3 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1          ; the other sampling edge
XMB11 sb3 sb2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMB12 b relb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1        ; preset holds b low
XMB13 bdx b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1         ; dummy for A's input-stage gates on a
XMB14 bdx b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* KEEPERS (a AND b FLOAT WHILE d32 IS LOW)
XMK1 a an vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMK2 a an vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMK3 b bn vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMK4 b bn vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* MASTER 1 DRIVER: p1 = a (NMOS GATE), p1x = NOT a (PMOS GATE)
* Both gates follow a's edge through the same number of stages: after a common inverter, an
* always-on pass gate on the true side and an inverter on the complement side, each pair
* cross-coupled by weak inverters, so p1x crosses vdd/2 with p1 whatever the corner.
XMT0 an a vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1            ; buffers a, so the flop's output stays light
XMT1 an a vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMG1 an vdd cn vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1          ; pass gate, PMOS-heavy: its rising edge (sampling) and
XMG2 an vss cn vdd sg13_lv_pmos w=7u l=0.13u ng=2 m=1            ; falling edge match the inverter XMT2/XMT3
XMT2 tn an vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMT3 tn an vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 m=1
XMX1 cn tn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1          ; cross-coupled pair: pulls the
XMX2 cn tn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1          ; crossings of cn and tn together
XMX3 tn cn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMX4 tn cn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMD1 p1 cn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 m=1           ; p1 into the 6u NMOS switch gate
XMD2 p1 cn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMD3 p1x tn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 m=1          ; p1x into the 12u PMOS switch gate
XMD4 p1x tn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMY1 p1x p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1         ; output pair as XMX1..4: it also holds the
*                                                                  residual skew of a rising against a falling vr
XMY2 p1x p1 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMY3 p1 p1x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMY4 p1 p1x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1

* MASTER 2 DRIVER: p1b = b, p1bx = NOT b (AS MASTER 1)
XMT4 bn b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XMT5 bn b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMG3 bn vdd cb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
XMG4 bn vss cb vdd sg13_lv_pmos w=7u l=0.13u ng=2 m=1
XMT6 tb bn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
XMT7 tb bn vss vss sg13_lv_nmos w=3.3u l=0.13u ng=1 m=1
XMX5 cb tb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMX6 cb tb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMX7 tb cb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1
XMX8 tb cb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMD5 p1b cb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMD6 p1b cb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1
XMD7 p1bx tb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=4 m=1
XMD8 p1bx tb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XMY5 p1bx p1b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMY6 p1bx p1b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMY7 p1b p1bx vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMY8 p1b p1bx vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1

* DELAYED COPIES
XMN1 d32b d32 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1          ; into both slave gates and latches
XMN2 d32b d32 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMN3 na p1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN4 na p1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN5 p1d na vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1         ; p1d = p1 two stages late
XMN6 p1d na vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN7 nb p1b vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN8 nb p1b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMN9 p1bd nb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1        ; p1bd = nand(nb, rel): forced 1 in preset
XMN10 p1bd rel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN11 p1bd nb n11 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN12 n11 rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* SECOND-HALF LATCHES
* p1's low half holds two d32 pulses, and the second one starts about 200 ps before p1 rises.
* ya is set by the d32 low time inside p1's low half and cleared only by p1dn, a stage after
* p1d, so it blocks p2a on that second pulse until p1d has taken over. yb2 does the same for p2b.
XMN13 p1dn p1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN14 p1dn p1d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN15 p1bdn p1bd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN16 p1bdn p1bd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XML1 yan p1dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       ; cleared while p1 is high
XML2 yan d32b yl1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1       ; set by d32 low with p1 low
XML3 yl1 p1dn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XML4 ya yan vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML5 ya yan vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML6 yan ya vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1         ; keeper
XML7 yan ya vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XML8 ybn p1bdn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML9 ybn d32b yl2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XML10 yl2 p1bdn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XML11 yb2 ybn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XML12 yb2 ybn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML13 ybn yb2 vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XML14 ybn yb2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1

* p2a = nor(d32b, p1d, ya)
XMP1 pa1 p1d vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1         ; three in series
XMP2 pa2 ya pa1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMP3 p2a d32b pa2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMP4 p2a d32b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP5 p2a p1d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP6 p2a ya vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* p2b = nor(d32b, p1bd, yb2)
XMQ1 pb1 p1bd vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMQ2 pb2 yb2 pb1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMQ3 p2b d32b pb2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 m=1
XMQ4 p2b d32b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMQ5 p2b p1bd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMQ6 p2b yb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* stb = nor(d32, p1bd, p2b)
XMS1 ps1 p1bd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMS2 ps2 p2b ps1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMS3 stb d32 ps2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMS4 stb d32 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS5 stb p1bd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS6 stb p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* WIRE LOADS (nov sits beside dspd and cmp, about 20 um runs)
Cw_p1 p1 vss 6f
Cw_p1x p1x vss 6f
Cw_p1b p1b vss 6f
Cw_p1bx p1bx vss 6f
Cw_p2a p2a vss 6f
Cw_p2b p2b vss 6f
Cw_stb stb vss 6f
.ends nov
