// Host register port on pclk.
module regs #(
  parameter int GM_BITS = 6
) (
  input  logic               pclk,
  input  logic               rst_n,
  input  logic [3:0]         addr,
  input  logic [7:0]         wdata,
  input  logic               we,
  output logic [7:0]         rdata,

  input  logic [4:0]         band,       // clk_log
  input  logic [GM_BITS-1:0] gm_code,    // clk_log
  input  logic [4:0]         status,     // clk_log: trim_done, band_oor, ref_lost, lol, locked
  input  logic [3:0]         step,       // clk_log
  input  logic               lost,       // pclk, from the watchdog

  output logic               no_rerun,
  output logic               restart_set,
  output logic               clear_set
);

  localparam int WIDTH = 5 + GM_BITS + 5 + 4;

  logic [WIDTH-1:0] raw;
  logic [WIDTH-1:0] synced;
  logic [WIDTH-1:0] previous;
  logic [WIDTH-1:0] shadow;
  logic [7:0]       status_read;

  logic [4:0]         band_r;
  logic [GM_BITS-1:0] gm_r;
  logic [4:0]         status_r;
  logic [3:0]         step_r;

  // INTO PCLK
  // The codes are several bits wide and move only at sequence steps, so a synced word is taken
  // only when two successive samples agree.
  assign raw = {band, gm_code, status, step};

  for (genvar i = 0; i < WIDTH; i++) begin : g_sync
    sync_bit u_sync (.clk(pclk), .rst_n(rst_n), .d(raw[i]), .q(synced[i]));
  end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      shadow   <= '0;
    end else begin
      previous <= synced;
      if (synced == previous) shadow <= synced;
    end

  assign {band_r, gm_r, status_r, step_r} = shadow;

  // CONTROL
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n)                     no_rerun <= 1'b0;
    else if (we && addr == 4'h3)    no_rerun <= wdata[0];

  assign restart_set = we && addr == 4'h3 && wdata[1];
  assign clear_set   = we && addr == 4'h3 && wdata[2];

  // READ
  // With the reference lost, clk_log stops, so ref_lost and lol also come straight from the
  // watchdog.
  assign status_read = {3'b000, status_r[4:3], status_r[2] | lost, status_r[1] | lost,
                        status_r[0] & ~lost};

  always_comb begin
    rdata = 8'h00;
    case (addr)
      4'h0: rdata = {3'b000, band_r};
      4'h1: rdata = 8'(gm_r);
      4'h2: rdata = status_read;
      4'h3: rdata = {7'b0000000, no_rerun};
      4'h4: rdata = {4'h0, step_r};
      default: rdata = 8'h00;
    endcase
  end

endmodule
