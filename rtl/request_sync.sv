// Host request into clk_log, held until the logic takes it.
module request_sync (
  input  logic pclk,
  input  logic rst_p_n,
  input  logic set,          // pclk, one cycle per write
  input  logic clk_log,
  input  logic rst_log_n,
  input  logic take,         // clk_log, one cycle while request is high
  output logic request       // clk_log
);

  logic pending;
  logic send;
  logic send_s;
  logic ack;
  logic ack_s;

  // HOST SIDE
  // A write while the last request is still on its way is kept and sent after it, so no write
  // is lost however close two of them come.
  always_ff @(posedge pclk or negedge rst_p_n)
    if (!rst_p_n) begin
      pending <= 1'b0;
      send    <= 1'b0;
    end else begin
      if (pending && send == ack_s) send <= ~send;
      pending <= set || (pending && send != ack_s);
    end

  sync_bit u_ack (.clk(pclk), .rst_n(rst_p_n), .d(ack), .q(ack_s));

  // LOGIC SIDE
  sync_bit u_send (.clk(clk_log), .rst_n(rst_log_n), .d(send), .q(send_s));

  always_ff @(posedge clk_log or negedge rst_log_n)
    if (!rst_log_n) ack <= 1'b0;
    else if (take)  ack <= send_s;

  assign request = send_s != ack;

endmodule
