// ----------------------------------------------------------------------------
// pll_div_monitor.sv  div_out activity watchdog
// ----------------------------------------------------------------------------
module pll_div_monitor #(
    parameter int QUIET_CYCLES = 16
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic div_out,
    output logic seen,
    output logic dead
);

    logic       toggle, toggle_sync, toggle_last;
    logic [4:0] quiet;

    // div_out toggle, launched on the falling edge
    // A toggle at half the divided rate stays visible to clk_ref even when
    // div_out runs slightly faster than the reference. Lock places div_out's
    // rising edge on clk_ref's rising edge, which samples the toggle, so the
    // toggle is launched on the falling edge, half a divided cycle away.
    always_ff @(negedge div_out or negedge rst_n)
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;

    pll_sync toggle_sync_cell (.clk(clk_ref), .rst_n, .d(toggle), .q(toggle_sync));

    // reference cycles since the last edge seen
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last)
                quiet <= '0;
            else if (quiet != 5'(QUIET_CYCLES))
                quiet <= quiet + 5'd1;
        end

    assign seen = (toggle_sync != toggle_last);
    assign dead = (quiet == 5'(QUIET_CYCLES));

endmodule
