# Thelva cells: one block a file

Each file `cells/NAME.sp` holds one hand-written subcircuit `NAME`, built from IHP SG13G2 kit
devices only (sg13_lv_nmos/pmos, sg13_hv_nmos/pmos, npn13G2, cap_cmim, rppd, rhigh, rsil), each
size with its reason in a comment beside it. The coil is the one exception: a pi model, never
drawn. `cells/thelva.sp` joins the blocks into the loop; it is a level above the leaves.

Until a block is drawn, each net that leaves it carries an estimated wire load inside the
subcircuit: a capacitor named `Cw_<port>` of 2 fF plus 0.2 fF per um of planned run.

## Supplies and levels
- `vdd`: 1.2 V (1.14 to 1.26 V) for CMOS and logic; `vcc`: 2.5 V (2.375 to 2.625 V) for HBT
  blocks; `vss`: ground. Logic inputs are 1.2 V CMOS levels, active high.
- No 1.2 V device sees more than 1.32 V across any two terminals, tank swing included.
- Every HBT's DC VCE stays at or below 1.5 V at 2.625 V and -40 C, and out of saturation.

## Bias lines (from `bias`)
- `vbt`: base line of the npn13G2 tail current sources. The reference is one npn13G2 (Nx=1)
  carrying 100 uA over a 2 kohm rppd emitter resistor, so a tail of k x 100 uA is k such unit
  tails in parallel (m=k on the device and on its resistor). Low impedance; 0 V in standby,
  which turns every HBT block off.
- `vbr`: a line at vbt's level (0 to 40 mV over it, fast to slow) from a follower of its own,
  for the dividers' preset level shifts only, whose burst at the release would otherwise move
  every tail (BR-25). 0 V in standby.
- `vbm`: gate line of NMOS tail sources in 1.2 V blocks: the reference is an sg13_lv_nmos
  w=2u l=1u diode carrying 10 uA, so a tail of k x 10 uA is m=k of that device. 0 V in standby.
- `vmid`: 0.6 V (the middle of vctrl's 0.2 to 1.0 V range), at most 5 kohm source impedance,
  for the loop filter's preset.

## Ports, in subcircuit order
| cell | ports | notes |
|---|---|---|
| rbuf | ref_in pd vr vdd vss | ref_in: 0.8 Vpp sine, AC-coupled inside; pd high stops it, vr low, bias node kept |
| ckdiv | vr pd requal clk_log vdd vss | clk_log = vr/4, released after 16 clean vr edges after pd or requal |
| nov | d32 rel p1 p1x p1b p1bx p2a p2b stb vdd vss | p1/p1b toggle on each d32 rising edge and drive the masters' NMOS gates, p1x/p1bx (their complements) the PMOS gates; rel low holds p1=1, p1b=0, p2a=p2b=stb=0 |
| dspd | vr p1 p1x p1b p1bx p2a p2b va vb vdd vss | C1 tracks vr while p1 is high (p1x low), samples at its fall; p2a moves C1 to the slave on va; p1b, p1bx, C2, p2b and vb likewise |
| cmp | va vb stb pol hold_ref pd out ref_sign polr vdd vss | clocked comparator with a switched-capacitor reference of alpha x the held sample; takes pol and hold_ref on its strobe's fall and gives polsw polr; its reference comes from the second strobe after hold_ref falls, and out keeps the decision of the last strobe before hold_ref rises; pd opens its supplies and presets its latches |
| gm | va vb c0 c1 c2 c3 c4 c5 hold vctrl vbm vdd vcc vss | current into vctrl is +Gm (va - vb), Gm = Gu (16 + c3..c0) 2^(c5 c4); hold high: output high-Z |
| lpf | vctrl preset vmid vdd vss | series R and C from vctrl to vss (C2 is Gm's and the VCO's own capacitance at vctrl); preset high ties vctrl to vmid |
| vco | vctrl b0 b1 b2 b3 b4 pd vbt tp tn ct vdd vcc vss | frequency rises with vctrl and with the band code b4..b0; the coil joins tp, tn, ct outside |
| coil | tp tn ct vss | pi model, about 200 pH differential, Q 10 at 19.2 GHz |
| obuf | tp tn outp outn vbt vcc vss | CML buffer into 100 fF per side (the load is the bench's) |
| div1 | tp tn rst d2p d2n vbt vbr vcc vss | input buffer and first CML /2; rst high holds its preset |
| polsw | d2p d2n pol rst d2sp d2sn vbt vbr vdd vcc vss | crossing switch; pol (cmp's polr) retimed by a CML flop on d2; rst high makes the retiming latches follow pol |
| div2 | inp inn rst outp outn vbt vbr vcc vss | CML /2 with preset; parameter `k` = tail current in units of 100 uA |
| c2c | inp inn d16 vbt vdd vcc vss | CML to CMOS at 1.2 GHz |
| tspc2 | d16 rst d32 vdd vss | TSPC /2 with preset (rst high) |
| tspc8 | d32 gate rst cclk q0 q1 q2 wclk vdd vss | gated /8 with readable state, and an ungated /8 (wclk) |
| bias | pd vbt vbr vbm vmid vdd vcc vss | constant-gm core with start-up, kept on in standby; lines gated off in standby |

Sign of the loop: when the divider's edge is late, va rises above vb; Gm then drives current
into vctrl, and the VCO speeds up.
