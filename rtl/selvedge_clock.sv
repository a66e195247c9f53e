// ----------------------------------------------------------------------------
// selvedge_clock.sv  Macro top level, analog core and controller
// ----------------------------------------------------------------------------
module selvedge_clock (
    inout  wire       vdd,
    inout  wire       vss,
    input  wire       ref_in,
    inout  wire       ibias,
    output wire       clk_0,
    output wire       clk_90,
    output wire       clk_180,
    output wire       clk_270,
    input  wire       rst_n,
    input  wire [3:0] reg_addr,
    input  wire [7:0] reg_wdata,
    input  wire       reg_we,
    output wire [7:0] reg_rdata,
    output wire       locked,
    output wire       lock_lost,
    output wire       cal_fail
);

    wire       clk_ref, div_out, flag;
    wire       en, pump_en, hold;
    wire [3:0] band;

    pll analog (
        .vdd, .vss, .ref_in, .ibias, .clk_0, .clk_90, .clk_180, .clk_270, .clk_ref, .div_out, .flag,
        .band0(band[0]), .band1(band[1]), .band2(band[2]), .band3(band[3]), .en, .pump_en, .hold);

    pll_controller controller (
        .clk_ref, .rst_n, .div_out, .flag, .en, .pump_en, .hold, .band, .reg_addr, .reg_wdata, .reg_we,
        .reg_rdata, .locked, .lock_lost, .cal_fail);

endmodule
