// ----------------------------------------------------------------------------
// model_top.sv  Test top for the analog models, written as a test input
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module model_top;

  logic       ref_in = 1'b0;
  logic       en = 1'b0;
  logic       pump_en = 1'b0;
  logic       hold = 1'b0;
  logic [3:0] band = 4'd0;
  logic       clk_ref, div_out, flag;
  real        period_s, first_s, sample_s, stop_s, vctrl, zero;
  int         code, edges, value;

  pll_analog_rn dut (.ref_in, .en, .pump_en, .hold, .band, .clk_ref, .div_out, .flag);

  // +en, +pump_en, +hold, +band; +ref_edges reference pulses from +ref_first_s
  // every +ref_period_s; vctrl and zero every +sample_s until +stop_s.
  initial begin
    if (!$value$plusargs("band=%d", code)) code = 0;
    if (!$value$plusargs("ref_edges=%d", edges)) edges = 0;
    if (!$value$plusargs("ref_period_s=%f", period_s)) period_s = 1e-8;
    if (!$value$plusargs("ref_first_s=%f", first_s)) first_s = 1e-9;
    if (!$value$plusargs("sample_s=%f", sample_s)) sample_s = 1e-9;
    if (!$value$plusargs("stop_s=%f", stop_s)) $fatal(1, "model_top: no +stop_s");
    band = code[3:0];
    if ($value$plusargs("hold=%d", value)) hold = value[0];
    if ($value$plusargs("pump_en=%d", value)) pump_en = value[0];
    // en rises after every model has set its initial state.
    if ($value$plusargs("en=%d", value)) #0 en = value[0];
  end

  initial begin
    #0;
    for (int k = 0; k < edges; k++) begin
      #(first_s + k * period_s - $realtime) ref_in = 1'b1;
      #(first_s + (k + 0.5) * period_s - $realtime) ref_in = 1'b0;
    end
  end

  initial begin
    #0;
    for (int k = 0; k * sample_s <= stop_s; k++) begin
      #(k * sample_s - $realtime);
      dut.filter.state_now(vctrl, zero);
      $display("sample %.15e %.15e %.15e", $realtime, vctrl, zero);
    end
    $display("done");
    $finish(0);
  end

  always @(posedge clk_ref) $display("ref %.15e", $realtime);
  always @(posedge div_out) $display("div %.15e", $realtime);
  always @(dut.up) $display("up %.15e %0d", $realtime, dut.up);
  always @(dut.dn) $display("dn %.15e %0d", $realtime, dut.dn);
  always @(flag) $display("flag %.15e %0d", $realtime, flag);
endmodule
