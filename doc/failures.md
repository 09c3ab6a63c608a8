# Design failures

Each failure met while building Thelva, with its cause and its fix. Newest at the end of each
block's list.

## Behavioural loop (bring-up)
- **The behavioural VCO's phase integrator started at 1.9e25 cycles.** Cause: at the operating
  point the frequency current flowed into the integrator's DC leak. Fix: the frequency current
  is zero at time 0, so the phase starts at 0.
- **The loop deck stopped at 0.9 ns on 'timestep too small'.** Cause: the behavioural VCO drove
  tp and tn as ideal voltage sources and the coil shorts them at DC. Fix: the behavioural coil is
  a high-impedance tie (the behavioural VCO already holds the tank).
- **The loop's power read 0 mW.** Cause: the deck's control block used the parameters vdd and
  vcc, which are not vectors there. Fix: the bench writes the corner's supply values.

## bias
- **The core starved.** Cause: one node name used twice. Fix: renamed.
- **Wake took 120 to 170 ns.** Cause: the wake switching kicked the slow 5 uA core node. Fix: a
  separate 20 uA diode for the vbt reference and L = 1 um on the PMOS mirrors.
- **The unit tail was 8 % low at slow.** Cause: the hv cascode over the 20 uA sink was too narrow
  and pushed the sink into triode. Fix: widened to 8 um.
- **Decks run by hand failed to load the kit.** Cause: the shell's PDK named another kit. Fix: the
  bench script sets PDK=ihp-sg13g2 for every run.
- **The lines took 40 to 80 ns to settle after a 10 ns supply ramp**, so the VCO had no tail
  at the loop's divider release. Causes: a 0.15u/10u trickle start-up that kept its injector off
  during the ramp, a 5 uA core with long devices, x slewing 1.8 V on 100 uA into 1 pF and vbm
  charged from 9 uA. Fix: a 100 fF capacitor from vdd to the start-up node with a stronger
  injector, a 10 uA core with short devices, a vbm pre-charge, the vbm diode at four units, and
  0.6 pF at x split mostly to vcc. vbt now settles within 4.6 ns of the ramp at every corner.
- **Short core devices raised the fast corner's current by 15 %**, because rsil's positive
  temperature coefficient over-corrected. Fix: NMOS kept at L = 0.5u and Rs of rppd only.

## gm (first design)
- **A degenerated NMOS pair compressed 20 to 32 % at +-0.6 V on 1.2 V.** Cause: at vdd/2 common
  mode the inputs reach 0.27 and 0.87 V, cutting off one side. Fix in the first design: a
  complementary (class-AB) input stage with the code scaling the output mirrors; a second design
  with degenerated pairs on the 2.5 V supply follows the specification's trimmed tail.
- **Wide single-finger PMOS gave far too little current.** Cause: the kit's lv PMOS model above
  about 15 um a finger. Fix: fingers of at most 10 um (the cells use at most 6 um).
- **Mirrors copied 20 to 40 % high in weak inversion** when their output sat 0.3 to 0.5 V above the
  diode, bending the transfer by 10 to 15 %. Fix: low-voltage cascode mirrors.
- **Hold leaked about 10 nA at 125 C.** Cause: an lv PMOS output cascode with its gate at vdd.
  Fix: an hv PMOS (0.75 nA at slow).
- **vctrl stepped -57 mV when hold released.** Cause: a PMOS pass device feeding the 0.25 V
  cascode bias stalled near its threshold, starving the output cascode. Fix: an NMOS pass device,
  1 pF on that bias, and the bias kept on in hold (-12 mV).
- **Compression at fast rose to 22 %** with a lower NMOS cascode bias, and a higher one hurt
  vctrl = 0.2 V. Fix: the middle setting.
- **A parameter named 'ln' clashed with ngspice's log function.** Fix: renamed.

## gm (second design, the one in the loop)
- **An lv NMOS sink mirror copied 0.88 to 1.35 over vctrl 0.2 to 1.0 V** (poor output conductance
  in weak inversion, even at L = 8 um): 30 to 60 uA offsets. Fix: a self-biased (Sooch) cascode
  mirror, its top devices at L = 0.3 um (0.13 um gave 30 to 80 % errors).
- **A fixed-bias low-voltage cascode erred 9 % at code 0** over the 16:1 current range. Fix: the
  self-biased cascode.
- **Hold leaked 119 uA:** the hold pull-down was too weak against the vg feed. Fix: wider.
- **The hold switch leaked 2 to 16 nA at 125 C** at Vgs = 0. Fix: its source lifted so Vgs <= -0.2 V.
- **A 0.5 V glitch at hold release:** the held node dumped from 2.3 V. Fix: the b-side current is
  steered into the mirror during hold, and a resistor delays the sink's gate.
- **Follower source-drain reached 1.34 to 1.43 V at va = vdd.** Fix: an NMOS diode on the
  followers' drain node.
- **An lv steering device saw 2.4 V** when the output follower starves. Fix: an hv PMOS.
- **6.9 % compression at slow, vctrl = 1.0 V** with a 40 um output follower. Fix: 60 um.
- **An hv input pair loaded each detector slave with ~40 fF** and an lv pair cannot drive vctrl.
  Fix: lv PMOS source followers in front of the hv arms.
- **rhigh degeneration looked steady over the three corners only by coincidence** (its worst
  sheet falls at 125 C). Fix: rppd, the loop filter's own resistor type, so Gm x R tracks.

## gm (6-bit code)
- **A linear 5-bit code spanned 4.4:1 at steps up to 11 %**, so it could not hold the loop's 0.047
  to 0.231 mS at 6.5 % steps. Fix: a floating-point code, a 4-bit mantissa from 16 and a 2-bit
  exponent, built of doubling groups.
- **Halving the Sooch mirror raised compression at code 63 from 2.15 % to 4.0 %** and barely moved
  the phase at code 0. Fix: the mirror kept at full size.
- **192 DC sweeps held about 2 GB of memory in the gm bench.** Fix: `destroy all` after each code.
- **Gm sourced -1.4 to -6.2 uA at zero input at vctrl 0.6 V, and up to 17.7 uA over vctrl**, a
  static phase offset of the locked loop. Cause, found on the cell alone (hand runs runs/gmoff):
  the self-biased sink mirror's bottom devices work at about 61 mV of drain, where a millivolt
  moves their current 0.5 %, and the mirror's top holds its output against vctrl with a gain of
  about 30, so the copy runs 0.975 to 1.104 of the input over vctrl 0.2 to 1.0 V; the b-side
  cells' drains also follow vctrl while the a-side sit fixed (-1.1 % at 0.9 V). Open: cascodes
  on both arms and both mirror tops regulated to one level by two equal amplifiers bring it to
  0.0 to 1.9 mV at typ and 3.7 mV at slow on a copy of the cell, at more output capacitance at
  the high codes and a four times slower Gm bench; not in the cell yet.
- **One amplifier on the copy's top alone erred 2 to 10 mV** (0.5 to 3.8 ps at code 63, and 7 %
  compression at slow, code 63): its mirror load sits at one level while XM4's gate moves 0.28 to
  0.6 V with the code and corner, at an amplifier gain of only 15 to 25 (an hv pair did not raise
  it). Fix: two equal amplifiers, one on each top, both holding the bottom drains at one level
  yr; at zero input their outputs sit at one level and their errors cancel (hand runs
  runs/gm/dev r4 to r12, offset.sp and quick.sp at each corner).
- **The regulated top raised Gm's output capacitance to 1.05 to 1.94 pF at code 63** (typ): the
  copy's bottom device works near triode, so its drain conductance shows through the
  amplifier's finite loop gain at 10 MHz. Fix: 80 uA amplifier tails, an 80 um top and a 30 um
  hold switch XK (575 fF at code 63, typ, against 662 fF before).
- **PMOS cascodes on both arms, their gates on vctrl, leaked 3.6 nA into vctrl in hold at
  125 C** through their thin gate oxide, and at vctrl 1.0 V pushed the cells into triode (4.6 to
  7 % compression at slow, code 63); with their gates on the followers' diode instead the cells'
  drains sat at 1.38 V and compressed 18 % at code 63. Fix: no arm cascodes; the b side's drains
  still follow vctrl, a slope of about 1 to 1.5 ps over vctrl 0.2 to 1.0 V.
- **The gm bench stopped on singular-matrix warnings** (sweep_typ_r15 and r16 under runs/gm): the
  release copy's filter has no DC level in hold, and the operating point after the standby one
  started from a Gm whose nodes below the switches float. Fix: the release and the standby
  current in decks of their own, standby from a transient into standby, and those nodes pulled
  to 0 V in standby.
