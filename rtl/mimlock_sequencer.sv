// Start-up sequencer

module mimlock_sequencer (
  input  logic       clk_ctl,
  input  logic       rst_ctl_n,

  input  logic       run,
  input  logic       force_codes,
  input  logic       restart,
  input  logic [3:0] force_band,
  input  logic [2:0] force_tail,
  input  logic [1:0] lock_tolerance,
  input  logic [3:0] band_limit,

  input  logic       ldo_ok,
  input  logic       amp_ok,
  input  logic       ref_lost,
  input  logic       heartbeat,

  output logic       window_start,
  output logic       window_abort,
  input  logic       window_busy,
  input  logic       window_done,
  input  logic [7:0] window_count,

  output logic       detect_clear,
  input  logic       pair_near,
  input  logic [7:0] near_run,
  input  logic [2:0] miss_run,

  output logic [3:0] state,
  output logic [3:0] band,
  output logic [2:0] tail,
  output logic       en,
  output logic       en_div,
  output logic       preset,
  output logic       en_fll,
  output logic       en_ss,
  output logic       en_out,
  output logic       locked,
  output logic       cal_fail,
  output logic       retried,
  output logic       codes_done,
  output logic [7:0] last_count
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] LDO_WAIT = 4'd1;
  localparam logic [3:0] BAND_SEARCH = 4'd2;
  localparam logic [3:0] AMP_TRIM = 4'd3;
  localparam logic [3:0] BAND_CHECK = 4'd4;
  localparam logic [3:0] FLL_ACQ = 4'd5;
  localparam logic [3:0] HANDOVER = 4'd6;
  localparam logic [3:0] LOCK_WAIT = 4'd7;
  localparam logic [3:0] LOCKED = 4'd8;
  localparam logic [3:0] CAL_FAIL = 4'd9;
  localparam logic [3:0] HOLD = 4'd10;

  localparam logic [7:0] TARGET = 8'd128;
  localparam int LDO_SETTLE = 32;
  localparam int HEARTBEAT_WAIT = 256;
  localparam int TRIAL_SETTLE = 4;
  localparam int TRIM_SETTLE = 16;
  localparam int RESTART_SETTLE = 50;
  localparam int ACQUIRE_TIMEOUT = 500;
  localparam int FLL_NEAR = 128;
  localparam int LOCK_NEAR = 64;
  localparam int MISS_LIMIT = 4;
  localparam int CHECK_WINDOWS = 4;

  logic [3:0] state_last;
  logic entering;
  logic [9:0] timer;
  logic [1:0] step;
  logic [1:0] bit_index;
  logic [1:0] beats;
  logic [1:0] checks;
  logic [3:0] search_code, best_band;
  logic [7:0] best_error;
  logic [2:0] tail_kept;
  logic leaving, stopping, trimmed;

  assign entering = state != state_last;
  assign detect_clear = entering;
  assign window_abort = entering;

  // Count error of the last window
  logic [7:0] error;
  logic fast, within_tolerance, within_limit;
  assign fast = window_count > TARGET;
  assign error = fast ? window_count - TARGET : TARGET - window_count;
  assign within_tolerance = error <= {6'd0, lock_tolerance};

  // Search bookkeeping for the window just done, ties to the later trial
  logic [3:0] search_next, best_next;
  logic [7:0] best_error_next;
  logic take;
  assign take = error <= best_error;
  assign search_next = fast ? search_code : band;
  assign best_next = take ? band : best_band;
  assign best_error_next = take ? error : best_error;
  assign within_limit = best_error_next <= {4'd0, band_limit};

  // Band move by the count error, round(error * 46.9 / 60) codes
  logic [7:0] move;
  logic [3:0] band_down, band_checked;
  logic [4:0] band_up;
  assign move = 8'((16'(error) * 16'd200 + 16'd128) >> 8);
  assign band_down = (move > {4'd0, band}) ? 4'd0 : band - move[3:0];
  assign band_up = (move > 8'd15) ? 5'd15 : 5'(band) + 5'(move);
  assign band_checked = fast ? band_down : ((band_up > 5'd15) ? 4'd15 : band_up[3:0]);

  // Window requests
  always_comb begin
    window_start = 1'b0;
    if (!entering && !ref_lost && !window_busy)
      case (state)
        BAND_SEARCH: window_start = step == 2'd1 && timer >= 10'(TRIAL_SETTLE - 1);
        BAND_CHECK: window_start = step == 2'd0 && timer >= 10'(TRIAL_SETTLE - 1);
        LOCK_WAIT: window_start = step == 2'd0 && near_run >= 8'(LOCK_NEAR);
        LOCKED: window_start = !leaving;
        default: window_start = 1'b0;
      endcase
  end

  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      state <= RESET;
      state_last <= RESET;
      timer <= '0;
      step <= '0;
      bit_index <= '0;
      beats <= '0;
      checks <= '0;
      search_code <= '0;
      best_band <= '0;
      best_error <= '1;
      tail_kept <= 3'd7;
      leaving <= 1'b0;
      stopping <= 1'b0;
      trimmed <= 1'b0;
      band <= 4'd8;
      tail <= 3'd7;
      en <= 1'b0;
      en_div <= 1'b0;
      preset <= 1'b0;
      en_fll <= 1'b0;
      en_ss <= 1'b0;
      en_out <= 1'b0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
      retried <= 1'b0;
      codes_done <= 1'b0;
      last_count <= '0;
    end else begin
      state_last <= state;
      timer <= timer + 10'd1;
      if (window_done) last_count <= window_count;

      if ((restart || !run || stopping) && en_out) begin
        // Close the output gate a cycle before anything else
        en_out <= 1'b0;
        locked <= 1'b0;
        stopping <= 1'b1;
      end else if (restart || !run || stopping) begin
        // Stop everything and start again from the supply
        stopping <= 1'b0;
        state <= RESET;
        state_last <= HOLD;
        en <= 1'b0;
        en_div <= 1'b0;
        preset <= 1'b0;
        en_fll <= 1'b0;
        en_ss <= 1'b0;
        en_out <= 1'b0;
        locked <= 1'b0;
        cal_fail <= 1'b0;
        retried <= 1'b0;
        codes_done <= 1'b0;
        trimmed <= 1'b0;
      end else if (ref_lost && state != RESET && state != LDO_WAIT && state != CAL_FAIL) begin
        // Freeze the codes and stop every pump until the reference is back
        state <= HOLD;
        en_fll <= 1'b0;
        en_ss <= 1'b0;
        en_out <= 1'b0;
        locked <= 1'b0;
        leaving <= 1'b0;
      end else begin
        // Enable the divider only once the oscillator has shown its amplitude
        if (amp_ok && state != RESET && state != CAL_FAIL) en_div <= 1'b1;

        case (state)
          RESET: begin
            state <= LDO_WAIT;
            timer <= '0;
            band <= 4'd8;
            tail <= 3'd7;
          end

          LDO_WAIT: begin
            en <= 1'b1;
            preset <= 1'b1;
            if (!ldo_ok) timer <= '0;
            else if (timer >= 10'(LDO_SETTLE - 1)) begin
              if (force_codes) begin
                band <= force_band;
                tail <= force_tail;
                codes_done <= 1'b1;
                trimmed <= 1'b1;
                state <= FLL_ACQ;
              end else state <= BAND_SEARCH;
            end
          end

          BAND_SEARCH:
            if (entering) begin
              // Start afresh: codes, counter and heartbeat
              band <= 4'd8;
              tail <= 3'd7;
              preset <= 1'b1;
              en_fll <= 1'b0;
              en_ss <= 1'b0;
              codes_done <= 1'b0;
              trimmed <= 1'b0;
              step <= 2'd0;
              timer <= '0;
              beats <= '0;
            end else
              case (step)
                2'd0: begin
                  // Wait for clk_wd before any window
                  if (heartbeat && beats != 2'd3) beats <= beats + 2'd1;
                  if (beats >= 2'd2) begin
                    step <= 2'd1;
                    timer <= '0;
                    bit_index <= 2'd3;
                    search_code <= 4'd0;
                    best_error <= '1;
                    band <= 4'd8;
                  end else if (timer == 10'(HEARTBEAT_WAIT - 1)) begin
                    state <= CAL_FAIL;
                  end
                end
                2'd1:
                  if (window_start) step <= 2'd2;
                default:
                  if (window_done) begin
                    search_code <= search_next;
                    best_band <= best_next;
                    best_error <= best_error_next;
                    if (bit_index == 2'd0) begin
                      if (within_limit) begin
                        band <= best_next;
                        state <= AMP_TRIM;
                      end else state <= CAL_FAIL;
                    end else begin
                      bit_index <= bit_index - 2'd1;
                      band <= search_next | (4'd1 << (bit_index - 2'd1));
                      step <= 2'd1;
                      timer <= '0;
                    end
                  end
              endcase

          AMP_TRIM:
            // Step the tail down from the search code until amp_ok is lost, then restore the code above
            if (entering) begin
              tail_kept <= tail;
              step <= 2'd1;
              timer <= '0;
            end else
              case (step)
                2'd1:
                  if (timer == 10'(TRIM_SETTLE - 1)) begin
                    timer <= '0;
                    if (amp_ok) begin
                      tail_kept <= tail;
                      if (tail == 3'd0) step <= 2'd2;
                      else tail <= tail - 3'd1;
                    end else if (tail == tail_kept) state <= CAL_FAIL;
                    else begin
                      // The core may have died at the lost code, so give it time to restart
                      tail <= tail_kept;
                      step <= 2'd3;
                    end
                  end
                2'd2:
                  if (timer == 10'(TRIM_SETTLE - 1)) begin
                    trimmed <= amp_ok;
                    state <= amp_ok ? BAND_CHECK : CAL_FAIL;
                  end
                default:
                  if (timer == 10'(RESTART_SETTLE - 1)) begin
                    trimmed <= amp_ok;
                    state <= amp_ok ? BAND_CHECK : CAL_FAIL;
                  end
              endcase

          BAND_CHECK:
            // Re-check the band after trim, move it by the count error and confirm
            if (entering) begin
              preset <= 1'b1;
              en_fll <= 1'b0;
              en_ss <= 1'b0;
              step <= 2'd0;
              timer <= '0;
              checks <= '0;
            end else if (step == 2'd0) begin
              if (window_start) step <= 2'd1;
            end else if (window_done) begin
              // The first window moves by any error, a confirming window accepts one count
              if (move == 8'd0 || (checks != 2'd0 && error <= 8'd1) || checks == 2'(CHECK_WINDOWS - 1)) begin
                codes_done <= 1'b1;
                state <= FLL_ACQ;
              end else begin
                band <= band_checked;
                checks <= checks + 2'd1;
                step <= 2'd0;
                timer <= '0;
              end
            end

          FLL_ACQ:
            if (entering) begin
              preset <= 1'b0;
              en_fll <= 1'b1;
              en_ss <= 1'b0;
              en_out <= 1'b0;
              locked <= 1'b0;
              if (state_last != HANDOVER) timer <= '0;
            end else if (near_run >= 8'(FLL_NEAR)) begin
              state <= HANDOVER;
            end else if (timer >= 10'(ACQUIRE_TIMEOUT - 1)) begin
              en_fll <= 1'b0;
              if (retried) state <= CAL_FAIL;
              else begin
                retried <= 1'b1;
                state <= BAND_SEARCH;
              end
            end

          HANDOVER:
            // Turn fllcp off after a reference cycle pair with no pulse pending, then sscp on
            if (entering) begin
              step <= 2'd0;
            end else if (step == 2'd0) begin
              if (pair_near) begin
                en_fll <= 1'b0;
                step <= 2'd1;
              end else if (miss_run != 3'd0) state <= FLL_ACQ;
            end else begin
              en_ss <= 1'b1;
              state <= LOCK_WAIT;
            end

          LOCK_WAIT:
            if (entering) begin
              step <= 2'd0;
              timer <= '0;
            end else if (timer >= 10'(ACQUIRE_TIMEOUT - 1)) begin
              en_ss <= 1'b0;
              if (retried) state <= CAL_FAIL;
              else begin
                retried <= 1'b1;
                state <= BAND_SEARCH;
              end
            end else if (step == 2'd0) begin
              if (window_start) step <= 2'd1;
            end else if (window_done) begin
              if (within_tolerance) begin
                en_out <= 1'b1;
                locked <= 1'b1;
                state <= LOCKED;
              end else step <= 2'd0;
            end

          LOCKED:
            // Keep checking near and the count; close the gate before leaving
            // A band step while locked can leave vctrl outside its window, so re-check the band first
            if (leaving) begin
              leaving <= 1'b0;
              en_ss <= 1'b0;
              state <= BAND_CHECK;
            end else if (!entering && (miss_run >= 3'(MISS_LIMIT) || (window_done && !within_tolerance))) begin
              // The band is unconfirmed until the re-check ends, so a stop there resumes at the re-check
              en_out <= 1'b0;
              locked <= 1'b0;
              codes_done <= 1'b0;
              leaving <= 1'b1;
            end else if (window_done) begin
              // A window held in lock earns a later disturbance its own retry
              retried <= 1'b0;
            end

          CAL_FAIL: begin
            en_div <= 1'b0;
            preset <= 1'b1;
            en_fll <= 1'b0;
            en_ss <= 1'b0;
            en_out <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b1;
          end

          HOLD:
            if (!entering) state <= codes_done ? FLL_ACQ : (trimmed ? BAND_CHECK : BAND_SEARCH);

          default: state <= RESET;
        endcase
      end
    end

endmodule
