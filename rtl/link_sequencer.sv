// Wake-up sequencer with its training schedules and time-outs.
module link_sequencer #(
  parameter int LANES = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 prbs_mode,
  input  logic                 clock_seen,

  input  logic [LANES-1:0]     cal_fail,
  input  logic [LANES-1:0]     dsk_fail,
  input  logic [LANES-1:0]     at_target,
  input  logic [LANES-1:0]     found,
  input  logic [5*LANES-1:0]   found_phase,
  input  logic [LANES-1:0]     marker_seen,
  input  logic [LANES-1:0]     passed,

  output logic [2:0]           state,
  output logic [1:0]           command,
  output logic                 cal_en,
  output logic                 fifo_hold,

  output logic                 ofs_clear,
  output logic                 ofs_preset,
  output logic                 ofs_trial,
  output logic                 ofs_down,
  output logic                 ofs_sample,
  output logic                 ofs_zero,
  output logic                 ofs_load,

  output logic                 dsk_clear,
  output logic                 sweep_on,
  output logic [5:0]           sweep_code,
  output logic                 dsk_sample,
  output logic                 dsk_finish,

  output logic                 search,
  output logic [4:0]           frame_count,
  output logic [2*LANES-1:0]   word_delay,
  output logic                 check_on,
  output logic                 check_restart,
  output logic                 expected_marker,

  output logic [LANES-1:0]     cal_failed,
  output logic [LANES-1:0]     dsk_failed,
  output logic [LANES-1:0]     align_failed,
  output logic [LANES-1:0]     check_failed,
  output logic                 clock_timeout,
  output logic                 link_up
);

  import coupler_pkg::*;

  // TIME-OUTS (core cycles)
  localparam int CLOCK_LIMIT  = 256;
  localparam int OFFSET_LIMIT = 512;
  localparam int DESKEW_LIMIT = 1536;
  localparam int ALIGN_LIMIT  = 256;
  localparam int CHECK_LIMIT  = 512;

  // SCHEDULE (core cycles)
  localparam int OFS_SETTLE = 8;
  localparam int OFS_PRESET = 2;
  localparam int OFS_TRIAL  = 12;
  localparam int OFS_STEPS  = 12;
  localparam int OFS_ZERO   = 3;
  localparam int OFS_LOAD   = 2;
  localparam int DSK_WAIT   = 32;
  localparam int DSK_HOLD   = 3;
  localparam int DSK_STEP   = DSK_HOLD + 7 + DWELL_WORDS;   // hold, FIFO latency, skipped word, dwell
  localparam int HND_IDLE   = 24;
  localparam int ALN_HOLD   = 3;
  localparam int ALN_SEARCH = 8;

  localparam logic [5:0] LAST_CODE = 6'd60;

  logic [10:0] cycles;
  logic [3:0]  step;
  logic [4:0]  phase;
  logic [LANES-1:0] usable;
  logic        leave;
  logic [2:0]  next_state;
  logic        aligned_now, armed, delays_set, retry;
  logic [4:0]  marker_phase;
  logic [5:0]  hnd_count;
  logic        hnd_on, hnd_zero, hnd_load;

  assign usable = ~(cal_failed | dsk_failed | align_failed | check_failed);

  // STATE REGISTER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= ST_IDLE;
      cycles <= '0;
    end else if (!start) begin
      state  <= ST_IDLE;
      cycles <= '0;
    end else if (next_state != state) begin
      state  <= next_state;
      cycles <= '0;
    end else if (cycles != 11'h7ff) begin
      cycles <= cycles + 11'd1;
    end

  always_comb begin
    next_state = state;
    case (state)
      ST_IDLE:   next_state = ST_CLOCK;
      ST_CLOCK:  if (clock_seen) next_state = ST_OFFSET;
                 else if (cycles == 11'(CLOCK_LIMIT - 1)) next_state = ST_FAIL;
      ST_OFFSET: if (leave) next_state = ST_DESKEW;
                 else if (cycles == 11'(OFFSET_LIMIT - 1)) next_state = ST_FAIL;
      ST_DESKEW: if (leave) next_state = ST_ALIGN;
                 else if (cycles == 11'(DESKEW_LIMIT - 1)) next_state = ST_FAIL;
      ST_ALIGN:  if (usable == '0) next_state = ST_FAIL;
                 else if (leave) next_state = ST_CHECK;
                 else if (cycles == 11'(ALIGN_LIMIT - 1)) next_state = ST_FAIL;
      ST_CHECK:  if (leave) next_state = ST_ACTIVE;
                 else if (cycles == 11'(CHECK_LIMIT - 1))
                   next_state = ((usable & passed) == '0) ? ST_FAIL : ST_ACTIVE;
      default:   next_state = state;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clock_timeout <= 1'b0;
    else if (state == ST_IDLE) clock_timeout <= 1'b0;
    else if (state == ST_CLOCK && next_state == ST_FAIL) clock_timeout <= 1'b1;

  assign link_up = (state == ST_ACTIVE);

  // SIDEBAND COMMAND
  always_comb
    case (state)
      ST_DESKEW:                    command = hnd_on ? TX_IDLE : TX_TRAIN;
      ST_ALIGN, ST_CHECK:           command = TX_FRAME;
      ST_ACTIVE:                    command = TX_USER;
      default:                      command = TX_IDLE;
    endcase

  // OFFSET SCHEDULE
  // Each step holds the preset code, then the trial code long enough for the
  // latch state to come back through the receive FIFOs.
  localparam int OFS_STEP_CYCLES = OFS_PRESET + OFS_TRIAL;
  localparam int OFS_STEPS_END   = OFS_SETTLE + OFS_STEPS * OFS_STEP_CYCLES;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step  <= '0;
      phase <= '0;
    end else if (state != ST_OFFSET || cycles < 11'(OFS_SETTLE)) begin
      step  <= '0;
      phase <= '0;
    end else if (phase == 5'(OFS_STEP_CYCLES - 1)) begin
      phase <= '0;
      if (step != 4'(OFS_STEPS)) step <= step + 4'd1;
    end else begin
      phase <= phase + 5'd1;
    end

  always_comb begin
    logic in_steps;
    in_steps   = (state == ST_OFFSET) && cycles >= 11'(OFS_SETTLE) && step < 4'(OFS_STEPS);
    ofs_clear  = (state == ST_OFFSET) && cycles == 11'd0;
    ofs_down   = in_steps && step >= 4'(OFS_STEPS / 2);
    ofs_preset = in_steps && phase < 5'(OFS_PRESET);
    ofs_trial  = in_steps && phase >= 5'(OFS_PRESET);
    ofs_sample = in_steps && phase == 5'(OFS_STEP_CYCLES - 1);
    ofs_zero   = hnd_zero;
    ofs_load   = ((state == ST_OFFSET) && cycles >= 11'(OFS_STEPS_END)) || hnd_load;
  end

  // The latch feedback stays open through DESKEW. With it closed, a long
  // 1010 run at the slow corners walks the line away from the latch: the
  // bias follows the output's duty cycle, and a smaller overdrive on one
  // edge lengthens that edge's delay, which skews the duty cycle further.
  // The handover follows DESKEW instead (below).
  assign cal_en = (state == ST_CLOCK) || (state == ST_OFFSET) || ((state == ST_DESKEW) && !hnd_load);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) cal_failed <= '0;
    else if (state == ST_IDLE) cal_failed <= '0;
    else if (ofs_load) cal_failed <= cal_fail;

  // DESKEW SCHEDULE
  // The wait, 61 steps and the longest walk back to a target (60 cycles,
  // under which the handover runs) end by about cycle 1312 of the 1536.
  localparam int PHASE_BITS = $clog2(DSK_STEP);

  logic [PHASE_BITS-1:0] dsk_phase;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sweep_code <= '0;
      dsk_phase  <= '0;
      sweep_on   <= 1'b0;
    end else if (state != ST_DESKEW) begin
      sweep_code <= '0;
      dsk_phase  <= '0;
      sweep_on   <= (next_state == ST_DESKEW);
    end else if (sweep_on && cycles >= 11'(DSK_WAIT)) begin
      if (dsk_phase == PHASE_BITS'(DSK_STEP - 1)) begin
        dsk_phase <= '0;
        if (sweep_code == LAST_CODE) sweep_on <= 1'b0;
        else sweep_code <= sweep_code + 6'd1;
      end else begin
        dsk_phase <= dsk_phase + 1'b1;
      end
    end

  assign dsk_clear  = (state == ST_DESKEW) && cycles == 11'd0;
  assign dsk_sample = (state == ST_DESKEW) && sweep_on && cycles >= 11'(DSK_WAIT)
                      && dsk_phase == PHASE_BITS'(DSK_STEP - 1);

  logic sweep_done, finish_done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sweep_done  <= 1'b0;
      finish_done <= 1'b0;
    end else if (state != ST_DESKEW) begin
      sweep_done  <= 1'b0;
      finish_done <= 1'b0;
    end else begin
      if (dsk_sample && sweep_code == LAST_CODE) sweep_done <= 1'b1;
      if (dsk_finish) finish_done <= 1'b1;
    end

  assign dsk_finish = (state == ST_DESKEW) && sweep_done && !finish_done;

  // HANDOVER
  // Once the sweep is done the transmitter idles and the latch is preset by
  // code 0, while the deskew codes step to their targets out of the latch's
  // sight. The feedback then closes at code 0, one cycle before the trimmed
  // code loads. Loaded with the feedback open, the trimmed code leaves the
  // far threshold only H/2 from the resting line, and input noise can flip
  // the latch up before it closes. Closed first, the bias pulls the line
  // toward -R, well clear of every code on the way up, since each bit that
  // changes rises. The first frame edge follows the sideband latency of 16
  // cycles, beyond the 5 ns that the bias needs to settle.
  assign hnd_on = (state == ST_DESKEW) && finish_done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                  hnd_count <= '0;
    else if (!hnd_on)            hnd_count <= '0;
    else if (hnd_count != 6'h3f) hnd_count <= hnd_count + 6'd1;

  assign hnd_zero = hnd_on && hnd_count >= 6'(HND_IDLE) && hnd_count < 6'(HND_IDLE + OFS_ZERO);
  assign hnd_load = hnd_on && hnd_count >= 6'(HND_IDLE + OFS_ZERO);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) dsk_failed <= '0;
    else if (state == ST_IDLE) dsk_failed <= '0;
    else if (state == ST_DESKEW && finish_done) dsk_failed <= dsk_fail & ~cal_failed;

  // FIFO POINTER RESET
  assign fifo_hold = ((state == ST_OFFSET) && cycles < 11'(DSK_HOLD))
                     || ((state == ST_DESKEW) && sweep_on && cycles >= 11'(DSK_WAIT)
                         && dsk_phase < PHASE_BITS'(DSK_HOLD))
                     || ((state == ST_ALIGN) && cycles < 11'(ALN_HOLD));

  // ALIGN
  // Lanes that found the marker in different cycles are delayed by whole
  // words to the latest one, and ALIGN ends once the next marker comes out
  // of every usable lane in the same cycle. A lane that has found no marker
  // halfway to the time-out is dropped so that the others can go on.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) frame_count <= '0;
    else        frame_count <= frame_count + 5'd1;

  assign search = (state == ST_ALIGN) && cycles >= 11'(ALN_SEARCH) && !delays_set && !retry;

  // Lanes that still disagree after the delays clear every find and search
  // again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) retry <= 1'b0;
    else        retry <= (state == ST_ALIGN) && delays_set && (usable & marker_seen) != '0
                         && (usable & ~marker_seen) != '0;

  logic [2*LANES-1:0] delay_needed;
  logic [LANES-1:0]   too_late;

  always_comb begin
    int reference, latest, relative;
    logic chosen;
    chosen    = 1'b0;
    reference = 0;
    latest    = -16;
    for (int lane = 0; lane < LANES; lane++)
      if (usable[lane] && !chosen) begin
        chosen    = 1'b1;
        reference = int'(found_phase[5*lane +: 5]);
      end
    for (int lane = 0; lane < LANES; lane++) begin
      relative = int'(found_phase[5*lane +: 5]) - reference;
      if (relative >= 16) relative = relative - 32;
      if (relative < -16) relative = relative + 32;
      if (usable[lane] && relative > latest) latest = relative;
    end
    for (int lane = 0; lane < LANES; lane++) begin
      relative = int'(found_phase[5*lane +: 5]) - reference;
      if (relative >= 16) relative = relative - 32;
      if (relative < -16) relative = relative + 32;
      too_late[lane] = usable[lane] && (latest - relative > 3 || latest - relative < 0);
      delay_needed[2*lane +: 2] = 2'(latest - relative);
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_delay   <= '0;
      delays_set   <= 1'b0;
      align_failed <= '0;
      marker_phase <= '0;
    end else if (state == ST_IDLE) begin
      word_delay   <= '0;
      delays_set   <= 1'b0;
      align_failed <= '0;
    end else if (state == ST_ALIGN) begin
      if (!delays_set && search && (usable & ~found) == '0) begin
        align_failed <= align_failed | too_late;
        word_delay   <= delay_needed;
        delays_set   <= 1'b1;
      end else if (delays_set && (usable & marker_seen) != '0) begin
        if ((usable & ~marker_seen) != '0) delays_set <= 1'b0;
        else marker_phase <= frame_count;
      end else if (!delays_set && search && cycles == 11'(ALIGN_LIMIT / 2)) begin
        align_failed <= align_failed | (usable & ~found);
      end
    end

  assign aligned_now = (state == ST_ALIGN) && delays_set && (usable & marker_seen) != '0
                       && (usable & ~marker_seen) == '0;

  // CHECK
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else if (state != ST_CHECK && state != ST_ACTIVE) armed <= 1'b0;
    else if (expected_marker) armed <= 1'b1;

  assign expected_marker = (frame_count == marker_phase);
  assign check_restart   = (state == ST_ALIGN);
  assign check_on        = armed && (state == ST_CHECK || (state == ST_ACTIVE && prbs_mode));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) check_failed <= '0;
    else if (state == ST_IDLE) check_failed <= '0;
    else if (state == ST_CHECK && cycles == 11'(CHECK_LIMIT - 1)) check_failed <= usable & ~passed;

  // LEAVING A STATE
  always_comb
    case (state)
      ST_OFFSET: leave = ofs_load && cycles == 11'(OFS_STEPS_END + OFS_LOAD - 1);
      ST_DESKEW: leave = hnd_load && hnd_count >= 6'(HND_IDLE + OFS_ZERO + OFS_LOAD - 1) && (&at_target);
      ST_ALIGN:  leave = aligned_now;
      ST_CHECK:  leave = (usable & ~passed) == '0;
      default:   leave = 1'b0;
    endcase

endmodule