- **The gm bench still stops at typ and fast on one singular-matrix warning** during gmin
  stepping at the first point of code 59's sweep at vctrl 1.0 V (va - vb = -0.8 V, after the
  +0.8 V end of the previous sweep; runs/gm/sweep_typ_r17, sweep_fast_r17); every figure is in
  the log. Open.
- **The vctrl-limit sweep at fast ends at 1.4 V** before code 0's current falls to 1 uA
  (1.399 V before the change, so only just inside): the measure fails (runs/gm/sweep_fast_r17).
  Open: sweep to 1.5 V.
- **vctrl dipped 135 to 195 mV at the release with the hold path steered by an inverter on vg**
  (a copy of the cell, runs/gm/dev/rel16): XU lets go of the sink's drain at the hold edge, about
  1.5 ns before XK reaches vctrl. Open (BR-16).
- **Without the filter's drawn C2 the release peaks higher**: +5.4 mV step and 157 mV peak at code
  13, +9.2 and 256 mV at code 63 (typ, runs/gm2/rel_typ_base), against 118 and 226 mV with the
  0.30 pF C2. The same charge lands on Gm's own capacitance and the wires alone.
- **Followers holding the sink's drain and xb at vctrl through the hold still peaked 78 mV at code
  13 and 225 mV at code 63** (steps +5.1 and +11.8 mV; typ, a copy of the cell in
  runs/gm2/dev/gm_attempt2.sp, runs/gm2/rel_typ_a2c). In hold an hv NMOS follower sources Ia into m
  and an lv PMOS follower sinks Ib from xb, each driven by a small hv amplifier whose input is
  vctrl, and both let go one RC behind XK; m then sits within 2 mV of vctrl and xb within 17 to
  30 mV. Two causes remain: vg's rise couples about 45 mV onto vctrl through XCL's and XK's gates
  before either conducts, and the two followers let go at different moments (the switch on xb's
  follower conducts from its gate's level, about 0.35 V below m's), so Ib reaches vctrl before Ia
  leaves it. Slow: +3.5 and 54 mV, +8.7 and 180 mV (rel_slow_a2); fast: +6.5 and 99, +15.7 and
  270 mV (rel_fast_a2); standby 0.033 uA at typ (standby_typ_a2). Undersized followers had left m
  184 and 62 mV low and xb 188 and 111 mV high at code 63 (rel_typ_a2, rel_typ_a2b). Slowing vg
  (45 kohm) and the followers' release (0.5 Mohm) cut the first peak to 50 mV at code 13 but let
  vctrl drift +0.29 V at code 63 while switches and followers were both on, as xb's follower could
  not hold xb there (rel_typ_a2slow).
- **The followers with matched release and a gate-charge dummy on vctrl still peaked 21 and 49 mV
  at typ** (steps -2.8 and -3.6 mV at codes 13 and 63; a copy of the cell in
  runs/gm2/dev/gm_attempt3.sp, runs/gm2/rel_typ_a3f). A third hv NMOS, source and drain on vctrl,
  takes back the charge that XCL's and XK's gates couple in: its gate falls from vcc through an RC
  like vg's, pulled down straight from the inverted hold and held up in hold by a level shifter
  with no static current. Both followers are let go by one switch type from their own sources, and
  xb's amplifier has longer loads. Slow: -4.5 and -19.0 mV, -6.4 and -34.4 mV (rel_slow_a3f); fast:
  -2.5 and 32.4 mV, -2.7 and 58.7 mV (rel_fast_a3f). Two causes remain at typ: about 20 mV as vg
  first rises, since the dummy's channel charge comes off at the start of its ramp and XCL's near
  the end of vg's; and xb's amplifier holds xb 6 mV (code 13) to 15 mV (code 63) above vctrl, which
  XCL passes on while the followers are still on (+43 mV at code 63, 4 ns after the release). The
  rest is kept: offset at the trimmed codes -0.92 to +0.17 ps at typ (code 13, K_t 10.57 V/ns),
  -1.51 to +0.10 ps at slow (code 12, 8.91) and -0.88 to +0.20 ps at fast (code 20, 10.34), at most
  1.81 ps at any code (slow, code 0; fit_typ_a3f, fit_slow_a3f, fit_fast_a3f); compression 1.45,
  2.86 and 0.98 % at typ, slow and fast (sweep_typ_a3f, sweep_slow_a3f, sweep_fast_a3f, the last
  stopped by the known singular-matrix warning, its figures in the log); standby 0.033 uA at typ
  (standby_typ_a3f); hold leak 0.003 nA at 125 C (fit_slow_a3f). But the followers behind the
  switches add about 290 fF at vctrl (896, 892 and 911 fF at code 63, 10 MHz, at typ, slow and
  fast, against 603 fF at typ before, runs/gm/fit_typ_r17), and xb is held at vctrl only above
  about 0.45 V. Open (BR-16).

## cmp
- **Source followers on vdd cannot pass 0.35 to 0.85 V** (+0.41 V for a PMOS, -0.40 V for an NMOS
  follower, measured at three corners). Complementary buffers gave a constant 58 to 60 fF load but
  13 mV of offset at 3 sigma and only 75 to 130 MHz of bandwidth. Fix: withdrawn; open.
- **The header's seed makes the kit's mismatch draw repeat** in every run. Fix: 16 copies in one
  netlist, started from zero with ramped supplies (18 latched copies had no operating point).
- **cap_cmim takes no `m=`, and the capacitor mismatch library clashes with instance
  parameters.** Fix: separate capacitor instances, MOS mismatch only.
- **Latch kickback pulled on and op 0.5 V below vss**, turning the off auto-zero NMOS on and
  moving gp by about 9 mV within 4 ns (typ, no mismatch). Fix: 30 fF on on and op.
- **A fixed 4 ns ref_sign window missed decisions** (it caught one after the bench's step of D,
  and at fast it closed before the next strobe). Fix: ref_sign follows q until the end of the
  first whole strobe.
- **A strobe 0.2 ns after the compare switches closed read the front before it had settled**
  (ref_sign wrong in two of four cases at typ with mismatch). Fix: strobes wait for a delayed
  compare enable.
- **The bench's decision-error count used `<` and `>`**, which the control language takes as
  redirections. Fix: `lt` and `gt`.
- **The offset is 8.1 mV at 3 sigma (16 samples, typ)**, set by the preamp pair and the latch:
  with mismatch off on those eight devices it was 1.9 mV. Open (attempt 2 of BR-11).
- **alpha 0.237 trimmed a 16 MHz loop** (BR-17). Fix: Cm 8.81 fF and Cx 2.31 fF, the same
  11.1 fF load; alpha 0.570, 0.577 and 0.563 at typ, slow and fast (cmp_fit in the blocks
  bench, runs/cmp/save_typ2, save_slow, save_fast); cmp.sp at typ: 0.572 from its four cases,
  no decision error, input load still 12.8 and 13.5 fF with hold_ref low and high, offset 6.6 mV
  at 3 sigma on this draw (runs/cmp/cmp_typ).
- **The comparator drew 16 to 27 uA in standby and its latches had no preset** (BR-26). Fix: a pd
  port (pdc in the loop) opens the front's and the preamp's supplies, closes both auto-zeros,
  pulls the front's outputs to vss, stops the strobes and presets q and ref_sign low. Standby
  0.010, 0.026 and 0.009 uA at typ, slow and fast with the strobes stopped (hand decks,
  runs/cmp/hand_CORNER/pd_check), 0.004 uA in cmp.sp at typ; 41 uA when running at typ.
- **hold_ref's rise kicks the slaves.** In dspd_step at typ, 0.85 ns after hold_ref rises va
  dips to 0.582 V from 0.684 V and reads 72 mV low at its next sample, and vb reads 27 mV high,
  with the old cell and the new one alike (runs/cmp/oldcmp_typ, save_typ2); the comparator had
  not been auto-zeroed before in that deck. With hold_ref low throughout the second step's
  retention is 0.275 (runs/cmp/hrlow_typ), so the bench's "retention with hold_ref high"
  (0.370 to 0.381 at typ, 0.447 at slow) reads the kick's recovery, not a settled load; with
  hold_ref raised 12 ns before the step va still moved 2 to 3 mV a sample at the step
  (runs/cmp/hrearly_typ). Part of the cause, from a deck with held 40 fF slaves and no strobe
  (runs/cmp/kick_typ): the front's summing nodes, never auto-zeroed since power-up, sit 60 mV
  off its trip point; the auto-zero steps them there and pulls va and vb about 11 mV through
  Cm, and the self-biased front then drifts 40 mV over about 20 ns, dragging va and vb with it.
  With one auto-zero at 1 to 4 ns and hold_ref raised again 12 ns before the second step,
  that step's retention is 0.278 and 0.281 against 0.275 with hold_ref low, so the load holds
  (BR-11); the rise still moves va 16 mV down and vb 12 mV up for a few samples
  (runs/cmp/hraz_typ). Open: dspd_step's timing (its first step then starts unsettled) and the
  kick itself.
