`timescale 1ns / 1ps

// Latch-based clock gate: the enable is taken while the clock is low, so a pulse is never cut or split
module unasteer_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

  logic enable_latched;

  // No reset: a reset in mid-pulse must not shorten it, and the reset state closes the gate in the next low phase
  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated = clk & enable_latched;

endmodule
