// ----------------------------------------------------------------------------
// pll_analog_rn.sv  Analog blocks of the PLL as real-number models
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module pll_analog_rn (
    input  logic       ref_in,
    input  logic       en,
    input  logic       pump_en,
    input  logic       hold,
    input  logic [3:0] band,
    output logic       clk_ref,
    output logic       div_out,
    output logic       flag);

  logic up, dn, pumping, tick;
  real  pump_a, vctrl_v, zero_v, vco_v;
  real  vco_phase, vco_hz, cml_phase, cml_hz;
  real  div2_phase, div2_hz, div4_phase, div4_hz, div8_phase, div8_hz, div16_phase, div16_hz;
  logic vco_retune, cml_retune, div2_retune, div4_retune, div8_retune, div16_retune;

  // ---- reference and phase detection ----------------------------------------
  ref_buffer_rn      reference (.ref_in, .clk_ref);
  pfd_rn             detector  (.ref_clk(clk_ref), .div(div_out), .up, .dn);
  window_detector_rn window    (.up, .dn, .ref_clk(clk_ref), .flag);

  // ---- pump and filter --------------------------------------------------------
  charge_pump_rn     pump      (.up, .dn, .en(pump_en), .vctrl_v, .tick, .current_a(pump_a), .active(pumping));
  loop_filter_rn     filter    (.current_a(pump_a), .active(pumping), .hold, .vctrl_v, .zero_v, .vco_v, .tick);

  // ---- oscillator -------------------------------------------------------------
  vco_rn             vco       (.en, .band, .vctrl(vco_v),
                                .phase_cycles(vco_phase), .freq_hz(vco_hz), .retune(vco_retune));

  // ---- dividers ---------------------------------------------------------------
  // The tap's inversion is a half cycle of start phase, and its delay is part
  // of divider_delay_s.
  cml_div2_rn        quadrature (.in_phase(vco_phase), .in_freq(vco_hz), .in_retune(vco_retune),
                                 .out_phase(cml_phase), .out_freq(cml_hz), .out_retune(cml_retune));
  tspc_div2_rn #(0)  stage1     (.in_phase(cml_phase), .in_freq(cml_hz), .in_retune(cml_retune),
                                 .out_phase(div2_phase), .out_freq(div2_hz), .out_retune(div2_retune));
  tspc_div2_rn #(1)  stage2     (.in_phase(div2_phase), .in_freq(div2_hz), .in_retune(div2_retune),
                                 .out_phase(div4_phase), .out_freq(div4_hz), .out_retune(div4_retune));
  tspc_div2_rn #(2)  stage3     (.in_phase(div4_phase), .in_freq(div4_hz), .in_retune(div4_retune),
                                 .out_phase(div8_phase), .out_freq(div8_hz), .out_retune(div8_retune));
  tspc_div2_rn #(3)  stage4     (.in_phase(div8_phase), .in_freq(div8_hz), .in_retune(div8_retune),
                                 .out_phase(div16_phase), .out_freq(div16_hz), .out_retune(div16_retune));
  divider_out_rn     chain_out  (.in_phase(div16_phase), .in_freq(div16_hz), .in_retune(div16_retune), .div_out);
endmodule
