`timescale 1ns / 1ps

// Calibration controller and correction adder of the unasteer DAC.
// After reset release or a RANGE change we let the comparator and mirrors settle, trim the dummy against
// the LSB path with the SUBDAC, then measure every MSB against the dummy plus the MSBs below it, each with
// a two-phase successive-approximation search of ten clocks per decision.
// In the MSB steps each search is followed by FINAL_REPEATS decisions that walk from its result t0, one code
// up after a kept decision and one down otherwise. The mean of the codes decided on places the balance inside
// the code, and delta is rounded to a whole code from the two phases' means (FINAL_REPEATS = 0 gives one
// decision per bit and delta = t_B - t_A).
// In conversion the stored corrections of the set MSBs are added to the LSB code, and the sum drives the
// dummy, the LSB array and the CALDAC while the SUBDAC follows the dummy by its trim.
// The drivers' retiming clock and the DECIDE capture clock leave here gated, so that in calibration the
// analog core sees one retiming pulse and one capture pulse per decision and nothing else at the clock rate.
// Ahead of the SUB step we null the comparator's offset with its offset current, searched once with the dummy
// on each side and set to the mean of the two results, so that both SUB phases land inside the narrow SUBDAC
// span. The offset current then holds to the end of the calibration.
module unasteer_ctrl #(
  parameter int WAIT_CLOCKS     = 400,
  parameter int MSB_SEARCH_BITS = 7,
  parameter int OFFSET_BITS     = 6,
  parameter int FINAL_REPEATS   = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        range_sel,
  input  logic        cal_bypass,
  input  logic [9:0]  code,
  input  logic        decide,
  output logic        ready,
  output logic        cal_err,
  output logic        enable,
  output logic        strobe,
  output logic        latch,
  output logic [18:0] sw_data,
  output logic [18:0] sw_cal,
  output logic        offset_sign,
  output logic [OFFSET_BITS-1:0] offset_size,
  output logic        drive_clk,
  output logic        capture_clk
);

  if (WAIT_CLOCKS < 1 || WAIT_CLOCKS > 512) begin : wait_clocks_check
    $error("WAIT_CLOCKS must lie between 1 and 512");
  end

  if (MSB_SEARCH_BITS < 6 || MSB_SEARCH_BITS > 8) begin : msb_search_bits_check
    $error("MSB_SEARCH_BITS must lie between 6 and 8");
  end

  if (OFFSET_BITS < 2 || OFFSET_BITS > 6) begin : offset_bits_check
    $error("OFFSET_BITS must lie between 2 and 6");
  end

  if (FINAL_REPEATS < 0 || FINAL_REPEATS == 1 || (FINAL_REPEATS & (FINAL_REPEATS - 1)) != 0) begin : final_repeats_check
    $error("FINAL_REPEATS must be 0 or a power of two of 2 or more");
  end

  // Group positions in sw_data and sw_cal
  localparam int DM = 14;
  localparam int KA = 5;
  localparam int SU = 0;

  // Decision timing in clocks from the edge that applies the trial code. STROBE releases the comparator's
  // reset, LATCH turns its latch on after the input has integrated for 15 ns, and DECIDE is captured on the
  // edge that starts the last clock, 10 ns after LATCH. Both fall on the falling edge after the capture, so
  // the comparator is back in reset half a clock before the drivers retime the next trial code.
  localparam int DECISION_CLOCKS = 10;
  localparam int STROBE_START    = 4;
  localparam int LATCH_START     = STROBE_START + 3;

  // The mirror and comparator are disabled this many clocks before READY. CALA and CALB then rise to VDD,
  // and the drain-source capacitance of the off calibration switches couples that edge into the outputs
  // (up to 16 LSB at 0.5 mA on the extracted array) and into VBN, which takes about 200 ns to recover.
  localparam int RELEASE_CLOCKS = 40;

  localparam int COUNT_TOP   = (WAIT_CLOCKS > RELEASE_CLOCKS) ? WAIT_CLOCKS : RELEASE_CLOCKS;
  localparam int COUNT_WIDTH = $clog2(COUNT_TOP);

  localparam logic [2:0] STEP_SUB    = 3'd0;
  localparam logic [2:0] STEP_MSB3   = 3'd4;
  localparam logic [2:0] STEP_OFFSET = 3'd5;
  localparam logic [7:0] SUB_FIRST   = 8'h08;
  localparam logic [3:0] SUB_MIDDLE  = 4'd8;

  // The offset search finds u = offset + OFFSET_ZERO bit by bit, one bit more than the offset's size
  localparam logic [7:0] OFFSET_FIRST = 8'(1 << OFFSET_BITS);
  localparam int         OFFSET_ZERO  = 1 << OFFSET_BITS;
  localparam int         OFFSET_LIMIT = (1 << OFFSET_BITS) - 1;
  localparam logic [7:0] OFFSET_TOP   = 8'((2 << OFFSET_BITS) - 1);

  // A shorter MSB search covers a window of the trial range, t = base + u, with u found bit by bit.
  // delta = t_B - t_A does not see the base. The first MSB step's window sits in the middle.
  localparam logic [7:0] MSB_FIRST = 8'(1 << (MSB_SEARCH_BITS - 1));
  localparam logic [7:0] MSB_BASE  = 8'((256 - (1 << MSB_SEARCH_BITS)) / 2);
  localparam int         MSB_SPAN  = 1 << MSB_SEARCH_BITS;
  localparam logic [7:0] MSB_TOP   = 8'(MSB_SPAN - 1);

  // Final decision counter, and a phase's sum of FINAL_REPEATS trial codes
  localparam int REPEAT_WIDTH = (FINAL_REPEATS > 1) ? $clog2(FINAL_REPEATS) : 1;
  localparam int REPEAT_SHIFT = (FINAL_REPEATS > 1) ? $clog2(FINAL_REPEATS) : 0;
  localparam int SUM_WIDTH    = 8 + REPEAT_SHIFT;

  // Corrections are limited to +-16 LSB and their magnitudes to 32 LSB in all
  localparam int CORRECTION_LIMIT = 64;
  localparam int MAGNITUDE_LIMIT  = 128;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    SEARCH,
    STORE,
    CHECK,
    RELEASE,
    CONVERT
  } state_t;

  // Synchronisers
  logic rst_sync_n;
  logic range_sync;
  logic bypass_sync;

  unasteer_sync reset_sync (
    .clk,
    .rst_n,
    .d(1'b1),
    .q(rst_sync_n)
  );

  // The pin synchroniser is cleared by the raw reset, so it holds a valid RANGE by the time START samples it
  unasteer_sync #(.WIDTH(2)) pin_sync (
    .clk,
    .rst_n,
    .d({range_sel, cal_bypass}),
    .q({range_sync, bypass_sync})
  );

  // Sequencer state
  state_t     state, state_next;
  logic [COUNT_WIDTH-1:0] count, count_next;
  logic [2:0] step, step_next;
  logic       phase_b, phase_b_next;
  logic [7:0] mask, mask_next;
  logic [7:0] trial, trial_next;
  logic [7:0] trial_a;
  logic       range_used;

  // Final decisions of an MSB phase
  logic                    repeating, repeating_next;
  logic [REPEAT_WIDTH-1:0] repeat_count, repeat_count_next;
  logic [7:0]              final_trial;
  logic [SUM_WIDTH-1:0]    walk_sum;
  logic [SUM_WIDTH-1:0]    walk_sum_a;

  // Results
  logic [3:0]       trim, trim_next;
  logic signed [9:0] delta;
  logic [3:0]       pending;
  logic [3:0][7:0]  correction;

  logic [9:0] code_q;

  // Decision and restart
  logic       restart;
  logic       decision_end;
  logic       search_end;
  logic       phase_end;
  logic       msb_step;
  logic       repeat_start;
  logic       repeat_last;
  logic [7:0] trial_kept;
  logic [7:0] walk_next;
  logic [SUM_WIDTH-1:0] walk_total;
  logic [7:0] phase_result;

  assign restart        = (state != START) && (range_sync != range_used);
  assign decision_end   = (state == SEARCH) && (count == COUNT_WIDTH'(DECISION_CLOCKS - 1));
  assign msb_step       = (step != STEP_SUB) && (step != STEP_OFFSET);
  assign search_end     = decision_end && mask[0] && !repeating;
  assign repeat_start   = search_end && msb_step && (FINAL_REPEATS > 0);
  assign repeat_last    = repeating && (repeat_count == REPEAT_WIDTH'(FINAL_REPEATS - 1));
  assign phase_end      = (search_end && !repeat_start) || (decision_end && repeat_last);
  assign trial_kept     = decide ? (trial & ~mask) : trial;

  // The window prediction and the SUB and offset steps take t0 of the search as the phase's result
  assign phase_result = repeating ? final_trial : trial_kept;

  // Walk step, clipped to the window
  assign walk_next  = decide ? ((trial == 8'd0) ? trial : trial - 8'd1)
                             : ((trial == MSB_TOP) ? trial : trial + 8'd1);
  assign walk_total = walk_sum + SUM_WIDTH'(trial);

  always_comb begin
    state_next        = state;
    count_next        = count;
    step_next         = step;
    phase_b_next      = phase_b;
    mask_next         = mask;
    trial_next        = trial;
    repeating_next    = repeating;
    repeat_count_next = repeat_count;

    case (state)
      START: begin
        state_next     = SETTLE;
        count_next     = '0;
        repeating_next = 1'b0;
      end

      SETTLE:
        if (count == COUNT_WIDTH'(WAIT_CLOCKS - 1)) begin
          state_next   = SEARCH;
          count_next   = '0;
          step_next    = STEP_OFFSET;
          phase_b_next = 1'b0;
          mask_next    = OFFSET_FIRST;
          trial_next   = OFFSET_FIRST;
        end else begin
          count_next = count + 1'b1;
        end

      SEARCH:
        if (!decision_end) begin
          count_next = count + 1'b1;
        end else begin
          count_next = '0;
          if (!mask[0]) begin
            mask_next  = mask >> 1;
            trial_next = trial_kept | (mask >> 1);
          end else if (repeat_start) begin
            repeating_next    = 1'b1;
            repeat_count_next = '0;
            trial_next        = trial_kept;
          end else if (repeating && !repeat_last) begin
            repeat_count_next = repeat_count + 1'b1;
            trial_next        = walk_next;
          end else if (!phase_b) begin
            phase_b_next   = 1'b1;
            mask_next      = (step == STEP_SUB) ? SUB_FIRST : (step == STEP_OFFSET) ? OFFSET_FIRST : MSB_FIRST;
            trial_next     = mask_next;
            repeating_next = 1'b0;
          end else if (step == STEP_OFFSET) begin
            step_next      = STEP_SUB;
            phase_b_next   = 1'b0;
            mask_next      = SUB_FIRST;
            trial_next     = SUB_FIRST;
            repeating_next = 1'b0;
          end else if (step != STEP_MSB3) begin
            step_next      = step + 1'b1;
            phase_b_next   = 1'b0;
            mask_next      = MSB_FIRST;
            trial_next     = MSB_FIRST;
            repeating_next = 1'b0;
          end else begin
            state_next     = STORE;
            repeating_next = 1'b0;
          end
        end

      STORE: state_next = CHECK;

      CHECK: begin
        state_next = RELEASE;
        count_next = '0;
      end

      RELEASE:
        if (count == COUNT_WIDTH'(RELEASE_CLOCKS - 3))
          state_next = CONVERT;
        else
          count_next = count + 1'b1;

      CONVERT: ;
      default: state_next = START;
    endcase

    if (restart)
      state_next = START;
  end

  // Dummy trim from the SUB step
  // s = round((16 - delta) / 2) is taken as (17 + t_a - t_b) / 2, which only overflows to 16 at t_a = 15, t_b = 0.
  logic [5:0] trim_sum;
  logic       sub_end;

  assign trim_sum = 6'd17 + {2'b00, trial_a[3:0]} - {2'b00, trial_kept[3:0]};
  assign sub_end  = phase_end && phase_b && (step == STEP_SUB);

  always_comb begin
    trim_next = trim;
    if (state == START)
      trim_next = 4'd8;
    else if (sub_end)
      trim_next = trim_sum[5] ? 4'd15 : trim_sum[4:1];
  end

  // A SUB phase that ends at either end of its range has clipped, so the trim is wrong
  logic sub_clipped;

  assign sub_clipped = (trial_a[3:0] == 4'd0) || (trial_a[3:0] == 4'd15)
                    || (trial_kept[3:0] == 4'd0) || (trial_kept[3:0] == 4'd15);

  // Offset current from the offset step
  // Phase A nulls offset + X - R and phase B offset - X + R, so their mean nulls the offset alone.
  logic signed [7:0] offset, offset_next;
  logic        [8:0] offset_sum;
  logic signed [7:0] offset_mean;
  logic              offset_end;
  logic              offset_clipped;

  assign offset_end     = phase_end && phase_b && (step == STEP_OFFSET);
  assign offset_sum     = {1'b0, trial_a} + {1'b0, trial_kept} + 9'd1;
  assign offset_mean    = $signed(8'(offset_sum[8:1])) - 8'sd1 * OFFSET_ZERO;
  assign offset_clipped = (trial_a == 8'd0) || (trial_a == OFFSET_TOP)
                       || (trial_kept == 8'd0) || (trial_kept == OFFSET_TOP);

  always_comb begin
    offset_next = offset;
    if (state == START)
      offset_next = '0;
    else if (offset_end)
      offset_next = (offset_mean < -OFFSET_LIMIT) ? -8'sd1 * OFFSET_LIMIT : offset_mean;
  end

  // delta of an MSB step
  // With final decisions each phase's balance is the mean of its FINAL_REPEATS trial codes, so delta is
  // (sum_B - sum_A) / FINAL_REPEATS rounded to a whole code. Halves go to the even code. That is symmetric in
  // the sign of delta, and unlike rounding halves away from zero it doesn't lengthen |delta| on average.
  logic signed [9:0] delta_new;

  if (FINAL_REPEATS > 1) begin : walk_delta
    localparam logic [REPEAT_SHIFT-1:0] HALF = REPEAT_SHIFT'(FINAL_REPEATS / 2);

    logic signed [SUM_WIDTH:0] sum_difference;
    logic signed [SUM_WIDTH:0] quotient;
    logic [REPEAT_SHIFT-1:0]   remainder;
    logic                      round_up;

    assign sum_difference = $signed({1'b0, walk_total}) - $signed({1'b0, walk_sum_a});
    assign quotient       = sum_difference >>> REPEAT_SHIFT;
    assign remainder      = sum_difference[REPEAT_SHIFT-1:0];
    assign round_up       = (remainder > HALF) || (remainder == HALF && quotient[0]);
    assign delta_new      = 10'(quotient + $signed({1'b0, round_up}));
  end else begin : search_delta
    assign delta_new = $signed({2'b00, phase_result}) - $signed({2'b00, trial_a});
  end

  // Pair sums of the corrections
  // They are registered to keep the adder short, and lag the corrections by one clock, which no user sees.
  logic signed [8:0] correction_01;
  logic signed [8:0] correction_23;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      correction_01 <= '0;
      correction_23 <= '0;
    end else begin
      correction_01 <= $signed(correction[0]) + $signed(correction[1]);
      correction_23 <= $signed(correction[2]) + $signed(correction[3]);
    end
  end

  // MSB correction, one clock after its search ends
  // The corrections above the MSB under test are still zero, so the sum of all four is the sum of the lower ones.
  logic signed [11:0] correction_raw;
  logic signed [7:0]  correction_new;
  logic               correction_at_limit;

  assign correction_raw = correction_01 + correction_23 - delta;

  always_comb begin
    correction_at_limit = 1'b1;
    if (correction_raw >= CORRECTION_LIMIT)
      correction_new = 8'(CORRECTION_LIMIT);
    else if (correction_raw <= -CORRECTION_LIMIT)
      correction_new = 8'(-CORRECTION_LIMIT);
    else begin
      correction_new      = correction_raw[7:0];
      correction_at_limit = 1'b0;
    end
  end

  function automatic logic [6:0] magnitude(input logic [7:0] value);
    magnitude = value[7] ? 7'(-value) : value[6:0];
  endfunction

  logic [8:0] magnitude_sum;

  assign magnitude_sum = magnitude(correction[0]) + magnitude(correction[1])
                       + magnitude(correction[2]) + magnitude(correction[3]);

  // Sequencer and result registers
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state      <= START;
      count      <= '0;
      step       <= STEP_SUB;
      phase_b    <= 1'b0;
      mask       <= '0;
      trial      <= '0;
      trial_a    <= '0;
      range_used <= 1'b0;
      repeating    <= 1'b0;
      repeat_count <= '0;
      final_trial  <= '0;
      walk_sum     <= '0;
      walk_sum_a   <= '0;
      trim       <= 4'd8;
      offset     <= '0;
      delta      <= '0;
      pending    <= '0;
      correction <= '0;
      cal_err    <= 1'b0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      step    <= step_next;
      phase_b <= phase_b_next;
      mask    <= mask_next;
      trial   <= trial_next;
      trim    <= trim_next;
      offset  <= offset_next;
      repeating    <= repeating_next;
      repeat_count <= repeat_count_next;

      if (repeat_start) begin
        final_trial <= trial_kept;
        walk_sum    <= '0;
      end else if (repeating && decision_end) begin
        walk_sum <= walk_total;
      end

      if (phase_end && !phase_b) begin
        trial_a    <= phase_result;
        walk_sum_a <= walk_total;
      end

      pending <= '0;
      if (phase_end && phase_b && msb_step) begin
        delta   <= delta_new;
        pending <= 4'b0001 << (step - 3'd1);
      end

      for (int k = 0; k < 4; k++)
        if (pending[k])
          correction[k] <= correction_new;

      if ((sub_end && (trim_sum[5] || sub_clipped)) || (offset_end && offset_clipped)
          || (|pending && correction_at_limit)
          || (state == CHECK && magnitude_sum > MAGNITUDE_LIMIT))
        cal_err <= 1'b1;

      // START clears the results last, so it wins over a store in the same clock
      if (state == START) begin
        range_used <= range_sync;
        correction <= '0;
        pending    <= '0;
        cal_err    <= 1'b0;
      end
    end
  end

  // MSB search window
  // The sum of both phases' results, S = t_A + t_B, does not see the MSB error but follows the comparator
  // offset, and a mirror ratio error moves it in proportion to the routed current. That current grows by
  // 128, 256 and 512 LSB from one MSB step to the next, so S of the next step is predicted as
  // S_k + 2 (S_k - S_k-1), or S_1 after the first step, and its window is centred there.
  logic [7:0]         base, base_next;
  logic [8:0]         sum_last;
  logic [8:0]         sum_now;
  logic signed [11:0] sum_predicted;
  logic signed [11:0] base_predicted;
  logic               msb_end;

  assign msb_end        = phase_end && phase_b && msb_step;
  assign sum_now        = {base, 1'b0} + {1'b0, trial_a} + {1'b0, phase_result};
  assign sum_predicted  = (step == 3'd1) ? $signed({3'b000, sum_now})
                                         : 12'sd3 * $signed({3'b000, sum_now}) - 12'sd2 * $signed({3'b000, sum_last});
  assign base_predicted = (sum_predicted >>> 1) - 12'sd1 * (MSB_SPAN / 2);

  always_comb begin
    base_next = base;
    if (state == START)
      base_next = MSB_BASE;
    else if (msb_end) begin
      if (base_predicted < 0)
        base_next = '0;
      else if (base_predicted > 256 - MSB_SPAN)
        base_next = 8'(256 - MSB_SPAN);
      else
        base_next = 8'(base_predicted);
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      base     <= MSB_BASE;
      sum_last <= '0;
    end else begin
      base <= base_next;
      if (msb_end)
        sum_last <= sum_now;
    end
  end

  // Input register
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      code_q <= '0;
    else
      code_q <= code;
  end

  // Correction adder and conversion routing
  logic [18:0] convert_data;

  unasteer_adder adder (
    .code          (code_q),
    .bypass        (bypass_sync),
    .correction,
    .correction_01,
    .correction_23,
    .trim,
    .data          (convert_data)
  );

  // Calibration routing for the next clock
  // Data 1 puts a source on CALA, so x_side is the data bit of the side that carries X in this phase.
  logic [18:0] search_data;
  logic [18:0] search_cal;
  logic        x_side;
  logic [1:0]  msb_index;

  assign x_side    = !phase_b_next;
  assign msb_index = 2'(step_next - 3'd1);

  always_comb begin
    search_data = '1;
    search_cal  = '0;

    if (step_next == STEP_SUB || step_next == STEP_OFFSET) begin
      search_data[DM]   = x_side;
      search_data[13:5] = {9{!x_side}};
      search_data[4:1]  = (step_next == STEP_OFFSET) ? SUB_MIDDLE : trial_next[3:0];
      search_data[SU]   = 1'b0;
      search_cal[DM:0]  = '1;
    end else begin
      for (int k = 0; k < 4; k++) begin
        if (k == msb_index) begin
          search_data[15 + k] = x_side;
          search_cal[15 + k]  = 1'b1;
        end else if (k < msb_index) begin
          search_data[15 + k] = !x_side;
          search_cal[15 + k]  = 1'b1;
        end
      end
      search_data[DM]   = !x_side;
      search_data[13:6] = trial_next + base_next;
      search_data[4:1]  = {4{x_side}} ^ trim_next;
      search_data[SU]   = x_side;
      search_cal[DM:0]  = '1;
      search_cal[KA]    = 1'b0;
    end
  end

  // Offset current for the next clock: the trial code while the offset step searches, else the stored one.
  // Zero goes out with the sign low, as in reset, so that no output moves at the start of a simulation.
  logic signed [7:0]      offset_drive;
  logic [OFFSET_BITS-1:0] offset_magnitude;

  always_comb begin
    offset_drive = offset_next;
    if (state_next == SEARCH && step_next == STEP_OFFSET)
      offset_drive = $signed(trial_next) - 8'sd1 * OFFSET_ZERO;
    if (offset_drive < -OFFSET_LIMIT)
      offset_drive = -8'sd1 * OFFSET_LIMIT;
  end

  assign offset_magnitude = OFFSET_BITS'(offset_drive[7] ? -offset_drive : offset_drive);

  // Output registers
  logic strobe_q;
  logic latch_q;
  logic decision_done;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ready   <= 1'b0;
      enable  <= 1'b0;
      strobe_q <= 1'b0;
      latch_q  <= 1'b0;
      sw_data <= '0;
      sw_cal  <= '0;
      offset_sign <= 1'b0;
      offset_size <= '0;
    end else begin
      offset_sign <= offset_drive > 0;
      offset_size <= offset_magnitude;
      ready  <= (state_next == CONVERT);
      enable <= (state_next == START) || (state_next == SETTLE) || (state_next == SEARCH);
      strobe_q <= (state_next == SEARCH) && (count_next >= COUNT_WIDTH'(STROBE_START));
      latch_q  <= (state_next == SEARCH) && (count_next >= COUNT_WIDTH'(LATCH_START));
      if (state_next == SEARCH) begin
        sw_data <= search_data;
        sw_cal  <= search_cal;
      end else begin
        sw_data <= convert_data;
        sw_cal  <= '0;
      end
    end
  end

  // decision_done is high from the falling edge after the capture to the next falling edge. STROBE and LATCH
  // are already low from the rising edge inside that span, so the AND gates cannot glitch.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      decision_done <= 1'b0;
    else
      decision_done <= decision_end;
  end

  assign strobe = strobe_q & ~decision_done;
  assign latch  = latch_q & ~decision_done;

  // Clock gates
  // drive_enable names the edges that apply a trial code (leaving the wait, and a decision end that starts
  // another decision), the last decision's end, which takes every source off CALA and CALB as the mirror
  // is disabled, and every edge from READY on. capture_enable names the edge two clocks before a decision
  // ends, where the kit flip-flop takes DECIDE for the controller to read one clock later.
  logic drive_enable;
  logic capture_enable;

  assign drive_enable   = (state_next == CONVERT) || (decision_end && state_next == STORE)
                        || ((state_next == SEARCH) && (state != SEARCH || decision_end));
  assign capture_enable = (state == SEARCH) && (count == COUNT_WIDTH'(DECISION_CLOCKS - 2)) && !restart;

  unasteer_clock_gate drive_gate (
    .clk,
    .enable (drive_enable),
    .gated  (drive_clk)
  );

  unasteer_clock_gate capture_gate (
    .clk,
    .enable (capture_enable),
    .gated  (capture_clk)
  );

endmodule
