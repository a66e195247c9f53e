// ----------------------------------------------------------------------------
// pfd_rn.sv  Tri-state phase-frequency detector with fitted timing
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module pfd_rn (
    input  logic ref_clk,
    input  logic div,
    output logic up,
    output logic dn);

  `include "fitted.svh"

  logic up_state = 1'b0;
  logic dn_state = 1'b0;
  wire  both     = up_state & dn_state;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  // ---- state ----------------------------------------------------------------
  always @(posedge ref_clk) up_state = 1'b1;
  always @(posedge div)     dn_state = 1'b1;

  // An edge that arrives while its side is still set, the reset included, is
  // lost, as in the flip-flop circuit.
  always @(posedge both) begin
    #(pfd_reset_s);
    up_state = 1'b0;
    dn_state = 1'b0;
  end

  // ---- outputs, input edge to output edge -----------------------------------
  always @(up_state) up <= #(pfd_delay_s) up_state;
  always @(dn_state) dn <= #(pfd_delay_s) dn_state;
endmodule