- **With the model's VCO on a 0.05 V axis the logic's trim landed at 9.49, 8.68 and 7.83 MHz,
  with 54.7 deg at fast** (hand runs runs/lead2/blocks_typ, blocks_slow, blocks_fast): near the
  lock points the varactor's slope changes over the vctrl lift that follows the trim step, and
  the residual read against alpha 0.57 judged the loop fast enough at too low a code. On those
  fits the alpha that trims to 10 MHz is 0.53, 0.47 and 0.37. Fix: Cm 8.17 fF and Cx 2.99 fF
  (the same 11.2 fF load), alpha 0.450, 0.449 and 0.443, which trims to 11.23, 10.37 and
  9.00 MHz with 62.6, 62.2 and 56.0 deg (runs/lead2/blocks2_typ, blocks2_slow, blocks2_fast).
  cmp_fit's ramp moved to 0.58 to 0.33 of the step, since the old one ended at 0.45.
- **The cell decided at every strobe and held each decision only to the next.** The logic reads
  cmpo three clk_log cycles after pol, so it took the strobe 22 to 24 comparisons after the step,
  against a reference held as hold_ref fell 2 to 4 comparisons after it; the logic's bench, whose
  comparator counted 16 d32 periods from the step, did not show it. With the cell's behaviour in
  the bench the cold starts trimmed to codes 10 to 17 at typ (5.70 to 7.12 MHz), 3 to 9 at slow
  (5.40 to 7.03 MHz) and 0 to 3 at fast (48.5 to 52.1 deg) for pol path delays of 0 to 3.33 ns
  (hand run runs/logic_step1). Fix: the cell takes pol and hold_ref on its strobe's fall and
  gives polsw the retimed pol, so the step lands on the next C2 sample; its reference comes from
  the second strobe after that and its residual from the last before hold_ref rises, which the
  logic now raises exactly two cycles after pol.
- **The front's auto-zero opened with the step**, so the front (6 uA a side) was still following
  it when the preamp stored its output, and the reference read low. Fix: the front's auto-zero
  opens as the reference strobe rises and the preamp's as it falls, between vb's and va's
  updates.
- **nov's strobe is a runt at slow** (0.35 ns wide at half supply, peaking at 0.96 to 0.98 V of
  1.14 V). The StrongARM's tail, clocked by stb itself, never fired there, the old cell's latch
  clock alike, and the new flops' masters did not flip through two small inverters; the cell's
  own benches had used a 0.8 ns full-swing strobe. Fix: stb drives one inverter and skb and stbb
  are rebuilt from it; the latch runs from a one-shot fired by the gated strobe (0.4 to 1 ns);
  cmp_fit takes its strobe from nov on a tspc2.
- **The latch settles up to 0.2 ns after nov's strobe falls**, so ref_sign, latched to the end of
  the first whole strobe, missed it (ref_sign 0 in cmp_fit at typ). Fix: ref_sign follows q until
  the second strobe rises.
- **The window's clocked inverters on stb raced skb and stbb**, three stages later: n4 fell with
  the first strobe. Fix: every clocked stage takes skb and stbb.
- **The delayed compare enable landed on the next strobe's rise at typ** and cut it short. Fix: no
  delay; ces rises in the gap after the reference strobe, 2.5 ns before the first decision.
- **Four inverters on stb lowered its peak at slow from 0.96 to 0.84 V.** Fix: one, 0.6/1.2 um.
- **polr came 0.34 ns after the strobe's fall at slow**, where the swap and the dividers need
  0.5 to 1 ns before the C2 edge that is to carry the step (a direct sweep of pol's arrival).
  Fix: polr's slave opens on the first inverter after stb, and its driver is 4 and 2 um.
- **dspd_step needs a running strobe**, since hold_ref reaches the cell only through it. Raised
  2 ns before the second step, hold_ref put the cell back into auto-zero during that step, and
  raised at 26.3 ns it moved vb's last samples of the first. Fix: hold_ref rises at 30 ns as
  before and the second step comes two reference periods later (45.28 ns). The operating point
  then went to NaN in the bias cell's HBTs at slow. Fix: a .nodeset on the comparator's latches.
- **The typ fit's slave delay moved from 0.04 to 0.85 ns** with this cell (runs/blocks_typ,
  blocks2_typ). The bench takes the slave's first crossing of half its update: a 13 mV switching
  spike 45 ps after the sample crossed it before, and now stops 0.9 mV short, so va's crossing is
  its 12 mV jump when p1 rises, 40 ps after p2a falls in dspd_step's ideal phases. Neither is the
  slave's settling. The typ bandwidth went from 11.23 to 11.79 MHz, and the logic's acquire
  time-out case to 12.70 MHz. Open (slave-delay).

## vco, coil, obuf
- **The first tank ran at 23.1 GHz at band 16.** Fix: bank and tank capacitance resized.
- **Bits 0 to 2 needed less than the smallest cap_cmim (73.5 fF).** Fix: the coupling capacitor is
  divided down by a shunt cap_cmim across the switch, or by a larger switch's off capacitance.
- **A gate-coupled varactor reached only 90 to 100 MHz upward,** and centring it higher would have
  put gate-to-bulk past 1.32 V. Fix: the varactor driven at source/drain, its gates at DC.
- **One varactor section gave 2 to 4 GHz/V.** Fix: two sections with staggered gate levels.
- **Band 0 at fast sat at 18.77 GHz,** above 18.72 GHz. Fix: a wider bank, slow and fast margins
  balanced.
- **Band 0's amplitude was low** (0.95 Vppd against 1.5 at band 31). Fix: switches 2 to 3 times
  wider, their off capacitance replacing fixed cap_cmim.
- **No start within 3.5 ns at slow:** the tail-base filter (500 ohm, 1 pF, 40 bases) delayed the
  tail and a single kick decayed first. Fix: 250 ohm, 0.5 pF; benches seed the tank with a short
  train of small current pulses.
- **1 mA flowed in standby at slow:** a 2 um pd device could not hold the tail base against a live
  vbt. Fix: 10 um.
- **Operating points away from 25 C failed:** the first Newton pass met a NaN in the npn13G2
  thermal limiter. Fix: nodesets (self-heating nodes included) and rshunt = 1 Gohm in the benches.
- **The DC cross-coupled pair saturated** (base-collector forward by 0.77 V at fast, band 28), and the
  self-heating model met a NaN. Fix: cap_cmim cross-coupling with the bases about 0.45 V under the
  centre tap, and the centre-tap drop cut to 0.18 V for tail headroom.
- **The base shift fell when cold** (0.36 V at fast, the pair 0.376 V forward). Fix: 2.2 kohm over
  the two unit sinks.
- **obuf would saturate on the higher tank common mode.** Fix: AC-coupled inputs biased at
  vcc - 0.5 V, the bias sink behind 7.5 kohm so its VCE stays under 1.5 V.
- **K_VCO grew 12 to 17 % on the upper bands with AC coupling** (890 MHz/V at slow, band 31). Fix:
  the varactor coupling cut from 108 to 96 fF.
- **A tank seeded by .ic fought the coil's DC short**, and an .ic on the bases decayed within
  0.3 ns. Fix: one 0.17 pC differential charge impulse, which gives full amplitude at once.

## Swapping the transistor blocks into the loop (typ, 40 reference cycles, 25 ps start)
Blocks were swapped in one at a time, in this order, each run keeping the blocks before it on
transistors and the rest behavioural (`benches/run.py loop --behav ...`):

| on transistors | freq_ppm | settle_pct | note |
|---|---|---|---|
| none (all behavioural) | 46.0 | 3.1 | |
| lpf | 6.6 | 2.0 | |
| + bias | 6.6 | 2.0 | |
| + gm (first design) | 51.1 | 3.3 | |
| + dspd | 28.0 | 9.9 | after the fix below |
| gm replaced by the second design | 12.1 | 16.4 | static offset of about 3.5 ps from Gm's output offset |
| + rbuf | - | - | broke the loop: no operating point, then no vr edges |
| + nov | - | - | broke the loop: p1 and p1b skewed by 163 ps |
| + tspc2 | - | - | broke the loop: the detector never found its zero |
| all 17 blocks | - | - | operating point fails (below) |

