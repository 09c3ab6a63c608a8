// Counts d32 periods through the gated /8 over a window of clk_log cycles.
module window_count #(
  parameter int COUNT_BITS = 12
) (
  input  logic                  clk_log,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  abort,
  input  logic [7:0]            cycles,
  input  logic                  cclk,
  input  logic [2:0]            q,
  output logic                  gate,
  output logic                  crst,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  localparam int EDGE_BITS = COUNT_BITS - 3;

  typedef enum logic [2:0] {IDLE, CLEAR, ARM, OPEN, DRAIN} state_t;

  state_t               state;
  logic [7:0]           left;
  logic [1:0]           drain;
  logic [EDGE_BITS-1:0] edges;
  logic [EDGE_BITS-1:0] edges_s;
  logic [2:0]           q_s;

  // CCLK EDGE COUNTER
  // crst clears it asynchronously. crst only moves while the gate is closed, when cclk has no
  // edges, so the clear needs no synchroniser (timing exception on crst to this counter).
  always_ff @(posedge cclk or posedge crst)
    if (crst) edges <= '0;
    else      edges <= edges + 1'b1;

  // READ SIDE
  // Counter and /8 state are static by the time they are read, two cycles after the gate
  // closes; each bit still passes a synchroniser.
  for (genvar i = 0; i < EDGE_BITS; i++) begin : g_edges
    sync_bit u_sync (.clk(clk_log), .rst_n(rst_n), .d(edges[i]), .q(edges_s[i]));
  end

  for (genvar i = 0; i < 3; i++) begin : g_state
    sync_bit u_sync (.clk(clk_log), .rst_n(rst_n), .d(q[i]), .q(q_s[i]));
  end

  // WINDOW
  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      gate  <= 1'b0;
      crst  <= 1'b1;
      done  <= 1'b0;
      left  <= '0;
      drain <= '0;
      count <= '0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;
        gate  <= 1'b0;
        crst  <= 1'b0;
      end else begin
        case (state)
          IDLE: begin
            crst <= 1'b0;
            if (start) begin
              crst  <= 1'b1;
              left  <= cycles;
              state <= CLEAR;
            end
          end

          CLEAR: begin
            crst  <= 1'b0;
            state <= ARM;
          end

          ARM: begin
            gate  <= 1'b1;
            state <= OPEN;
          end

          OPEN: begin
            if (left == 8'd1) begin
              gate  <= 1'b0;
              drain <= 2'd3;
              state <= DRAIN;
            end else begin
              left <= left - 1'b1;
            end
          end

          DRAIN: begin
            if (drain == 2'd0) begin
              // cclk is q2, so whole cycles are the rising edges less one while q2 is high
              count <= {edges_s, 3'b000} - COUNT_BITS'({q_s[2], 3'b000}) + COUNT_BITS'(q_s);
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              drain <= drain - 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end

endmodule
