.subckt tspc8 d32 gate rst cclk q0 q1 q2 wclk vdd vss
* CLOCK GATE
* gate is latched while d32 is low, so gclk only carries whole d32 pulses.
XMG1 d32b d32 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; d32b for the latch's clocked inverters
XMG2 d32b d32 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMG3 gx1 gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; latch input, open while d32 low
XMG4 gln d32 gx1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMG5 gln d32b gx2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG6 gx2 gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG7 gl gln vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; gl = latched gate
XMG8 gl gln vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG9 gx3 gl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; latch feedback, closed while d32 high
XMG10 gln d32b gx3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMG11 gln d32 gx4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG12 gx4 gl vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG13 gclkb d32 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; gclkb = nand(d32, gl)
XMG14 gclkb gl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMG15 gclkb d32 gx5 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1   ; d32 next to the output: gclk edge follows d32
XMG16 gx5 gl vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMG17 gclk gclkb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; gclk drives bit 0's clocked inverters
XMG18 gclk gclkb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* BIT 0 ON GCLK
* Flop devices are near minimum size because 600 MHz is far below their limit.
XM001 a01 sn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master input, open while clk low
XM002 mn0 gclk a01 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM003 mn0 gclkb a02 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM004 a02 sn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM005 a03 mn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; m = nor(mn, rst)
XM006 m0 rst a03 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM007 m0 mn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM008 m0 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM009 a04 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master feedback, closed while clk high
XM010 mn0 gclkb a04 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM011 mn0 gclk a05 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM012 a05 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM013 a06 m0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave input, open while clk high
XM014 sn0 gclkb a06 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM015 sn0 gclk a07 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM016 a07 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM017 a08 sn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; q = nor(sn, rst): clkb of the next bit
XM018 qi0 rst a08 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM019 qi0 sn0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM020 qi0 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM021 a09 qi0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave feedback, closed while clk low
XM022 sn0 gclk a09 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM023 sn0 gclkb a010 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM024 a010 qi0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* BIT 1 ON SN0
XM101 a11 sn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master input, open while clk low
XM102 mn1 sn0 a11 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM103 mn1 qi0 a12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM104 a12 sn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM105 a13 mn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; m = nor(mn, rst)
XM106 m1 rst a13 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM107 m1 mn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM108 m1 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM109 a14 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master feedback, closed while clk high
XM110 mn1 qi0 a14 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM111 mn1 sn0 a15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM112 a15 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM113 a16 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave input, open while clk high
XM114 sn1 qi0 a16 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM115 sn1 sn0 a17 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM116 a17 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM117 a18 sn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; q = nor(sn, rst): clkb of the next bit
XM118 qi1 rst a18 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM119 qi1 sn1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM120 qi1 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM121 a19 qi1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave feedback, closed while clk low
XM122 sn1 sn0 a19 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM123 sn1 qi0 a110 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM124 a110 qi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* BIT 2 ON SN1
XM201 a21 sn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master input, open while clk low
XM202 mn2 sn1 a21 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM203 mn2 qi1 a22 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM204 a22 sn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM205 a23 mn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; m = nor(mn, rst)
XM206 m2 rst a23 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM207 m2 mn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM208 m2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM209 a24 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master feedback, closed while clk high
XM210 mn2 qi1 a24 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM211 mn2 sn1 a25 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM212 a25 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM213 a26 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave input, open while clk high
XM214 sn2 qi1 a26 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM215 sn2 sn1 a27 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM216 a27 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM217 a28 sn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; q = nor(sn, rst): clkb of the next bit
XM218 qi2 rst a28 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM219 qi2 sn2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM220 qi2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM221 a29 qi2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave feedback, closed while clk low
XM222 sn2 sn1 a29 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM223 sn2 qi1 a210 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM224 a210 qi2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* READABLE OUTPUTS
XMO01 q0 sn0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; q0 into ~22 fF
XMO02 q0 sn0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMO11 q1 sn1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMO12 q1 sn1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMO21 q2 sn2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMO22 q2 sn2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMO31 cclk sn2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; cclk = q2, its own buffer (a clock to the logic's counter)
XMO32 cclk sn2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* UNGATED /8 FOR WCLK
XMW01 w0s1a w0qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; stage 1: toggles on d32 rising edges; small: 600 MHz is far below its limit
XMW02 w0s1 d32 w0s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW03 w0s1 w0qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW04 w0s2a rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW05 w0s2 d32 w0s2a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW06 w0s2b w0s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW07 w0s2 d32 w0s2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW08 w0s2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW09 w0qb w0s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW010 w0qb d32 w0s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW011 w0s3 w0s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW11 w1s1a w1qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; stage 2, clocked by stage 1's qb
XMW12 w1s1 w0qb w1s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW13 w1s1 w1qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW14 w1s2a rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW15 w1s2 w0qb w1s2a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW16 w1s2b w1s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW17 w1s2 w0qb w1s2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW18 w1s2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW19 w1qb w1s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW110 w1qb w0qb w1s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW111 w1s3 w1s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW21 w2s1a w2qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; stage 3
XMW22 w2s1 w1qb w2s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW23 w2s1 w2qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW24 w2s2a rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW25 w2s2 w1qb w2s2a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW26 w2s2b w2s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW27 w2s2 w1qb w2s2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW28 w2s2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW29 w2qb w2s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMW210 w2qb w1qb w2s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW211 w2s3 w2s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMW31 wclk w2qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; wclk = not qb: low while cleared
XMW32 wclk w2qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* WIRE LOADS (100 UM TO THE LOGIC)
Cw_cclk cclk vss 22f
Cw_q0 q0 vss 22f
Cw_q1 q1 vss 22f
Cw_q2 q2 vss 22f
Cw_wclk wclk vss 22f
.ends tspc8
