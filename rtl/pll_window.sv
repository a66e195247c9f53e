// ----------------------------------------------------------------------------
// pll_window.sv  Count window and count handshake, reference side
// ----------------------------------------------------------------------------
module pll_window #(
    parameter int WINDOW_CYCLES    = 256,
    parameter int HANDSHAKE_CYCLES = 32
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [8:0] count_rise,
    input  logic [8:0] count_fall,
    input  logic       done_rise,
    input  logic       done_fall,
    input  logic       skip_rise,
    input  logic       skip_fall,
    output logic       window_en,
    output logic       idle,
    output logic       valid,
    output logic       timeout,
    output logic       void_count,
    output logic [9:0] count_sum,
    output logic [8:0] count_whole
);

    localparam logic [1:0] IDLE = 2'd0, OPEN = 2'd1, CLOSING = 2'd2;

    logic [1:0] phase;
    logic [8:0] timer;
    logic       open_request;
    logic       rise_seen, fall_seen;
    logic       rise_sync, fall_sync;
    logic       skip_rise_sync, skip_fall_sync, skip_rise_last, skip_fall_last, skip_seen, skipped;

    // done toggles into the reference domain
    pll_sync rise_done_sync (.clk(clk_ref), .rst_n, .d(done_rise), .q(rise_sync));
    pll_sync fall_done_sync (.clk(clk_ref), .rst_n, .d(done_fall), .q(fall_sync));

    // lost reference edges from the watchdog
    // A skip seen from the start to the handshake voids the count. Its toggle
    // leaves the watchdog within the gap, ahead of the done toggles, which wait
    // for the enable to fall on a reference edge after the gap.
    pll_sync skip_rise_cell (.clk(clk_ref), .rst_n, .d(skip_rise), .q(skip_rise_sync));
    pll_sync skip_fall_cell (.clk(clk_ref), .rst_n, .d(skip_fall), .q(skip_fall_sync));

    assign skip_seen = skip_rise_sync != skip_rise_last || skip_fall_sync != skip_fall_last;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            skip_rise_last <= 1'b0;
            skip_fall_last <= 1'b0;
            skipped        <= 1'b0;
        end else begin
            skip_rise_last <= skip_rise_sync;
            skip_fall_last <= skip_fall_sync;
            if (phase == IDLE)
                skipped <= 1'b0;
            else if (skip_seen)
                skipped <= 1'b1;
        end

    // window timing and handshake
    // The toggles are recorded when the window closes, not when it opens, so a
    // late toggle left by an aborted window can never complete this one.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            timer        <= '0;
            open_request <= 1'b0;
            rise_seen    <= 1'b0;
            fall_seen    <= 1'b0;
            valid        <= 1'b0;
            timeout      <= 1'b0;
            void_count   <= 1'b0;
            count_sum    <= '0;
            count_whole  <= '0;
        end else begin
            valid   <= 1'b0;
            timeout <= 1'b0;
            if (abort) begin
                phase        <= IDLE;
                open_request <= 1'b0;
            end else
                case (phase)
                    IDLE:
                        if (start) begin
                            phase        <= OPEN;
                            open_request <= 1'b1;
                            timer        <= '0;
                        end
                    OPEN:
                        if (timer == 9'(WINDOW_CYCLES - 1)) begin
                            phase        <= CLOSING;
                            open_request <= 1'b0;
                            timer        <= '0;
                            rise_seen    <= rise_sync;
                            fall_seen    <= fall_sync;
                        end else
                            timer <= timer + 9'd1;
                    CLOSING:
                        if (rise_sync != rise_seen && fall_sync != fall_seen) begin
                            phase       <= IDLE;
                            valid       <= 1'b1;
                            void_count  <= skipped || skip_seen;
                            count_sum   <= {1'b0, count_rise} + {1'b0, count_fall};
                            count_whole <= count_rise;
                        end else if (timer == 9'(HANDSHAKE_CYCLES - 1)) begin
                            phase   <= IDLE;
                            timeout <= 1'b1;
                        end else
                            timer <= timer + 9'd1;
                    default:
                        phase <= IDLE;
                endcase
        end

    assign idle = (phase == IDLE);

    // enable launched on the falling edge
    // In lock div_out tracks the rising reference edge, so launching here puts
    // the enable half a period from the edges its rising synchroniser samples.
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n)
            window_en <= 1'b0;
        else
            window_en <= open_request;

endmodule
