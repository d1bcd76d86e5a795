// Receive word FIFO from rx_clk2 into the core clock, with the 8-to-16 gearbox.
module word_fifo #(
  parameter int LANES = 16
) (
  input  logic                 rx_clk,       // rx_clk2
  input  logic                 rx_rst_n,
  input  logic [8*LANES-1:0]   rx_bytes,
  input  logic [LANES-1:0]     rx_valid,
  input  logic                 core_clk,
  input  logic                 core_rst_n,
  output logic [16*LANES-1:0]  words,
  output logic [LANES-1:0]     words_valid
);

  localparam int WIDTH = 17 * LANES;

  logic [8*LANES-1:0]  previous_bytes;
  logic [LANES-1:0]    previous_valid;
  logic                half;
  logic [WIDTH-1:0]    entry [4];
  logic [WIDTH-1:0]    packed_word;
  logic [2:0]          wr_bin, wr_gray, rd_bin, wr_gray_core, wr_bin_core;

  // GEARBOX
  // A word is two consecutive bytes, the older one in the low half. Which
  // pair forms a word is arbitrary and is taken up by the bit slip.
  always_ff @(posedge rx_clk or negedge rx_rst_n)
    if (!rx_rst_n) begin
      previous_bytes <= '0;
      previous_valid <= '0;
      half           <= 1'b0;
    end else begin
      previous_bytes <= rx_bytes;
      previous_valid <= rx_valid;
      half           <= ~half;
    end

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      packed_word[17*lane +: 8]      = previous_bytes[8*lane +: 8];
      packed_word[17*lane + 8 +: 8]  = rx_bytes[8*lane +: 8];
      packed_word[17*lane + 16]      = previous_valid[lane] & rx_valid[lane];
    end

  // WRITE SIDE
  always_ff @(posedge rx_clk or negedge rx_rst_n)
    if (!rx_rst_n) begin
      wr_bin  <= '0;
      wr_gray <= '0;
    end else if (half) begin
      wr_bin  <= wr_bin + 3'd1;
      wr_gray <= (wr_bin + 3'd1) ^ ((wr_bin + 3'd1) >> 1);
    end

  always_ff @(posedge rx_clk)
    if (half) entry[wr_bin[1:0]] <= packed_word;

  // READ SIDE
  bit_sync #(.WIDTH(3)) pointer_sync (.clk(core_clk), .rst_n(core_rst_n), .d(wr_gray), .q(wr_gray_core));

  assign wr_bin_core = {wr_gray_core[2], wr_gray_core[2] ^ wr_gray_core[1], ^wr_gray_core};

  always_ff @(posedge core_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      rd_bin      <= '0;
      words       <= '0;
      words_valid <= '0;
    end else if (wr_bin_core != rd_bin) begin
      rd_bin <= rd_bin + 3'd1;
      for (int lane = 0; lane < LANES; lane++) begin
        words[16*lane +: 16] <= entry[rd_bin[1:0]][17*lane +: 16];
        words_valid[lane]    <= entry[rd_bin[1:0]][17*lane + 16];
      end
    end else begin
      words_valid <= '0;
    end

endmodule
