// ----------------------------------------------------------------------------
// cml_div2_rn.sv  CML divide-by-two on the divided phase
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module cml_div2_rn (
    input  real  in_phase,
    input  real  in_freq,
    input  logic in_retune,
    output real  out_phase,
    output real  out_freq,
    output logic out_retune);

  `include "fitted.svh"

  initial out_retune = 1'b0;

  // The stage is carried as phase and frequency, updated whenever the VCO
  // retunes, so its toggle limit is checked at every frequency it sees.
  real hz;

  always @(in_retune) begin
    hz = in_freq;
    if (hz > cml_fmax_hz)
      $fatal(1, "cml_div2_rn: clocked at %.4f GHz, above its %.4f GHz at %.4e s",
             hz * 1e-9, cml_fmax_hz * 1e-9, $realtime);
    out_phase = in_phase / 2.0;
    out_freq = hz / 2.0;
    out_retune = ~out_retune;
  end
endmodule
