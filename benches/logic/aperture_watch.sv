// ----------------------------------------------------------------------------
// aperture_watch.sv  Flags data changes inside a flop's aperture
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module aperture_watch #(
    parameter real APERTURE_S = 100e-12
) (
    input  logic clk,
    input  logic d,
    output logic upset
);

    real clk_s  = -1.0;
    real data_s = -1.0;

    initial upset = 1'b0;

    // upset toggles once for every change of d within half the aperture of a rising clk
    always @(posedge clk) begin
        clk_s = $realtime;
        if (data_s >= 0.0 && $realtime - data_s < APERTURE_S / 2.0) upset = !upset;
    end

    always @(d) begin
        data_s = $realtime;
        if (clk_s >= 0.0 && $realtime - clk_s < APERTURE_S / 2.0) upset = !upset;
    end

endmodule
