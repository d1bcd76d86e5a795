// Passing windows of one sampler over a deskew sweep on the 1010 pattern.
module window_tracker (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                clear,
  input  logic                sample,
  input  logic [5:0]          code,
  input  logic                stable,         // every sample of this code agreed
  input  logic                value,
  input  coupler_pkg::share_t ones,           // this code's samples at 1, in 32nds
  input  coupler_pkg::place_t ui_span,        // one UI, the lane's best estimate
  input  logic                ui_valid,
  output coupler_pkg::place_t own_span,       // one UI from this sampler's own edges
  output logic                span_valid,
  output logic                span_exact,     // two edges of the same direction seen
  output logic                inner_value,    // level between the first two edges
  output coupler_pkg::place_t centre,
  output logic                centre_valid,
  output logic                centre_whole    // from a whole or folded window
);

  import coupler_pkg::*;

  // Positions are in 32nds of a code, and code k spans [32 k, 32 k + 32).
  // An edge inside a run of mixed codes is placed by the share of samples
  // on each side, so the jitter dithers it finer than one code.
  localparam int UNIT      = SHARE_UNIT;
  localparam int LAST_CODE = 60;
  localparam int RANGE_END = (LAST_CODE + 1) * UNIT;

  typedef logic signed [PLACE_BITS+2:0] wide_t;    // sums and differences of positions

  logic        run_on, run_value, run_open_start;
  logic [5:0]  run_start, run_end;
  place_t      run_low;
  logic        prev_on, prev_value, prev_open_start;
  logic [5:0]  prev_start, prev_end;
  place_t      prev_low;
  place_t      gap_ones;                  // samples at 1 over the mixed codes, in 32nds
  logic [5:0]  gap_codes;
  logic        best_valid;
  place_t      best_low, best_high;
  logic        first_cut_valid;
  place_t      first_cut_high;
  logic [1:0]  edge_count;
  place_t      edge_first, edge_second, edge_third;

  // CLOSING A WINDOW
  // The run that ends here is the one in progress, or the last one when a
  // gap of mixed codes follows it. Its high edge and the low edge of a run
  // starting at this code share the gap, each by its own level's samples.
  logic        closing_open, closing_value;
  place_t      closing_low, closing_high, new_low;
  logic        merge, close_now, edge_now;

  always_comb begin
    wide_t gap_high, gap_low, gap_span;
    logic [5:0] end_code;

    end_code = run_on ? run_end : prev_end;
    gap_high = run_on ? '0 : wide_t'(gap_ones);
    gap_span = run_on ? '0 : wide_t'(gap_codes) * UNIT;
    if (!stable) begin
      gap_high = gap_high + wide_t'(ones);
      gap_span = gap_span + UNIT;
    end
    gap_low       = gap_span - gap_high;
    closing_open  = run_on ? run_open_start : prev_open_start;
    closing_value = run_on ? run_value : prev_value;
    closing_low   = run_on ? run_low : prev_low;
    closing_high  = place_t'((wide_t'(end_code) + 1) * UNIT + (closing_value ? gap_high : gap_low));
    new_low       = place_t'(wide_t'(code) * UNIT - (value ? gap_high : gap_low));

    // A gap mostly at the value on both sides is noise inside one window.
    merge     = !run_on && prev_on && prev_value == value && closing_high >= new_low;
    close_now = sample && (stable ? (run_on ? run_value != value : prev_on && !merge)
                                  : (run_on || prev_on) && int'(code) == LAST_CODE);
    edge_now  = sample && stable && (run_on ? run_value != value : prev_on && !merge && prev_value != value);
  end

  // RUN TRACKING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_on          <= 1'b0;
      run_value       <= 1'b0;
      run_open_start  <= 1'b0;
      run_start       <= '0;
      run_end         <= '0;
      run_low         <= '0;
      prev_on         <= 1'b0;
      prev_value      <= 1'b0;
      prev_open_start <= 1'b0;
      prev_start      <= '0;
      prev_end        <= '0;
      prev_low        <= '0;
      gap_ones        <= '0;
      gap_codes       <= '0;
    end else if (clear) begin
      run_on          <= 1'b0;
      run_value       <= 1'b0;
      run_open_start  <= 1'b0;
      run_start       <= '0;
      run_end         <= '0;
      run_low         <= '0;
      prev_on         <= 1'b0;
      prev_value      <= 1'b0;
      prev_open_start <= 1'b0;
      prev_start      <= '0;
      prev_end        <= '0;
      prev_low        <= '0;
      gap_ones        <= '0;
      gap_codes       <= '0;
    end else if (sample) begin
      if (stable && run_on && run_value == value) begin
        run_end <= code;
      end else if (stable && merge) begin
        run_on         <= 1'b1;
        prev_on        <= 1'b0;
        run_value      <= prev_value;
        run_open_start <= prev_open_start;
        run_start      <= prev_start;
        run_end        <= code;
        run_low        <= prev_low;
      end else if (stable) begin
        run_on         <= 1'b1;
        prev_on        <= 1'b0;
        run_value      <= value;
        run_open_start <= (code == 6'd0);
        run_start      <= code;
        run_end        <= code;
        run_low        <= new_low;
      end else if (run_on) begin
        run_on          <= 1'b0;
        prev_on         <= 1'b1;
        prev_value      <= run_value;
        prev_open_start <= run_open_start;
        prev_start      <= run_start;
        prev_end        <= run_end;
        prev_low        <= run_low;
        gap_ones        <= place_t'(ones);
        gap_codes       <= 6'd1;
      end else begin
        gap_ones  <= gap_ones + place_t'(ones);
        gap_codes <= gap_codes + 6'd1;
      end
    end

  // WINDOWS AND EDGES
  // A window bounded on both sides competes for the widest, and one open
  // at code 0 is kept as the first cut.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      best_valid      <= 1'b0;
      best_low        <= '0;
      best_high       <= '0;
      first_cut_valid <= 1'b0;
      first_cut_high  <= '0;
      edge_count      <= '0;
      edge_first      <= '0;
      edge_second     <= '0;
      edge_third      <= '0;
      inner_value     <= 1'b0;
    end else if (clear) begin
      best_valid      <= 1'b0;
      best_low        <= '0;
      best_high       <= '0;
      first_cut_valid <= 1'b0;
      first_cut_high  <= '0;
      edge_count      <= '0;
      edge_first      <= '0;
      edge_second     <= '0;
      edge_third      <= '0;
      inner_value     <= 1'b0;
    end else begin
      if (close_now && closing_open) begin
        first_cut_valid <= 1'b1;
        first_cut_high  <= closing_high;
      end else if (close_now && (!best_valid || closing_high - closing_low > best_high - best_low)) begin
        best_valid <= 1'b1;
        best_low   <= closing_low;
        best_high  <= closing_high;
      end
      if (edge_now) begin
        if (edge_count == 2'd0) edge_first <= closing_high;
        if (edge_count == 2'd1) begin
          edge_second <= closing_high;
          inner_value <= closing_value;
        end
        if (edge_count == 2'd2) edge_third <= closing_high;
        if (edge_count != 2'd3) edge_count <= edge_count + 2'd1;
      end
    end

  // WINDOW CENTRE
  // A run still open after the last code is cut by the end of the range.
  // With no whole window the two cut parts are folded over one UI, and
  // with no UI known the wider visible part is centred.
  always_comb begin
    wide_t fold, first_width, last_width, ui, low, high, width;
    logic last_cut_valid, best_wide;

    // Rising and falling data edges are not one UI apart when the latch's
    // rise and fall delays differ, so only edges two apart give a whole UI.
    span_valid = (edge_count >= 2'd2);
    span_exact = (edge_count == 2'd3);
    own_span   = span_exact ? place_t'((wide_t'(edge_third) - wide_t'(edge_first)) >>> 1) : edge_second - edge_first;

    last_cut_valid = run_on && !run_open_start && int'(run_end) == LAST_CODE;
    ui    = wide_t'(ui_span);
    low   = wide_t'(run_low);
    high  = wide_t'(first_cut_high);
    width = wide_t'(best_high) - wide_t'(best_low);
    fold  = low - ui + high;
    if (fold < 0) fold = fold + 2 * ui;
    fold = fold >>> 1;
    first_width = first_cut_valid ? high : '0;
    last_width  = last_cut_valid ? RANGE_END - low : '0;

    // A run of a code or two inside a noisy transition is bounded on both
    // sides but is no eye, so a whole window needs a quarter UI.
    best_wide = best_valid && (ui_valid ? 4 * width >= ui : width >= 4 * UNIT);

    centre_valid = 1'b1;
    centre_whole = 1'b1;
    if (best_wide)
      centre = place_t'((wide_t'(best_low) + wide_t'(best_high)) >>> 1);
    else if (first_cut_valid && last_cut_valid && ui_valid && low - ui <= high && fold < RANGE_END)
      centre = place_t'(fold);
    else begin
      centre_whole = 1'b0;
      if (first_width > 0 && first_width >= last_width)
        centre = place_t'(first_width >>> 1);
      else if (last_width > 0)
        centre = place_t'((low + RANGE_END) >>> 1);
      else if (run_on && run_open_start)
        centre = place_t'(RANGE_END / 2);
      else begin
        centre       = '0;
        centre_valid = 1'b0;
      end
    end
  end

endmodule
