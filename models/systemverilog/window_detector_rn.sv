// ----------------------------------------------------------------------------
// window_detector_rn.sv  Flags UP/DN pairs wider apart than the threshold
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module window_detector_rn (
    input  logic up,
    input  logic dn,
    input  logic ref_clk,
    output logic flag);

  `include "fitted.svh"

  real  up_rise_s = 0.0;
  real  dn_rise_s = 0.0;
  logic wide      = 1'b0;

  initial flag = 1'b0;

  always @(posedge up) up_rise_s = $realtime;
  always @(posedge dn) dn_rise_s = $realtime;

  // The PFD clears both sides together, so the fall of up ends every pair.
  always @(negedge up)
    wide = (up_rise_s > dn_rise_s ? up_rise_s - dn_rise_s : dn_rise_s - up_rise_s) > window_threshold_s;

  always @(posedge ref_clk) flag <= wide;
endmodule