- **With the transistor detector the loop settled 10 ps off the measured zero.** Cause: the
  master's tracking lag depends on the level it samples at (the switches' resistance moves with
  the signal), so a zero measured far from lock was 10 ps off. Fix: the loop bench finds the
  detector's zero by Newton steps on the reference delay with Gm held, measured at its own
  operating point (three short runs).
- **The transistor reference buffer gave no edges in the loop.** Cause: its switched-capacitor
  current reference is clocked by its own edges and does not start from rest. Fix: open (the
  block's start-up).
- **The transistor NOV skewed p1 and p1b by 163 ps in the loop.** Cause: it was sized for about
  10 fF on p1 and p1b, while the detector's master switches put about 100 fF on each, unequally
  split between edges. Fix: open (size NOV's output stages for the detector, or smaller master
  switches).
- **The whole loop's operating point fails (NaN in an npn13G2).** Cause: the divider chain's CML
  latches held in preset; bisection points at div2, then div1 and polsw. A 10 Mohm rshunt cured
  one version of the cells, not the next. Fix: open.

## Benches
- **The vco bench stopped at its first time step at slow (band 0, vctrl 0.2 V)** with a NaN in an
  npn13G2 of div1, in the CI run of the first build. Cause: the bench's reltol of 1e-4. Fix: the
  ngspice default, 1e-3 (band 0 at slow then runs at 16.55 GHz, as the block bench gave).

## div1, polsw, div2, c2c
- **The chain's operating point failed with NaN.** Fix: selft=0 on every npn13G2 of these cells
  (said in each cell's header). With the preset on, the operating point still fails: the
  chain's benches start from zero with ramped supplies (this is also why the whole loop's
  operating point fails; open).
- **c2c starved at about 30 uA (400 ps), then gave no output at fast** with too narrow a PMOS
  mirror. Fix: a 1 Vbe + 0.3 V level shift, a 6 um pair, 3 kohm tail, 4 um mirror, skewed inverter.
- **polsw's right-pair control settled only 8 ps before its pair took the current.** Fix: a
  split-resistor level shift, the first latch at 0.2 mA, div1's followers at 0.4 mA (20 ps margin).
- **The dividers kept running in preset** (a 40 kohm pull-up and a bootstrap capacitor). Fix:
  6 kohm, no bootstrap capacitor.
- **div1's preset device in the hold pair could not overturn the master every cycle.** Fix: moved
  to the track pair, Nx=2.
- **Release race: d4 came 104 ps late at some release phases** (stage 2 still partly preset when
  div1's first edge came). Fix: 73 fF from rst to each divider's preset node.
- **DR-9: DC VCE of 1.56 to 1.6 V** in the bias sink and level shifters, 1.6 to 1.7 V instantaneous
  in follower and buffer tails, 2.4 V in the pol level shifter. Fix: collector resistors, a
  collector-emitter capacitor in polsw, the buffer bias at vcc - 0.7 V.
- **polsw's latches L1 and L3 held whatever they powered up in** while d2 stood high in preset, and
  the operating point found an undecided balance. Fix: rst makes L1 and L3 transparent, so pol'
  equals pol at release.
- **The rst level-shift HBT saw 2.07 V VCE at each release**, switched at its emitter with a lagging
  collector. Fix: a thick-oxide MOS level shift with no HBT.
- **Data-level preset devices outvoted the track pair only 2:1**, and the rst kick lifted pr above
  vcc. Fix: a preset branch on each tail with a cascode whose base is at vcc, and a 120 kohm bleed
  to the tail.
- **The released rst path put stage 3 at 1.06 mA.** Fix: a level shift that draws nothing when
  released.
- **At slow, stage 4 (k = 7) with pol = 1 was not preset after the power-up ramp.** Cause: a fixed
  pr/vcc ratio cannot follow Vbe over temperature. Open (a pr that tracks Vbe is the next try).

- **Standby drew about 50 uA a stage in the rst level shifts**: their resistors ran from vcc
  whenever rst was high, and standby holds rst high. Fix: a vbt-gated device in series with the
  rsb pull-down, so in standby rsb rises, pr falls to 0 V and nothing flows; the preset drop now
  comes from a sink on vbt.
- **BR-5 at slow (stage 4, pol = 1, not preset after the ramp)**: pr was a fixed fraction of vcc,
  only about 60 mV over the clock's high level at 125 C. Fix: pr is vcc less a fixed drop from a
  vbt sink, so its margin is a Vbe less that drop at every corner.
- **A level shift with no static current stalled at slow**: its reset device had its source at
  rst, so five stages sank their pull-up current into rst's driver and held rst near 0.8 V after
  the release. Fix: no current into rst; the pull-down stays on rsb.
- **A 100 kohm rsb pull-up let pr climb back to the clock's mid level** (1.41 to 1.62 V at typ for
  about 1 ns) once the preset level was pulled up more stiffly. Fix: 20 kohm, which draws current
  only in preset.
- **A sink HBT switched only at its collector would saturate when released.** Fix: its base is
  passed from vbt in preset and grounded when released.
- **With 10 kohm, pr settled slowly after the supply ramp**, 50 to 75 mV over the clock at slow at
  11.9 ns, and stages 3 and 4 were not preset. The cause was not isolated (it goes away without
  XCk). Fix: 6.6 kohm and a smaller drop.
- **BR-25: the release moved every tail.** Cause: at the release XMk and XMz of the five preset
  level shifts conduct together for a moment, and XMk's drain sat on vbt, the tails' base line.
  Fix: XMk's drain and XMv's gate on vbr, a follower of its own in the bias cell (a diode in its
  collector, so a burst cannot saturate it and pull x; 0 V in standby). With the chain driven by
  a 19.2 GHz CML source and the real bias cell (``benches/chain_release.sp``, typ), d32's second to
  fourth intervals after the release went from +0.86, +0.19 and +0.04 ps off 1666.667 ps to
  +0.26, +0.03 and +0.01 ps (hand runs runs/chain/release_before_typ and release_after2_typ).
  vbt's dip only went from 46.7 to 41.2 mV: what is left is the tails' collectors falling about
  0.5 V with pr at the release, through their base-collector capacitance, and it is over within
  0.3 ns; the level shifts' burst now shows on vbr alone (266 mV, 0.5 ns later, back within
  10 mV in about 3 ns, while nothing on vbr is in use).
- **The first d16 edge after a static preset comes early** (d32's first interval +3.9 ps at typ,
  same runs). Cause: c2c, not the CML stages (d16c's first interval is +0.7 ps): its level
  shift, 3 kohm bypassed by XClp, passes only about 80 % of each step at once and settles the
  rest through 3 kohm in about 0.3 ns, so within a 416 ps half-period gp and gn stop 15 to 27 mV
  short of the levels a static preset leaves. c2c's first fall then comes 7.6 ps late and its
  first rise 3.3 ps early of the steady ones. On c2c alone from a static input (hand run
  runs/chain/c2c_first, typ): first rise and fall 2.2 ps early and 7.5 ps late as drawn; without
  XClp and XCln 0.3 ps and 1.7 ps early, but every edge 45 ps later through the gates' RC; with
  an 8 times larger XClp 2.1 ps early and 0.6 ps late, drifting over nanoseconds. Not mended:
  either change moves the chain's delay, which the loop's fits and lock place carry.

## ckdiv, tspc8
- **The count bits settled at 1.04 V high and 0.14 V low**: falling-edge TSPC stages drove the
  22 fF output wires directly, and bit 0 could not fall within d32's 0.83 ns high time. Fix:
  rising-edge stages on lightly loaded internal nodes, with inverters driving the wires.
- **With the gate closed, q0 drifted 69 mV in 28 ns**: the gated clock was a precharged node that
  floated high while d32 was high. Fix: a static NAND whose enable cannot fall while the gated
  clock is low.
- **The held count was lost about 70 ns after the gate closed at ff, 125 C, 1.14 V** (1.96 us at
  slow), by leakage on the TSPC storage nodes. Fix: a weak keeper on each gated stage, driven by
  the stage's own complementary node (the state then holds at least 1 us there).

## rbuf
- **The reference core has a stable zero-current state**, and its only way out was a 1 uA trickle
  into 1 pF, so edges came 150 to 300 ns after power-up. Benches that set .ic on the core hid it.
  Fix: a start-up that senses the core current on a and pushes tens of uA into b until about half
  of it flows.
- **A kick into the PMOS diode overdrove d and e**, and the wake from a drooped standby took 60 ns.
  Fix: the kick goes into b.
- **At fast the core stayed in a second state with 30 % more current** when the kick was stopped by
  a PMOS copy of the current. Fix: sense on a and stop at about half the current.
- **In a long standby at slow, a drifted high and x rose to about 1.05 V.** Fix: C_a 0.25 pF and Rf
  50 kohm instead of 200 kohm.
- **With C_a = C_b = 0.5 pF the core rang at fast** and the start-up fired again. Fix: C_a 0.25 pF.
- **The old output gave about 8 V/ns into the smaller masters.** Fix: 19 NMOS units and 35 PMOS
  fingers (3.9 to 4.5 V/ns).

## nov, dspd
- **Each master's PMOS was driven by the other flop, one stage later** (53 to 73 ps of skew).
  Fix: a driver per master from one edge, a pass gate against an inverter, cross-coupled.
- **A symmetric pass gate moved the sampling and opening edges apart** (+18 ps on the opening
  edge). Fix: a PMOS-heavy pass gate.
- **C1 was 349 fF** because the smallest cap_cmim was taken as 7u x 7u; the kit's minimum is
  1.14 um. Fix: C1 = C2 = 97 fF, smaller switches.
- **The detector path deck's timing did not follow its imposed reference steps** (40 ps steps moved
  the offset by 71 ps), because V_R was still settling through the sweep. Fix: the sweep moves
  d16's timing and the reference stays fixed within a run.
