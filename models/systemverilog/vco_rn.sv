// ----------------------------------------------------------------------------
// vco_rn.sv  VCO phase from the fitted curve of each band
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module vco_rn (
    input  logic       en,
    input  logic [3:0] band,
    input  real        vctrl,
    output real        phase_cycles,
    output real        freq_hz,
    output logic       retune);

  `include "fitted.svh"

  real offset_hz;
  real last_s;
  real phase, hz, now, volts;

  function automatic real curve(input int code, input real volts);
    real x;
    x = volts - vco_v0_v;
    return vco_c0_hz[code] + x * (vco_c1_hz_per_v[code] + x * (vco_c2_hz_per_v2[code] + x * vco_c3_hz_per_v3[code]));
  endfunction

  // The phase is exact between updates, because the frequency changes only
  // when vctrl, band or en does.
  task automatic update;
    now = $realtime;
    volts = vctrl;
    phase = phase + hz * (now - last_s);
    last_s = now;
    if (en !== 1'b1) begin
      hz = 0.0;
    end else begin
      if ((^band) === 1'bx)
        $fatal(1, "vco_rn: band code unknown while enabled at %.4e s", now);
      if (!(volts >= vco_vmin_v && volts <= vco_vmax_v))
        $fatal(1, "vco_rn: vctrl %.4f V outside the fitted span %.3f to %.3f V at %.4e s",
               volts, vco_vmin_v, vco_vmax_v, now);
      hz = curve(band, volts) + offset_hz;
      if (!(hz > 0.0))
        $fatal(1, "vco_rn: band %0d gives %.4e Hz at vctrl %.4f V", band, hz, volts);
    end
    phase_cycles = phase;
    freq_hz = hz;
    retune = ~retune;
  endtask

  // ---- start-up ---------------------------------------------------------------
  // The VCO runs at its fitted frequency from the edge of en, with no build-up
  // of amplitude, and stops where it is when en falls. Its phase at time 0 is
  // +vco_phase_init in VCO cycles.
  initial begin
    hz = 0.0;
    offset_hz = 0.0;
    last_s = 0.0;
    retune = 1'b0;
    if (!$value$plusargs("vco_phase_init=%f", phase)) phase = 0.0;
    if (!$value$plusargs("vco_offset_hz=%f", offset_hz)) offset_hz = 0.0;
    update;
    forever begin
      @(en or band or vctrl);
      update;
    end
  end
endmodule
