// Four-entry byte FIFO from a lane's own byte clock onto the common rx_clk2.
module lane_fifo (
  input  logic       wr_clk,        // rx_lane_clk2 of the lane
  input  logic       wr_rst_n,
  input  logic [7:0] wr_byte,
  input  logic       rd_clk,        // rx_clk2
  input  logic       rd_rst_n,
  input  logic       hold,          // core domain, clears both pointers
  output logic [7:0] rd_byte,
  output logic       rd_valid
);

  logic [7:0] entry [4];
  logic [2:0] wr_bin, wr_gray, rd_bin;
  logic [2:0] wr_gray_rd, wr_bin_rd;
  logic       hold_wr, hold_rd;

  // WRITE SIDE
  bit_sync #(.WIDTH(1)) hold_wr_sync (.clk(wr_clk), .rst_n(wr_rst_n), .d(hold), .q(hold_wr));

  always_ff @(posedge wr_clk or negedge wr_rst_n)
    if (!wr_rst_n) begin
      wr_bin  <= '0;
      wr_gray <= '0;
    end else if (hold_wr) begin
      wr_bin  <= '0;
      wr_gray <= '0;
    end else begin
      wr_bin  <= wr_bin + 3'd1;
      wr_gray <= (wr_bin + 3'd1) ^ ((wr_bin + 3'd1) >> 1);
    end

  always_ff @(posedge wr_clk)
    if (!hold_wr) entry[wr_bin[1:0]] <= wr_byte;

  // READ SIDE
  bit_sync #(.WIDTH(1)) hold_rd_sync (.clk(rd_clk), .rst_n(rd_rst_n), .d(hold), .q(hold_rd));
  bit_sync #(.WIDTH(3)) pointer_sync (.clk(rd_clk), .rst_n(rd_rst_n), .d(wr_gray), .q(wr_gray_rd));

  assign wr_bin_rd = {wr_gray_rd[2], wr_gray_rd[2] ^ wr_gray_rd[1], ^wr_gray_rd};

  // Read as soon as one entry shows through the synchroniser, which leaves
  // two or three entries between the pointers. A higher start level would
  // let the writer lap the reader in four entries.
  always_ff @(posedge rd_clk or negedge rd_rst_n)
    if (!rd_rst_n) begin
      rd_bin   <= '0;
      rd_valid <= 1'b0;
      rd_byte  <= '0;
    end else if (hold_rd) begin
      rd_bin   <= '0;
      rd_valid <= 1'b0;
    end else if (wr_bin_rd != rd_bin) begin
      rd_byte  <= entry[rd_bin[1:0]];
      rd_bin   <= rd_bin + 3'd1;
      rd_valid <= 1'b1;
    end else begin
      rd_valid <= 1'b0;
    end

endmodule
