// Register block

module mimlock_registers (
  input  logic       clk_ctl,
  input  logic       rst_ctl_n,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       run,
  output logic       force_codes,
  output logic       restart,
  output logic [3:0] force_band,
  output logic [2:0] force_tail,
  output logic [1:0] lock_tolerance,
  output logic [3:0] band_limit,

  input  logic [3:0] state,
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       ref_lost,
  input  logic       retried,
  input  logic [3:0] band,
  input  logic [2:0] tail,
  input  logic       codes_done,
  input  logic [7:0] last_count
);

  localparam logic [3:0] CONTROL = 4'd0;
  localparam logic [3:0] FORCE_BAND = 4'd1;
  localparam logic [3:0] FORCE_TAIL = 4'd2;
  localparam logic [3:0] STATUS = 4'd3;
  localparam logic [3:0] CODES = 4'd4;
  localparam logic [3:0] COUNT = 4'd5;
  localparam logic [3:0] WINDOW = 4'd6;

  // Writes
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) begin
      run <= 1'b1;
      force_codes <= 1'b0;
      restart <= 1'b0;
      force_band <= 4'd8;
      force_tail <= 3'd4;
      lock_tolerance <= 2'd1;
      band_limit <= 4'd4;
    end else begin
      restart <= 1'b0;
      if (reg_we)
        case (reg_addr)
          CONTROL: {restart, force_codes, run} <= reg_wdata[2:0];
          FORCE_BAND: force_band <= reg_wdata[3:0];
          FORCE_TAIL: force_tail <= reg_wdata[2:0];
          WINDOW: {band_limit, lock_tolerance} <= {reg_wdata[7:4], reg_wdata[1:0]};
          default: ;
        endcase
    end

  // Reads, one cycle after the address
  always_ff @(posedge clk_ctl or negedge rst_ctl_n)
    if (!rst_ctl_n) reg_rdata <= '0;
    else
      case (reg_addr)
        CONTROL: reg_rdata <= {6'd0, force_codes, run};
        FORCE_BAND: reg_rdata <= {4'd0, force_band};
        FORCE_TAIL: reg_rdata <= {5'd0, force_tail};
        STATUS: reg_rdata <= {retried, ref_lost, cal_fail, locked, state};
        CODES: reg_rdata <= {codes_done, tail, band};
        COUNT: reg_rdata <= last_count;
        WINDOW: reg_rdata <= {band_limit, 2'd0, lock_tolerance};
        default: reg_rdata <= '0;
      endcase

endmodule
