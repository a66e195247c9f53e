// ----------------------------------------------------------------------------
// phase_step_top.sv  Analog models alone from a phase step
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module phase_step_top;

  logic       ref_in = 1'b0;
  logic       en = 1'b0;
  logic [3:0] band;
  logic       clk_ref, div_out, flag;
  real        period_s, first_s;
  int         code, cycles;
  int         ref_edges = 0;
  int         div_edges = 0;

  pll_analog_rn dut (.ref_in, .en, .pump_en(1'b1), .hold(1'b0), .band, .clk_ref, .div_out, .flag);

  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "phase_step_top: no +band");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "phase_step_top: no +cycles");
    if (!$value$plusargs("ref_period_s=%f", period_s)) $fatal(1, "phase_step_top: no +ref_period_s");
    if (!$value$plusargs("ref_first_s=%f", first_s)) $fatal(1, "phase_step_top: no +ref_first_s");
    band = code[3:0];
    // en rises after every model has set its initial state.
    #0 en = 1'b1;
  end

  // ---- reference, half duty, edges from absolute times ------------------------
  initial begin
    #0;
    for (int k = 0; k <= cycles + 1; k++) begin
      #(first_s + k * period_s - $realtime) ref_in = 1'b1;
      #(first_s + (k + 0.5) * period_s - $realtime) ref_in = 1'b0;
    end
  end

  // ---- edges at the PFD -------------------------------------------------------
  always @(posedge clk_ref) begin
    ref_edges++;
    if (ref_edges > cycles) begin
      $display("done %0d", ref_edges);
      $finish(0);
    end
    $display("ref %.15e", $realtime);
  end

  always @(posedge div_out) begin
    div_edges++;
    if (div_edges > 4 * cycles + 8) $fatal(1, "phase_step_top: more than four divided edges a reference cycle");
    $display("div %.15e", $realtime);
  end
endmodule
