`timescale 1ns / 1ps

// d_cosim wrapper of unasteer_ctrl for ngspice (simulation only)
// The outputs are split at bit 32 because the Icarus shim of d_cosim holds each port in one 32-bit word,
// and a wider port hangs the simulation at its first output change. ngspice joins the ports in order, so the
// instance still takes one list of 52 nodes, the offset sign first and ready after the offset size.
// FINAL_REPEATS is 0 here, one decision per bit, because a transient run has no noise and a repeated
// decision returns the same DECIDE. The product's count is built separately (make ctrl-product), and the
// bench scripts load that build when UNASTEER_FINAL_REPEATS names it.
module unasteer_ctrl_cosim #(
  parameter int FINAL_REPEATS = 0
) (
  input  [14:0]  in_vec,
  output [51:32] out_high,
  output [31:0]  out_low
);

  // Bridge levels that are not a clean 1 count as 0, so posedge clk is only 0 to 1
  wire [14:0] level;

  for (genvar i = 0; i < 15; i++) begin : clean
    assign level[i] = (in_vec[i] === 1'b1);
  end

  wire        ready;
  wire        cal_err;
  wire        enable;
  wire        strobe;
  wire        latch;
  wire [18:0] sw_data;
  wire [18:0] sw_cal;
  wire        offset_sign;
  wire [5:0]  offset_size;
  wire        drive_clk;
  wire        capture_clk;

  unasteer_ctrl #(
    .FINAL_REPEATS (FINAL_REPEATS)
  ) ctrl (
    .clk        (level[14]),
    .rst_n      (level[13]),
    .range_sel  (level[12]),
    .cal_bypass (level[11]),
    .code       (level[10:1]),
    .decide     (level[0]),
    .ready,
    .cal_err,
    .enable,
    .strobe,
    .latch,
    .sw_data,
    .sw_cal,
    .offset_sign,
    .offset_size,
    .drive_clk,
    .capture_clk
  );

  // Each group as a data and cal pair, m3 first
  wire [51:0] out_vec;

  assign out_high = out_vec[51:32];
  assign out_low  = out_vec[31:0];
  assign out_vec[51:45] = {offset_sign, offset_size};
  assign out_vec[44:38] = {ready, cal_err, enable, strobe, latch, drive_clk, capture_clk};

  for (genvar i = 0; i < 19; i++) begin : groups
    assign out_vec[2 * i + 1] = sw_data[i];
    assign out_vec[2 * i]     = sw_cal[i];
  end

  // Stored corrections for the benches, in quarter LSB, each time a calibration ends
  always @(posedge ready)
    $display("unasteer_ctrl: corrections c1=%0d c2=%0d c3=%0d c4=%0d s=%0d err=%0d offset=%0d",
             $signed(ctrl.correction[0]), $signed(ctrl.correction[1]), $signed(ctrl.correction[2]),
             $signed(ctrl.correction[3]), ctrl.trim, cal_err, $signed(ctrl.offset));

  // Result of every search, for the benches, where a search that ends at either end of its range has clipped.
  // Each MSB phase then prints its window margin once its final decisions are done: the least distance from
  // either window end of t0 and of every trial code that the final decisions visited, 0 where any of them
  // railed. One process keeps the codes and prints, so that the last decision counts before the print.
  logic [7:0] least;
  logic [7:0] largest;
  logic [7:0] margin;

  always @(posedge level[14]) begin
    if (ctrl.search_end) begin
      $display("unasteer_ctrl: search step=%0d phase=%s result=%0d", ctrl.step, ctrl.phase_b ? "b" : "a",
               ctrl.trial_kept);
      least   = ctrl.trial_kept;
      largest = ctrl.trial_kept;
    end else if (ctrl.repeating && ctrl.decision_end) begin
      if (ctrl.trial < least)   least   = ctrl.trial;
      if (ctrl.trial > largest) largest = ctrl.trial;
    end

    if (ctrl.phase_end && ctrl.msb_step) begin
      margin = ctrl.MSB_TOP - largest;
      if (least < margin)
        margin = least;
      if (FINAL_REPEATS > 0)
        $display("unasteer_ctrl: final step=%0d phase=%s result=%0d sum=%0d mean=%.4f least=%0d largest=%0d of %0d",
                 ctrl.step, ctrl.phase_b ? "b" : "a", ctrl.final_trial, ctrl.walk_total,
                 real'(ctrl.walk_total) / FINAL_REPEATS, least, largest, FINAL_REPEATS);
      $display("unasteer_ctrl: window step=%0d phase=%s margin=%0d", ctrl.step, ctrl.phase_b ? "b" : "a", margin);
    end
  end

endmodule
