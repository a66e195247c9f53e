// ----------------------------------------------------------------------------
// divider_out_rn.sv  div_out edges from the divided phase
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module divider_out_rn (
    input  real  in_phase,
    input  real  in_freq,
    input  logic in_retune,
    output logic div_out);

  `include "fitted.svh"

  real  phase_at = 0.0;
  real  freq_at  = 0.0;
  real  time_at  = 0.0;
  real  target   = 0.0;
  logic started  = 1'b0;
  logic rising   = 1'b1;
  real  wait_s;

  initial div_out = 1'b0;

  // div_out starts low and first rises when the divided phase next reaches a
  // whole cycle. It falls at each half cycle after that.
  always @(in_retune) begin
    phase_at = in_phase;
    freq_at = in_freq;
    time_at = $realtime;
    if (!started) begin
      target = $floor(in_phase) + 1.0;
      started = 1'b1;
    end
    disable crossing;
  end

  // Each crossing is timed from the phase and frequency of the latest retune,
  // so rounding to the time step does not add up from edge to edge. A retune
  // restarts the wait.
  always begin : crossing
    if (started && freq_at > 0.0) begin
      wait_s = time_at + (target - phase_at) / freq_at - $realtime;
      if (wait_s > 0.0) #(wait_s);
      div_out <= #(divider_delay_s) rising;
      rising = ~rising;
      target = target + 0.5;
    end else begin
      @(in_retune);
    end
  end
endmodule
