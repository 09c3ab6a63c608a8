// Reference watchdog: wclk checks that clk_log still runs.
module watchdog (
  input  logic clk_log,
  input  logic rst_log_n,
  input  logic wclk,
  input  logic rst_w_n,
  output logic lost,
  output logic lost_toggle,
  output logic requal
);

  localparam logic [2:0] MISS_LIMIT = 3'd4;
  localparam logic [3:0] SEEN_LIMIT = 4'd8;
  localparam logic [2:0] REQUAL_CYCLES = 3'd4;

  logic [2:0] binary;
  logic [2:0] gray;
  logic [2:0] gray_s;
  logic [2:0] gray_last;
  logic [2:0] miss;
  logic [3:0] seen;
  logic [2:0] requal_left;

  // GRAY COUNT ON CLK_LOG
  // wclk and clk_log both run near 75 MHz, so a single toggle could read as no edge; one Gray
  // step a cycle keeps every sample a valid count.
  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  for (genvar i = 0; i < 3; i++) begin : g_gray
    sync_bit u_sync (.clk(wclk), .rst_n(rst_w_n), .d(gray[i]), .q(gray_s[i]));
  end

  // MISSING EDGES
  always_ff @(posedge wclk or negedge rst_w_n)
    if (!rst_w_n) begin
      gray_last   <= '0;
      miss        <= '0;
      seen        <= '0;
      lost        <= 1'b0;
      lost_toggle <= 1'b0;
      requal      <= 1'b0;
      requal_left <= '0;
    end else begin
      gray_last <= gray_s;

      if (gray_s != gray_last) begin
        miss <= '0;
        if (seen != SEEN_LIMIT) seen <= seen + 1'b1;
      end else begin
        seen <= '0;
        if (miss != MISS_LIMIT) miss <= miss + 1'b1;
      end

      if (!lost && gray_s == gray_last && miss == MISS_LIMIT - 1'b1) begin
        lost        <= 1'b1;
        lost_toggle <= ~lost_toggle;
        requal      <= 1'b1;
        requal_left <= REQUAL_CYCLES;
      end else if (lost && seen == SEEN_LIMIT) begin
        lost <= 1'b0;
      end

      if (requal_left != '0) requal_left <= requal_left - 1'b1;
      else                   requal      <= 1'b0;
    end

endmodule
