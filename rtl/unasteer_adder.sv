`timescale 1ns / 1ps

// Correction adder and conversion routing of unasteer_ctrl.
// The LSB code plus 32 LSB and the corrections of the set MSBs give v in quarter LSB, saturated to 0..511,
// and v drives the dummy, the LSB array and the CALDAC. The SUBDAC bits that are set in the trim follow the
// dummy, and the clear bits and su take the other output, so the trim moves the dummy weight.
module unasteer_adder (
  input  logic [9:0]       code,
  input  logic             bypass,
  input  logic [3:0][7:0]  correction,
  input  logic signed [8:0] correction_01,
  input  logic signed [8:0] correction_23,
  input  logic [3:0]       trim,
  output logic [18:0]      data
);

  // Two MSBs at a time, so a set pair takes its stored sum and v needs only one three-input add
  logic [1:0]         pair_01;
  logic [1:0]         pair_23;
  logic signed [8:0]  term_01;
  logic signed [8:0]  term_23;
  logic signed [10:0] level_sum;
  logic [8:0]         level;
  logic [3:0]         trim_used;

  assign pair_01 = bypass ? 2'b00 : code[7:6];
  assign pair_23 = bypass ? 2'b00 : code[9:8];

  always_comb begin
    case (pair_01)
      2'b01:   term_01 = $signed(correction[0]);
      2'b10:   term_01 = $signed(correction[1]);
      2'b11:   term_01 = correction_01;
      default: term_01 = '0;
    endcase
    case (pair_23)
      2'b01:   term_23 = $signed(correction[2]);
      2'b10:   term_23 = $signed(correction[3]);
      2'b11:   term_23 = correction_23;
      default: term_23 = '0;
    endcase
  end

  assign level_sum = $signed({3'b000, code[5:0], 2'b00}) + 11'sd128 + term_01 + term_23;

  // Saturation guard
  always_comb begin
    if (level_sum < 0)
      level = 9'd0;
    else if (level_sum > 511)
      level = 9'd511;
    else
      level = level_sum[8:0];
  end

  assign trim_used = bypass ? 4'd8 : trim;

  // m3..m0, dm, l5..l0, k1, k0, ka, s3..s0, su
  assign data = {code[9:6], level, 1'b1, ~(trim_used ^ {4{level[8]}}), ~level[8]};

endmodule
