// Passing windows of one sampler over a deskew sweep on the 1010 pattern.
module window_tracker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       sample,
  input  logic [5:0] code,
  input  logic       stable,        // every bit of this sampler agreed
  input  logic       value,
  input  logic [6:0] ui_cpu2,       // two codes per UI, the lane's best estimate
  input  logic       ui_valid,
  output logic [6:0] cpu2,          // from this sampler's own edges
  output logic       cpu_valid,
  output logic       cpu_exact,     // two edges of the same direction seen
  output logic       inner_value,   // level between the first two edges
  output logic [8:0] centre4,       // four times the centre code
  output logic       centre_valid,
  output logic       centre_whole   // from a whole or folded window
);

  localparam logic [5:0] LAST_CODE = 6'd60;

  logic       run_on, run_value, run_open_start;
  logic [5:0] run_start, run_end;
  logic       last_valid, last_value;
  logic [5:0] last_end;
  logic       best_valid;
  logic [5:0] best_start, best_end;
  logic       first_cut_valid;
  logic [5:0] first_cut_end;
  logic [1:0] edge_count;
  logic [6:0] edge_first, edge_second, edge_third;    // twice the edge code

  logic       previous_valid, previous_value;
  logic [5:0] previous_end;

  always_comb begin
    previous_valid = run_on | last_valid;
    previous_value = run_on ? run_value : last_value;
    previous_end   = run_on ? run_end : last_end;
  end

  // RUN TRACKING
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_on          <= 1'b0;
      run_value       <= 1'b0;
      run_open_start  <= 1'b0;
      run_start       <= '0;
      run_end         <= '0;
      last_valid      <= 1'b0;
      last_value      <= 1'b0;
      last_end        <= '0;
      best_valid      <= 1'b0;
      best_start      <= '0;
      best_end        <= '0;
      first_cut_valid <= 1'b0;
      first_cut_end   <= '0;
      edge_count      <= '0;
      edge_first      <= '0;
      edge_second     <= '0;
      edge_third      <= '0;
      inner_value     <= 1'b0;
    end else if (clear) begin
      run_on          <= 1'b0;
      run_value       <= 1'b0;
      run_open_start  <= 1'b0;
      run_start       <= '0;
      run_end         <= '0;
      last_valid      <= 1'b0;
      last_value      <= 1'b0;
      last_end        <= '0;
      best_valid      <= 1'b0;
      best_start      <= '0;
      best_end        <= '0;
      first_cut_valid <= 1'b0;
      first_cut_end   <= '0;
      edge_count      <= '0;
      edge_first      <= '0;
      edge_second     <= '0;
      edge_third      <= '0;
      inner_value     <= 1'b0;
    end else if (sample) begin
      if (stable && run_on && run_value == value) begin
        run_end <= code;
      end else begin
        // close the run in progress, bounded at its end
        if (run_on) begin
          if (!run_open_start) begin
            if (!best_valid || run_end - run_start > best_end - best_start) begin
              best_valid <= 1'b1;
              best_start <= run_start;
              best_end   <= run_end;
            end
          end else begin
            first_cut_valid <= 1'b1;
            first_cut_end   <= run_end;
          end
          last_valid <= 1'b1;
          last_value <= run_value;
          last_end   <= run_end;
        end

        if (stable) begin
          if (previous_valid && previous_value != value) begin
            if (edge_count == 2'd0) edge_first <= {1'b0, previous_end} + {1'b0, code};
            if (edge_count == 2'd1) begin
              edge_second <= {1'b0, previous_end} + {1'b0, code};
              inner_value <= previous_value;
            end
            if (edge_count == 2'd2) edge_third <= {1'b0, previous_end} + {1'b0, code};
            if (edge_count != 2'd3) edge_count <= edge_count + 2'd1;
          end
          run_on         <= 1'b1;
          run_value      <= value;
          run_open_start <= (code == 6'd0);
          run_start      <= code;
          run_end        <= code;
        end else begin
          run_on <= 1'b0;
        end
      end
    end

  // WINDOW CENTRE
  // A run still open after the last code is cut by the end of the range.
  // With no whole window the two cut parts are folded over one UI, and
  // with no UI known the wider visible part is centred.
  always_comb begin
    int fold, first_width, last_width, ui4;
    logic last_cut_valid, best_wide;

    // Rising and falling data edges are not one UI apart when the latch's
    // rise and fall delays differ, so only edges two apart give a whole UI.
    cpu_valid = (edge_count >= 2'd2);
    cpu_exact = (edge_count == 2'd3);
    cpu2      = cpu_exact ? (edge_third - edge_first) >> 1 : edge_second - edge_first;

    last_cut_valid = run_on && !run_open_start && run_end == LAST_CODE;
    ui4  = 2 * int'(ui_cpu2);
    fold = 2 * (int'(run_start) + int'(first_cut_end)) - ui4 / 2;
    if (fold < 0) fold = fold + ui4;
    first_width = first_cut_valid ? int'(first_cut_end) + 1 : 0;
    last_width  = last_cut_valid ? int'(LAST_CODE) - int'(run_start) + 1 : 0;

    // A run of a code or two inside a noisy transition is bounded on both
    // sides but is no eye, so a whole window needs a quarter UI.
    best_wide = best_valid && (ui_valid ? 8 * (int'(best_end) - int'(best_start) + 1) >= int'(ui_cpu2)
                                        : int'(best_end) - int'(best_start) >= 3);

    centre_valid = 1'b1;
    centre_whole = 1'b1;
    if (best_wide)
      centre4 = 9'(2 * (int'(best_start) + int'(best_end)));
    else if (first_cut_valid && last_cut_valid && ui_valid
             && 2 * int'(run_start) - ui4 / 2 <= 2 * int'(first_cut_end) + 2
             && fold <= 4 * int'(LAST_CODE))
      centre4 = 9'(fold);
    else begin
      centre_whole = 1'b0;
      if (first_width > 0 && first_width >= last_width)
        centre4 = 9'(2 * int'(first_cut_end));
      else if (last_width > 0)
        centre4 = 9'(2 * (int'(run_start) + int'(LAST_CODE)));
      else if (run_on && run_open_start)
        centre4 = 9'(2 * (int'(run_start) + int'(run_end)));
      else begin
        centre4      = '0;
        centre_valid = 1'b0;
      end
    end
  end

endmodule
