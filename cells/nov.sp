* nov: steering toggle with parity reset and non-overlapping phases (d32 600 MHz -> 300 MHz)
* Two TSPC flops clocked by d32 rising edges:
*   A (p1): D = p1, so p1 toggles.
*   B (p1b): D = sa1, A's input-stage node (= not p1 as sampled while d32 was low). It does not
*   move while B evaluates (na would: it flips with p1 right after the edge and starves B's
*   evaluate), so p1b = not p1 after every edge, re-imposed at each edge.
* p1 and p1b are the output-stage nodes themselves: each FALLING edge (a sampling instant) is
* one NMOS stack (d32 nearest the output) from the d32 rising edge, the shortest path there is.
* The two output stages, their loads and keepers are identical, so the two sampling edges match.
* p2a = d32 and not p1 (delayed): the first half of p1's low half, starting after p1 has fallen.
* p2b = d32 and not p1b (delayed): likewise in p1b's low half.
* stb = not d32 and not p2b and p1b low: the second half of p1b's low half, after p2b has fallen.
* rel low (preset): A's s2 held low with its precharge cut (p1 = 1 static); B's output held low
* and its input node sb1 held low, so sb2 stays high and p1b's pull-up stays off (p1b = 0; d32 is
* held low by tspc2's preset meanwhile, else sb2 would float high while d32 is high); p1bd is
* forced high (p2b = stb = 0); p1 = 1 gives p2a = 0.
* The first d32 rising edge after rel rises makes p1 fall and p1b rise.
* 57 devices.
.subckt nov d32 rel p1 p1b p2a p2b stb vdd vss
* preset line
XMR1 relb rel vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       ; relb drives 5 small preset gates
XMR2 relb rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- flop A: p1 ----
XMA1 sa1x p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1        ; input stage, D = p1: small, has a half period
XMA2 sa1 d32 sa1x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1       ; clock p of the input stage
XMA3 sa1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA4 sa2x relb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1      ; preset cuts the precharge
XMA5 sa2 d32 sa2x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1       ; precharge while d32 low
XMA6 sa2y sa1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1       ; evaluate: sets p1's rise time; data device at the foot,
XMA7 sa2 d32 sa2y vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1       ; clock at the top: sa2's fall does not couple into sa1
XMA8 sa2 relb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1       ; preset holds sa2 low -> p1 = 1
XMA9 p1 sa2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1         ; p1 rise into ~20 fF
XMA10 p1 d32 sa3 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1        ; sampling edge: d32 (last to arrive) next to the output
XMA11 sa3 sa2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1       ; sa2 already high: sa3 sits at 0 before the edge
* ---- flop B: p1b ----
XMB0 sb1w relb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1      ; preset cuts B's input stage (not timing critical)
XMB1 sb1x sa1 sb1w vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1      ; input stage, D = sa1 (steady through the edge)
XMB2 sb1 d32 sb1x vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMB3 sb1 sa1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB4 sb1 relb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1       ; preset holds sb1 low: sb2 stays high, p1b's pull-up off
XMB5 sb2 d32 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1        ; precharge while d32 low (no preset cut needed)
XMB6 sb2y sb1 vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1       ; as A6, A7
XMB7 sb2 d32 sb2y vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMB9 p1b sb2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1        ; as A9
XMB10 p1b d32 sb3 vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1       ; as A10: the other sampling edge
XMB11 sb3 sb2 vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1       ; as A11
XMB12 p1b relb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1      ; preset holds p1b low
* ---- inverses and keepers (p1, p1b float while d32 is low) ----
XMK1 na p1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1          ; na = not p1: keeper, p2a path
XMK2 na p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMK3 p1 na vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1          ; weak keeper: long, narrow
XMK4 p1 na vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMK5 nb p1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1         ; nb = not p1b, as na (same load on p1b)
XMK6 nb p1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMK7 p1b nb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMK8 p1b nb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMK9 nbx p1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1        ; dummy gate load on p1b = A's input-stage gates on p1
XMK10 nbx p1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* ---- p2a, p2b, stb ----
XMD1 d32b d32 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMD2 d32b d32 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMD3 p1d na vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1         ; p1d = p1 delayed two stages
XMD4 p1d na vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMD5 p1bd nb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1        ; p1bd = nand(nb, rel): p1b delayed, forced 1 in preset
XMD6 p1bd rel vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMD7 p1bd nb d7 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMD8 d7 rel vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* p2a = nor(d32b, p1d)
XMP1 pa1 p1d vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP2 p2a d32b pa1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMP3 p2a d32b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP4 p2a p1d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* p2b = nor(d32b, p1bd)
XMQ1 pb1 p1bd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMQ2 p2b d32b pb1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMQ3 p2b d32b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMQ4 p2b p1bd vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* stb = nor(d32, p1bd, p2b)
XMS1 ps1 p1bd vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMS2 ps2 p2b ps1 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMS3 stb d32 ps2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMS4 stb d32 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS5 stb p1bd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMS6 stb p2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* wire loads: nov sits beside dspd and cmp, ~20 um runs
Cw_p1 p1 vss 6f
Cw_p1b p1b vss 6f
Cw_p2a p2a vss 6f
Cw_p2b p2b vss 6f
Cw_stb stb vss 6f
.ends nov
