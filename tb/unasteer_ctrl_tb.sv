`timescale 1ns / 1ps

// Self-checking testbench of unasteer_ctrl with a behavioural current array and comparator
module unasteer_ctrl_tb #(
  parameter int MSB_SEARCH_BITS = 7
);

  localparam int  WAIT_CLOCKS     = 400;
  localparam int  PRODUCT_REPEATS = 32;
  localparam real CLOCK_HIGH_NS   = 2.5;

  // Search lengths as the controller sets them
  localparam int  DECISION_CLOCKS    = 10;
  localparam int  STROBE_START       = 4;
  localparam int  LATCH_START        = 7;
  localparam int  SUB_SEARCH_BITS    = 4;
  localparam int  OFFSET_BITS        = 6;
  localparam int  OFFSET_DECISIONS   = 2 * (OFFSET_BITS + 1);
  localparam int  SUB_DECISIONS      = 2 * SUB_SEARCH_BITS;
  localparam int  MSB_BASE           = (256 - (1 << MSB_SEARCH_BITS)) / 2;

  localparam int  RELEASE_CLOCKS  = 40;
  localparam int  TIMEOUT_CLOCKS  = 4000;
  localparam real LSB_2MA_UA      = 1.953125;
  localparam real LSB_05MA_UA     = 0.48828125;
  localparam real TIE_BAND_UA     = 0.1;
  localparam real OFFSET_STEP_UA  = 0.5;

  // Group positions
  localparam int DM = 14;
  localparam int SU = 0;

  logic        clk        = 1'b0;
  logic        rst_n      = 1'b1;
  logic        range_sel  = 1'b1;
  logic        cal_bypass = 1'b0;
  logic [9:0]  code       = '0;
  logic        decide     = 1'b0;
  logic        ready;
  logic        cal_err;
  logic        enable;
  logic        strobe;
  logic        latch;
  logic [18:0] sw_data;
  logic [18:0] sw_cal;
  logic        offset_sign;
  logic [OFFSET_BITS-1:0] offset_size;
  logic        drive_clk;
  logic        capture_clk;

  // Two controllers share the inputs: dut with one decision per bit, as the transistor benches run it, and
  // dut_product with the product's final decisions. product picks the one whose outputs the array model and
  // every check see, and it only changes while reset is asserted.
  bit product = 1'b0;

  wire        bench_ready, bench_cal_err, bench_enable, bench_strobe, bench_latch;
  wire [18:0] bench_sw_data, bench_sw_cal;
  wire        bench_offset_sign, bench_drive_clk, bench_capture_clk;
  wire [OFFSET_BITS-1:0] bench_offset_size;

  wire        product_ready, product_cal_err, product_enable, product_strobe, product_latch;
  wire [18:0] product_sw_data, product_sw_cal;
  wire        product_offset_sign, product_drive_clk, product_capture_clk;
  wire [OFFSET_BITS-1:0] product_offset_size;

  unasteer_ctrl #(
    .WAIT_CLOCKS     (WAIT_CLOCKS),
    .MSB_SEARCH_BITS (MSB_SEARCH_BITS),
    .FINAL_REPEATS   (0)
  ) dut (
    .clk,
    .rst_n,
    .range_sel,
    .cal_bypass,
    .code,
    .decide,
    .ready       (bench_ready),
    .cal_err     (bench_cal_err),
    .enable      (bench_enable),
    .strobe      (bench_strobe),
    .latch       (bench_latch),
    .sw_data     (bench_sw_data),
    .sw_cal      (bench_sw_cal),
    .offset_sign (bench_offset_sign),
    .offset_size (bench_offset_size),
    .drive_clk   (bench_drive_clk),
    .capture_clk (bench_capture_clk)
  );

  unasteer_ctrl #(
    .WAIT_CLOCKS     (WAIT_CLOCKS),
    .MSB_SEARCH_BITS (MSB_SEARCH_BITS),
    .FINAL_REPEATS   (PRODUCT_REPEATS)
  ) dut_product (
    .clk,
    .rst_n,
    .range_sel,
    .cal_bypass,
    .code,
    .decide,
    .ready       (product_ready),
    .cal_err     (product_cal_err),
    .enable      (product_enable),
    .strobe      (product_strobe),
    .latch       (product_latch),
    .sw_data     (product_sw_data),
    .sw_cal      (product_sw_cal),
    .offset_sign (product_offset_sign),
    .offset_size (product_offset_size),
    .drive_clk   (product_drive_clk),
    .capture_clk (product_capture_clk)
  );

  assign {ready, cal_err, enable, strobe, latch, sw_data, sw_cal, offset_sign, offset_size, drive_clk, capture_clk}
    = product ? {product_ready, product_cal_err, product_enable, product_strobe, product_latch, product_sw_data,
                 product_sw_cal, product_offset_sign, product_offset_size, product_drive_clk, product_capture_clk}
              : {bench_ready, bench_cal_err, bench_enable, bench_strobe, bench_latch, bench_sw_data,
                 bench_sw_cal, bench_offset_sign, bench_offset_size, bench_drive_clk, bench_capture_clk};

  // Sequence lengths of the selected controller
  function automatic int final_repeats();
    return product ? PRODUCT_REPEATS : 0;
  endfunction

  function automatic int msb_phase_decisions();
    return MSB_SEARCH_BITS + final_repeats();
  endfunction

  function automatic int msb_step_decisions();
    return 2 * msb_phase_decisions();
  endfunction

  function automatic int decisions();
    return OFFSET_DECISIONS + SUB_DECISIONS + 4 * msb_step_decisions();
  endfunction

  function automatic int ready_after_reset();
    return 1 + WAIT_CLOCKS + decisions() * DECISION_CLOCKS + RELEASE_CLOCKS + 2;
  endfunction

  // A RANGE edge passes one more synchroniser clock than a reset release
  function automatic int ready_after_range();
    return ready_after_reset() + 1;
  endfunction

  always #(CLOCK_HIGH_NS) clk = !clk;

  int failures              = 0;
  int reset_unknown_outputs = 0;

  // Array model
  // Weights in LSB by group position: su s0 s1 s2 s3 ka k0 k1 l0..l5 dm m0..m3
  real nominal [19] = '{0.25, 0.25, 0.5, 1.0, 2.0, 0.25, 0.25, 0.5,
                        1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0, 64.0, 128.0, 256.0, 512.0};
  real weight [19];
  real mirror_error;
  real offset_lsb;
  bit  swap_inputs;
  bit  random_ties;
  int  tie_seed;

  // Decision noise, rms in trial codes (the trial DAC's LSB, a quarter LSB) and drawn afresh for every
  // decision. One code moves a quarter LSB from CALB to CALA, so it shifts the difference by half an LSB.
  real noise_codes = 0.0;
  int  noise_seed;

  function automatic real decision_noise();
    return 1.0e-6 * $dist_normal(noise_seed, 0, 1000000);
  endfunction

  function automatic real lsb_ua();
    return range_sel ? LSB_2MA_UA : LSB_05MA_UA;
  endfunction

  function automatic real trim_current_ua();
    real size = OFFSET_STEP_UA * offset_size;
    return offset_sign ? size : -size;
  endfunction

  real errors [4];

  task automatic set_errors(input real m0, input real m1, input real m2, input real m3);
    errors[0] = m0;
    errors[1] = m1;
    errors[2] = m2;
    errors[3] = m3;
  endtask

  // MSB errors come from errors[], the rest of the array is nominal
  task automatic set_array(input real dummy_error, input real mirror, input real offset, input bit swap);
    for (int i = 0; i < 19; i++)
      weight[i] = nominal[i];
    weight[DM] += dummy_error;
    for (int k = 0; k < 4; k++)
      weight[15 + k] += errors[k];
    mirror_error = mirror;
    offset_lsb   = offset;
    swap_inputs  = swap;
    random_ties  = 1'b0;
    noise_codes  = 0.0;
  endtask

  // Comparator with mirror ratio (1 + m) on the CALB side and offset o
  // For the swapped order the comparator inputs are exchanged and its output inverted, so each mirror input
  // carries X first in the other phase while DECIDE keeps its meaning. The controller's offset current counts
  // for the CALA side of the decision in both orders.
  function automatic bit comparator();
    real cala = 0.0;
    real calb = 0.0;
    real difference;
    for (int i = 0; i < 19; i++)
      if (sw_cal[i]) begin
        if (sw_data[i]) cala += weight[i];
        else            calb += weight[i];
      end
    cala *= lsb_ua();
    calb *= lsb_ua();
    if (!swap_inputs)
      difference = cala - ((1.0 + mirror_error) * calb + offset_lsb * lsb_ua());
    else
      difference = ((1.0 + mirror_error) * cala + offset_lsb * lsb_ua()) - calb;
    difference += trim_current_ua();
    if (noise_codes > 0.0)
      difference += 0.5 * noise_codes * lsb_ua() * decision_noise();
    if (random_ties && (difference < TIE_BAND_UA) && (difference > -TIE_BAND_UA))
      return $urandom(tie_seed) & 1;
    return swap_inputs ? (difference >= 0.0) : (difference > 0.0);
  endfunction

  // External capture flip-flop on capture_clk, like the kit flip-flop in the top
  // The comparator is only trusted 5 clocks after STROBE rose and 2 clocks after LATCH rose. Before that it
  // returns the wrong answer, so a capture at an earlier edge, or none, shows up as a wrong result. Both are
  // counted at the falling edge to keep the count out of the race with the gated clock.
  int strobe_clocks = 0;
  int latch_clocks  = 0;

  always @(negedge clk) begin
    strobe_clocks = strobe ? strobe_clocks + 1 : 0;
    latch_clocks  = latch ? latch_clocks + 1 : 0;
  end

  always @(posedge capture_clk)
    decide <= (strobe_clocks >= 5 && latch_clocks >= 2) ? comparator() : !comparator();

  // Decision timing from the pins: a decision starts on a drive pulse, which also changes the switches unless
  // a final decision repeats the previous trial code. STROBE rises 4 clocks later, LATCH 3 clocks after
  // STROBE, both stay high while the switches hold and fall together on the falling edge after the capture,
  // so the edge that starts the next decision finds them low.
  bit          timing_watch;
  int          timing_errors;
  int          timed_decisions;
  int          clocks_since_start;
  int          strobe_high_clocks;
  int          latch_high_clocks;
  logic        last_strobe;
  logic        last_latch;
  logic [38 + OFFSET_BITS:0] last_switches;

  always @(posedge clk) begin
    bit changed, started;
    #1;
    changed = {sw_data, sw_cal, offset_sign, offset_size} !== last_switches;
    started = changed || drive_clk === 1'b1;
    if (timing_watch) begin
      clocks_since_start = started ? 0 : clocks_since_start + 1;
      if (strobe && !last_strobe && clocks_since_start != STROBE_START)
        timing_errors++;
      if (latch && !last_latch
          && (clocks_since_start != LATCH_START || strobe_high_clocks != LATCH_START - STROBE_START))
        timing_errors++;
      if ((strobe || latch) && started)
        timing_errors++;
      if (latch && !strobe)
        timing_errors++;
      if (!strobe && last_strobe) begin
        timed_decisions++;
        if (strobe_high_clocks != DECISION_CLOCKS - STROBE_START || !started)
          timing_errors++;
        if (latch_high_clocks != DECISION_CLOCKS - LATCH_START || latch)
          timing_errors++;
      end
    end
    strobe_high_clocks = strobe ? strobe_high_clocks + 1 : 0;
    latch_high_clocks  = latch ? latch_high_clocks + 1 : 0;
    last_strobe   = strobe;
    last_latch    = latch;
    last_switches = {sw_data, sw_cal, offset_sign, offset_size};
  end

  function automatic real output_current();
    real total = 0.0;
    for (int i = 0; i < 19; i++)
      if (!sw_cal[i] && sw_data[i])
        total += weight[i];
    return total;
  endfunction

  // Search tracking from the pins
  // A calibration makes the offset decisions, the SUB decisions (one phase, then the other), then those of each
  // MSB step. The offset results are not kept. With final decisions each MSB phase follows its search with a
  // walk that starts on t0 and moves one code up after a kept decision and one down otherwise, clipped to the
  // window. sums_a and sums_b add up the trial codes decided on, keeps_a and keeps_b count the kept
  // decisions, and walk_far counts the phases whose mean lay more than a code from t0 + 1/2.
  int decision_count;
  int trial_a [5];
  int trial_b [5];
  int keeps_a [5];
  int keeps_b [5];
  int sums_a [5];
  int sums_b [5];
  int window_base [5];
  int walk_code;
  int walk_far;
  int repeat_errors;
  int seen_sub_trial;
  int seen_msb_trial;
  bit seen_decide;

  // Taken on falling edges while STROBE is high. The last one is the edge on which STROBE falls, which comes
  // after the capture edge and before the next trial code.
  always @(negedge clk)
    if (strobe) begin
      seen_sub_trial = sw_data[4:1];
      seen_msb_trial = sw_data[13:6];
      seen_decide    = decide;
    end

  always @(negedge strobe) begin
    int step, bit_in_phase, final_trial, index;
    bit second;
    if (decision_count < OFFSET_DECISIONS) begin
      step         = 5;
      second       = 1'b0;
      bit_in_phase = 0;
      final_trial  = 0;
    end else if (decision_count < OFFSET_DECISIONS + SUB_DECISIONS) begin
      step         = 0;
      second       = decision_count - OFFSET_DECISIONS >= SUB_SEARCH_BITS;
      bit_in_phase = (decision_count - OFFSET_DECISIONS) % SUB_SEARCH_BITS;
      final_trial  = seen_sub_trial - (seen_decide ? 1 : 0);
    end else begin
      index        = decision_count - OFFSET_DECISIONS - SUB_DECISIONS;
      step         = 1 + index / msb_step_decisions();
      second       = (index % msb_step_decisions()) >= msb_phase_decisions();
      bit_in_phase = index % msb_phase_decisions();
      final_trial  = seen_msb_trial - (seen_decide ? 1 : 0);
    end
    // The first trial of an MSB phase is the middle of its window
    if (step >= 1 && step <= 4 && bit_in_phase == 0) begin
      window_base[step] = seen_msb_trial - (1 << (MSB_SEARCH_BITS - 1));
      if (second) begin
        keeps_b[step] = 0;
        sums_b[step]  = 0;
      end else begin
        keeps_a[step] = 0;
        sums_a[step]  = 0;
      end
    end
    if (step <= 4 && bit_in_phase == (step == 0 ? SUB_SEARCH_BITS : MSB_SEARCH_BITS) - 1) begin
      if (second) trial_b[step] = final_trial;
      else        trial_a[step] = final_trial;
    end
    if (step >= 1 && step <= 4 && bit_in_phase >= MSB_SEARCH_BITS) begin
      int t0, sum;
      t0 = second ? trial_b[step] : trial_a[step];
      if (bit_in_phase == MSB_SEARCH_BITS)
        walk_code = t0;
      if (seen_msb_trial != walk_code)
        repeat_errors++;
      if (second) sums_b[step] += seen_msb_trial;
      else        sums_a[step] += seen_msb_trial;
      if (!seen_decide) begin
        if (second) keeps_b[step]++;
        else        keeps_a[step]++;
      end

      // Next code of the walk, from this code as the pins showed it
      walk_code = seen_msb_trial + (seen_decide ? -1 : 1);
      if (walk_code < window_base[step])
        walk_code = window_base[step];
      if (walk_code > window_base[step] + (1 << MSB_SEARCH_BITS) - 1)
        walk_code = window_base[step] + (1 << MSB_SEARCH_BITS) - 1;

      // 2 sum - N (2 t0 + 1) compares the mean against t0 + 1/2 without a division
      if (bit_in_phase == msb_phase_decisions() - 1) begin
        sum = second ? sums_b[step] : sums_a[step];
        if (2 * sum - final_repeats() * (2 * t0 + 1) > 2 * final_repeats()
            || 2 * sum - final_repeats() * (2 * t0 + 1) < -2 * final_repeats())
          walk_far++;
      end
    end
    decision_count++;
  end

  // delta of an MSB step in trial codes as the controller forms it from the pins: t_B - t_A, or with final
  // decisions (sum_B - sum_A) / FINAL_REPEATS rounded to the nearest whole code, halves to the even code
  function automatic int tracked_delta(input int step);
    int difference, quotient, remainder;
    if (final_repeats() == 0)
      return trial_b[step] - trial_a[step];

    // Integer division truncates toward zero, so the quotient is moved down to the floor first
    difference = sums_b[step] - sums_a[step];
    quotient   = difference / final_repeats();
    if (quotient * final_repeats() > difference)
      quotient--;
    remainder = difference - quotient * final_repeats();
    if (2 * remainder > final_repeats() || (2 * remainder == final_repeats() && (quotient & 1)))
      quotient++;
    return quotient;
  endfunction

  // Fractional delta of the two phases' means, before the rounding to a whole code
  function automatic real estimated_delta(input int step);
    if (final_repeats() == 0)
      return real'(trial_b[step] - trial_a[step]);
    return real'(sums_b[step] - sums_a[step]) / final_repeats();
  endfunction

  // Bits are checked one at a time because Icarus 13 returned 1 from $isunknown on some known concatenations of nets
  function automatic int count_unknown_outputs();
    logic [45 + OFFSET_BITS:0] outputs;
    int unknown = 0;
    outputs = {ready, cal_err, enable, strobe, latch, drive_clk, capture_clk, sw_data, sw_cal, offset_sign, offset_size};
    for (int i = 0; i < 46 + OFFSET_BITS; i++)
      if ($isunknown(outputs[i]))
        unknown++;
    return unknown;
  endfunction

  // Unknown output check after every clock when armed
  bit watch_unknown;
  int unknown_clocks;

  always @(posedge clk) begin
    #1;
    if (watch_unknown && (count_unknown_outputs() != 0
        || (product ? $isunknown(dut_product.correction) || $isunknown(dut_product.trim)
                    : $isunknown(dut.correction) || $isunknown(dut.trim))))
      unknown_clocks++;
  end

  // Gated clock checks
  // The expected pulses follow from the pins. drive_clk pulses on the edge where the calibration switches
  // first appear (leaving the wait), on a decision's last edge that keeps them (the next trial code), on the
  // last decision's end, which takes them away, and on every edge with READY high. capture_clk pulses on the last edge of STROBE high before the decision ends.
  // Every failed check counts as a failure of its own.
  localparam int STROBE_EDGES = DECISION_CLOCKS - STROBE_START;
  localparam int GATE_REPORTS = 20;

  bit      gate_watch;
  int      gate_errors;
  int      restart_edges = 1 << 20;
  int      strobe_edges;
  bit      gate_strobe;
  bit      gate_searching;
  bit      gate_ready;
  bit      in_calibration;
  int      decision_drive_pulses;
  int      decision_capture_pulses;
  int      calibration_drive_pulses;
  int      calibration_capture_pulses;
  int      calibration_decisions;
  int      checked_calibrations;
  int      ready_rises;
  int      drive_pulses;
  int      capture_pulses;
  realtime drive_rise;
  realtime capture_rise;

  // Icarus pads the shorter string of a conditional, so the words are picked here
  function automatic string pulse_text(input bit pulse);
    if (pulse) return "a pulse";
    return "none";
  endfunction

  task automatic gate_fail(input string detail);
    gate_errors++;
    failures++;
    if (gate_errors <= GATE_REPORTS)
      $display("FAIL gate check at %.1f ns: %s", $realtime, detail);
    else if (gate_errors == GATE_REPORTS + 1)
      $display("FAIL gate check: further gate failures counted but not printed");
  endtask

  // A RANGE or reset edge starts a restart, and the gates must stay closed from its third clock through the wait
  always @(range_sel or rst_n)
    restart_edges = 0;

  always @(posedge clk) begin
    bit drive_pulse, capture_pulse, searching, first_trial, decision_end, normal_end;
    bit drive_expected, capture_expected;
    #1;
    drive_pulse   = drive_clk === 1'b1;
    capture_pulse = capture_clk === 1'b1;
    searching     = sw_cal !== '0;
    first_trial   = searching && !gate_searching;
    decision_end  = gate_strobe && strobe !== 1'b1;
    normal_end    = decision_end && strobe_edges == STROBE_EDGES;
    strobe_edges  = (strobe === 1'b1) ? strobe_edges + 1 : 0;
    restart_edges++;

    // The last decision's end applies the conversion routing too, unless a RANGE edge restarts the sequence
    drive_expected   = ready === 1'b1 || (searching && (first_trial || decision_end))
                       || (normal_end && in_calibration && calibration_decisions == decisions() - 1 && restart_edges > 5);
    capture_expected = strobe_edges == STROBE_EDGES;

    if (gate_watch) begin
      if (drive_pulse != drive_expected)
        gate_fail($sformatf("drive_clk gave %s, expected %s (ready %b, strobe %b, first trial %b, decision end %b)",
                            pulse_text(drive_pulse), pulse_text(drive_expected), ready, strobe, first_trial,
                            decision_end));
      if (capture_pulse != capture_expected)
        gate_fail($sformatf("capture_clk gave %s, expected %s (STROBE high for %0d edges)",
                            pulse_text(capture_pulse), pulse_text(capture_expected), strobe_edges));
      if ((drive_pulse || capture_pulse) && restart_edges >= 3 && restart_edges <= WAIT_CLOCKS + 2)
        gate_fail($sformatf("gate open %0d edges after a restart", restart_edges));

      // Per decision, from the edge that applies its trial code up to its last edge
      if (normal_end && in_calibration) begin
        if (decision_drive_pulses != 1 || decision_capture_pulses != 1)
          gate_fail($sformatf("decision %0d had %0d drive and %0d capture pulses", calibration_decisions,
                              decision_drive_pulses, decision_capture_pulses));
        calibration_decisions++;
      end
      if (normal_end || first_trial) begin
        decision_drive_pulses   = 0;
        decision_capture_pulses = 0;
      end

      // Per calibration, from the first trial code to READY
      if (first_trial) begin
        in_calibration             = 1'b1;
        calibration_drive_pulses   = 0;
        calibration_capture_pulses = 0;
        calibration_decisions      = 0;
      end
      if (ready === 1'b1 && !gate_ready) begin
        ready_rises++;
        if (in_calibration) begin
          checked_calibrations++;
          if (calibration_decisions != decisions() || calibration_drive_pulses != decisions() + 1
              || calibration_capture_pulses != decisions())
            gate_fail($sformatf("calibration of %0d decisions had %0d drive and %0d capture pulses (expected %0d)",
                                calibration_decisions, calibration_drive_pulses, calibration_capture_pulses,
                                decisions()));
        end
        in_calibration = 1'b0;
      end

      decision_drive_pulses      += drive_pulse;
      decision_capture_pulses    += capture_pulse;
      calibration_drive_pulses   += drive_pulse && in_calibration;
      calibration_capture_pulses += capture_pulse && in_calibration;
      drive_pulses               += drive_pulse;
      capture_pulses             += capture_pulse;
    end

    gate_searching = searching;
    gate_strobe    = strobe === 1'b1;
    gate_ready     = ready === 1'b1;
  end

  // LATCH and capture in time: LATCH rises 15 ns after STROBE, DECIDE is captured 10 ns after LATCH, LATCH
  // falls 2.5 ns after the capture, and no drive pulse finds STROBE or LATCH high
  realtime strobe_rise_time;
  realtime latch_rise_time;
  realtime capture_rise_time;
  real     capture_to_reset_least = 1.0e9;
  real     capture_to_reset_most  = 0.0;
  bit      captured;
  real     strobe_to_latch_least = 1.0e9;
  real     strobe_to_latch_most  = 0.0;
  real     latch_to_capture_least = 1.0e9;
  real     latch_to_capture_most  = 0.0;
  int      latch_errors;
  int      latch_captures;

  always @(posedge strobe)
    strobe_rise_time = $realtime;

  always @(posedge latch) begin
    real gap;
    latch_rise_time = $realtime;
    gap = latch_rise_time - strobe_rise_time;
    if (gate_watch) begin
      if (strobe !== 1'b1) latch_errors++;
      if (gap < strobe_to_latch_least) strobe_to_latch_least = gap;
      if (gap > strobe_to_latch_most)  strobe_to_latch_most  = gap;
    end
  end

  always @(posedge capture_clk)
    if (gate_watch) begin
      real gap;
      gap = $realtime - latch_rise_time;
      latch_captures++;
      capture_rise_time = $realtime;
      captured          = 1'b1;
      if (latch !== 1'b1 || strobe !== 1'b1) latch_errors++;
      if (gap < latch_to_capture_least) latch_to_capture_least = gap;
      if (gap > latch_to_capture_most)  latch_to_capture_most  = gap;
    end

  always @(negedge latch) begin
    real gap;
    gap = $realtime - capture_rise_time;
    // a reset or RANGE edge may end a decision at any time; only the falls on a falling clock edge are timed
    if (gate_watch && captured && clk === 1'b0 && rst_n === 1'b1) begin
      if (gap < capture_to_reset_least) capture_to_reset_least = gap;
      if (gap > capture_to_reset_most)  capture_to_reset_most  = gap;
    end
    captured = 1'b0;
  end

  always @(posedge drive_clk)
    if (gate_watch && (strobe === 1'b1 || latch === 1'b1))
      latch_errors++;

  // Release: ENABLE falls with the calibration switches gone, RELEASE_CLOCKS edges before READY rises
  int release_checks;
  int release_errors;
  int edges_since_disable = -1;
  logic last_enable;
  logic last_ready;

  always @(posedge clk) begin
    #1;
    if (last_enable === 1'b1 && enable === 1'b0 && ready !== 1'b1) begin
      edges_since_disable = 0;
      if (sw_cal !== '0)
        release_errors++;
    end else if (edges_since_disable >= 0)
      edges_since_disable++;
    if (ready === 1'b1 && last_ready !== 1'b1 && edges_since_disable >= 0) begin
      release_checks++;
      if (edges_since_disable != RELEASE_CLOCKS || enable !== 1'b0)
        release_errors++;
      edges_since_disable = -1;
    end
    if (rst_n !== 1'b1)
      edges_since_disable = -1;
    last_enable = enable;
    last_ready  = ready;
  end

  // Pulse shape: each pulse rises with clk and lasts its whole high phase
  task automatic check_pulse(input string name, input logic level, inout realtime rise);
    if (level === 1'b1) begin
      rise = $realtime;
      if (clk !== 1'b1)
        gate_fail({name, " rose while clk was low"});
    end else if (level === 1'b0) begin
      if ($realtime - rise < CLOCK_HIGH_NS - 0.001 || $realtime - rise > CLOCK_HIGH_NS + 0.001)
        gate_fail($sformatf("%s pulse of %.3f ns", name, $realtime - rise));
    end else begin
      gate_fail({name, " unknown"});
    end
  endtask

  always @(drive_clk)
    if (gate_watch)
      check_pulse("drive_clk", drive_clk, drive_rise);

  always @(capture_clk)
    if (gate_watch)
      check_pulse("capture_clk", capture_clk, capture_rise);

  // Reset asserted mid-run: READY must drop at once, and no output may be unknown in reset
  task automatic assert_reset(inout int ready_low_after);
    rst_n = 1'b0;
    #1;
    if (ready !== 1'b0) ready_low_after = 99;
    @(posedge clk);
    #1;
    reset_unknown_outputs += count_unknown_outputs();
    repeat (2) @(negedge clk);
  endtask

  // Restart 1 ns into the next pulse of a gated clock, by reset or a RANGE edge, and return that pulse's width
  task automatic restart_in_pulse(input bit capture, input bit by_range, output real width);
    realtime rise;
    if (capture) @(posedge capture_clk);
    else         @(posedge drive_clk);
    rise = $realtime;
    #1;
    if (by_range) range_sel = !range_sel;
    else          rst_n = 1'b0;
    if (capture) @(negedge capture_clk);
    else         @(negedge drive_clk);
    width = $realtime - rise;
  endtask

  task automatic report(input string name, input bit pass, input string detail);
    $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
    if (!pass)
      failures++;
  endtask

  // Counts rising edges until ready is high, from the edge after the call
  task automatic wait_ready(output int edges);
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      edges++;
    end while (ready !== 1'b1 && edges < TIMEOUT_CLOCKS);
  endtask

  // Reset, release at a falling edge and run a full calibration
  // use_product picks the controller one clock into reset, once both have cleared their outputs
  bit use_product = 1'b0;

  task automatic calibrate(output int edges);
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    product = use_product;
    repeat (2) @(negedge clk);
    decision_count = 0;
    rst_n = 1'b1;
    wait_ready(edges);
  endtask

  task automatic apply_code(input int value);
    @(negedge clk);
    code = 10'(value);
    repeat (2) @(posedge clk);
    #1;
  endtask

  // Corrections and trim read through conversion: code 64 << k gives v = 128 + c_k, below 256
  int corrections [4];
  int trim;

  task automatic read_results();
    for (int k = 0; k < 4; k++) begin
      apply_code(64 << k);
      corrections[k] = int'(sw_data[14:6]) - 128;
    end
    trim = int'(~sw_data[4:1]) & 15;
  endtask

  // Expected switch bits in conversion
  // With bypass the corrections count as zero and the trim as 8, which is also the result of a perfect array
  function automatic logic [18:0] expected_data(input int value, input bit bypass);
    logic [18:0] data;
    int msb, lsb, level, trim_used;
    bit dummy;
    msb   = value >> 6;
    lsb   = value & 63;
    level = 4 * lsb + 128;
    for (int k = 0; k < 4; k++)
      if (!bypass && msb[k])
        level += corrections[k];
    if (level < 0)   level = 0;
    if (level > 511) level = 511;
    trim_used = bypass ? 8 : trim;
    dummy     = level[8];
    data[18:15] = msb[3:0];
    data[14:6]  = level[8:0];
    data[5]     = 1'b1;
    for (int i = 0; i < 4; i++)
      data[1 + i] = trim_used[i] ? dummy : !dummy;
    data[SU] = !dummy;
    return data;
  endfunction

  // X minus trimmed R of a step in LSB, from the model weights and the trim read back
  function automatic real step_truth(input int step, input int trim);
    real x, r;
    if (step == 0) begin
      x = weight[DM];
      r = 0.0;
      for (int i = 5; i <= 13; i++)
        r += weight[i];
    end else begin
      x = weight[15 + step - 1] + weight[SU];
      r = weight[DM];
      for (int k = 0; k < step - 1; k++)
        r += weight[15 + k];
      for (int i = 0; i < 4; i++)
        if (trim[i]) r += weight[1 + i];
        else         x += weight[1 + i];
    end
    return x - r;
  endfunction

  // Trimmed dummy error in quarter LSB
  function automatic real trimmed_dummy_error(input int trim);
    real error = 4.0 * (weight[DM] - 64.0 - weight[SU]);
    for (int i = 0; i < 4; i++)
      error += trim[i] ? 4.0 * weight[1 + i] : -4.0 * weight[1 + i];
    return error;
  endfunction

  // delta of MSB step k as the stored corrections give it, c_k = c_1 + .. + c_k-1 - delta_k
  function automatic int stored_delta(input int step);
    int sum = 0;
    for (int k = 0; k < step - 1; k++)
      sum += corrections[k];
    return sum - corrections[step - 1];
  endfunction

  // Worst step error at the four major carries (64 to 512, from code c - 1 to c) in LSB, from the model array
  task automatic worst_major_carry(output real worst);
    real below, step_lsb;
    worst = 0.0;
    for (int n = 0; n < 4; n++) begin
      apply_code((64 << n) - 1);
      below = output_current();
      apply_code(64 << n);
      step_lsb = output_current() - below - 1.0;
      if (step_lsb < 0.0) step_lsb = -step_lsb;
      if (step_lsb > worst) worst = step_lsb;
    end
  endtask

  // Source errors of the random arrays, drawn from their own fixed seed
  int array_seed = 20070601;

  function automatic real array_draw(input real sigma);
    return sigma * 1.0e-6 * $dist_normal(array_seed, 0, 1000000);
  endfunction

  // Reference results of DR-9, index 4 r + k for RANGE r
  int reference [8];
  int reference_trim [2];

  function automatic bit same_as_reference(input int r);
    return corrections[0] == reference[4 * r] && corrections[1] == reference[4 * r + 1]
           && corrections[2] == reference[4 * r + 2] && corrections[3] == reference[4 * r + 3]
           && trim == reference_trim[r];
  endfunction

  function automatic string results_text();
    return $sformatf("c = %0d %0d %0d %0d q, s = %0d", corrections[0], corrections[1], corrections[2],
                     corrections[3], trim);
  endfunction

  // Test sequence
  int  conversion_codes [6] = '{0, 63, 64, 511, 512, 1023};
  int  carry_codes [4]      = '{64, 128, 256, 512};
  int  edges;

  initial begin
    // Reset test
    // Clocks run with the registers unknown, then reset is asserted.
    set_errors(0.0, 0.0, 0.0, 0.0);
    set_array(0.0, 0.0, 0.0, 1'b0);
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    begin
      int unknown_in_reset, unknown_after;
      unknown_in_reset = count_unknown_outputs();
      reset_unknown_outputs += unknown_in_reset;
      repeat (3) @(negedge clk);
      gate_watch = 1'b1;
      rst_n = 1'b1;
      @(posedge clk);
      #1;
      unknown_after = count_unknown_outputs();
      reset_unknown_outputs += unknown_after;
      report("RESET", unknown_in_reset == 0 && unknown_after == 0 && ready === 1'b0 && enable === 1'b0,
             $sformatf("%0d unknown outputs in reset, %0d after release, ready %b, enable %b",
                       unknown_in_reset, unknown_after, ready, enable));
    end

    // DR-1: known MSB errors, offset, mirror ratio and both phase orders
    // Runs 32 to 39 (CR-2): a mirror ratio error of 7 %, which moves the MSB 512 step's balance by about 12 LSB
    // and takes it out of a window fixed in the middle, with errors on every MSB.
    for (int run = 0; run < 40; run++) begin
      real error_lsb, offset, mirror, truth [5], worst, measured;
      int  msb;
      bit  swap, rail, pass;
      error_lsb = (run % 4 == 0) ? 3.0 : (run % 4 == 1) ? -3.0 : (run % 4 == 2) ? 1.0 : -1.0;
      offset    = ((run / 4) % 2) ? -0.5 : 0.5;
      mirror    = ((run / 8) % 2) ? -0.01 : 0.01;
      swap      = (run / 16) % 2;
      msb       = (run + run / 4) % 4;
      range_sel = 1'b1;
      if (run >= 32) begin
        mirror    = (run % 2) ? -0.07 : 0.07;
        swap      = (run / 2) % 2;
        range_sel = run < 36 ? 1'b0 : 1'b1;
      end
      set_errors(0.0, 0.0, 0.0, 0.0);
      if (run >= 32)
        set_errors(-error_lsb, 2.0, -4.0, error_lsb);
      errors[msb] = error_lsb;
      set_array(0.0, mirror, offset, swap);
      calibrate(edges);
      read_results();
      worst = 0.0;
      rail  = 1'b0;
      for (int step = 0; step < 5; step++) begin
        int bottom, top;
        bottom = (step == 0) ? 0 : window_base[step];
        top    = (step == 0) ? 15 : window_base[step] + (1 << MSB_SEARCH_BITS) - 1;
        truth[step] = step_truth(step, trim);
        measured    = 0.25 * (trial_b[step] - trial_a[step]);
        if ((measured - truth[step]) > worst)  worst = measured - truth[step];
        if ((truth[step] - measured) > worst)  worst = truth[step] - measured;
        if (trial_a[step] <= bottom || trial_a[step] >= top || trial_b[step] <= bottom || trial_b[step] >= top)
          rail = 1'b1;
      end
      measured = 0.25 * (trial_b[msb + 1] - trial_a[msb + 1]);
      pass = ready === 1'b1 && edges == ready_after_reset() && worst <= 0.25 && !rail && cal_err === 1'b0;
      report($sformatf("%s m%0d %+.0f LSB, o %+.1f LSB, mirror %+.0f%%, order %s, %s", run >= 32 ? "CR-2" : "DR-1",
                       msb, error_lsb, offset, 100.0 * mirror, swap ? "BA" : "AB", range_sel ? "2 mA" : "0.5 mA"), pass,
             $sformatf("delta %+.2f LSB (truth %+.2f), worst step error %.2f LSB, t_a %0d t_b %0d, rail %b, cal_err %b",
                       measured, truth[msb + 1], worst, trial_a[msb + 1], trial_b[msb + 1], rail, cal_err));
    end

    // DR-2: perfect array with a dummy error, corrections and major carries
    timing_watch    = 1'b1;
    timing_errors   = 0;
    timed_decisions = 0;
    for (int run = 0; run < 3; run++) begin
      real dummy_error, dummy_trimmed, worst_correction, worst_carry, step_lsb, current [3];
      bit  pass;
      dummy_error = -1.5 + 1.5 * run;
      set_errors(0.0, 0.0, 0.0, 0.0);
      set_array(dummy_error, 0.0, 0.0, 1'b0);
      calibrate(edges);
      read_results();
      dummy_trimmed    = trimmed_dummy_error(trim);
      worst_correction = 0.0;
      for (int k = 0; k < 4; k++) begin
        real ideal, miss;
        ideal = (2.0 ** k) * dummy_trimmed - 4.0 * (weight[15 + k] - 64.0 * (2.0 ** k));
        miss  = 0.25 * (corrections[k] - ideal);
        if (miss < 0.0) miss = -miss;
        if (miss > worst_correction) worst_correction = miss;
      end
      worst_carry = 0.0;
      for (int n = 0; n < 4; n++) begin
        for (int j = 0; j < 3; j++) begin
          apply_code(carry_codes[n] - 2 + j);
          current[j] = output_current();
        end
        for (int j = 0; j < 2; j++) begin
          step_lsb = current[j + 1] - current[j] - 1.0;
          if (step_lsb < 0.0) step_lsb = -step_lsb;
          if (step_lsb > worst_carry) worst_carry = step_lsb;
        end
        apply_code(carry_codes[n] + 1);
        step_lsb = output_current() - current[2] - 1.0;
        if (step_lsb < 0.0) step_lsb = -step_lsb;
        if (step_lsb > worst_carry) worst_carry = step_lsb;
      end
      pass = ready === 1'b1 && worst_correction <= 0.25 && worst_carry <= 0.25 && cal_err === 1'b0;
      report($sformatf("DR-2 dummy %+.1f LSB", dummy_error), pass,
             $sformatf("%s, trimmed dummy %+.2f LSB, worst correction error %.2f LSB, worst carry step error %.2f LSB",
                       results_text(), 0.25 * dummy_trimmed, worst_correction, worst_carry));
    end

    timing_watch = 1'b0;
    report("DR-8 decision timing", timing_errors == 0 && timed_decisions == 3 * decisions(),
           $sformatf("%0d decisions in 3 calibrations, %0d timing errors", timed_decisions, timing_errors));

    // SUB step with a dummy error and an offset that together pass the SUBDAC span (second review, R2-1)
    // Offsets are in LSB of the range on the CALB side, so +3 LSB at 0.5 mA is 1.46 uA. The offset search covers
    // the offset plus or minus the dummy error, so -65 LSB at 0.5 mA (31.7 uA) lies past its 31.5 uA.
    for (int run = 0; run < 7; run++) begin
      real dummy_error, offset, dummy_trimmed;
      bit  low_range, expect_error, pass;
      string name;
      case (run)
        0: begin dummy_error = 3.0;  offset = 3.0;   low_range = 1'b1; expect_error = 1'b0; end
        1: begin dummy_error = -3.0; offset = -20.0; low_range = 1'b1; expect_error = 1'b0; end
        2: begin dummy_error = 1.0;  offset = 25.0;  low_range = 1'b1; expect_error = 1'b0; end
        3: begin dummy_error = -1.5; offset = 6.0;   low_range = 1'b0; expect_error = 1'b0; end
        4: begin dummy_error = 2.5;  offset = -7.5;  low_range = 1'b0; expect_error = 1'b0; end
        5: begin dummy_error = 0.5;  offset = -65.0; low_range = 1'b1; expect_error = 1'b1; end
        default: begin dummy_error = 5.0; offset = 0.0; low_range = 1'b1; expect_error = 1'b1; end
      endcase
      name = $sformatf("R2-1 SUB step, dummy %+.1f LSB, offset %+.1f LSB, %s", dummy_error, offset,
                       low_range ? "0.5 mA" : "2 mA");
      range_sel = !low_range;
      set_errors(0.0, 0.0, 0.0, 0.0);
      set_array(dummy_error, 0.0, offset, 1'b0);
      calibrate(edges);
      read_results();
      dummy_trimmed = 0.25 * trimmed_dummy_error(trim);
      if (expect_error)
        pass = ready === 1'b1 && cal_err === 1'b1;
      else
        pass = ready === 1'b1 && cal_err === 1'b0 && (dummy_trimmed < 0.0 ? -dummy_trimmed : dummy_trimmed) <= 0.25;
      report(name, pass, $sformatf("%s, trimmed dummy %+.2f LSB, offset current %+.1f uA, cal_err %b (expected %b)",
                                   results_text(), dummy_trimmed, trim_current_ua(), cal_err, expect_error));
    end
    range_sel = 1'b1;

    // DR-4: corrections at their limit and a magnitude sum past 32 LSB
    for (int run = 0; run < 4; run++) begin
      string name;
      bit expect_error, pass;
      case (run)
        0: begin set_errors(0.0, 0.0, 0.0, 20.0);  expect_error = 1'b1; name = "m3 +20 LSB"; end
        1: begin set_errors(0.0, 0.0, -18.0, 0.0); expect_error = 1'b1; name = "m2 -18 LSB"; end
        2: begin set_errors(10.0, -10.0, 10.0, -10.0); expect_error = 1'b1; name = "m0..m3 +-10 LSB, sum 40 LSB"; end
        default: begin set_errors(0.0, 0.0, -12.0, 12.0); expect_error = 1'b0; name = "m2 -12, m3 +12 LSB, sum 24 LSB"; end
      endcase
      set_array(0.0, 0.0, 0.0, 1'b0);
      calibrate(edges);
      read_results();
      pass = ready === 1'b1 && cal_err === expect_error;
      if (run == 0) pass &= corrections[3] == -64;
      if (run == 1) pass &= corrections[2] == 64;
      report($sformatf("DR-4 %s", name), pass,
             $sformatf("cal_err %b (expected %b), %s", cal_err, expect_error, results_text()));
      if (run == 2) begin
        // Conversion with these corrections, and CAL_BYPASS
        int mismatches;
        mismatches = 0;
        for (int bypass = 0; bypass < 2; bypass++) begin
          @(negedge clk);
          cal_bypass = bypass[0];
          repeat (3) @(posedge clk);
          for (int n = 0; n < 6; n++) begin
            apply_code(conversion_codes[n]);
            if (sw_data !== expected_data(conversion_codes[n], bypass[0]) || sw_cal !== '0)
              mismatches++;
          end
        end
        @(negedge clk);
        cal_bypass = 1'b0;
        report("CONV corrections and CAL_BYPASS", mismatches == 0,
               $sformatf("%0d of 12 codes wrong (0 63 64 511 512 1023, bypass off and on)", mismatches));
      end
    end

    // DR-6: random decisions on near ties
    for (int run = 0; run < 2; run++) begin
      bit pass;
      set_errors(0.0, 0.0, 0.0, 0.0);
      set_array(0.0, 0.0, 0.0, 1'b0);
      random_ties = 1'b1;
      tie_seed    = 20070601 + run;
      range_sel   = run == 0;
      unknown_clocks = 0;
      watch_unknown  = 1'b1;
      calibrate(edges);
      read_results();
      watch_unknown = 1'b0;
      pass = ready === 1'b1 && edges == ready_after_reset() && unknown_clocks == 0;
      report($sformatf("DR-6 random ties, %s range", run == 0 ? "2 mA" : "0.5 mA"), pass,
             $sformatf("%0d clocks with unknown outputs or corrections, ready after %0d clocks, %s",
                       unknown_clocks, edges, results_text()));
    end
    random_ties = 1'b0;
    range_sel   = 1'b1;

    // DR-9: restarts
    // The array has errors everywhere; results must equal an undisturbed calibration at the final range.
    set_errors(1.25, -2.5, 3.0, -4.75);
    for (int r = 0; r < 2; r++) begin
      set_array(0.75, 0.005, 0.3, 1'b0);
      range_sel = r[0];
      calibrate(edges);
      read_results();
      for (int k = 0; k < 4; k++)
        reference[4 * r + k] = corrections[k];
      reference_trim[r] = trim;
      $display("INFO DR-9 reference at %s: %s", r ? "2 mA" : "0.5 mA", results_text());
    end

    for (int run = 0; run < 9; run++) begin
      string name;
      int ready_low_after, expected_edges, final_range, target;
      bit pass, in_conversion;
      range_sel = 1'b1;
      set_array(0.75, 0.005, 0.3, 1'b0);
      in_conversion = run >= 7;

      if (in_conversion) begin
        calibrate(edges);
      end else begin
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        decision_count = 0;
        rst_n = 1'b1;
      end

      expected_edges  = ready_after_range();
      ready_low_after = 0;
      case (run)
        0, 1, 2, 3, 4: begin
          // Middle of SUB, then of each MSB step
          if (run == 0) name = "RANGE edge in SUB";
          else          name = $sformatf("RANGE edge in MSB%0d", run - 1);
          target = OFFSET_DECISIONS + (run == 0 ? SUB_DECISIONS / 2
                                           : SUB_DECISIONS + msb_step_decisions() * (run - 1) + msb_step_decisions() / 2);
          wait (decision_count == target);
          @(negedge clk);
          range_sel = !range_sel;
        end
        5: begin
          name = "two RANGE edges in the wait";
          repeat (10) @(negedge clk);
          range_sel = !range_sel;
          repeat (30) @(negedge clk);
          range_sel = !range_sel;
        end
        6: begin
          name = "reset in MSB2";
          target = OFFSET_DECISIONS + SUB_DECISIONS + 2 * msb_step_decisions() + msb_step_decisions() / 2;
          wait (decision_count == target);
          repeat (3) @(negedge clk);
          assert_reset(ready_low_after);
          decision_count = 0;
          rst_n = 1'b1;
          expected_edges = ready_after_reset();
        end
        7: begin
          name = "RANGE edge in conversion";
          repeat (5) @(negedge clk);
          range_sel = !range_sel;
        end
        default: begin
          name = "reset in conversion";
          repeat (5) @(negedge clk);
          assert_reset(ready_low_after);
          rst_n = 1'b1;
          expected_edges = ready_after_reset();
        end
      endcase

      // Rising edges until ready is low, then until ready is high again
      if (ready_low_after == 0) begin
        while (ready === 1'b1 && ready_low_after < 10) begin
          @(posedge clk);
          #1;
          ready_low_after++;
        end
      end
      wait_ready(edges);
      edges += ready_low_after;
      final_range = range_sel;
      read_results();
      pass = ready === 1'b1 && ready_low_after <= 3 && edges == expected_edges
             && same_as_reference(final_range)
             && cal_err === 1'b0;
      report($sformatf("DR-9 %s", name), pass,
             $sformatf("ready low after %0d clocks, ready again after %0d clocks (expected %0d), %s",
                       ready_low_after, edges, expected_edges, results_text()));
    end
    range_sel = 1'b1;

    // CR-11: restarts inside gated pulses and on the gated edges
    // A pulse that has begun must last its whole high phase, and the calibration after it must match the
    // undisturbed one.
    for (int run = 0; run < 6; run++) begin
      string name, pulse;
      int ready_low_after, expected_edges, target;
      real width;
      bit pass, in_conversion, by_range, in_pulse;
      range_sel = 1'b1;
      set_array(0.75, 0.005, 0.3, 1'b0);
      in_conversion = run >= 4;
      by_range      = run == 2 || run == 3 || run == 5;
      in_pulse      = run != 2 && run != 3;

      if (in_conversion) begin
        calibrate(edges);
        repeat (5) @(negedge clk);
      end else begin
        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        decision_count = 0;
        rst_n = 1'b1;
        target = OFFSET_DECISIONS + SUB_DECISIONS + msb_step_decisions() + msb_step_decisions() / 2;
        wait (decision_count == target);
      end

      ready_low_after = 0;
      expected_edges  = ready_after_reset();
      if (by_range) expected_edges = ready_after_range();
      width = CLOCK_HIGH_NS;
      case (run)
        0: name = "reset in a drive pulse in MSB1";
        1: name = "reset in a capture pulse in MSB1";
        2, 3: begin
          // The synchroniser delays the restart by 2 clocks, so it takes effect at count 8 or 9 of the decision
          if (run == 2) name = "RANGE edge on a capture edge in MSB1";
          else          name = "RANGE edge on a decision's last edge in MSB1";
          repeat (run == 2 ? 7 : 8) @(negedge clk);
          range_sel = !range_sel;
        end
        4: name = "reset in a drive pulse in conversion";
        default: name = "RANGE edge in a drive pulse in conversion";
      endcase

      if (in_pulse)
        restart_in_pulse(run == 1, by_range, width);
      if (!by_range) begin
        if (ready !== 1'b0) ready_low_after = 99;
        @(posedge clk);
        #1;
        reset_unknown_outputs += count_unknown_outputs();
        repeat (2) @(negedge clk);
        decision_count = 0;
        rst_n = 1'b1;
      end else begin
        while (ready === 1'b1 && ready_low_after < 10) begin
          @(posedge clk);
          #1;
          ready_low_after++;
        end
      end

      wait_ready(edges);
      edges += ready_low_after;
      read_results();
      pass = ready === 1'b1 && ready_low_after <= 3 && edges == expected_edges && same_as_reference(range_sel)
             && cal_err === 1'b0 && width > CLOCK_HIGH_NS - 0.001 && width < CLOCK_HIGH_NS + 0.001;
      pulse = "";
      if (in_pulse)
        pulse = $sformatf("pulse %.3f ns, ", width);
      report($sformatf("CR-11 %s", name), pass,
             $sformatf("%sready low after %0d clocks, ready again after %0d clocks (expected %0d), %s", pulse,
                       ready_low_after, edges, expected_edges, results_text()));
    end
    range_sel = 1'b1;

    // CR-11: the first code after READY, registered on the next edge, reaches the switches one edge later
    // on a drive_clk pulse
    begin
      logic [18:0] previous;
      bit held, applied;
      set_errors(0.0, 0.0, 0.0, 0.0);
      set_array(0.0, 0.0, 0.0, 1'b0);
      code = 10'd0;
      calibrate(edges);
      previous = sw_data;
      code = 10'd700;
      @(posedge clk);
      #1;
      held = sw_data === previous && previous === expected_data(0, 1'b1) && drive_clk === 1'b1;
      @(posedge clk);
      #1;
      applied = sw_data === expected_data(700, 1'b1) && drive_clk === 1'b1;
      report("CR-11 first code after READY", ready === 1'b1 && held && applied,
             $sformatf("code 0 held at the first edge %b, code 700 on the second edge with a drive pulse %b",
                       held, applied));
    end

    // Conversion after a calibration with a perfect array
    begin
      int mismatches, latency_errors;
      logic [18:0] previous;
      mismatches     = 0;
      latency_errors = 0;
      set_errors(0.0, 0.0, 0.0, 0.0);
      set_array(0.0, 0.0, 0.0, 1'b0);
      calibrate(edges);
      read_results();
      for (int n = 0; n < 6; n++) begin
        apply_code(conversion_codes[n]);
        if (sw_data !== expected_data(conversion_codes[n], 1'b1) || sw_cal !== '0)
          mismatches++;
      end
      // Code registered at one edge reaches the switch outputs at the next
      @(negedge clk);
      previous = sw_data;
      code = 10'd512;
      @(posedge clk);
      #1;
      if (sw_data !== previous) latency_errors++;
      @(posedge clk);
      #1;
      if (sw_data !== expected_data(512, 1'b1)) latency_errors++;
      report("CONV perfect array", mismatches == 0 && latency_errors == 0 && cal_err === 1'b0,
             $sformatf("%0d of 6 codes wrong (0 63 64 511 512 1023), %0d latency errors, %s", mismatches,
                       latency_errors, results_text()));
    end

    // CN-7: noiseless, the product's count must store the corrections of one decision per bit, because the
    // walk keeps on t0 and drops on t0 + 1, so it alternates between them and both phases' means are t0 + 1/2
    for (int run = 0; run < 8; run++) begin
      int single [4], single_trim, single_edges, product_edges, rule_errors;
      real error_lsb, offset, mirror;
      bit swap, pass;
      error_lsb = (run % 2) ? -2.75 : 3.5;
      offset    = (run % 4 < 2) ? 0.5 : -1.5;
      mirror    = (run % 3 == 0) ? 0.01 : -0.02;
      swap      = run >= 4;
      range_sel = run % 2;
      set_errors(0.3 * error_lsb, -0.45, error_lsb, 0.15 - error_lsb);
      set_array(0.35, mirror, offset, swap);
      use_product = 1'b0;
      calibrate(edges);
      single_edges = ready_after_reset();
      read_results();
      for (int k = 0; k < 4; k++)
        single[k] = corrections[k];
      single_trim = trim;
      use_product   = 1'b1;
      repeat_errors = 0;
      calibrate(product_edges);
      read_results();
      rule_errors = 0;
      for (int step = 1; step <= 4; step++)
        if (stored_delta(step) != tracked_delta(step) || keeps_a[step] != PRODUCT_REPEATS / 2
            || keeps_b[step] != PRODUCT_REPEATS / 2
            || sums_a[step] != PRODUCT_REPEATS * trial_a[step] + PRODUCT_REPEATS / 2
            || sums_b[step] != PRODUCT_REPEATS * trial_b[step] + PRODUCT_REPEATS / 2)
          rule_errors++;
      use_product = 1'b0;
      pass = ready === 1'b1 && cal_err === 1'b0 && edges == single_edges && product_edges == ready_after_reset()
             && single[0] == corrections[0] && single[1] == corrections[1] && single[2] == corrections[2]
             && single[3] == corrections[3] && single_trim == trim && rule_errors == 0 && repeat_errors == 0;
      report($sformatf("CN-7 noiseless, %0d final decisions against one decision per bit, array %0d, %s, order %s",
                       PRODUCT_REPEATS, run, range_sel ? "2 mA" : "0.5 mA", swap ? "BA" : "AB"), pass,
             $sformatf("c = %0d %0d %0d %0d q, s = %0d with one decision; %s; ready after %0d and %0d clocks; %0d steps off the rule, %0d final trial codes wrong",
                       single[0], single[1], single[2], single[3], single_trim, results_text(), edges, product_edges,
                       rule_errors, repeat_errors));
    end

    // CN-1: balances inside a code with 0.5 code rms of decision noise, the same array over 32 seeds at each count
    // The source errors are not whole quarter LSB, so each step's true delta lies inside a code, where a search
    // that ends on whole codes is off by up to one code. The check is on the fractional estimate, because the
    // stored delta is then rounded to a whole code, which is off by up to half a code for a fixed array.
    begin
      localparam int SEEDS = 32;
      real error_sum [2][5];
      real error_abs [2][5];
      real estimate_sum [5];
      real truth [5];
      int  rule_errors;
      bit  pass;
      string figures;
      for (int count = 0; count < 2; count++)
        for (int step = 1; step <= 4; step++) begin
          error_sum[count][step] = 0.0;
          error_abs[count][step] = 0.0;
          estimate_sum[step]     = 0.0;
        end
      rule_errors   = 0;
      repeat_errors = 0;
      range_sel     = 1'b0;
      set_errors(0.3, -0.45, 0.8, 0.15);
      for (int count = 0; count < 2; count++) begin
        use_product = count[0];
        for (int seed = 0; seed < SEEDS; seed++) begin
          set_array(0.35, 0.0, 0.5, seed % 2);
          noise_codes = 0.5;
          noise_seed  = 1000 + 100 * count + seed;
          calibrate(edges);
          read_results();
          for (int step = 1; step <= 4; step++) begin
            real miss;
            truth[step] = 4.0 * step_truth(step, trim);
            miss = tracked_delta(step) - truth[step];
            error_sum[count][step] += miss;
            error_abs[count][step] += (miss < 0.0) ? -miss : miss;
            if (count == 1)
              estimate_sum[step] += estimated_delta(step) - truth[step];
            if (stored_delta(step) != tracked_delta(step))
              rule_errors++;
          end
        end
      end
      noise_codes = 0.0;
      use_product = 1'b0;
      pass = rule_errors == 0 && repeat_errors == 0;
      figures = "";
      for (int step = 1; step <= 4; step++) begin
        real mean_estimate;
        mean_estimate = estimate_sum[step] / SEEDS;
        pass &= (mean_estimate < 0.0 ? -mean_estimate : mean_estimate) <= 0.25;
        figures = {figures, $sformatf("; MSB %0d estimate error mean %+.3f, rounded error mean %+.3f, mean magnitude %.3f (one decision per bit %+.3f, %.3f)",
                                      64 << (step - 1), mean_estimate, error_sum[1][step] / SEEDS, error_abs[1][step] / SEEDS,
                                      error_sum[0][step] / SEEDS, error_abs[0][step] / SEEDS)};
      end
      report($sformatf("CN-1 delta with 0.5 code rms of decision noise, %0d seeds, 0.5 mA", SEEDS), pass,
             $sformatf("errors in codes against the true delta%s; %0d deltas off the rounding rule, %0d final trial codes wrong",
                       figures, rule_errors, repeat_errors));
    end
    range_sel = 1'b1;

    // CN-1: major carries after calibration with decision noise on every decision, 0.7 code rms (the MSB 512
    // step's figure at 0.5 mA, pessimistic for the smaller steps) and 0.3 code rms. Unit errors of 0.5 LSB
    // sigma, the comparator offset 4 LSB sigma and the mirror ratio 1% sigma are drawn for every array, the
    // same 40 arrays at both noise levels, and each array is calibrated at both counts with its own noise seed.
    for (int level = 0; level < 2; level++) begin
      localparam int ARRAYS = 40;
      real noise, worst [2], square_sum [2];
      int  errors_flagged [2], above_half [2], saturated, far;
      bit  pass;
      noise = (level == 0) ? 0.7 : 0.3;
      for (int count = 0; count < 2; count++) begin
        worst[count]          = 0.0;
        square_sum[count]     = 0.0;
        errors_flagged[count] = 0;
        above_half[count]     = 0;
      end
      saturated  = 0;
      walk_far   = 0;
      far        = 0;
      array_seed = 20070601;
      range_sel  = 1'b0;
      for (int array = 0; array < ARRAYS; array++) begin
        real unit [4], dummy_error, offset, mirror;
        for (int k = 0; k < 4; k++)
          unit[k] = array_draw(0.5 * $sqrt(2.0 ** k));
        dummy_error = array_draw(0.5);
        offset      = array_draw(4.0);
        mirror      = array_draw(0.01);
        for (int count = 0; count < 2; count++) begin
          real carry;
          use_product = count[0];
          set_errors(unit[0], unit[1], unit[2], unit[3]);
          set_array(dummy_error, mirror, offset, array % 2);
          noise_codes = noise;
          noise_seed  = 5000 + 2000 * level + 2 * array + count;
          calibrate(edges);
          if (count == 1) begin
            for (int step = 1; step <= 4; step++)
              saturated += (keeps_a[step] % PRODUCT_REPEATS == 0) + (keeps_b[step] % PRODUCT_REPEATS == 0);
            far = walk_far;
          end
          worst_major_carry(carry);
          square_sum[count] += carry * carry;
          if (carry > worst[count]) worst[count] = carry;
          if (carry > 0.5) above_half[count]++;
          if (cal_err !== 1'b0) errors_flagged[count]++;
        end
      end
      noise_codes = 0.0;
      use_product = 1'b0;
      range_sel   = 1'b1;
      // At 0.3 code rms the rounding of delta sets most of the error, so only half the power is asked for there
      pass = worst[1] < 0.8 * worst[0] && square_sum[1] < (level == 0 ? 0.36 : 0.5) * square_sum[0]
             && above_half[1] == 0 && errors_flagged[0] == 0 && errors_flagged[1] == 0;
      report($sformatf("CN-1 major carries of %0d random arrays with %.1f code rms of decision noise, 0.5 mA", ARRAYS,
                       noise), pass,
             $sformatf("worst %.3f LSB, rms %.3f LSB, %0d above 0.5 LSB with %0d final decisions (%0d of %0d phases kept all or none, %0d with a mean more than a code from t0 + 1/2); worst %.3f LSB, rms %.3f LSB, %0d above 0.5 LSB with one decision per bit; cal_err in %0d and %0d",
                       worst[1], $sqrt(square_sum[1] / ARRAYS), above_half[1], PRODUCT_REPEATS, saturated, 8 * ARRAYS,
                       far, worst[0], $sqrt(square_sum[0] / ARRAYS), above_half[0], errors_flagged[1],
                       errors_flagged[0]));
    end

    // DR-8 at the product's count, where the first final decision may repeat the search's last trial code
    timing_watch    = 1'b1;
    timing_errors   = 0;
    timed_decisions = 0;
    use_product     = 1'b1;
    set_errors(0.0, 0.0, 0.0, 0.0);
    set_array(0.0, 0.0, 0.0, 1'b0);
    calibrate(edges);
    timing_watch = 1'b0;
    report("DR-8 decision timing with final decisions", timing_errors == 0 && timed_decisions == decisions()
           && edges == ready_after_reset(),
           $sformatf("%0d decisions, %0d timing errors, ready after %0d clocks (expected %0d)", timed_decisions,
                     timing_errors, edges, ready_after_reset()));

    // DR-9 and CR-11 at the product's count: restarts in a search and in the final decisions must give the
    // undisturbed results, which noiseless are those of one decision per bit
    set_errors(1.25, -2.5, 3.0, -4.75);
    for (int r = 0; r < 2; r++) begin
      bit pass;
      set_array(0.75, 0.005, 0.3, 1'b0);
      range_sel = r[0];
      calibrate(edges);
      read_results();
      pass = ready === 1'b1 && edges == ready_after_reset() && same_as_reference(r) && cal_err === 1'b0;
      report($sformatf("CN-7 restart reference at %s with final decisions", r ? "2 mA" : "0.5 mA"), pass,
             $sformatf("%s, equal to one decision per bit %b", results_text(), same_as_reference(r)));
    end

    for (int run = 0; run < 4; run++) begin
      string name;
      int ready_low_after, expected_edges, target;
      bit pass;
      range_sel = 1'b1;
      set_array(0.75, 0.005, 0.3, 1'b0);
      @(negedge clk);
      rst_n = 1'b0;
      repeat (3) @(negedge clk);
      decision_count = 0;
      rst_n = 1'b1;

      expected_edges  = ready_after_range();
      ready_low_after = 0;
      case (run)
        0: begin
          name   = "RANGE edge in the search of MSB 128";
          target = OFFSET_DECISIONS + SUB_DECISIONS + msb_step_decisions() + 3;
        end
        1: begin
          name   = "RANGE edge in the final decisions of MSB 256, phase B";
          target = OFFSET_DECISIONS + SUB_DECISIONS + 2 * msb_step_decisions() + msb_phase_decisions() + MSB_SEARCH_BITS + 5;
        end
        2: begin
          name   = "RANGE edge on a capture edge in the final decisions of MSB 64";
          target = OFFSET_DECISIONS + SUB_DECISIONS + MSB_SEARCH_BITS + 2;
        end
        default: begin
          name   = "reset in the final decisions of MSB 512";
          target = OFFSET_DECISIONS + SUB_DECISIONS + 3 * msb_step_decisions() + MSB_SEARCH_BITS + 9;
        end
      endcase
      wait (decision_count == target);
      if (run == 2) begin
        repeat (7) @(negedge clk);
        range_sel = !range_sel;
      end else if (run < 3) begin
        repeat (4) @(negedge clk);
        range_sel = !range_sel;
      end else begin
        repeat (5) @(negedge clk);
        assert_reset(ready_low_after);
        decision_count = 0;
        rst_n = 1'b1;
        expected_edges = ready_after_reset();
      end

      wait_ready(edges);
      edges += ready_low_after;
      read_results();
      pass = ready === 1'b1 && ready_low_after <= 3 && edges == expected_edges && same_as_reference(range_sel)
             && cal_err === 1'b0;
      report($sformatf("CN-7 %s", name), pass,
             $sformatf("ready again after %0d clocks (expected %0d), %s", edges, expected_edges, results_text()));
    end
    use_product = 1'b0;
    range_sel   = 1'b1;
    calibrate(edges);

    report("LATCH timing in every decision", latch_errors == 0 && latch_captures > 0
           && strobe_to_latch_least > 14.999 && strobe_to_latch_most < 15.001
           && latch_to_capture_least > 9.999 && latch_to_capture_most < 10.001
           && capture_to_reset_least > 2.499 && capture_to_reset_most < 2.501,
           $sformatf({"STROBE to LATCH %.3f to %.3f ns, LATCH to capture %.3f to %.3f ns, capture to LATCH low %.3f ",
                      "to %.3f ns over %0d captures, %0d errors"},
                     strobe_to_latch_least, strobe_to_latch_most, latch_to_capture_least, latch_to_capture_most,
                     capture_to_reset_least, capture_to_reset_most, latch_captures, latch_errors));

    report("RELEASE mirror and comparator disabled before READY", release_errors == 0 && release_checks > 0,
           $sformatf("%0d READY rises checked, %0d errors (ENABLE must fall %0d edges before READY with no source on CALA or CALB)",
                     release_checks, release_errors, RELEASE_CLOCKS));

    // Gated clock checks over the whole run
    // A gate failure has already been counted on its own, so this line adds one more.
    report("CR-11 gated clocks in every calibration", gate_errors == 0 && checked_calibrations == ready_rises
           && checked_calibrations > 0,
           $sformatf("%0d gate failures, %0d calibrations checked of %0d READY rises, %0d drive and %0d capture pulses",
                     gate_errors, checked_calibrations, ready_rises, drive_pulses, capture_pulses));

    $display("failures = %0d", failures);
    $display("reset_unknown_outputs = %0d", reset_unknown_outputs);
    $finish;
  end

endmodule