- **Each slave phase was high twice in its master's hold.** Cause: nor(d32b, p1d) also passed the
  second d32 pulse, which starts about 200 ps before the master opens and ends when p1d rises.
  Fix: a latch per slave phase, set by d32's low time in the hold and cleared one stage after
  p1d; the nov bench counts the pulses per period.
- **A wider output PMOS for the opening edges slowed the sampling side** (sampling-edge skew
  -7.9 ps at slow), and a stronger pass gate still left 53 ps edges. Open (BR-2).
- **The detector path deck took about 30 minutes a corner.** Fix: nine levels of four periods and
  a 10 ps step limit (about 20 minutes on a loaded machine, still too long for the blocks bench).
- **V_R's crossing moves when p1 falls near it**, because the master leaves V_R's load there; the
  early levels show a different slew. This is the circuit's behaviour, measured as the bench
  script measures it.
- **The slave nodes float at the detector path deck's operating point at slow** (a singular
  matrix warning at va, which the bench script counts as a failure). Open.

## Loop bench
- **The loop deck's tank .ic with an operating point stopped on 'timestep too small'** (the coil is a
  DC short). Fix: a charge impulse once the supplies are up.
- **`echo $&x` prints six digits**, so a reached stop time read as short. Fix: `print` with
  numdgt=12.
- **start_ppm read 410 ppm from NOV's first edge** after the release. Fix: the held period is taken
  from the second comparison.
- **The filter's preset switch pulled vctrl from 0.503 to 0.405 V during the supply ramp.** Fix: the
  bench holds vctrl at its locked value until 11 ns.
- **Gm per code as 64 instances on one bias took 239 s and loaded vbm.** Fix: one instance with
  `alter` (62 s).
- **The detector's zero from a separate deck was not usable yet** (see nov, dspd). Fix: held readings
  on the loop with the oscillator and CML dividers fitted (no 19.2 GHz node, 5 ps steps), two side
  by side and secant steps after them, beside the transistor pre-run.
- **Whole-loop zero readings cost 11 minutes each at typ**, so up to four of them after the pre-run
  put the typ bench past the CI budget. Fix: the fitted deck above.
- **With tspc2 fitted too, the falling parity's offset read about 40 ps off the transistor loop's.**
  Fix: tspc2 stays on transistors in the fitted deck, fed by fitted d16 edges.
- **V_R's duty drifted by about 19 ps a cycle after the supply ramp**, because a ramping vdd coupled
  rbuf's bias capacitors away from their .ic values. Fix: vdd is up from the start and only vcc
  and the control pins ramp.
- **The master samples lag V_R by tens of ps**: in the loop V_R's edges take 40 ps (rising) and
  85 ps (falling) from 20 to 80 %, much faster than the master capacitor follows, so the detector's
  zero sits near +100 ps of the sampling edge at typ. This is a fixed offset of the zero, found by
  the zero readings; it is not a fault by itself.
- **The main run's steady train sat 45.8 ps from its pre-run's**, so a start placed at 25 ps began
  at -29.5 ps. Cause: the tank was seeded at 10 ns, after the VCO had started from numerical
  noise, so its phase moved with any change in the deck and the release took a different VCO
  edge. Fix: the seed at 7.5 ns, and vctrl held until just after the release (the tank phase at
  the release then agreed within 0.16 ps and the first d32 edge within 0.8 ps).
- **The loop's VCO ran 2140 to 2370 ppm fast over the held comparisons** against the lock point
  from the VCO-with-loads runs, because those start from an operating point and the loop deck
  from a 10 ns ramp (the bank switch nodes, the varactor's gate bias and self-heating settle over
  tens of ns). Fix: two pre-runs side by side with the filter at the lock point and 0.1 V below,
  and the loop runs started between them where the VCO holds 19.2 GHz.
- **Moving the filter voltage by a prediction missed by 14 ps**, because vctrl settles over about
  5 ns after the bench lets it go (Gm and the varactor feed add about 1 pF to C2). Fix: the first
  comparison is interpolated between the two pre-runs, which part only after the release.
- **The .ic on a node without a capacitor does not hold under uic** (seen on the varactor's gate
  bias and on the slave switches' PMOS gates). Fix: the masters start at their slaves' levels, so
  a slave switch that is on for the first few ps moves nothing.
- **The slaves moved about 0.3 V while the supplies ramped**, through the inputs of Gm and the
  comparator. Fix: the pre-runs measure the move and the loop runs start the slaves that much
  apart from their levels.
- **The loop bench stopped at every corner after its pre-runs** (CI run of f72ba64): the deck
  wrote its waveforms to cw_vbt.dat, because the loop that sets the VCO's bias nodes reused the
  deck's name as its element variable. Fix: renamed, and a test that the deck writes its own name.
- **The typ loop's start took about 38 minutes in that CI run** (24 ns of pre-runs at about 85 s
  a simulated ns), with two pre-runs and the zero readings at each of three corners and the vco
  bench filling every free core. Fix: the vco bench and the slow and fast loop benches run
  ngspice at a lower priority, so the typ loop's runs keep their cores.
- **The fast loop bench stopped before its runs** (clean-clone CI run of 468d6e4): its two
  pre-runs read 2055 and 1321 ppm with the filter at the lock point and 0.1 V below, because vctrl
  was held at the lock point until 0.3 ns after the release and then took about 5 ns to reach
  the filter's level, so the held comparisons saw a fifth of the tuning; the start they pointed
  to (0.247 V) lay outside their reach. Fix: the pre-runs' frequency is replaced by runs of the
  VCO with its loads powered up as in the loop deck (two levels, a third where they point
  outside), and the loop runs hold vctrl and the filter at the same level from the start.
- **The typ loop did not finish inside its 95-minute guard** in that run. At typ a whole-loop
  time step costs about 32 ms (3.2 Newton iterations of about 10 ms, most of it in the PSP
  model of 670 MOS devices), so the 155 ns run takes about 80 minutes alone, and every node's
  waveform was kept in memory (690 MB at 16 ns). Fix, in part: the loop decks keep only the
  waveforms the bench reads, converge device currents to 1 nA (2.89 iterations a step, edges
  within 0.07 ps of the 1 pA run), and the start needs one short transistor pre-run (17 ns)
  instead of two of 24 ns. The whole run still exceeds the 90-minute CI budget (see the design
  review).
