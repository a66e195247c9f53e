// ----------------------------------------------------------------------------
// tspc_div2_rn.sv  TSPC divide-by-two stage on the divided phase
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module tspc_div2_rn #(
    parameter int STAGE = 0) (
    input  real  in_phase,
    input  real  in_freq,
    input  logic in_retune,
    output real  out_phase,
    output real  out_freq,
    output logic out_retune);

  `include "fitted.svh"

  initial out_retune = 1'b0;

  real hz;

  always @(in_retune) begin
    hz = in_freq;
    if (hz > tspc_fmax_hz[STAGE])
      $fatal(1, "tspc_div2_rn: stage %0d clocked at %.4f GHz, above its %.4f GHz at %.4e s",
             STAGE + 1, hz * 1e-9, tspc_fmax_hz[STAGE] * 1e-9, $realtime);
    out_phase = in_phase / 2.0;
    out_freq = hz / 2.0;
    out_retune = ~out_retune;
  end
endmodule
