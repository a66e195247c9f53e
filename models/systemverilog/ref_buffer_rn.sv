// ----------------------------------------------------------------------------
// ref_buffer_rn.sv  Reference buffer as a fitted delay
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module ref_buffer_rn (
    input  logic ref_in,
    output logic clk_ref);

  `include "fitted.svh"

  initial clk_ref = 1'b0;

  // Transport delay, so a short reference pulse is passed whole.
  always @(ref_in) clk_ref <= #(ref_buffer_delay_s) ref_in;
endmodule
