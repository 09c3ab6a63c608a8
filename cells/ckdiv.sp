.subckt ckdiv vr pd requal clk_log vdd vss
* SCHMITT TRIGGER vsb = NOT vr
* A fading or stopped reference gives whole clean edges or none. Every flop is clocked by vsb
* rising, that is on vr's falling edges, so the logic's aligned release follows a falling edge
* and the first p1 fall lands on the next rising edge.
XMS1 sp vr vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1   ; p stack: wide, vr -> clk_log is timed (aligned release)
XMS2 vsb vr sp vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
XMS3 sp vsb vss vdd sg13_lv_pmos w=0.3u l=0.4u ng=1 m=1   ; feedback p: pulls sp down while vsb is low -> lowers the falling threshold
XMS4 vsb vr sn vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1   ; n stack
XMS5 sn vr vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
XMS6 sn vsb vdd vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1   ; feedback n: pulls sn up while vsb is high -> raises the rising threshold
XMS7 vrs vsb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1   ; vrs: the flops' complementary clock
XMS8 vrs vsb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1

* CLEAR = pd OR requal
XMC1 cx pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; clrn = nor(pd, requal)
XMC2 clrn requal cx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC3 clrn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMC4 clrn requal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMC5 clr clrn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; clr drives 2 flops' nor gates and 5 counter stages
XMC6 clr clrn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* JOHNSON PAIR
* clk_log is B of a two-flop Johnson counter (AB 00, 10, 11, 01) whose exit from 00 needs ready.
* Without ready it completes its cycle and halts at 00, so clk_log never carries a short pulse
* and every high and low lasts two vr periods.
XMJ1 ja qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; series p of B
XMJ2 dA snA ja vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; parallel p of not A
XMJ3 dA readyb ja vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; parallel p of not ready
XMJ4 dA qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMJ5 dA snA jb vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1   ; series n: not A and not ready
XMJ6 jb readyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* FLOP A (D = dA)
* The Johnson flops are static, so clk_log holds its level through a stopped reference.
XMA01 aA1 dA vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master input, open while vsb low
XMA02 mnA vsb aA1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA03 mnA vrs aA2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA04 aA2 dA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA05 aA3 mnA vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; m = nor(mn, clr)
XMA06 mA clr aA3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMA07 mA mnA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA08 mA clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA09 aA4 mA vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master feedback, closed while vsb high
XMA10 mnA vrs aA4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA11 mnA vsb aA5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA12 aA5 mA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA13 aA6 mA vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave input, open while vsb high
XMA14 snA vrs aA6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA15 snA vsb aA7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA16 aA7 mA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA17 aA8 snA vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; q = nor(sn, clr)
XMA18 qA clr aA8 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMA19 qA snA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA20 qA clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA21 aA9 qA vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave feedback, closed while vsb low
XMA22 snA vsb aA9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA23 snA vrs aA10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA24 aA10 qA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* FLOP B (D = qA)
XMB01 aB1 qA vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master input, open while vsb low
XMB02 mnB vsb aB1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB03 mnB vrs aB2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB04 aB2 qA vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB05 aB3 mnB vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; m = nor(mn, clr)
XMB06 mB clr aB3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMB07 mB mnB vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB08 mB clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB09 aB4 mB vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; master feedback, closed while vsb high
XMB10 mnB vrs aB4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB11 mnB vsb aB5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB12 aB5 mB vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB13 aB6 mB vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1   ; slave input, open while vsb high; B's is wide: it starts clk_log's rise
XMB14 snB vrs aB6 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMB15 snB vsb aB7 vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMB16 aB7 mB vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMB17 aB8 snB vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1   ; q = nor(sn, clr)
XMB18 qB clr aB8 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMB19 qB snB vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB20 qB clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB21 aB9 qB vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; slave feedback, closed while vsb low
XMB22 snB vsb aB9 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB23 snB vrs aB10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMB24 aB10 qB vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* OUTPUT BUFFER (100 UM TO THE LOGIC)
XMO1 clk_log snB vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1   ; clk_log's rise (timed) into ~22 fF of wire and the logic
XMO2 clk_log snB vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1   ; fall untimed: light on snB

* QUALIFICATION COUNTER
* Five TSPC /2 stages in ripple are dynamic, which is safe because their state is only used
* while vr runs and is cleared on every pd or requal. The fifth qb first falls on the 16th edge,
* and clk_log first rises on the 18th.
XMW01 w0s1a w0qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; stage 1 toggles on vsb rising edges = vr falling edges (minimum size: 300 MHz)
XMW02 w0s1 vsb w0s1a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW03 w0s1 w0qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW04 w0s2a clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW05 w0s2 vsb w0s2a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW06 w0s2b w0s1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW07 w0s2 vsb w0s2b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW08 w0s2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW09 w0qb w0s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW010 w0qb vsb w0s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW011 w0s3 w0s2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW11 w1s1a w1qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; stage 2 on stage 1's rising qb (every 2nd edge)
XMW12 w1s1 w0qb w1s1a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW13 w1s1 w1qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW14 w1s2a clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW15 w1s2 w0qb w1s2a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW16 w1s2b w1s1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW17 w1s2 w0qb w1s2b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW18 w1s2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW19 w1qb w1s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW110 w1qb w0qb w1s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW111 w1s3 w1s2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW21 w2s1a w2qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; stage 3
XMW22 w2s1 w1qb w2s1a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW23 w2s1 w2qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW24 w2s2a clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW25 w2s2 w1qb w2s2a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW26 w2s2b w2s1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW27 w2s2 w1qb w2s2b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW28 w2s2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW29 w2qb w2s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW210 w2qb w1qb w2s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW211 w2s3 w2s2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW31 w3s1a w3qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; stage 4
XMW32 w3s1 w2qb w3s1a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW33 w3s1 w3qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW34 w3s2a clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW35 w3s2 w2qb w3s2a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW36 w3s2b w3s1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW37 w3s2 w2qb w3s2b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW38 w3s2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW39 w3qb w3s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW310 w3qb w2qb w3s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW311 w3s3 w3s2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW41 w4s1a w4qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; stage 5: its qb first falls on the 16th edge
XMW42 w4s1 w3qb w4s1a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW43 w4s1 w4qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW44 w4s2a clr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; clear cuts the precharge
XMW45 w4s2 w3qb w4s2a vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW46 w4s2b w4s1 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW47 w4s2 w3qb w4s2b vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW48 w4s2 clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear holds s2 low: qb = 1
XMW49 w4qb w4s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMW410 w4qb w3qb w4s3 vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMW411 w4s3 w4s2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1

* READY LATCH (SET BY w4qb LOW, RESET BY clrn LOW)
XML1 ready w4qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; ready = nand(w4qb, readyb)
XML2 ready readyb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XML3 ready w4qb lx1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML4 lx1 readyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML5 readyb clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1   ; readyb = nand(clrn, ready)
XML6 readyb ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XML7 readyb clrn lx2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XML8 lx2 ready vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* WIRE LOAD
Cw_clk_log clk_log vss 22f   ; 2 fF + 0.2 fF/um x 100 um
.ends ckdiv
