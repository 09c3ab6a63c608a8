// Thelva logic: sequencer, counters, watchdog and host registers.
module thelva_logic #(
  parameter int GM_BITS = 6
) (
  input  logic               por_n,
  input  logic               clk_log,
  input  logic               pclk,

  // pins of the loop
  input  logic               cclk,
  input  logic [2:0]         q,
  input  logic               cmpo,
  input  logic               ref_sign,
  output logic [4:0]         band,
  output logic [GM_BITS-1:0] gm_code,
  output logic               pdc,
  output logic               pdr,
  output logic               rst,
  output logic               rel,
  output logic               hold,
  output logic               preset,
  output logic               pol,
  output logic               gate,
  output logic               crst,
  output logic               requal,
  output logic               hold_ref,

  // host
  input  logic               standby,
  input  logic [3:0]         addr,
  input  logic [7:0]         wdata,
  input  logic               we,
  output logic [7:0]         rdata
);

  logic rst_log_n, rst_p_n;

  logic standby_s, cmpo_s, ref_sign_s, no_rerun_s;
  logic lost_s, lost_last;
  logic restart_request, clear_request, restart_take;

  logic        count_start, count_abort, count_done;
  logic [7:0]  count_cycles;
  logic [11:0] count;

  logic hold_request, div_rst, pdr_request;
  logic locked, lol, ref_lost, band_oor, trim_done;
  logic [3:0] step;

  logic lost, lost_toggle;
  logic no_rerun, restart_set, clear_set;

  // RESETS
  reset_sync u_rst_log (.clk(clk_log), .por_n(por_n), .rst_n(rst_log_n));
  reset_sync u_rst_p   (.clk(pclk),    .por_n(por_n), .rst_n(rst_p_n));

  // INTO CLK_LOG
  sync_bit u_standby  (.clk(clk_log), .rst_n(rst_log_n), .d(standby),        .q(standby_s));
  sync_bit u_cmpo     (.clk(clk_log), .rst_n(rst_log_n), .d(cmpo),           .q(cmpo_s));
  sync_bit u_ref_sign (.clk(clk_log), .rst_n(rst_log_n), .d(ref_sign),       .q(ref_sign_s));
  sync_bit u_no_rerun (.clk(clk_log), .rst_n(rst_log_n), .d(no_rerun),       .q(no_rerun_s));
  sync_bit u_lost     (.clk(clk_log), .rst_n(rst_log_n), .d(lost_toggle),    .q(lost_s));

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) lost_last <= 1'b0;
    else            lost_last <= lost_s;

  // HOST REQUESTS
  // A restart waits while the standby pin is high and is taken at the wake; a clear is taken at
  // once.
  assign restart_take = restart_request & ~standby_s;

  request_sync u_restart (
    .pclk(pclk), .rst_p_n(rst_p_n), .set(restart_set),
    .clk_log(clk_log), .rst_log_n(rst_log_n), .take(restart_take), .request(restart_request)
  );

  request_sync u_clear (
    .pclk(pclk), .rst_p_n(rst_p_n), .set(clear_set),
    .clk_log(clk_log), .rst_log_n(rst_log_n), .take(clear_request), .request(clear_request)
  );

  // BLOCKS
  sequencer #(.GM_BITS(GM_BITS)) u_sequencer (
    .clk_log(clk_log), .rst_n(rst_log_n),
    .standby(standby_s), .cmpo(cmpo_s), .ref_sign(ref_sign_s),
    .ref_event(lost_s ^ lost_last), .no_rerun(no_rerun_s),
    .restart(restart_take), .clear(clear_request),
    .count_start(count_start), .count_abort(count_abort), .count_cycles(count_cycles),
    .count_done(count_done), .count(count),
    .band(band), .gm_code(gm_code), .pdc(pdc), .pdr_request(pdr_request), .div_rst(div_rst),
    .rel(rel), .hold(hold_request), .preset(preset), .pol(pol), .hold_ref(hold_ref),
    .locked(locked), .lol(lol), .ref_lost(ref_lost), .band_oor(band_oor),
    .trim_done(trim_done), .step(step)
  );

  window_count u_count (
    .clk_log(clk_log), .rst_n(rst_log_n), .start(count_start), .abort(count_abort),
    .cycles(count_cycles), .cclk(cclk), .q(q), .gate(gate), .crst(crst), .done(count_done),
    .count(count)
  );

  watchdog u_watchdog (
    .clk_log(clk_log), .rst_log_n(rst_log_n), .pclk(pclk), .rst_p_n(rst_p_n), .pause(pdr),
    .lost(lost), .lost_toggle(lost_toggle), .requal(requal)
  );

  regs #(.GM_BITS(GM_BITS)) u_regs (
    .pclk(pclk), .rst_n(rst_p_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .band(band), .gm_code(gm_code),
    .status({trim_done, band_oor, ref_lost, lol, locked}), .step(step), .lost(lost),
    .no_rerun(no_rerun), .restart_set(restart_set), .clear_set(clear_set)
  );

  // PINS
  // The watchdog holds Gm by itself, because clk_log has stopped when it fires. The standby pin
  // clears pdr at once on wake, because clk_log only returns once rbuf runs again.
  assign hold = hold_request | lost;
  assign pdr  = standby & pdr_request;
  assign rst  = div_rst;

endmodule
