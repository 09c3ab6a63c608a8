.subckt tspc8 d32 gate rst cclk q0 q1 q2 wclk vdd vss
* CLOCK GATE
* en follows gate while d32 is low and cannot fall while gclkb is low, so gclk = d32 AND en only
* carries whole d32 pulses.
XMG1 gateb gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMG2 gateb gate vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG3 ena gateb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMG4 en d32 ena vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMG5 en gclkb enb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG6 enb gateb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMG7 gclkb d32 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1    ; gclkb = nand(d32, en)
XMG8 gclkb en vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMG9 gclkb d32 gx vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1     ; d32 next to the output: gclk's edge follows d32
XMG10 gx en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMG11 gclk gclkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMG12 gclk gclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* GATED COUNT
* Three TSPC toggles in ripple, bit 0 on gclk, each next bit on the rise of the qb below. They
* are dynamic: with the gate closed the state sits on the qb nodes until rst. Each qb has a weak
* keeper from its s1, which is NOT qb while the clock is low, because without it the state held
* only about 70 ns at ff and 125 C, close to when the logic reads it.
XM01 c0s1a c0qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1   ; small: 600 MHz is far below the devices' limit
XM02 c0s1 gclk c0s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM03 c0s1 c0qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM04 c0s2a rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM05 c0s2 gclk c0s2a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM06 c0s2b c0s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM07 c0s2 gclk c0s2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM08 c0s2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM09 c0qb c0s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM010 c0qb gclk c0s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM011 c0s3 c0s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM012 c0qb c0s1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1   ; keeper: long, so the stage overrides it
XM013 c0qb c0s1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM11 c1s1a c1qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM12 c1s1 c0qb c1s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM13 c1s1 c1qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM14 c1s2a rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM15 c1s2 c0qb c1s2a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM16 c1s2b c1s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM17 c1s2 c0qb c1s2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM18 c1s2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM19 c1qb c1s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM110 c1qb c0qb c1s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM111 c1s3 c1s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM112 c1qb c1s1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM113 c1qb c1s1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XM21 c2s1a c2qb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM22 c2s1 c1qb c2s1a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM23 c2s1 c2qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM24 c2s2a rst vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM25 c2s2 c1qb c2s2a vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM26 c2s2b c2s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM27 c2s2 c1qb c2s2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM28 c2s2 rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM29 c2qb c2s2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XM210 c2qb c1qb c2s3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM211 c2s3 c2s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM212 c2qb c2s1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XM213 c2qb c2s1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1

* READABLE OUTPUTS
XMO01 q0 c0qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; q0 into ~22 fF
XMO02 q0 c0qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMO11 q1 c1qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMO12 q1 c1qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMO21 q2 c2qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMO22 q2 c2qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMO31 cclk c2qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; cclk = q2, its own buffer (a clock to the logic's counter)
XMO32 cclk c2qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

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
