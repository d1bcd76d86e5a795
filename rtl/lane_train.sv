// Offset calibration, deskew training and code stepping of one lane.
module lane_train (
  input  logic              clk,
  input  logic              rst_n,

  input  logic [15:0]       word,
  input  logic              word_valid,
  input  logic              fifo_hold,

  // offset search schedule
  input  logic              ofs_clear,
  input  logic              ofs_preset,
  input  logic              ofs_trial,
  input  logic              ofs_down,
  input  logic              ofs_sample,
  input  logic              ofs_zero,
  input  logic              ofs_load,

  // deskew schedule
  input  logic              dsk_clear,
  input  logic              sweep_on,
  input  logic [5:0]        sweep_code,
  input  logic              dsk_sample,
  input  logic              dsk_finish,
  input  logic [6:0]        link_cpu2,
  input  logic              link_cpu_valid,
  input  logic              link_cpu_exact,
  input  logic signed [7:0] dcc_gain,      // duty codes per deskew code, times 16

  // register override
  input  logic              override,
  input  logic [5:0]        override_os,
  input  logic [5:0]        override_dsk,
  input  logic [3:0]        override_dcc,

  output logic [5:0]        os_code,
  output logic [5:0]        dsk_bin,
  output logic [3:0]        dcc_code,
  output logic              cal_fail,
  output logic              dsk_fail,
  output logic              at_target,
  output logic [6:0]        cpu2,
  output logic              cpu_valid,
  output logic              cpu_exact
);

  localparam logic [3:0] DCC_MID = 4'd8;

  // LATEST WORD
  logic [15:0] last_word;
  logic [1:0]  fresh_words;
  logic        sample_ok;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_word   <= '0;
      fresh_words <= '0;
    end else begin
      if (word_valid) last_word <= word;
      if (fifo_hold) fresh_words <= '0;
      else if (word_valid && fresh_words != 2'd3) fresh_words <= fresh_words + 2'd1;
    end

  // The first word after a pointer reset can still hold bits taken at the
  // old code, so a deskew sample needs two.
  assign sample_ok = (fresh_words >= 2'd2);

  // OFFSET SEARCH
  // The upward search runs from a preset at code 0 over (low, high] and the
  // downward one from a preset at 63. The downward bounds are kept one code
  // up so that -1 can stand for no flip down to code 0.
  logic [6:0] up_low, up_high, down_low, down_high;
  logic [6:0] trial;
  logic [5:0] trimmed;
  logic       latch_high, latch_low;

  // The newest bit tells the latch state, since a flip can land inside a word.
  assign latch_high = last_word[15];
  assign latch_low  = !last_word[15];

  always_comb begin
    if (ofs_down) trial = ((down_low + down_high) >> 1) - 7'd1;
    else          trial = (up_low + up_high) >> 1;
  end

  assign trimmed = 6'((up_high + down_low - 7'd1) >> 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      up_low    <= 7'd0;
      up_high   <= 7'd64;
      down_low  <= 7'd0;
      down_high <= 7'd64;
    end else if (ofs_clear) begin
      up_low    <= 7'd0;
      up_high   <= 7'd64;
      down_low  <= 7'd0;
      down_high <= 7'd64;
    end else if (ofs_sample) begin
      if (!ofs_down) begin
        if (latch_high) up_high <= trial;
        else            up_low  <= trial;
      end else begin
        if (latch_low) down_low  <= trial + 7'd1;
        else           down_high <= trial + 7'd1;
      end
    end

  // A search that ends at either end of the DAC without a flip fails the lane.
  assign cal_fail = (up_high == 7'd64) || (down_low == 7'd0);

  // Offset code: the trimmed code is loaded from code 0, so every bit that
  // changes rises and no code on the way can flip the latch up.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)          os_code <= '0;
    else if (override)   os_code <= override_os;
    else if (ofs_zero)   os_code <= '0;
    else if (ofs_load)   os_code <= cal_fail ? 6'd0 : trimmed;
    else if (ofs_preset) os_code <= ofs_down ? 6'd63 : 6'd0;
    else if (ofs_trial)  os_code <= 6'(trial);

  // DESKEW WINDOWS
  logic       even_stable, odd_stable;
  logic [6:0] even_cpu2, odd_cpu2;
  logic       even_cpu_valid, odd_cpu_valid;
  logic       even_cpu_exact, odd_cpu_exact;
  logic       even_inner, odd_inner;
  logic [6:0] ui_cpu2;
  logic       ui_valid, ui_exact;
  logic [8:0] even_centre4, odd_centre4;
  logic       even_centre_valid, odd_centre_valid;
  logic       even_centre_whole, odd_centre_whole;

  assign even_stable = sample_ok && ((last_word & 16'h5555) == 16'h0000 || (last_word & 16'h5555) == 16'h5555);
  assign odd_stable  = sample_ok && ((last_word & 16'haaaa) == 16'h0000 || (last_word & 16'haaaa) == 16'haaaa);

  window_tracker even_windows (
    .clk(clk), .rst_n(rst_n), .clear(dsk_clear), .sample(dsk_sample), .code(sweep_code),
    .stable(even_stable), .value(last_word[0]),
    .ui_cpu2(ui_cpu2), .ui_valid(ui_valid),
    .cpu2(even_cpu2), .cpu_valid(even_cpu_valid), .cpu_exact(even_cpu_exact), .inner_value(even_inner),
    .centre4(even_centre4), .centre_valid(even_centre_valid),
    .centre_whole(even_centre_whole)
  );

  window_tracker odd_windows (
    .clk(clk), .rst_n(rst_n), .clear(dsk_clear), .sample(dsk_sample), .code(sweep_code),
    .stable(odd_stable), .value(last_word[1]),
    .ui_cpu2(ui_cpu2), .ui_valid(ui_valid),
    .cpu2(odd_cpu2), .cpu_valid(odd_cpu_valid), .cpu_exact(odd_cpu_exact), .inner_value(odd_inner),
    .centre4(odd_centre4), .centre_valid(odd_centre_valid),
    .centre_whole(odd_centre_whole)
  );

  // CODES PER UI
  // One interval between a rising and a falling edge is off by the latch's
  // pulse-width distortion. An interval of each direction, one from each
  // sampler, adds up to two UI, as do three edges of one sampler. Failing
  // both, the lane borrows a whole estimate from another lane of the sweep.
  always_comb begin
    cpu_valid = 1'b1;
    cpu_exact = 1'b1;
    if (even_cpu_exact)
      cpu2 = even_cpu2;
    else if (odd_cpu_exact)
      cpu2 = odd_cpu2;
    else if (even_cpu_valid && odd_cpu_valid && even_inner != odd_inner)
      cpu2 = 7'((int'(even_cpu2) + int'(odd_cpu2) + 1) >> 1);
    else begin
      cpu_exact = 1'b0;
      cpu2      = even_cpu_valid ? even_cpu2 : odd_cpu2;
      cpu_valid = even_cpu_valid | odd_cpu_valid;
    end
  end

  always_comb begin
    if (cpu_exact || !link_cpu_valid || (cpu_valid && !link_cpu_exact)) begin
      ui_cpu2  = cpu2;
      ui_valid = cpu_valid;
      ui_exact = cpu_exact;
    end else begin
      ui_cpu2  = link_cpu2;
      ui_valid = 1'b1;
      ui_exact = link_cpu_exact;
    end
  end

  // EYE CENTRE AND DUTY TRIM
  // The trim compares the centres of the even and odd windows, each bounded
  // by a rising and a falling edge, so that the data path's rise-to-fall
  // skew cancels and is not copied into the clocks.
  logic [5:0] centre_code;
  logic [3:0] duty_code;

  always_comb begin
    int delta4, ui4, trim, centre;

    ui4 = 2 * int'(ui_cpu2);
    delta4 = int'(odd_centre4) - int'(even_centre4);
    if (ui_valid)
      for (int pass = 0; pass < 2; pass++) begin
        if (2 * delta4 > ui4) delta4 = delta4 - ui4;
        if (2 * delta4 <= -ui4) delta4 = delta4 + ui4;
      end
    trim = (delta4 * int'(dcc_gain) + 32) >>> 6;
    trim = trim + int'(DCC_MID);
    // A centre taken from the visible part of a cut window says nothing
    // about the duty error, and a UI from a single interval is off by the
    // pulse-width distortion, so the trim then stays at its middle code.
    if (!even_centre_whole || !odd_centre_whole || !ui_exact) trim = int'(DCC_MID);
    if (trim < 0) trim = 0;
    if (trim > 15) trim = 15;
    duty_code = 4'(trim);

    centre = even_centre_valid ? int'(even_centre4) : int'(odd_centre4);
    centre = (centre + 2) >> 2;
    if (centre > 60) centre = 60;
    centre_code = 6'(centre);
  end

  // CODE STEPPING
  // The deskew code moves one step a cycle toward its target, so that only
  // one Gray-coded wire changes at a time.
  logic [5:0] target;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      target   <= '0;
      dsk_bin  <= '0;
      dcc_code <= DCC_MID;
      dsk_fail <= 1'b0;
    end else begin
      if (override) begin
        target   <= (override_dsk > 6'd60) ? 6'd60 : override_dsk;
        dcc_code <= override_dcc;
      end else if (dsk_clear) begin
        target   <= '0;
        dcc_code <= DCC_MID;
        dsk_fail <= 1'b0;
      end else if (sweep_on) begin
        target <= sweep_code;
      end else if (dsk_finish) begin
        dsk_fail <= !(even_centre_valid || odd_centre_valid);
        target   <= (even_centre_valid || odd_centre_valid) ? centre_code : 6'd30;
        dcc_code <= duty_code;
      end

      if (dsk_bin < target)      dsk_bin <= dsk_bin + 6'd1;
      else if (dsk_bin > target) dsk_bin <= dsk_bin - 6'd1;
    end

  assign at_target = (dsk_bin == target);

endmodule