- **After power-up the VCO tuned at 193 to 226 MHz/V against 418 to 713 MHz/V from its operating
  point** (VCO with its loads from the ramp, 16 to 36 ns, typ and fast). Two causes. The nodes
  that follow vctrl (the varactors' sp and sn) were started at the lock point's level whatever the
  deck's vctrl. And under uic the varactors' internal charge starts at zero, so in the first
  picoseconds it pulls the gate bias gb (0.6 pF behind about 150 kohm) from 0.85 to 0.73 V, from
  where it recovers over hundreds of ns. Fix: the nodes that follow vctrl start at the deck's
  vctrl, and two short power-up runs find the start for gb that leaves it at its operating level
  over the held comparisons (1.015 V at typ); then the VCO tunes at about 516 MHz/V after power-up
  and runs 142 ppm off its operating-point lock point (typ).
- **A start placed at 25 ps began at 14.8 ps** (typ, main run of the loop bench against its
  pre-run, hand runs runs/lead/early and runs/lead/rbuf2). rbuf was started at its settled mean
  levels and the masters at their slaves' levels, so at t = 0 the tracking master dumped its
  charge onto V_R at a level that depends on the reference's phase. V_R's rising and falling
  edges then sat -7 to +10 ps from a plain time shift of the pre-run's (run at phase 0), decaying
  over about 6 ns, and still -1.5 and +3.6 ps at the first comparisons. Starting rbuf at the
  point of its settled cycle that the reference's phase gives did not remove it, and neither did
  starting the slaves alike. Fix: rbuf alone with its loads (the detector at NOV's preset levels,
  ckdiv), started as the pre-run and as the main run, gives the two edges that the first two
  comparisons take, and the reference is moved by their mean (rbuf's own deck agrees with the
  whole loop within 0.24 ps on the edge and 0.15 ps on the move); the start check reads the mean
  error of the first two comparisons, since the transient parts the two parities by about 4 ps.
- **The fitted settling runs started 63 ps (slow) and 44 ps (fast) off** their imposed 25 ps in
  the loop bench runs of this build (runs/lead/sim/out/spec/loop): V_R's edges in the run at
  its phase sat 33 to 63 ps from a plain shift of the fitted pre-run's. The same start transient
  of rbuf, larger at slow; the same fix.
- **The typ loop settled to a static offset** (hand run of the whole loop bench at typ on this
  build with rbuf started at its mean levels, runs/lead/sim_typ): from a start that came out at
  14.8 ps, it undershot to -14.4 ps and settled at +10.5 (rising) and +7.1 ps (falling parity)
  from the held readings' zero after 40 cycles, at 23.6 ppm and 38.1 mW, so the last 8 errors
  stay within 10.8 ps (43 % of the 25 ps start, limit 25 %). At lock the detector holds va - vb
  = +53.9 mV, 4.9 ps at K_t, where Gm's output balances: its offset current at zero input
  (about -4.6 uA at code 24) sets about half of the offset, and the zero's shift as V_R settles
  after the release about the rest. Open.
- **The V_R drift after the release** (hand run runs/lead/start2/full_typ): with the reference
  placed for 25 ps, the first two comparisons showed 21.40 and 19.91 ps, and the error then
  moved by about -1.3 (rising) and -4.5 ps (falling parity) a reference cycle while Gm held,
  with the comparisons at 19.2 GHz within 1 ppm. rbuf's start state comes from a deck with the
  detector's masters static, and it re-settles once they start switching at the release. Open:
  the start state must come from rbuf loaded as in the running loop.
- **The slow bench stopped after a fitted settling run that had got through its start**
  (clean-clone CI run of 5499d23): "85 comparisons, not 84". The count took in the comparison
  before the placed start, which the placement on the steady train added. Fix: the run's
  comparisons are counted from the placed one, with a test.
- **The V_R drift above was a uic artefact, not rbuf re-settling** (BR-13). Under uic a node
  held only by MOS gate capacitance leaves its .ic at the first time point, so rbuf's bias nodes
  jumped (d from 0.46 to 1.0 V) and V_R's edges came back over 7 to 12 ns. Fix: every loop deck
  holds rbuf's inner nodes along their settled cycle, and the slaves, their masters and the
  VCO's bias nodes at their levels, through 1 ohm switches for the first 200 ps. The input
  coupling's far side is held along its cycle too: held at a fixed offset from ref_in it left
  the coupling off its cycle by the ripple across it (+-34 mV a cycle at typ), which parts
  V_R's two edges for the coupling's 15 ns. In the typ bench (hand run runs/lead/t1) V_R's
  first edges then sit +0.66 and +0.15 ps from its settled cycle, and the gate-bias power-up
  runs, the placement's rbuf decks and the probes are gone: after power-up the VCO runs 91 ppm
  off its lock point with the gate bias held, where the power-up runs' start left 142 ppm.
- **The held check read 29.7 ps where the comparisons showed 26.3 to 26.7 ps** (hand run
  runs/lead/t1). The slaves ripple by up to 20 mV within a reference period with the masters'
  switching, so va - vb read at one instant depended on where in the period it fell, and the
  zero runs and the loop run read at different points; and the characteristic is not straight,
  so the zero's slope (9.7 V/ns) read 8 % low at 25 ps. Fix: the slaves are read as their mean
  over the last reference period, the zero runs read once more at the imposed start and the
  check takes the secant slope to it (10.1 V/ns at typ, runs/lead/t3), and the check compares
  the detector with the comparisons of the same period, since the hold's own error moves by
  the release step. The start itself is judged on each parity's first error.
- **The standby transient stopped at 0.2 ps** on 'timestep too small' in the bias cell's HBTs
  (hand run runs/lead/t3), once the bias cell had its vbr follower: from a 20 ps first step under
  uic with everything at 0 V. Fix: the standby run starts at a 1 ps step (20 ps maximum after).
- **The standby figure read 235 and 142 uA over its two windows at 60 ns, 52.5 and 50.8 uA at
  120 ns** (hand run runs/lead/standby, cells before BR-15 and BR-26's comparator): Gm's switch
  node and gates settled through 1 Mohm pull-ups for hundreds of ns, and the comparator drew
  21.8 uA. The bench lengthens the run until the windows agree within 2 % (46.6 uA at 240 ns);
  with Gm's standby pull-downs and the gated comparator the blocks draw their leakage at once.
- **A first version of the loop bench's Gm table read Gm at 200 MHz** (its deck from
  runs/lead/t4, rerun by hand): there code 0's transadmittance has more than 90 degrees of phase
  (a negative real part, which the lag reads as turned over), and the output's real part was
  138 uS, series losses and not the output conductance. The same deck also lost its filter C
  to a second AC's plot. Fix: the lag from the phase at 10 MHz and the conductance at
  10 kHz, as the blocks bench's pole deck reads them, and the capacitance at vctrl at 10 MHz.
- **The fast loop bench stopped in its Gm table** (clean-clone CI run of 87a5e6d): each code's
  AC operating point at fast needed source stepping, met a singular matrix at xg.vk, and
  without a node shunt some codes landed on another state (9.9 uS at code 0 against 33.0 uS,
  49.9 uS at code 1, rerun by hand in runs/lead/gmfast). Fix in the bench: a 1e12 ohm shunt on
  every node (a picoamp, against microamps read), with which every code converges at once. The
  cell's own operating point stays open.
- **The CI run of 255bd27 stopped the typ loop bench at its 110-minute guard** (CI 7200 s
  time-out). Its start took 17 minutes, 13 of them in a 22 ns transistor pre-run that only
  placed the reference on the dividers' edges, and the 164 ns main run then repeated the same
  power-up; the whole loop ran at about 35 s a simulated ns beside the other benches (pre-run
  of the clean-clone run of the same commit). Fix: one placed run. It starts as soon as
  vctrl's level is known, takes Gm's code at 16 ns (before the release) and, at 23 ns, moves
  the reference so that its next steady comparison starts 25 ps from the zero, holding rbuf,
  the slaves and their masters again for 200 ps at their states for that phase, as at t = 0.
  The run counts 40 reference cycles from the placed comparison with the hold (3 + 37) instead
  of 3 + 40. ngspice takes the bench's commands at the pauses in pipe mode (-p).
- **The placed run stopped at its placement** (hand run runs/lead/p1): before the placement
  the sampling instants fall anywhere in V_R's period, and the comparisons were read with the
  quarter-period bound of a placed run. Fix: up to a reference period there, as the pre-run
  read them.
- **The slow settling run started 22.87 ps for 25 ps** (clean-clone CI runs of f738e1e and
  9a31a22): it was placed on a fitted pre-run's comparison, whose V_R edges the masters move.
  Fix: the settling run is placed at its own pause, as the typ run is.
- **A comparison 0.4 ns after the re-hold took a V_R edge 27 ps off** (slow, hand run
  runs/lead2/loop_slow_a): the re-hold ended at 23.2 ns and the placed comparison came at
  25.26 ns, with one at 23.60 ns between them. vb took that sample and still sat 25 mV low three
  reference cycles later. Fix: at the pause the re-hold is moved so that it ends 1.25 ns before
  the placed comparison, and no comparison falls between them (the comparison period is
  1.67 ns).
- **The held detector then read 2.2 and 2.8 ps over the comparisons at slow** (va - vb 220 and
  218 mV at the end of the hold against the zero runs' 204 mV at 25.3 ps; runs/lead2/loop_slow_c
  and loop_slow_d). The zero runs held three reference cycles. The first update after the
  release brings the masters' power-up samples (va 0.84 V), and with r about 0.3 vb was still
  35 mV short of its level. Over five cycles the same deck reads 225.7 mV at 25.2 ps
  (runs/lead2/loop_slow_d/zero_s5), so K_t had been read as 8.09 V/ns where it is 8.95 V/ns.
  Fix: five cycles. Gm's code in hold (0 or 20 give the same 204.4 mV, zero_g20) and d16's rise
  in the fitted cells (40 or 67 ps move the zero by 0.2 ps at most, runs/lead2/loop_slow_a/zero4f)
  were ruled out first, and starting the settling run near its place, so that the slaves stayed
  off the rails before the placement, left the gap at 2.8 ps (loop_slow_d).

## Model
- **The trim's strobe count started one update early after a pol step**, so the residual ratio was
  not monotonic in the code. Fix: each pending slave update carries its edge number and is
  compared with the step's.
- **The code margin over every band took 21 s.** Fix: the loop gain is linear in Gm, so one
  response per band and voltage serves every code (3.4 s).
- **With Gm's own pole and output conductance per code the code margin took 45 s** on the typ
  fit, one response per code, band and voltage. Fix: the loop gain is also linear in K_VCO, so
  one response per code serves every band and voltage (9.3 s).
- **The typ fit with Gm's pole was refused** ("a lag of a comparison period or more"): the bound
  was set at 1.67 ns, and Gm's pole is 2.0 ns at code 0 (runs/cmp/save_typ). Fix: a pole is
  refused only under 16 MHz (10 ns), where it is no longer a small lag at the crossover.

## Logic
- **The trim cleared the Gm code and set the MSB a cycle later**, so the Gm pins saw code 0 for one
  cycle. Fix: the trim starts from the mid code.
- **hold_ref fell a whole cycle after pol**, taking the reference after the loop had started to pull
  back. Fix: it leaves on the falling edge of clk_log.
- **The reset test missed unknowns**, because a por_n initialised low gave no negedge in Icarus.
  Fix: por_n driven from unknown to low.
- **The relock check passed at once** while clk_log was stopped with `locked` frozen. Fix: wait for
  `locked` to fall first.
- **The -52 ps emulation lost its step** when a d32 edge was due as pol changed, and counted its
  strobes from a time the plant no longer uses. Fix: the cycle is taken from the next edge and the
  strobes are counted from that edge.
- **The slaves' .ic did not hold at the start of the loop runs**: va and vb fell from their preset
  0.89 and 0.85 V to about 0.35 V within 1 ns at slow. Cause: under `uic` the slave switches'
  PMOS gates (local inverter outputs) start at 0 V, so each slave shares its charge with its empty
  master. Fix: see the loop bench above.
- **The trim read its residual two clk_log cycles after pol.** With the step reaching the divider
  1.67 or 3.33 ns after pol, the loop had one or two comparisons less to pull back and the trim
  ended at 58 and 61 against 55. Fix: the logic reads cmpo three cycles after pol with hold_ref
  low until then, and the comparator counts 16 d32 periods from the step and holds its decision
  (in the bench's comparator; the cell does not count yet).
- **The bench's comparator followed every strobe**, so the RTL's read time, not the step, decided
  which strobe was taken. Fix: the bench keeps the last strobe within 16 comparisons of the step
  and checks that hold_ref is low there.
- **A cold start with an acquire time-out locked at 31.44 us** on the planning fit (the searched
  band with no tuning): the 4 us time-out and the 1 us return to vmid came on top of the normal
  25.9 us. Fix: the time-out is two 1 us windows, sized from the model's slowest acquisition at
  code 32 (0.57 us after the close, at the fast block fit, 125 MHz off); the case now locks at
  29.23 us.

- **requal never pulsed** (the build before too): in the watchdog the countdown's clear came after
  the loss had set it in the same block, so the later assignment won. Fix: the countdown sits
  ahead of the loss check.
- **Band 31 exactly on target would have counted band 0 as its neighbour** (the 5-bit index
  wrapped), found by reading before any run. Fix: a result exactly on target is kept without a
  neighbour count.
- **The bench froze clk_log during register access** (40 ns a read), which the pclk watchdog
  rightly took for a reference loss: false lol, registers that disagreed, and out-of-range runs
  stopped at step 2. Fix: the host port is driven while the loop keeps stepping.
- **The bench waited on stale pins**: with clk_log stopped the pins keep their last values, so two
  waits ended at once. Fix: wait for the step to leave, or for locked to fall, first.
- **The drift case did not test BR-19**: applied as a step it tripped the old two-bad-windows rule
  as well. Fix: a 10 us ramp, so the loop slips only once vctrl pins.
- **The trim misses 8 to 12 MHz in an end band locked far from vmid** (open). On the corner
  fits (runs/logic2/base_51b982c) band 0 locked at 0.30 V trims to 7.42 MHz at typ (code 34),
  7.76 MHz at slow (code 35) and 5.46 MHz at fast (code 39), and band 31 at 0.90 V to 33.07 MHz
  at slow (code 63). The model's own trim gives codes 40, 40, 55 and 37 there (9.8 to 10.2 MHz),
  so Gm has the range. The cause is the VCO's curve along the step's excursion, not how Gm and
  K_VCO share the loop gain. After the 52 ps step Gm's current through R lifts vctrl within five
  comparisons, and at equal loop gain Gm scales as 1 / K_VCO, so the lift grows where K_VCO is
  low. It is 0.16 V above 0.30 V in typ band 0 (code 40, 216 MHz/V) against 0.05 V in band 17
  (code 14, 693 MHz/V). Over that lift the loop runs on the curve's chord, 311 MHz/V (the fit's own
  secants are 198 MHz/V from 0.2 to 0.4 V and 514 MHz/V from 0.4 to 0.59 V), so the residual at
  the 10 MHz code reads 0.31 of the reference instead of 0.51 and the trim stops low. The chords
  at the other misses are 337 MHz/V (slow band 0, 280 at lock), 178 MHz/V (slow band 31, 319 at
  lock, the lift reaching 1.015 V past the table's last point) and 388 MHz/V (fast band 0, 107
  at lock), and the residuals read 0.40, 0.80 and -0.26. With each band's curve made straight at
  its lock slope the four residuals read 0.51, 0.51, 0.51 and 0.53, as the corner bands do
  (0.51 to 0.52). Gm's output range (vctrl peaks 0.43 to 1.015 V), the plant's clamp, the
  detector (0.35 to 0.40 V at the reference strobe) and Gm's compression play no part (model
  probes on the corner fits, runs/logic2). `tests/test_model.py` holds the mechanism on the
  test loop.

  The bend is the circuit's own. The VCO with its loads, run at 0.05 V steps
  (runs/logic2/vco_typ_b0, vco_slow_b0, vco_fast_b0, vco_slow_b31), rises 161 MHz/V from 0.25 to 0.35 V and 633 MHz/V
  from 0.40 to 0.45 V in typ band 0, and in slow band 31 it falls from 267 MHz/V (0.85 to
  0.95 V) to 77 MHz/V (1.00 to 1.05 V). The chords over the lifts are 424, 434, 146 and
  407 MHz/V at the four misses, so silicon would trim further off than the plant. The fit's
  five vctrl points also put the slope at these lock points 17 to 34 % above the runs (216
  against 161 MHz/V at typ band 0), which moves the bench's own bandwidth figures there.

  Nothing the logic drives moves the excursion off the curve. The step is one VCO cycle and is
  always late, so vctrl always rises, and the code, hold and hold_ref act through the loop gain
  or through what alpha is compared with. Three changes of the trim's sequence were tried on the
  model's plant (not in the RTL) at the four misses and the corners' own bands:

  1. Reference taken at strobe 4 (hold_ref later): 6.28, 6.68, 31.31 and 4.93 MHz, with the
     corner bands down to 7.40 to 7.75 MHz.
  2. Gm held for the first 8 comparisons after pol: 13.64, 17.20, 33.07 and 7.62 MHz, with the
     corner bands at 21.4 to 25.4 MHz.
  3. Two pol changes one comparison apart (104 ps): 6.69, 7.46, 33.07 and 4.35 MHz.

  No fixed alpha serves either. The codes that meet 8 to 12 MHz and 55 deg read residuals of 0.13
  to 0.48 (typ band 0), 0.30 to 0.54 (slow band 0), 0.78 to 0.83 (slow band 31) and -0.37 to
  0.00 (fast band 0), against 0.44 to 0.63 in all three corner bands. A smaller step would shrink
  the lift, but the specification fixes one VCO cycle, and even a quarter cycle leaves slow band
  31 at 12.23 MHz in the model. What remains is K_VCO along the curve near the ends of vctrl, a
  matter for the VCO and its fit, so the four misses stay listed (logic_bench in
  signoff/pending).

