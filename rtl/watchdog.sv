// Reference watchdog: the host clock checks that clk_log runs whenever it should.
module watchdog #(
  parameter logic [6:0] MISS_LIMIT  = 7'd4,    // pclk periods with no clk_log edge, running
  parameter logic [6:0] START_LIMIT = 7'd64,   // the same while clk_log is due to start
  parameter logic [3:0] SEEN_LIMIT  = 4'd8,    // clk_log edges that clear a loss
  parameter logic [2:0] REQUAL_CYCLES = 3'd4
) (
  input  logic clk_log,
  input  logic rst_log_n,
  input  logic pclk,
  input  logic rst_p_n,
  input  logic pause,        // pdr: clk_log stopped on purpose
  output logic lost,
  output logic lost_toggle,
  output logic requal
);

  logic [2:0] binary;
  logic [2:0] gray;
  logic [2:0] gray_s;
  logic [2:0] gray_last;
  logic       pause_s;
  logic       changed;
  logic       starting;
  logic [6:0] quiet;
  logic [6:0] limit;
  logic [3:0] seen;
  logic [2:0] requal_left;

  // GRAY COUNT ON CLK_LOG
  // One bit moves per clk_log cycle, so every pclk sample is a valid count whatever the ratio of
  // the two clocks.
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  for (genvar i = 0; i < 3; i++) begin : g_gray
    sync_bit u_sync (.clk(pclk), .rst_n(rst_p_n), .d(gray[i]), .q(gray_s[i]));
  end

  sync_bit u_pause (.clk(pclk), .rst_n(rst_p_n), .d(pause), .q(pause_s));

  // MISSING EDGES
  // After reset, standby or a loss, clk_log only returns once rbuf has started and ckdiv has
  // passed its 16 clean edges, so the first edge is given the longer limit.
  assign changed = gray_s != gray_last;
  assign limit   = starting ? START_LIMIT : MISS_LIMIT;

  always_ff @(posedge pclk or negedge rst_p_n)
    if (!rst_p_n) begin
      gray_last   <= '0;
      starting    <= 1'b1;
      quiet       <= '0;
      seen        <= '0;
      lost        <= 1'b0;
      lost_toggle <= 1'b0;
      requal      <= 1'b0;
      requal_left <= '0;
    end else begin
      gray_last <= gray_s;

      // The requal countdown comes ahead of the loss below, so a new loss wins and starts it.
      if (requal_left != '0) requal_left <= requal_left - 1'b1;
      else                   requal      <= 1'b0;

      if (pause_s) begin
        quiet    <= '0;
        starting <= 1'b1;
      end else if (changed) begin
        quiet    <= '0;
        starting <= 1'b0;
        if (lost && seen != SEEN_LIMIT) seen <= seen + 1'b1;
      end else if (quiet != limit) begin
        quiet <= quiet + 1'b1;
      end

      if (!lost && !pause_s && !changed && quiet == limit - 1'b1) begin
        lost        <= 1'b1;
        lost_toggle <= ~lost_toggle;
        starting    <= 1'b1;
        seen        <= '0;
        requal      <= 1'b1;
        requal_left <= REQUAL_CYCLES;
      end else if (lost && !changed && quiet == MISS_LIMIT - 1'b1) begin
        seen <= '0;
      end else if (lost && seen == SEEN_LIMIT) begin
        lost <= 1'b0;
      end
    end

endmodule
