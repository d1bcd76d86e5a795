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
  input  coupler_pkg::place_t link_span,
  input  logic              link_span_valid,
  input  logic              link_span_exact,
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
  output coupler_pkg::place_t span,
  output logic              span_valid,
  output logic              span_exact
);

  import coupler_pkg::*;

  localparam logic [3:0] DCC_MID = 4'd8;

  // LATEST WORD AND DWELL
  // The first word after a pointer reset can still hold bits taken at the
  // old code, so a deskew code is judged on the next DWELL_WORDS words.
  // Every sample of the dwell counts, because the clock-to-data jitter
  // moves the edges over a period longer than one word.
  localparam int FRESH_BITS = $clog2(DWELL_WORDS + 2);

  logic [15:0]           last_word;
  logic [FRESH_BITS-1:0] fresh_words;
  count_t                even_ones, odd_ones;
  logic                  dwell_full;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last_word   <= '0;
      fresh_words <= '0;
      even_ones   <= '0;
      odd_ones    <= '0;
    end else begin
      if (word_valid) last_word <= word;
      if (fifo_hold) begin
        fresh_words <= '0;
        even_ones   <= '0;
        odd_ones    <= '0;
      end else if (word_valid && fresh_words != FRESH_BITS'(DWELL_WORDS + 1)) begin
        fresh_words <= fresh_words + 1'b1;
        if (fresh_words != '0) begin
          even_ones <= even_ones + COUNT_BITS'($countones(word & 16'h5555));
          odd_ones  <= odd_ones + COUNT_BITS'($countones(word & 16'haaaa));
        end
      end
    end

  assign dwell_full = (fresh_words == FRESH_BITS'(DWELL_WORDS + 1));

  function automatic share_t to_share(input count_t ones);
    logic [11:0] scaled;
    scaled = (12'(ones) * 12'(SHARE_UNIT) + 12'(DWELL_SAMPLES / 2)) / 12'(DWELL_SAMPLES);
    return share_t'(scaled);
  endfunction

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
  // A dwell cut short counts as an even split, which no run takes for stable.
  logic        even_stable, odd_stable;
  share_t      even_share, odd_share;
  place_t      even_span, odd_span;
  logic        even_span_valid, odd_span_valid;
  logic        even_span_exact, odd_span_exact;
  logic        even_inner, odd_inner;
  place_t      ui_span;
  logic        ui_valid, ui_exact;
  place_t      even_centre, odd_centre;
  logic        even_centre_valid, odd_centre_valid;
  logic        even_centre_whole, odd_centre_whole;

  assign even_share  = dwell_full ? to_share(even_ones) : share_t'(SHARE_UNIT / 2);
  assign odd_share   = dwell_full ? to_share(odd_ones) : share_t'(SHARE_UNIT / 2);
  assign even_stable = dwell_full && (even_ones == '0 || even_ones == count_t'(DWELL_SAMPLES));
  assign odd_stable  = dwell_full && (odd_ones == '0 || odd_ones == count_t'(DWELL_SAMPLES));

  window_tracker even_windows (
    .clk(clk), .rst_n(rst_n), .clear(dsk_clear), .sample(dsk_sample), .code(sweep_code),
    .stable(even_stable), .value(even_ones != '0), .ones(even_share),
    .ui_span(ui_span), .ui_valid(ui_valid),
    .own_span(even_span), .span_valid(even_span_valid), .span_exact(even_span_exact),
    .inner_value(even_inner), .centre(even_centre), .centre_valid(even_centre_valid),
    .centre_whole(even_centre_whole)
  );

  window_tracker odd_windows (
    .clk(clk), .rst_n(rst_n), .clear(dsk_clear), .sample(dsk_sample), .code(sweep_code),
    .stable(odd_stable), .value(odd_ones != '0), .ones(odd_share),
    .ui_span(ui_span), .ui_valid(ui_valid),
    .own_span(odd_span), .span_valid(odd_span_valid), .span_exact(odd_span_exact),
    .inner_value(odd_inner), .centre(odd_centre), .centre_valid(odd_centre_valid),
    .centre_whole(odd_centre_whole)
  );

  // CODES PER UI
  // One interval between a rising and a falling edge is off by the latch's
  // pulse-width distortion. An interval of each direction, one from each
  // sampler, adds up to two UI, as do three edges of one sampler. Failing
  // both, the lane borrows a whole estimate from another lane of the sweep.
  always_comb begin
    span_valid = 1'b1;
    span_exact = 1'b1;
    if (even_span_exact)
      span = even_span;
    else if (odd_span_exact)
      span = odd_span;
    else if (even_span_valid && odd_span_valid && even_inner != odd_inner)
      span = place_t'((int'(even_span) + int'(odd_span) + 1) >> 1);
    else begin
      span_exact = 1'b0;
      span       = even_span_valid ? even_span : odd_span;
      span_valid = even_span_valid | odd_span_valid;
    end
  end

  always_comb begin
    if (span_exact || !link_span_valid || (span_valid && !link_span_exact)) begin
      ui_span  = span;
      ui_valid = span_valid;
      ui_exact = span_exact;
    end else begin
      ui_span  = link_span;
      ui_valid = 1'b1;
      ui_exact = link_span_exact;
    end
  end

  // EYE CENTRE AND DUTY TRIM
  // The trim compares the centres of the even and odd windows, each bounded
  // by a rising and a falling edge, so that the data path's rise-to-fall
  // skew cancels and is not copied into the clocks.
  logic [5:0] centre_code;
  logic [3:0] duty_code;

  always_comb begin
    int delta, ui, trim, centre;

    ui    = int'(ui_span);
    delta = int'(odd_centre) - int'(even_centre);
    if (ui_valid)
      for (int pass = 0; pass < 2; pass++) begin
        if (2 * delta > ui) delta = delta - ui;
        if (2 * delta <= -ui) delta = delta + ui;
      end
    trim = (delta * int'(dcc_gain) + 8 * SHARE_UNIT) >>> ($clog2(SHARE_UNIT) + 4);
    trim = trim + int'(DCC_MID);
    // A centre taken from the visible part of a cut window says nothing
    // about the duty error, and a UI from a single interval is off by the
    // pulse-width distortion, so the trim then stays at its middle code.
    if (!even_centre_whole || !odd_centre_whole || !ui_exact) trim = int'(DCC_MID);
    if (trim < 0) trim = 0;
    if (trim > 15) trim = 15;
    duty_code = 4'(trim);

    centre = (even_centre_valid ? int'(even_centre) : int'(odd_centre)) >> $clog2(SHARE_UNIT);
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
