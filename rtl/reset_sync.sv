// Reset for one clock domain, asserted at once and released on that clock.
module reset_sync (
  input  logic clk,
  input  logic por_n,
  output logic rst_n
);

  logic meta;

  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end

endmodule
