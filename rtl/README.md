# Thelva logic (not built yet)

The logic is synthesisable SystemVerilog on clk_log (75 MHz, the reference divided by four), with
its register port on the host's pclk. It is not built yet; this is its description, which the RTL
will follow. The sequence and its budgets are the architecture's (Sequence); the rules below add
to it, from the cases of the second review of the plan.

## Blocks
- Start-up sequencer: power-up (bias settles, preset on, Gm on hold), band search, close, acquire,
  Gm trim, lock.
- Band search: binary over the 5-bit band code with vctrl preset to vmid and Gm on hold; counts
  cclk (the gated TSPC /8 of d32) over a window, reads the /8's state when the gate closes; after
  the fifth bit counts the neighbouring band and keeps the nearer; a code ending at 0 or 31 still
  off frequency sets band_oor.
- Gm trim: successive approximation of the 5-bit Gm code; each bit steps pol (one VCO cycle,
  52 ps), takes the comparator's reference from the first strobe after both slaves update and its
  residual two logic cycles after the step; decisions follow ref_sign; a bit whose reference is
  outside 0.5 to 1.5 of its expected value is repeated.
- Lock and loss-of-lock detection, the reference watchdog (wclk domain), the register block.

## Rules from the second review of the plan
- Codes are finished only when the whole cold start has ended: trim_done is cleared when a band
  search starts and set only when the trim's last bit is decided.
- Standby may arrive at any step. Wake restarts from the held codes without a search only when
  trim_done is set; otherwise wake runs the full cold start (search, close, acquire, trim, lock).
- The VCO drifts with temperature at a fixed band code. A band chosen at one temperature must
  stay in reach across the specified range, or the logic must move the band: when vctrl's window
  monitor or loss of lock shows the loop at the edge of its band, the logic re-runs the cold start
  (the measured drift and the chosen remedy are recorded with the VCO bench's results).
- Trim at the extremes: the trim must be decided with the loop locked anywhere in vctrl's range;
  the model limits Gm's output to its measured range and the trim is run at both extreme locked
  voltages.