## Blocks bench
- **The detector path deck stopped on a failed measure after 35 minutes at typ**, so its figures
  could not feed the fit. Fix: the blocks bench takes the detector from a shorter deck
  (benches/detchar.sp: real rbuf and dspd, ideal phases, 13 timing levels, about 2.5 minutes).
- **With the real NOV the slave settled at 0.51 a period on va and not geometrically on vb**
  (NOV's double slave pulse). Retention is measured with ideal phases until the mended NOV is
  in every bench.
- **`alter ... dc = {vdd}` is not valid inside .control.** Fix: the bank bits are driven from an E
  source with a 0/1 selector.
- **ngspice repeats a breakpoint's time point**, and the crossing finder refuses time that does
  not increase. Fix: repeated points are dropped before crossings are read.
- **At slow the comparator's decision 4 ns after hold_ref falls was still wrong.** Fix: each case
  is read two strobes later, with the ramp widened to 0.35 to 0.15 of the step.
- **At fast dspd_step's operating point failed with KLU** (singular matrix in the bias cell's
  npn13G2). Fix: that deck uses the default solver.
- **The model's trim raised 'no gain crossover' where a band's K_VCO falls to 0 at 1.0 V (slow).**
  Fix: a code that never reaches unity gain counts as zero bandwidth.
