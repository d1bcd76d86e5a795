// Word alignment, word delay and PRBS7 check of one lane.
module lane_receive (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic        search,
  input  logic [4:0]  frame_count,
  input  logic [1:0]  word_delay,
  input  logic        check_on,
  input  logic        check_restart,
  input  logic [15:0] expected,
  input  logic        expected_marker,
  input  logic        error_clear,
  output logic        found,
  output logic [4:0]  found_phase,
  output logic [15:0] aligned,
  output logic        marker_seen,
  output logic        passed,
  output logic [7:0]  error_count
);

  import coupler_pkg::*;

  logic [15:0] previous;
  logic [3:0]  slip;
  logic [31:0] window;
  logic [15:0] slipped;
  logic [15:0] delayed [4];
  logic        match;
  logic [3:0]  match_slip;
  logic [7:0]  good_words;

  assign window  = {word, previous};
  assign slipped = 16'(window >> slip);

  // MARKER SEARCH
  always_comb begin
    match      = 1'b0;
    match_slip = '0;
    for (int shift = 15; shift >= 0; shift--)
      if (window[shift +: 16] == MARKER) begin
        match      = 1'b1;
        match_slip = 4'(shift);
      end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous    <= '0;
      slip        <= '0;
      found       <= 1'b0;
      found_phase <= '0;
    end else begin
      previous <= word;
      if (!search) begin
        if (!check_on) found <= 1'b0;
      end else if (!found && match) begin
        found       <= 1'b1;
        slip        <= match_slip;
        found_phase <= frame_count;
      end
    end

  // WORD DELAY
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) delayed[k] <= '0;
    end else begin
      delayed[0] <= slipped;
      for (int k = 1; k < 4; k++) delayed[k] <= delayed[k - 1];
    end

  assign aligned     = delayed[word_delay];
  assign marker_seen = (aligned == MARKER);

  // PRBS7 CHECK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      good_words  <= '0;
      error_count <= '0;
    end else begin
      if (check_restart) good_words <= '0;
      else if (check_on) begin
        if (aligned != expected) good_words <= '0;
        else if (!expected_marker && good_words != 8'hff) good_words <= good_words + 8'd1;
      end

      if (error_clear) error_count <= '0;
      else if (check_on && aligned != expected && error_count != 8'hff)
        error_count <= error_count + 8'd1;
    end

  assign passed = (good_words >= 8'd128);

endmodule
