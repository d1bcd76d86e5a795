// Shared constants and helpers of the coupler link logic.
package coupler_pkg;

  localparam int LANES = 16;

  // SEQUENCER STATES
  localparam logic [2:0] ST_IDLE   = 3'd0;
  localparam logic [2:0] ST_CLOCK  = 3'd1;
  localparam logic [2:0] ST_OFFSET = 3'd2;
  localparam logic [2:0] ST_DESKEW = 3'd3;
  localparam logic [2:0] ST_ALIGN  = 3'd4;
  localparam logic [2:0] ST_CHECK  = 3'd5;
  localparam logic [2:0] ST_ACTIVE = 3'd6;
  localparam logic [2:0] ST_FAIL   = 3'd7;

  // SIDEBAND COMMANDS
  localparam logic [1:0] TX_IDLE  = 2'd0;
  localparam logic [1:0] TX_TRAIN = 2'd1;
  localparam logic [1:0] TX_FRAME = 2'd2;
  localparam logic [1:0] TX_USER  = 2'd3;

  // Eight zeros then eight ones in time order. PRBS7 never runs more than
  // seven ones, so the word cannot appear at any shift of the frame.
  localparam logic [15:0] MARKER     = 16'hff00;
  localparam logic [15:0] TRAIN_WORD = 16'h5555;
  localparam logic [6:0]  PRBS_SEED  = 7'h7f;

  // DESKEW DWELL
  // Words after the first that judge one deskew code, and their samples on
  // each sampler (eight a word). A sampler's share of ones in a dwell is
  // scaled to 32nds, the unit of a sweep position within a code. Ten words
  // (160 UI) outlast a period of the slow clock-to-data jitter; with five, a
  // dwell caught part of it and moved a window centre by up to 1.3 ps.
  localparam int DWELL_WORDS   = 10;
  localparam int DWELL_SAMPLES = 8 * DWELL_WORDS;
  localparam int COUNT_BITS    = $clog2(DWELL_SAMPLES + 1);
  localparam int SHARE_UNIT    = 32;
  localparam int PLACE_BITS    = $clog2(61 * SHARE_UNIT + 1);

  typedef logic [COUNT_BITS-1:0] count_t;    // samples of one sampler in a dwell
  typedef logic [5:0]            share_t;    // 32nds of a dwell
  typedef logic [PLACE_BITS-1:0] place_t;    // 32nds of a deskew code

  // Sixteen PRBS7 bits (x^7 + x^6 + 1), bit 0 first in time
  function automatic logic [22:0] prbs7_step(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] word;
    s = state;
    for (int k = 0; k < 16; k++) begin
      word[k] = s[6] ^ s[5];
      s = {s[5:0], s[6] ^ s[5]};
    end
    return {s, word};
  endfunction

  function automatic logic [5:0] to_gray(input logic [5:0] value);
    return value ^ (value >> 1);
  endfunction

endpackage
