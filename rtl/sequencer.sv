// Start-up sequencer: band search, close, acquire, Gm trim, lock, standby and wake.
module sequencer #(
  parameter int          GM_BITS         = 6,
  parameter logic [7:0]  POWERUP_CYCLES  = 8'd75,   // 1 us
  parameter logic [7:0]  BAND_SETTLE     = 8'd8,    // 100 ns
  parameter logic [7:0]  COARSE_CYCLES   = 8'd75,   // 1 us, band bits and acquire
  parameter logic [7:0]  FINE_CYCLES     = 8'd188,  // 2.5 us, the result and its neighbour
  parameter logic [7:0]  LOCK_CYCLES     = 8'd150,  // 2 us
  parameter logic [7:0]  PRESET_CYCLES   = 8'd75,   // vctrl back to vmid before the other band
  parameter logic [7:0]  TRIM_SETTLE     = 8'd60,   // 0.8 us
  parameter logic [7:0]  WAKE_CYCLES     = 8'd12,   // 150 ns for the VCO
  // The loop acquires within 0.57 us of the close, so the second window is the first to start
  // after acquisition. A longer time-out would put the other band's lock past 30 us.
  parameter logic [2:0]  ACQUIRE_WINDOWS = 3'd2,    // 2 us time-out
  parameter logic [3:0]  LOCK_WINDOWS    = 4'd8
) (
  input  logic               clk_log,
  input  logic               rst_n,

  input  logic               standby,        // synchronised
  input  logic               cmpo,           // synchronised
  input  logic               ref_sign,       // synchronised
  input  logic               ref_event,      // one cycle, watchdog saw clk_log stop
  input  logic               no_rerun,       // synchronised
  input  logic               restart,        // host request, taken in this cycle
  input  logic               clear,          // host request, taken in this cycle

  output logic               count_start,
  output logic               count_abort,
  output logic [7:0]         count_cycles,
  input  logic               count_done,
  input  logic [11:0]        count,

  output logic [4:0]         band,
  output logic [GM_BITS-1:0] gm_code,
  output logic               pdc,
  output logic               pdr_request,
  output logic               div_rst,
  output logic               rel,
  output logic               hold,
  output logic               preset,
  output logic               pol,
  output logic               hold_ref,

  output logic               locked,
  output logic               lol,
  output logic               ref_lost,
  output logic               band_oor,
  output logic               trim_done,
  output logic [3:0]         step
);

  localparam logic [GM_BITS-1:0] GM_ACQUIRE = GM_BITS'(1) << (GM_BITS - 1);

  typedef enum logic [4:0] {
    S_POWERUP,
    S_SEARCH_SET, S_SEARCH_SETTLE, S_SEARCH_COUNT,
    S_RESULT_SETTLE, S_RESULT_COUNT, S_NEIGHBOUR_SETTLE, S_NEIGHBOUR_COUNT,
    S_OOR,
    S_CLOSE_PRESET, S_CLOSE_ON, S_ACQUIRE, S_REPRESET,
    S_TRIM_SET, S_TRIM_SETTLE, S_TRIM_WAIT, S_TRIM_DECIDE,
    S_LOCK, S_TRACK, S_LOL_WAIT, S_HALT,
    S_STANDBY_PRESET, S_STANDBY_PD, S_STANDBY_RBUF, S_STANDBY_WAIT,
    S_WAKE_PD, S_WAKE_ON,
    S_RECOVER
  } state_t;

  state_t state;

  logic [7:0]         timer;
  logic [2:0]         search_bit;
  logic [4:0]         code;
  logic [4:0]         trial;
  logic [4:0]         measured_band;
  logic signed [13:0] measured_error;
  logic [4:0]         other_band;
  logic [4:0]         alt_band;
  logic               alt_used;
  logic               end_outside;
  logic               rerun_used;
  logic [2:0]         acquire_windows;
  logic [3:0]         windows;
  logic [1:0]         good;
  logic               bad;
  logic signed [14:0] drift;
  logic [2:0]         trim_bit;
  logic               sign_known;
  logic               expected_sign;
  logic               repeated;

  logic signed [13:0] error;
  logic [12:0]        error_size;
  logic [12:0]        measured_size;
  logic signed [14:0] drift_next;
  logic               drift_off;
  logic               in_standby;

  // WINDOW ERROR
  assign error         = $signed({2'b00, count}) - $signed({3'b000, count_cycles, 3'b000});
  assign error_size    = error[13] ? 13'(-error) : 13'(error);
  assign measured_size = measured_error[13] ? 13'(-measured_error) : 13'(measured_error);

  // The windows of the lock step abut in d32 periods, because each gap is a whole number of
  // clk_log cycles. Their summed error therefore stays within 1 in lock however long it runs,
  // while a loop that slips cycles walks away from 0.
  assign drift_next = drift + $signed({error[13], error});
  assign drift_off  = drift_next > 15'sd1 || drift_next < -15'sd1;

  assign in_standby = state == S_STANDBY_PRESET || state == S_STANDBY_PD ||
                      state == S_STANDBY_RBUF || state == S_STANDBY_WAIT;

  // SEQUENCE
  always_ff @(posedge clk_log or negedge rst_n)
    if (!rst_n) begin
      state           <= S_POWERUP;
      timer           <= POWERUP_CYCLES;
      search_bit      <= 3'd4;
      code            <= '0;
      trial           <= '0;
      measured_band   <= '0;
      measured_error  <= '0;
      other_band      <= '0;
      alt_band        <= '0;
      alt_used        <= 1'b0;
      end_outside     <= 1'b0;
      rerun_used      <= 1'b0;
      acquire_windows <= '0;
      windows         <= '0;
      good            <= '0;
      bad             <= 1'b0;
      drift           <= '0;
      trim_bit        <= '0;
      sign_known      <= 1'b0;
      expected_sign   <= 1'b0;
      repeated        <= 1'b0;
      count_start     <= 1'b0;
      count_abort     <= 1'b0;
      count_cycles    <= COARSE_CYCLES;
      band            <= '0;
      gm_code         <= GM_ACQUIRE;
      pdc             <= 1'b0;
      pdr_request     <= 1'b0;
      div_rst         <= 1'b1;
      rel             <= 1'b0;
      hold            <= 1'b1;
      preset          <= 1'b1;
      pol             <= 1'b0;
      hold_ref        <= 1'b1;
      locked          <= 1'b0;
      lol             <= 1'b0;
      ref_lost        <= 1'b0;
      band_oor        <= 1'b0;
      trim_done       <= 1'b0;
    end else begin
      count_start <= 1'b0;
      count_abort <= 1'b0;
      if (timer != 8'd0) timer <= timer - 1'b1;

      // FLAGS
      // A flag that is set and cleared in the same cycle stays set: the clears come first, and
      // every set below them (a reference loss here, a loss of lock in the steps) wins.
      if (clear || restart) begin
        lol      <= 1'b0;
        ref_lost <= 1'b0;
      end

      if (ref_event) begin
        ref_lost <= 1'b1;
        lol      <= 1'b1;
        locked   <= 1'b0;
      end

      // STEP REQUESTS
      // Standby first, then a host restart, then a reference loss; each leaves any step. A
      // restart is not taken while the standby pin is high, so it waits for the wake.
      if (standby && !in_standby) begin
        count_abort <= 1'b1;
        hold        <= 1'b1;
        hold_ref    <= 1'b1;
        locked      <= 1'b0;
        state       <= S_STANDBY_PRESET;
      end else if (restart) begin
        rerun_used <= 1'b0;
        cold_start();
      end else if (ref_event && !in_standby) begin
        count_abort <= 1'b1;
        hold        <= 1'b1;
        hold_ref    <= 1'b1;
        div_rst     <= 1'b1;
        rel         <= 1'b0;
        timer       <= 8'd4;
        state       <= S_RECOVER;
      end else begin
        case (state)
          // POWER-UP
          S_POWERUP:
            if (timer == 8'd0) begin
              trim_done  <= 1'b0;
              band_oor   <= 1'b0;
              alt_used   <= 1'b0;
              code       <= '0;
              search_bit <= 3'd4;
              div_rst    <= 1'b0;
              state      <= S_SEARCH_SET;
            end

          // BAND SEARCH
          S_SEARCH_SET: begin
            trial <= code | (5'd1 << search_bit);
            band  <= code | (5'd1 << search_bit);
            timer <= BAND_SETTLE;
            state <= S_SEARCH_SETTLE;
          end

          S_SEARCH_SETTLE:
            if (timer == 8'd0) begin
              window(COARSE_CYCLES);
              state <= S_SEARCH_COUNT;
            end

          // A bit stays when the count is not above target. A band can therefore be kept when it
          // runs up to one coarse count fast, and the result is checked in the fine window.
          S_SEARCH_COUNT:
            if (count_done) begin
              if (error <= 0) code <= trial;

              if (search_bit != 3'd0) begin
                search_bit <= search_bit - 1'b1;
                state      <= S_SEARCH_SET;
              end else begin
                measured_band <= (error <= 0) ? trial : code;
                band          <= (error <= 0) ? trial : code;
                timer         <= BAND_SETTLE;
                state         <= S_RESULT_SETTLE;
              end
            end

          S_RESULT_SETTLE:
            if (timer == 8'd0) begin
              window(FINE_CYCLES);
              state <= S_RESULT_COUNT;
            end

          // NEIGHBOUR CHECK
          // The result's own count tells on which side of the target it lies. The neighbour on
          // that side is counted too; the one on the other side runs farther from the target,
          // since the frequency rises with the code.
          S_RESULT_COUNT:
            if (count_done) begin
              measured_error <= error;
              if (error == 0) begin
                alt_band <= (measured_band == 5'd31) ? 5'd30 : measured_band + 1'b1;
                finish_search(measured_band, 1'b0);
              end else if (error > 0 && measured_band == 5'd0) begin
                alt_band <= 5'd1;
                finish_search(5'd0, 1'b1);
              end else if (error < 0 && measured_band == 5'd31) begin
                alt_band <= 5'd30;
                finish_search(5'd31, 1'b1);
              end else begin
                other_band <= (error > 0) ? measured_band - 1'b1 : measured_band + 1'b1;
                band       <= (error > 0) ? measured_band - 1'b1 : measured_band + 1'b1;
                timer      <= BAND_SETTLE;
                state      <= S_NEIGHBOUR_SETTLE;
              end
            end

          S_NEIGHBOUR_SETTLE:
            if (timer == 8'd0) begin
              window(FINE_CYCLES);
              state <= S_NEIGHBOUR_COUNT;
            end

          S_NEIGHBOUR_COUNT:
            if (count_done) begin
              if (error_size < measured_size) begin
                alt_band <= measured_band;
                finish_search(other_band, (other_band == 5'd0 && error > 0) ||
                                          (other_band == 5'd31 && error < 0));
              end else begin
                alt_band <= other_band;
                finish_search(measured_band, 1'b0);
              end
            end

          S_OOR: ;

          // CLOSE AND ACQUIRE
          S_CLOSE_PRESET:
            if (timer == 8'd0) begin
              div_rst <= 1'b0;
              rel     <= 1'b1;
              state   <= S_CLOSE_ON;
            end

          S_CLOSE_ON: begin
            preset          <= 1'b0;
            hold            <= 1'b0;
            acquire_windows <= '0;
            window(COARSE_CYCLES);
            state           <= S_ACQUIRE;
          end

          S_ACQUIRE:
            if (count_done) begin
              if (error_size <= 13'd1) begin
                trim_bit   <= 3'(GM_BITS - 1);
                gm_code    <= GM_ACQUIRE;
                trim_done  <= 1'b0;
                sign_known <= 1'b0;
                repeated   <= 1'b0;
                state      <= S_TRIM_SET;
              end else if (acquire_windows == ACQUIRE_WINDOWS - 1'b1) begin
                if (end_outside) begin
                  // An end band on the far side of the target that cannot pull in: no band can.
                  band_oor <= 1'b1;
                  preset   <= 1'b1;
                  hold     <= 1'b1;
                  div_rst  <= 1'b1;
                  rel      <= 1'b0;
                  state    <= S_OOR;
                end else if (!alt_used) begin
                  alt_used    <= 1'b1;
                  end_outside <= 1'b0;
                  band        <= alt_band;
                  preset      <= 1'b1;
                  hold        <= 1'b1;
                  div_rst     <= 1'b1;
                  rel         <= 1'b0;
                  timer       <= PRESET_CYCLES;
                  state       <= S_REPRESET;
                end else begin
                  loss_of_lock();
                end
              end else begin
                acquire_windows <= acquire_windows + 1'b1;
                window(COARSE_CYCLES);
              end
            end

          S_REPRESET:
            if (timer == 8'd0) begin
              timer <= 8'd4;
              state <= S_CLOSE_PRESET;
            end

          // GM TRIM
          S_TRIM_SET: begin
            gm_code  <= gm_code | (GM_BITS'(1) << trim_bit);
            hold_ref <= 1'b1;
            timer    <= TRIM_SETTLE;
            state    <= S_TRIM_SETTLE;
          end

          // pol and hold_ref leave on the same edge: the comparator takes both on the same strobe,
          // so its reference and residual strobes are counted from the step.
          S_TRIM_SETTLE:
            if (timer == 8'd0) begin
              pol      <= ~pol;
              hold_ref <= 1'b0;
              timer    <= 8'd3;
              state    <= S_TRIM_WAIT;
            end

          // hold_ref rises exactly two cycles after pol: the comparator keeps the decision of its
          // last strobe before it on cmpo. cmpo is taken as it stands three cycles after pol.
          S_TRIM_WAIT: begin
            if (timer == 8'd2) hold_ref <= 1'b1;
            if (timer == 8'd0) state <= S_TRIM_DECIDE;
          end

          S_TRIM_DECIDE: begin
            if (sign_known && ref_sign != expected_sign && !repeated) begin
              // A reference of the other sign is taken again once; if it repeats, it stands.
              repeated <= 1'b1;
              state    <= S_TRIM_SET;
            end else begin
              sign_known    <= 1'b1;
              expected_sign <= ref_sign;
              repeated      <= 1'b0;
              if (!cmpo) gm_code[trim_bit] <= 1'b0;
              if (trim_bit == 3'd0) begin
                trim_done <= 1'b1;
                lock_start();
              end else begin
                trim_bit <= trim_bit - 1'b1;
                state    <= S_TRIM_SET;
              end
            end
          end

          // LOCK AND LOSS OF LOCK
          S_LOCK:
            if (count_done) begin
              windows <= windows + 1'b1;
              if (!drift_off) begin
                drift <= drift_next;
                bad   <= 1'b0;
                if (good == 2'd2) begin
                  locked <= 1'b1;
                  state  <= S_TRACK;
                end else begin
                  good <= good + 1'b1;
                end
                window(LOCK_CYCLES);
              end else if (bad || windows == LOCK_WINDOWS - 1'b1) begin
                loss_of_lock();
              end else begin
                drift <= '0;
                good  <= '0;
                bad   <= 1'b1;
                window(LOCK_CYCLES);
              end
            end

          S_TRACK:
            if (count_done) begin
              drift <= drift_next;
              if (drift_off) loss_of_lock();
              else           window(LOCK_CYCLES);
            end

          S_LOL_WAIT:
            // A reference loss also stops the windows; it is told apart here before a re-run.
            if (timer == 8'd0) begin
              if (!no_rerun && !rerun_used) begin
                rerun_used <= 1'b1;
                cold_start();
              end else begin
                state <= S_HALT;
              end
            end

          S_HALT: ;

          // STANDBY
          S_STANDBY_PRESET: begin
            div_rst <= 1'b1;
            rel     <= 1'b0;
            state   <= S_STANDBY_PD;
          end

          S_STANDBY_PD: begin
            pdc   <= 1'b1;
            state <= S_STANDBY_RBUF;
          end

          S_STANDBY_RBUF: begin
            pdr_request <= 1'b1;
            state       <= S_STANDBY_WAIT;
          end

          S_STANDBY_WAIT:
            if (!standby) begin
              pdr_request <= 1'b0;
              pdc         <= 1'b0;
              timer       <= WAKE_CYCLES;
              state       <= S_WAKE_PD;
            end

          // WAKE AND REFERENCE RECOVERY
          S_WAKE_PD, S_RECOVER:
            if (timer == 8'd0) begin
              if (trim_done) begin
                div_rst <= 1'b0;
                rel     <= 1'b1;
                state   <= S_WAKE_ON;
              end else begin
                cold_start();
              end
            end

          S_WAKE_ON: begin
            hold <= 1'b0;
            lock_start();
          end

          default: cold_start();
        endcase
      end
    end

  // STEPS
  task automatic window(input logic [7:0] cycles);
    count_cycles <= cycles;
    count_start  <= 1'b1;
  endtask

  task automatic cold_start();
    count_abort <= 1'b1;
    pdc         <= 1'b0;
    pdr_request <= 1'b0;
    preset      <= 1'b1;
    hold        <= 1'b1;
    div_rst     <= 1'b1;
    rel         <= 1'b0;
    hold_ref    <= 1'b1;
    locked      <= 1'b0;
    gm_code     <= GM_ACQUIRE;
    trim_done   <= 1'b0;
    timer       <= POWERUP_CYCLES;
    state       <= S_POWERUP;
  endtask

  task automatic finish_search(input logic [4:0] chosen, input logic outside);
    band        <= chosen;
    end_outside <= outside;
    div_rst     <= 1'b1;
    rel         <= 1'b0;
    timer       <= 8'd4;
    state       <= S_CLOSE_PRESET;
  endtask

  task automatic lock_start();
    good    <= '0;
    bad     <= 1'b0;
    drift   <= '0;
    windows <= '0;
    window(LOCK_CYCLES);
    state   <= S_LOCK;
  endtask

  task automatic loss_of_lock();
    lol    <= 1'b1;
    locked <= 1'b0;
    timer  <= 8'd8;
    state  <= S_LOL_WAIT;
  endtask

  always_comb
    case (state)
      S_POWERUP:                                  step = 4'd1;
      S_SEARCH_SET, S_SEARCH_SETTLE, S_SEARCH_COUNT, S_RESULT_SETTLE,
      S_RESULT_COUNT, S_NEIGHBOUR_SETTLE,
      S_NEIGHBOUR_COUNT:                          step = 4'd2;
      S_CLOSE_PRESET, S_CLOSE_ON, S_REPRESET:     step = 4'd3;
      S_ACQUIRE:                                  step = 4'd4;
      S_TRIM_SET, S_TRIM_SETTLE, S_TRIM_WAIT,
      S_TRIM_DECIDE:                              step = 4'd5;
      S_LOCK:                                     step = 4'd6;
      S_TRACK:                                    step = 4'd7;
      S_LOL_WAIT, S_HALT:                         step = 4'd8;
      S_OOR:                                      step = 4'd9;
      S_STANDBY_PRESET, S_STANDBY_PD, S_STANDBY_RBUF,
      S_STANDBY_WAIT:                             step = 4'd10;
      S_WAKE_PD, S_WAKE_ON:                       step = 4'd11;
      S_RECOVER:                                  step = 4'd12;
      default:                                    step = 4'd0;
    endcase

endmodule
