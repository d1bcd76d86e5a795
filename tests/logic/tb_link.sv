`timescale 1ps/1ps
// Clocks, lane delays and byte rings around coupler_link for the cocotb cases.
module tb_link;

  logic          tx_clk2 = 1'b0;
  logic          rst_n = 1'b0;
  logic          clock_alive = 1'b1;
  logic          rx_clk2_line = 1'b0;
  logic          rx_clk2;
  logic [15:0]   rx_lane_clk2 = '0;
  logic [127:0]  model_bytes = '0;
  logic [191:0]  lane_delay_ps = '0;     // twelve bits a lane
  integer        rx_delay_ps = 180;
  logic          ring_restart = 1'b0;

  logic [127:0]  tx_byte;
  logic [127:0]  rx_byte = '0;
  logic [95:0]   os_code, dsk_code;
  logic [63:0]   dcc_code;
  logic [15:0]   cal_en;
  logic          core_clk;
  logic [255:0]  tx_data = '0;
  logic [255:0]  rx_data;
  logic [7:0]    reg_addr = '0;
  logic [15:0]   reg_wdata = '0;
  logic          reg_write = 1'b0;
  logic [15:0]   reg_rdata;
  logic          link_up;
  logic [15:0]   lane_ok;

  logic [2:0]    write_index = '0;

  // CLOCKS
  always #250 tx_clk2 = ~tx_clk2;

  always @(tx_clk2) rx_clk2_line <= #(rx_delay_ps) (tx_clk2 & clock_alive);
  assign rx_clk2 = rx_clk2_line;

  always @(posedge tx_clk2) write_index <= write_index + 3'd1;

  for (genvar lane = 0; lane < 16; lane++) begin : g_lane
    logic [7:0]  ring [8];
    logic [2:0]  read_index = '0;
    logic        started = 1'b0;
    integer      delay;

    always @(rx_clk2_line) begin
      delay = lane_delay_ps[12*lane +: 12];
      rx_lane_clk2[lane] <= #(delay) rx_clk2_line;
    end

    always @(posedge tx_clk2) ring[write_index] <= model_bytes[8*lane +: 8];

    // Each lane edge takes the next byte of its own stream, two entries
    // behind the writer when it starts.
    always @(posedge ring_restart) started = 1'b0;

    always @(posedge rx_lane_clk2[lane]) begin
      if (!started) begin
        started    = 1'b1;
        read_index = write_index - 3'd2;
      end
      rx_byte[8*lane +: 8] <= ring[read_index];
      read_index = read_index + 3'd1;
    end
  end

  coupler_link dut (
    .tx_clk2(tx_clk2), .rx_clk2(rx_clk2), .rx_lane_clk2(rx_lane_clk2), .rst_n(rst_n),
    .tx_byte(tx_byte), .rx_byte(rx_byte), .os_code(os_code), .dsk_code(dsk_code),
    .dcc_code(dcc_code), .cal_en(cal_en), .core_clk(core_clk),
    .tx_data(tx_data), .rx_data(rx_data), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_write(reg_write), .reg_rdata(reg_rdata), .link_up(link_up), .lane_ok(lane_ok)
  );

endmodule
