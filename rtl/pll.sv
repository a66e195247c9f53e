// ----------------------------------------------------------------------------
// pll.sv  Analog top level as a black box
// ----------------------------------------------------------------------------
// The circuit is circuits/pll.sp. Port names and order follow its .subckt line.
(* blackbox *)
module pll (
    inout  wire vdd,
    inout  wire vss,
    input  wire ref_in,
    inout  wire ibias,
    output wire clk_0,
    output wire clk_90,
    output wire clk_180,
    output wire clk_270,
    output wire clk_ref,
    output wire div_out,
    output wire flag,
    input  wire band0,
    input  wire band1,
    input  wire band2,
    input  wire band3,
    input  wire en,
    input  wire pump_en,
    input  wire hold
);
endmodule