- **The held va - vb at the end of the two held cycles read 162 ps (slow) and 74 ps (fast) for a
  25 ps start** that the comparison timing showed within 2 ps, and the fitted settling runs then
  locked at -38.5/-44.0 ps (slow) and -6.1/-4.8 ps (fast) of the held readings' zero, at 10.9 and
  36.1 ppm (CI run of 36277de). Cause, from the waveforms: p2a = d32 and not p1d is high twice in
  p1's low half; the second pulse ends only when the delayed p1d rises, so for a few tens of ps the
  master is tracking V_R while still joined to its slave, and va and vb dip each cycle (0.94 to
  0.71 V at slow). The held readings, the hold's end and the loop's average then disagree. Fix: a
  latch per slave phase, so p2a and p2b pulse once a period and end before their master opens
  (benches/nov.sp at three corners).
- **The typ loop started about 55 ps off instead of 25 ps** (CI run of 36277de): the first comparison
  after the release comes about 60 ps early of the steady train, and the reference was placed on
  it. The loop still locked (37.6 ppm, last 8 errors within 3.94 ps of the zero, 38.5 mW), but the
  bench stopped at its start check. Fix: the reference is placed on the steady comparisons (the
  second one on).
- **Standby drew 319.9 uA at typ** with no shunt: the dividers' preset level shifts draw about 50 uA
  each while held. Fix: the level shifts take their current from vbt, which the bias turns off
  in standby (the chain draws 0.02 uA at most at three corners, benches/divchain.sp).
- **Summing each bank bit's 1/f^2 missed band 31 by 29 to 44 MHz**, because of the coil's series
  loss. Fix: the bank's fit uses the tank's equation with (R/L)^2; on the vco bench's 32 bands
  at 0.2, 0.6 and 1.0 V at three corners the 9-band fit is within 2.8 MHz of every band.
- **A restart deck with a shorter start sampled one VCO cycle early** (at fast with a 2.5 ns ramp
  released 6.2 ns later; at typ and slow when released 2.8 ns after it). Something in the chain
  settles over about 10 ns after power-up. Fix: the 10 ns ramp with the release 2 ns after it.
- **The model took 693 MHz/V at the typ lock point, where the loop bench's own VCO runs give
  417 MHz/V** (the committed typ fit of 9a31a22 against hand run runs/lead/full). The varactor's
  slope has a flat step near vmid (band 0 at typ: about 640 MHz/V from 0.40 to 0.50 V, 440 and
  290 MHz/V over the next two 50 mV steps; runs/logic2/vco_typ_b0), which the 0.2 V axis of
  the shape bands smoothed over, so the logic's trim around the model chose code 12 for a loop
  whose K_VCO is 0.6 of the model's. Fix: the shape bands on a 0.05 V axis (17 points), which
  gives 438 MHz/V and code 23 at typ (runs/lead2/blocks_typ).
- **dspd_step moved two periods earlier read a 128 ps delay instead of 43 ps**, because the slaves
  start at 1.08 V from an operating point where both phases sit at half supply. Fix: the first
  step stays at 8 ns.
- **dspd_step at an 8 ps step read retention 2.3 % high** (0.2818 against 0.2755 at 4 ps). Fix:
  4 ps.
- **dspd_step stopped at slow at 32 ns** ("temperature limiting function received NaN", then
  timestep too small), with KLU and without. The bias cell holds the deck's only HBTs. Fix: the
  step down starts at 31.95 ns; the cure may belong in the bias cell.
- **KLU met a singular matrix** in dspd_step at slow and in gm_fit's DC sweeps at typ. Fix: KLU only
  in restart_first, where the figures are identical at typ and slow.
- **droop stopped at fast** on a singular matrix at the running VCO copy's node bb. Fix: a
  .nodeset on it; the figures are identical at typ and slow.
- **The 14.2 ns restart stop left only 49 ps after the first sample at slow.** Fix: 14.7 ns.

## Corner crossings
- **The bias cell's unit tail fell to 57.0 uA at slow_cold and rose to 152.6 uA at fast_hot**
  (99.6 uA at typ). Cause: the constant-gm core's current goes as 1/(mu Rs^2), and the signoff
  corners pair the effects so that they cancel (ss and wcs with heat, ff and bcs with cold). The
  crossings add them. Every HBT tail, the VCO's, obuf's and the dividers', is a copy of it. Open
  (crossing-bias): a reference that holds the tails needs a new bias core.
- **obuf gave 332.5 mVppd at slow_cold** against 400. Cause: the 57 uA unit tail, so obuf's 36
  units carry about 2.1 mA. Open (crossing-swing), with crossing-bias.
- **The vco bench stopped at its first time step at fast_hot** ("temperature limiting function
  received NaN", then timestep too small at the VCO's base-bias sink XQS). Cause: with the
  152.6 uA unit tail and vcc at 2.375 V, XQS sits at VCE 0.12 V at the operating point (its
  4 kohm collector resistor drops 1.1 V), and div1's tails at 0.02 to 0.04 V (its bias string's
  drops grow with the current). With XRSC at 2 kohm one point ran (band 0, 0.6 V: 18.67 GHz,
  834 mVppd), but div1's tails stayed saturated, so the cell was not changed. Open
  (crossing-vco-hot), with crossing-bias.
- **nov.sp, tspc.sp and dspd.sp failed at their operating point at slow_cold** (gmin and source
  stepping failed, every node NaN). Cause: the detector's sampled nodes are held only by switches
  that are off, and at ss and -40 C their leakage is too small for the solver. The same op
  converges at -20 C, with tt devices, or with `.options rshunt=1e12`. The three decks ran
  through with that shunt by hand. Open (crossing-op): the benches are not changed.
- **nov's master 1 sampling-edge gate skew is -6.32 ps at slow_cold** (limit 5 ps), from the
  hand run with the shunt, and at slow_bcs its slowest edge takes 55.85 ps against 50 ps, as at
  slow (BR-2). Open (crossing-nov).
- **divchain.sp stopped at 4.03 ns at 17 GHz at slow_cold** (timestep too small at div1's clock
  pair XQc2). Cause: the deck releases rst at 4 ns, 1 ns after its supply ramp, when the preset
  level shift's pr has reached only 1.01 V of its level about 0.3 V under vcc. With the release
  at 8 ns the chain divides 17 GHz. Open (crossing-divchain): the deck is not changed.
- **gm_sweep.sp at slow_cold reads compression of 8 to 532 % at six codes** and a 9.99 % step at
  code 58, and its hold sweep aborts on node vbm. Cause: 152 of its DC points need gmin and source
  stepping and several land on another state, as in gm-op. Open (crossing-gm).
- **lpf's preset did not settle within 1 mV by 6 us at slow_cold** (10 mV at 4.05 us, against 1.62
  us at typ). Likely cause, not traced to the device: the preset switch passes 0.6 V with 0.54 V of gate
  drive on its NMOS and 0.6 V on its PMOS, both near threshold at ss, -40 C and 1.14 V. Open
  (crossing-lpf).
