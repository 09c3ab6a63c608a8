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
