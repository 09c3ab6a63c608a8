.subckt tspc2 d16 rst d32 vdd vss
* INPUT STAGE (s1 = NOT qb WHILE d16 IS LOW)
XMP1 s1a qb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1   ; D pull-up, series with the clock p: 2x n width for the stack
XMP2 s1 d16 s1a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1   ; clock p of the input stage
XMN1 s1 qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1    ; D pull-down, single device
* PRECHARGE AND EVALUATE
* rst high pulls s2 low with its precharge cut, so qb = 1 and d32 = 0 whatever level d16
* rests at; the first d16 rising edge after release makes d32 rise.
XMPR s2a rst vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1  ; preset cuts the precharge; wide so it barely slows it
XMP3 s2 d16 s2a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1   ; precharge of s2 while d16 is low
XMN2 s2b s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1    ; evaluate: s1 high discharges s2; data at the foot so that
XMN3 s2 d16 s2b vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1    ; s2's fall does not couple into s1 (clock at the top)
XMNR s2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; preset: holds s2 low (no fight: precharge is cut)
* OUTPUT STAGE
XMP4 qb s2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1    ; qb high when s2 low; drives the buffer
XMN4 qb d16 s3a vss sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1   ; clock n of the output stack: d32's rise (the timed edge) is
*                                                            this stack then the buffer; wide for a short, corner-stable delay
XMN5 s3a s2 vss vss sg13_lv_nmos w=3.0u l=0.13u ng=1 m=1   ; s2 high pulls qb low
* OUTPUT BUFFER (nov's two flops, tspc8 and about 30 um of wire)
XMP6 d32 qb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=2 m=1   ; d32 carries ~25 fF (nov clocks, tspc8, wire); rise favoured
XMN6 d32 qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1   ; buffer pull-down (d32's fall is not timed): light on qb
Cw_d32 d32 vss 8f                                           ; wire load: 2 fF + 0.2 fF/um x 30 um
.ends tspc2
