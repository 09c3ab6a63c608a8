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
XMS6 sn vsb vdd vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1     ; feedback n: pulls sn up while vsb is high -> raises the rising threshold
XMS7 vrs vsb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1   ; vrs: complement for the transmission gates
XMS8 vrs vsb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1

* CLEAR
XMC1 cx pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1     ; clrn = nor(pd, requal)
XMC2 clrn requal cx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMC3 clrn pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMC4 clrn requal vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMC5 clr clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMC6 clr clrn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* JOHNSON PAIR
* A and B run from the first edge after a clear (AB 00, 10, 11, 01), so B is vr / 4 and clocks
* the qualification counter. The latches are static (a transmission gate and a weak keeper
* each), so clk_log holds its level through a stopped reference. Each clear device forces its
* latch to the value its gate would pass during the clear, so a clear fights only keepers, and
* a release in either clock phase moves no output.
XMD1 dx b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1      ; da = nor(b, clr): NOT B, held low while clear
XMD2 da clr dx vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMD3 da b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMD4 da clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* FLOP A
XMA1 da vrs am vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1     ; master gate, open while vsb is low
XMA2 da vsb am vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA3 amb am vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA4 amb am vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA5 am amb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1      ; keeper: long, so the gate overrides it
XMA6 am amb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMA7 am clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear
XMA8 amb vsb as vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1    ; slave gate, open while vsb is high
XMA9 amb vrs as vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA10 a as vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMA11 a as vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMA12 as a vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMA13 as a vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMA14 as clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; clear

* FLOP B
* Its slave node bs is NOT B and starts clk_log's rise, so its gate and the master's inverter
* are wide.
XMB1 a vrs bm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB2 a vsb bm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMB3 bmb bm vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMB4 bmb bm vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMB5 bm bmb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMB6 bm bmb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMB7 bm clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; clear
XMB8 bmb vsb bs vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XMB9 bmb vrs bs vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMB10 b bs vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1     ; b clocks the counter and feeds da
XMB11 b bs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMB12 bs b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMB13 bs b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMB14 bs clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; clear

* QUALIFICATION COUNTER
* Two falling-edge TSPC toggles count B's falls: qx rises on edge 4, qy on edge 8 and falls on
* edge 16. They are dynamic, which is safe because their state is only used while vr runs and
* is cleared on every pd or requal. The clear holds each s2 high, so q is low and a release in
* either clock phase starts the count on the next falling edge.
XMX1 xs1 qx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; s1 = NOT q while b is high
XMX2 xs1 b xs1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMX3 xs1n qx vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMX4 xs2 b xs2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1   ; s2 low while b is high
XMX5 xs2n clrn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMX6 xs2p b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1    ; then rises if s1 is low
XMX7 xs2 xs1 xs2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMX8 xs2 clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; clear
XMX9 qx xs2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMX10 qxp b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMX11 qx xs2 qxp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

XMY1 ys1 qy vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMY2 ys1 qx ys1n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMY3 ys1n qy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMY4 ys2 qx ys2n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMY5 ys2n clrn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMY6 ys2p qx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMY7 ys2 ys1 ys2p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMY8 ys2 clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1  ; clear
XMY9 qy ys2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMY10 qyp qx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMY11 qy ys2 qyp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* READY LATCH
* armb falls when qy rises (edge 8); ready is set when qy falls again (edge 16), and only while
* B is low, so clk_log's first rise is B's next rise, on edge 18.
XMR1 armb clrn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMR2 armb qy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMR3 rx1 armb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1  ; set
XMR4 rx2 qy rx1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMR5 ready b rx2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMR6 ready clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; clear
XMR7 readyb ready vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMR8 readyb ready vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMR9 ready readyb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMR10 ready readyb vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1

* OUTPUT (100 UM TO THE LOGIC)
* clk_log = B AND ready, as nor(bs, readyb). ready only changes while B is low, so the gate adds
* no short pulse.
XMO1 ox readyb vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1 ; clk_log's rise (timed) into ~22 fF of wire and the logic
XMO2 clk_log bs ox vdd sg13_lv_pmos w=4.0u l=0.13u ng=2 m=1
XMO3 clk_log bs vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMO4 clk_log readyb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* WIRE LOAD
Cw_clk_log clk_log vss 22f   ; 2 fF + 0.2 fF/um x 100 um
.ends ckdiv
