// Band counter with request/acknowledge handshake

module mimlock_band_counter #(
  parameter int WINDOW = 128
) (
  input  logic       clk_ctl,
  input  logic       rst_ctl_n,
  input  logic       start,
  input  logic       abort,
  output logic       busy,
  output logic       done,
  output logic [7:0] count,

  input  logic       clk_wd,
  input  logic       rst_wd_n,
  input  logic       cnt
);

  localparam int TIMEOUT = 2 * WINDOW;

  typedef enum logic [1:0] {IDLE, GATE, ANSWER} phase_t;

  phase_t phase;
  logic [8:0] timer;
  logic request, answer_seen_low, answer_sync;
  logic [7:0] wd_count;

  // Window and answer in clk_ctl
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      phase <= IDLE;
      timer <= '0;
      request <= 1'b0;
      answer_seen_low <= 1'b0;
      done <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase <= IDLE;
        request <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (start) begin
              phase <= GATE;
              timer <= '0;
              request <= 1'b1;
              answer_seen_low <= 1'b0;
            end
          GATE: begin
            if (!answer_sync) answer_seen_low <= 1'b1;
            timer <= timer + 1'b1;
            if (timer == 9'(WINDOW - 1)) begin
              phase <= ANSWER;
              timer <= '0;
              request <= 1'b0;
            end
          end
          ANSWER: begin
            if (!answer_sync) answer_seen_low <= 1'b1;
            timer <= timer + 1'b1;
            // The count is steady while the answer is high, so it crosses as a bus.
            if (answer_sync && answer_seen_low) begin
              phase <= IDLE;
              done <= 1'b1;
              count <= wd_count;
            end else if (timer == 9'(TIMEOUT - 1)) begin
              phase <= IDLE;
              done <= 1'b1;
              count <= '0;
            end
          end
          default: phase <= IDLE;
        endcase
      end
    end

  assign busy = phase != IDLE;

  // Sample cnt away from its clk_wd edge
  logic cnt_sample, cnt_last, request_sync, request_last, answer;

  always_ff @(negedge clk_wd or negedge rst_wd_n)
    if (!rst_wd_n) cnt_sample <= 1'b0;
    else cnt_sample <= cnt;

  mimlock_sync request_synchroniser (.clk(clk_wd), .rst_n(rst_wd_n), .d(request), .q(request_sync));

  // Count every edge of cnt while the request is high
  always_ff @(posedge clk_wd or negedge rst_wd_n)
    if (!rst_wd_n) begin
      cnt_last <= 1'b0;
      request_last <= 1'b0;
      answer <= 1'b0;
      wd_count <= '0;
    end else begin
      cnt_last <= cnt_sample;
      request_last <= request_sync;
      if (request_sync && !request_last) begin
        wd_count <= {7'd0, cnt_sample != cnt_last};
        answer <= 1'b0;
      end else if (request_sync) begin
        if (cnt_sample != cnt_last && wd_count != 8'hff) wd_count <= wd_count + 8'd1;
      end else if (request_last) begin
        answer <= 1'b1;
      end
    end

  mimlock_sync answer_synchroniser (.clk(clk_ctl), .rst_n(rst_ctl_n), .d(answer), .q(answer_sync));

endmodule
