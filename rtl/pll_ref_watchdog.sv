// ----------------------------------------------------------------------------
// pll_ref_watchdog.sv  Reference watchdog clocked by div_out
// ----------------------------------------------------------------------------
module pll_ref_watchdog #(
    parameter int QUIET_CYCLES = 8
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic rst_sync_n,
    input  logic div_out,
    output logic ref_lost,
    output logic ref_down,
    output logic skip_rise,
    output logic skip_fall
);

    logic       toggle, toggle_rise, toggle_fall, rise_last, fall_last;
    logic       div_out_n, div_rst_n, seen_rise, seen_fall;
    logic       release_rst_n, ref_up;
    logic       fall_last_n, seen_fall_n, rise_quiet, fall_quiet;
    logic [3:0] quiet;

    // reference toggle, launched on the falling edge
    // In lock div_out tracks the rising reference edge, so the toggle changes
    // half a period from the div_out edge that samples it.
    always_ff @(negedge clk_ref or negedge rst_sync_n)
        if (!rst_sync_n)
            toggle <= 1'b0;
        else
            toggle <= !toggle;

    // ------------------------------------------------------------------------
    // div_out side
    // ------------------------------------------------------------------------
    // reset released on div_out, never mid-cycle
    pll_sync div_reset_sync (.clk(div_out), .rst_n(rst_sync_n), .d(1'b1), .q(div_rst_n));

    // toggle sampled on both div_out edges
    // When a div_out edge dwells at the toggle's edge, as it can in the search
    // with the VCO free near 32 times the reference, that synchroniser's samples
    // resolve at random and alternate resolutions hide every change. The other
    // edge is then half a cycle away and sees each change, and a change seen by
    // either restarts the count.
    assign div_out_n = !div_out;

    pll_sync toggle_rise_sync (.clk(div_out),   .rst_n(div_rst_n), .d(toggle), .q(toggle_rise));
    pll_sync toggle_fall_sync (.clk(div_out_n), .rst_n(div_rst_n), .d(toggle), .q(toggle_fall));

    assign seen_rise = toggle_rise != rise_last;
    assign seen_fall = toggle_fall != fall_last;

    // divided cycles since the last reference edge seen
    // ref_lost is a flop of its own, not a decode of the count, because it
    // reaches the macro ports through gates only and must not glitch. It falls
    // only on a change seen on the rising edge, no sooner than two divided
    // cycles after the returning reference's first falling edge, so that the
    // sequencer has set lock_lost by then.
    always_ff @(posedge div_out or negedge div_rst_n)
        if (!div_rst_n) begin
            rise_last <= 1'b0;
            fall_last <= 1'b0;
            quiet     <= '0;
            ref_lost  <= 1'b0;
        end else begin
            rise_last <= toggle_rise;
            fall_last <= toggle_fall;
            if (seen_rise || seen_fall)
                quiet <= '0;
            else if (quiet != 4'(QUIET_CYCLES))
                quiet <= quiet + 4'd1;
            if (seen_rise)
                ref_lost <= 1'b0;
            else if (!seen_fall && quiet == 4'(QUIET_CYCLES - 1))
                ref_lost <= 1'b1;
        end

    // ------------------------------------------------------------------------
    // Lost reference edges, to half a divided cycle
    // ------------------------------------------------------------------------
    // Each toggle change is seen by one synchroniser and then by the other,
    // half a divided cycle later, so two quiet half cycles in a row mean no
    // reference edge for two divided cycles, which a running reference never
    // leaves. A reference edge lost in a count window, or two edges close
    // enough to hide each other, gives such a run. The first half cycle of the
    // run toggles that edge's skip flop, and the window voids its count.
    assign seen_fall_n = toggle_fall != fall_last_n;

    always_ff @(posedge div_out or negedge div_rst_n)
        if (!div_rst_n) begin
            rise_quiet <= 1'b0;
            skip_rise  <= 1'b0;
        end else begin
            rise_quiet <= !seen_rise;
            if (!seen_rise && fall_quiet && !rise_quiet)
                skip_rise <= !skip_rise;
        end

    always_ff @(negedge div_out or negedge div_rst_n)
        if (!div_rst_n) begin
            fall_last_n <= 1'b0;
            fall_quiet  <= 1'b0;
            skip_fall   <= 1'b0;
        end else begin
            fall_last_n <= toggle_fall;
            fall_quiet  <= !seen_fall_n;
            if (!seen_fall_n && rise_quiet && !fall_quiet)
                skip_fall <= !skip_fall;
        end

    // ------------------------------------------------------------------------
    // Release on clk_ref
    // ------------------------------------------------------------------------
    // ref_down asserts with ref_lost, with no clk_ref edge needed, and falls
    // on the second clk_ref edge after ref_lost has fallen. It is reset by the
    // raw rst_n, so that it leaves reset on the same edge as the controller's
    // own reset synchroniser.
    assign release_rst_n = rst_n && !ref_lost;

    pll_sync release_sync (.clk(clk_ref), .rst_n(release_rst_n), .d(1'b1), .q(ref_up));

    assign ref_down = !ref_up;

endmodule
