// Control, status and per-lane registers of the coupler link.
module link_regs #(
  parameter int LANES = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [7:0]          reg_addr,
  input  logic [15:0]         reg_wdata,
  input  logic                reg_write,
  output logic [15:0]         reg_rdata,

  output logic                start,
  output logic                prbs_mode,
  output logic                override,
  output logic signed [7:0]   dcc_gain,
  output logic [6*LANES-1:0]  override_os,
  output logic [6*LANES-1:0]  override_dsk,
  output logic [4*LANES-1:0]  override_dcc,
  output logic [LANES-1:0]    error_clear,

  input  logic [2:0]          state,
  input  logic                link_up,
  input  logic                clock_timeout,
  input  logic [LANES-1:0]    lane_ok,
  input  logic [LANES-1:0]    cal_failed,
  input  logic [LANES-1:0]    dsk_failed,
  input  logic [LANES-1:0]    other_failed,
  input  logic [15:0]         wakeup_cycles,
  input  logic [6*LANES-1:0]  os_code,
  input  logic [6*LANES-1:0]  dsk_bin,
  input  logic [4*LANES-1:0]  dcc_code,
  input  logic [8*LANES-1:0]  error_count
);

  // ADDRESS MAP
  localparam logic [7:0] A_CONTROL   = 8'h00;
  localparam logic [7:0] A_STATUS    = 8'h01;
  localparam logic [7:0] A_LANE_OK   = 8'h02;
  localparam logic [7:0] A_CAL_FAIL  = 8'h03;
  localparam logic [7:0] A_DSK_FAIL  = 8'h04;
  localparam logic [7:0] A_LINK_FAIL = 8'h05;
  localparam logic [7:0] A_DCC_GAIN  = 8'h06;
  localparam logic [7:0] A_WAKEUP    = 8'h07;
  localparam logic [3:0] P_OFFSET    = 4'h1;
  localparam logic [3:0] P_DESKEW    = 4'h2;
  localparam logic [3:0] P_ERRORS    = 4'h3;

  localparam logic signed [7:0] DCC_GAIN_RESET = -8'sd18;

  logic [3:0] lane;
  assign lane = reg_addr[3:0];

  // WRITES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start        <= 1'b1;
      prbs_mode    <= 1'b0;
      override     <= 1'b0;
      dcc_gain     <= DCC_GAIN_RESET;
      override_os  <= '0;
      override_dsk <= '0;
      override_dcc <= '0;
      error_clear  <= '0;
    end else begin
      error_clear <= '0;
      if (reg_write) begin
        if (reg_addr == A_CONTROL) {override, prbs_mode, start} <= reg_wdata[2:0];
        if (reg_addr == A_DCC_GAIN) dcc_gain <= reg_wdata[7:0];
        if (reg_addr[7:4] == P_OFFSET) override_os[6*lane +: 6] <= reg_wdata[5:0];
        if (reg_addr[7:4] == P_DESKEW) begin
          override_dsk[6*lane +: 6] <= reg_wdata[5:0];
          override_dcc[4*lane +: 4] <= reg_wdata[11:8];
        end
        if (reg_addr[7:4] == P_ERRORS) error_clear[lane] <= 1'b1;
      end
    end

  // READS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else begin
      reg_rdata <= '0;
      case (reg_addr)
        A_CONTROL:   reg_rdata <= {13'd0, override, prbs_mode, start};
        A_STATUS:    reg_rdata <= {11'd0, clock_timeout, link_up, state};
        A_LANE_OK:   reg_rdata <= lane_ok;
        A_CAL_FAIL:  reg_rdata <= cal_failed;
        A_DSK_FAIL:  reg_rdata <= dsk_failed;
        A_LINK_FAIL: reg_rdata <= other_failed;
        A_DCC_GAIN:  reg_rdata <= {{8{dcc_gain[7]}}, dcc_gain};
        A_WAKEUP:    reg_rdata <= wakeup_cycles;
        default:
          case (reg_addr[7:4])
            P_OFFSET: reg_rdata <= {10'd0, os_code[6*lane +: 6]};
            P_DESKEW: reg_rdata <= {4'd0, dcc_code[4*lane +: 4], 2'd0, dsk_bin[6*lane +: 6]};
            P_ERRORS: reg_rdata <= {8'd0, error_count[8*lane +: 8]};
            default:  reg_rdata <= '0;
          endcase
      endcase
    end

endmodule
