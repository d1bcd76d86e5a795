// Transmit words for every lane, following the sequencer's sideband command.
module tx_control #(
  parameter int LANES = 16
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic [1:0]          command,
  input  logic                prbs_mode,
  input  logic [16*LANES-1:0] tx_data,
  output logic [16*LANES-1:0] words
);

  import coupler_pkg::*;

  logic [4:0]  slot;
  logic [6:0]  prbs_state;
  logic [22:0] prbs_next;
  logic [15:0] frame_word;

  assign prbs_next = prbs7_step(prbs_state);

  // FRAME COUNTER
  // The slot counter never stops, so the marker keeps its phase when a
  // test mode brings the frames back in ACTIVE. Slot 0 carries the marker
  // and restarts the PRBS7 from its seed.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      slot       <= '0;
      prbs_state <= PRBS_SEED;
    end else begin
      slot       <= slot + 5'd1;
      prbs_state <= (slot == 5'd0) ? PRBS_SEED : prbs_next[22:16];
    end

  assign frame_word = (slot == 5'd0) ? MARKER : prbs_next[15:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) words <= '0;
    else
      for (int lane = 0; lane < LANES; lane++)
        case (command)
          TX_TRAIN: words[16*lane +: 16] <= TRAIN_WORD;
          TX_FRAME: words[16*lane +: 16] <= frame_word;
          TX_USER:  words[16*lane +: 16] <= prbs_mode ? frame_word : tx_data[16*lane +: 16];
          default:  words[16*lane +: 16] <= '0;
        endcase

endmodule
