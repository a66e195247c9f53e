// ----------------------------------------------------------------------------
// pll_edge_counter.sv  div_out edge count over one window
// ----------------------------------------------------------------------------
module pll_edge_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       window_en,
    output logic [8:0] count,
    output logic       done
);

    logic enabled, enabled_last;

    // window enable into this edge's own domain
    pll_sync window_sync (.clk, .rst_n, .d(window_en), .q(enabled));

    // count, then toggle done once the window has closed
    // The count holds from the toggle until the next window opens, which is
    // what lets the reference side take the bus without its own synchroniser.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enabled_last <= 1'b0;
            count        <= '0;
            done         <= 1'b0;
        end else begin
            enabled_last <= enabled;
            if (enabled && !enabled_last)
                count <= 9'd1;
            else if (enabled && count != '1)
                count <= count + 9'd1;
            if (!enabled && enabled_last)
                done <= !done;
        end

endmodule
