// Transmit and receive controller of the sixteen coupler lanes and the clock lane.
module coupler_link (
  input  logic          tx_clk2,
  input  logic          rx_clk2,
  input  logic [15:0]   rx_lane_clk2,
  input  logic          rst_n,

  output logic [127:0]  tx_byte,
  input  logic [127:0]  rx_byte,
  output logic [95:0]   os_code,
  output logic [95:0]   dsk_code,        // Gray code
  output logic [63:0]   dcc_code,
  output logic [15:0]   cal_en,

  output logic          core_clk,
  input  logic [255:0]  tx_data,
  output logic [255:0]  rx_data,
  input  logic [7:0]    reg_addr,
  input  logic [15:0]   reg_wdata,
  input  logic          reg_write,
  output logic [15:0]   reg_rdata,
  output logic          link_up,
  output logic [15:0]   lane_ok
);

  import coupler_pkg::*;

  // CLOCKS AND RESETS
  logic tx_rst_n, core_rst_n, rx_rst_n;
  logic [LANES-1:0] lane_rst_n;

  reset_sync tx_reset (.clk(tx_clk2), .rst_n(rst_n), .rst_n_sync(tx_rst_n));

  always_ff @(posedge tx_clk2 or negedge tx_rst_n)
    if (!tx_rst_n) core_clk <= 1'b0;
    else           core_clk <= ~core_clk;

  reset_sync core_reset (.clk(core_clk), .rst_n(rst_n), .rst_n_sync(core_rst_n));
  reset_sync rx_reset (.clk(rx_clk2), .rst_n(rst_n), .rst_n_sync(rx_rst_n));

  // TRANSMIT
  logic [1:0]          command;
  logic [1:0]          sideband [16];
  logic                prbs_mode;
  logic [16*LANES-1:0] tx_words;
  logic [8*LANES-1:0]  tx_high;

  // The transmit controller sits on the far die and hears the sequencer
  // over a two-wire sideband 16 cycles long.
  always_ff @(posedge core_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      for (int k = 0; k < 16; k++) sideband[k] <= TX_IDLE;
    end else begin
      sideband[0] <= command;
      for (int k = 1; k < 16; k++) sideband[k] <= sideband[k - 1];
    end

  tx_control #(.LANES(LANES)) transmit (
    .clk(core_clk), .rst_n(core_rst_n), .command(sideband[15]),
    .prbs_mode(prbs_mode), .tx_data(tx_data), .words(tx_words)
  );

  // The core word changed on the previous tx_clk2 edge, when core_clk rose,
  // and is sent low byte first.
  always_ff @(posedge tx_clk2 or negedge tx_rst_n)
    if (!tx_rst_n) begin
      tx_byte <= '0;
      tx_high <= '0;
    end else if (core_clk) begin
      for (int lane = 0; lane < LANES; lane++) begin
        tx_byte[8*lane +: 8] <= tx_words[16*lane +: 8];
        tx_high[8*lane +: 8] <= tx_words[16*lane + 8 +: 8];
      end
    end else begin
      tx_byte <= tx_high;
    end

  // RECEIVE FIFOS
  logic                fifo_hold;
  logic [8*LANES-1:0]  lane_bytes;
  logic [LANES-1:0]    lane_valid;
  logic [16*LANES-1:0] words;
  logic [LANES-1:0]    words_valid;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane_fifo
    reset_sync lane_reset (.clk(rx_lane_clk2[lane]), .rst_n(rst_n), .rst_n_sync(lane_rst_n[lane]));

    lane_fifo fifo (
      .wr_clk(rx_lane_clk2[lane]), .wr_rst_n(lane_rst_n[lane]), .wr_byte(rx_byte[8*lane +: 8]),
      .rd_clk(rx_clk2), .rd_rst_n(rx_rst_n), .hold(fifo_hold),
      .rd_byte(lane_bytes[8*lane +: 8]), .rd_valid(lane_valid[lane])
    );
  end

  word_fifo #(.LANES(LANES)) receive (
    .rx_clk(rx_clk2), .rx_rst_n(rx_rst_n), .rx_bytes(lane_bytes), .rx_valid(lane_valid),
    .core_clk(core_clk), .core_rst_n(core_rst_n), .words(words), .words_valid(words_valid)
  );

  // CLOCK LANE DETECT
  // rx_clk2 is divided by four so that the core clock, at half its rate,
  // samples a change every other cycle. Eight changes mark it alive.
  logic [1:0] rx_count;
  logic       rx_toggle_core, rx_toggle_previous;
  logic [3:0] toggles;
  logic       clock_seen;
  logic [2:0] state;

  always_ff @(posedge rx_clk2 or negedge rx_rst_n)
    if (!rx_rst_n) rx_count <= '0;
    else           rx_count <= rx_count + 2'd1;

  bit_sync #(.WIDTH(1)) toggle_sync (.clk(core_clk), .rst_n(core_rst_n), .d(rx_count[1]), .q(rx_toggle_core));

  always_ff @(posedge core_clk or negedge core_rst_n)
    if (!core_rst_n) begin
      rx_toggle_previous <= 1'b0;
      toggles            <= '0;
    end else begin
      rx_toggle_previous <= rx_toggle_core;
      if (state != ST_CLOCK) toggles <= '0;
      else if (rx_toggle_core != rx_toggle_previous && toggles != 4'd8) toggles <= toggles + 4'd1;
    end

  assign clock_seen = (toggles == 4'd8);

  // SEQUENCER
  logic                start, override;
  logic                cal_enable;
  logic                ofs_clear, ofs_preset, ofs_trial, ofs_down, ofs_sample, ofs_zero, ofs_load;
  logic                dsk_clear, sweep_on, dsk_sample, dsk_finish;
  logic [5:0]          sweep_code;
  logic                search, check_on, check_restart, expected_marker, clock_timeout;
  logic [4:0]          frame_count;
  logic [2*LANES-1:0]  word_delay;
  logic [LANES-1:0]    cal_fail, dsk_fail, at_target, found, marker_seen, passed;
  logic [LANES-1:0]    cal_failed, dsk_failed, align_failed, check_failed;
  logic [5*LANES-1:0]  found_phase;

  link_sequencer #(.LANES(LANES)) sequencer (
    .clk(core_clk), .rst_n(core_rst_n), .start(start), .prbs_mode(prbs_mode), .clock_seen(clock_seen),
    .cal_fail(cal_fail), .dsk_fail(dsk_fail), .at_target(at_target), .found(found),
    .found_phase(found_phase), .marker_seen(marker_seen), .passed(passed),
    .state(state), .command(command), .cal_en(cal_enable), .fifo_hold(fifo_hold),
    .ofs_clear(ofs_clear), .ofs_preset(ofs_preset), .ofs_trial(ofs_trial), .ofs_down(ofs_down),
    .ofs_sample(ofs_sample), .ofs_zero(ofs_zero), .ofs_load(ofs_load),
    .dsk_clear(dsk_clear), .sweep_on(sweep_on), .sweep_code(sweep_code),
    .dsk_sample(dsk_sample), .dsk_finish(dsk_finish),
    .search(search), .frame_count(frame_count), .word_delay(word_delay),
    .check_on(check_on), .check_restart(check_restart), .expected_marker(expected_marker),
    .cal_failed(cal_failed), .dsk_failed(dsk_failed), .align_failed(align_failed),
    .check_failed(check_failed), .clock_timeout(clock_timeout), .link_up(link_up)
  );

  assign cal_en  = {LANES{cal_enable}};
  assign lane_ok = ~(cal_failed | dsk_failed | align_failed | check_failed);

  // EXPECTED FRAME
  logic [6:0]  rx_prbs_state;
  logic [22:0] rx_prbs_next;
  logic [15:0] expected;

  assign rx_prbs_next = prbs7_step(rx_prbs_state);
  assign expected     = expected_marker ? MARKER : rx_prbs_next[15:0];

  always_ff @(posedge core_clk or negedge core_rst_n)
    if (!core_rst_n)          rx_prbs_state <= PRBS_SEED;
    else if (expected_marker) rx_prbs_state <= PRBS_SEED;
    else                      rx_prbs_state <= rx_prbs_next[22:16];

  // CODES PER UI OF THE SWEEP
  // A lane without a whole UI of its own borrows one from the first lane of
  // the same sweep that has it.
  place_t              lane_span [LANES];
  logic [LANES-1:0]    lane_span_valid, lane_span_exact;
  place_t              link_span;
  logic                link_span_valid, link_span_exact;

  always_comb begin
    link_span       = '0;
    link_span_valid = 1'b0;
    link_span_exact = 1'b0;
    for (int lane = LANES - 1; lane >= 0; lane--)
      if (lane_span_valid[lane] && !cal_failed[lane] && !(link_span_exact && !lane_span_exact[lane])) begin
        link_span       = lane_span[lane];
        link_span_valid = 1'b1;
        link_span_exact = lane_span_exact[lane];
      end
  end

  // LANES
  logic signed [7:0]   dcc_gain;
  logic [6*LANES-1:0]  override_os, override_dsk, dsk_bin, os_codes;
  logic [4*LANES-1:0]  override_dcc;
  logic [LANES-1:0]    error_clear;
  logic [8*LANES-1:0]  error_count;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    lane_train train (
      .clk(core_clk), .rst_n(core_rst_n),
      .word(words[16*lane +: 16]), .word_valid(words_valid[lane]), .fifo_hold(fifo_hold),
      .ofs_clear(ofs_clear), .ofs_preset(ofs_preset), .ofs_trial(ofs_trial), .ofs_down(ofs_down),
      .ofs_sample(ofs_sample), .ofs_zero(ofs_zero), .ofs_load(ofs_load),
      .dsk_clear(dsk_clear), .sweep_on(sweep_on), .sweep_code(sweep_code),
      .dsk_sample(dsk_sample), .dsk_finish(dsk_finish),
      .link_span(link_span), .link_span_valid(link_span_valid), .link_span_exact(link_span_exact),
      .dcc_gain(dcc_gain),
      .override(override), .override_os(override_os[6*lane +: 6]),
      .override_dsk(override_dsk[6*lane +: 6]), .override_dcc(override_dcc[4*lane +: 4]),
      .os_code(os_codes[6*lane +: 6]), .dsk_bin(dsk_bin[6*lane +: 6]),
      .dcc_code(dcc_code[4*lane +: 4]), .cal_fail(cal_fail[lane]), .dsk_fail(dsk_fail[lane]),
      .at_target(at_target[lane]), .span(lane_span[lane]), .span_valid(lane_span_valid[lane]),
      .span_exact(lane_span_exact[lane])
    );

    lane_receive receive (
      .clk(core_clk), .rst_n(core_rst_n), .word(words[16*lane +: 16]),
      .search(search), .frame_count(frame_count), .word_delay(word_delay[2*lane +: 2]),
      .check_on(check_on), .check_restart(check_restart),
      .expected(expected), .expected_marker(expected_marker), .error_clear(error_clear[lane]),
      .found(found[lane]), .found_phase(found_phase[5*lane +: 5]),
      .aligned(rx_data[16*lane +: 16]), .marker_seen(marker_seen[lane]),
      .passed(passed[lane]), .error_count(error_count[8*lane +: 8])
    );

    assign dsk_code[6*lane +: 6] = to_gray(dsk_bin[6*lane +: 6]);
  end

  assign os_code = os_codes;

  // WAKE-UP TIME
  logic [15:0] wakeup_cycles;

  always_ff @(posedge core_clk or negedge core_rst_n)
    if (!core_rst_n) wakeup_cycles <= '0;
    else if (state == ST_IDLE) wakeup_cycles <= '0;
    else if (state != ST_ACTIVE && state != ST_FAIL && wakeup_cycles != 16'hffff)
      wakeup_cycles <= wakeup_cycles + 16'd1;

  // REGISTERS
  link_regs #(.LANES(LANES)) registers (
    .clk(core_clk), .rst_n(core_rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .start(start), .prbs_mode(prbs_mode), .override(override), .dcc_gain(dcc_gain),
    .override_os(override_os), .override_dsk(override_dsk), .override_dcc(override_dcc),
    .error_clear(error_clear),
    .state(state), .link_up(link_up), .clock_timeout(clock_timeout), .lane_ok(lane_ok),
    .cal_failed(cal_failed), .dsk_failed(dsk_failed), .other_failed(align_failed | check_failed),
    .wakeup_cycles(wakeup_cycles), .os_code(os_codes), .dsk_bin(dsk_bin), .dcc_code(dcc_code),
    .error_count(error_count)
  );

endmodule
