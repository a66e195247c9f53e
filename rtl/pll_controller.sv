// ----------------------------------------------------------------------------
// pll_controller.sv  PLL controller, top level
// ----------------------------------------------------------------------------
module pll_controller #(
    parameter int CAL_FAIL_COUNTS = 4
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       div_out,
    input  logic       flag,
    output logic       en,
    output logic       pump_en,
    output logic       hold,
    output logic [3:0] band,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail
);

    logic       rst_sync_n;
    logic       div_out_n;
    logic       window_en, window_start, window_abort, window_idle, window_valid, window_timeout, window_void;
    logic [8:0] count_rise, count_fall, count_whole;
    logic       done_rise, done_fall;
    logic [9:0] count_sum, last_count;
    logic       div_seen, div_dead;
    logic [2:0] state;
    logic       override_enable, restart, lock_lost_clear;
    logic [3:0] override_code;
    logic       pump_en_seq, hold_seq, locked_seq, lock_lost_seq;
    logic       ref_lost, ref_down, skip_rise, skip_fall;

    // reset, asserted at once and released on clk_ref
    // The counters' and the activity monitor's div_out flops share it. Their
    // inputs sit at their reset values when it is released, except the activity
    // toggle, whose first value does not matter. The reference watchdog keeps
    // counting while clk_ref is stopped, so its div_out flops are released
    // through a synchroniser of their own.
    pll_sync reset_sync (.clk(clk_ref), .rst_n, .d(1'b1), .q(rst_sync_n));

    // ------------------------------------------------------------------------
    // Counting
    // ------------------------------------------------------------------------
    assign div_out_n = !div_out;

    pll_edge_counter counter_rise (
        .clk(div_out), .rst_n(rst_sync_n), .window_en, .count(count_rise), .done(done_rise));

    pll_edge_counter counter_fall (
        .clk(div_out_n), .rst_n(rst_sync_n), .window_en, .count(count_fall), .done(done_fall));

    pll_window window (
        .clk_ref, .rst_n(rst_sync_n), .start(window_start), .abort(window_abort),
        .count_rise, .count_fall, .done_rise, .done_fall, .skip_rise, .skip_fall, .window_en, .idle(window_idle),
        .valid(window_valid), .timeout(window_timeout), .void_count(window_void), .count_sum, .count_whole);

    pll_div_monitor monitor (.clk_ref, .rst_n(rst_sync_n), .div_out, .seen(div_seen), .dead(div_dead));

    pll_ref_watchdog watchdog (
        .clk_ref, .rst_n, .rst_sync_n, .div_out, .ref_lost, .ref_down, .skip_rise, .skip_fall);

    // ------------------------------------------------------------------------
    // Sequencer and registers
    // ------------------------------------------------------------------------
    pll_sequencer #(.CAL_FAIL_COUNTS(CAL_FAIL_COUNTS)) sequencer (
        .clk_ref, .rst_n(rst_sync_n), .flag, .div_edge(div_seen), .div_dead, .ref_down, .en,
        .pump_en(pump_en_seq), .hold(hold_seq), .band, .window_start, .window_abort, .window_idle,
        .window_valid, .window_timeout, .window_void, .count_sum, .count_whole, .override_enable,
        .override_code, .restart, .lock_lost_clear, .state, .last_count, .locked(locked_seq),
        .lock_lost(lock_lost_seq), .cal_fail);

    // The status register samples on clk_ref, so it sees ref_down and never
    // ref_lost, which is asynchronous to it.
    pll_registers registers (
        .clk_ref, .rst_n(rst_sync_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .state, .band, .last_count, .locked(locked_seq && !ref_down),
        .lock_lost(lock_lost_seq || ref_down), .cal_fail,
        .override_enable, .override_code, .restart, .lock_lost_clear);

    // ------------------------------------------------------------------------
    // Macro and status ports
    // ------------------------------------------------------------------------
    // These are gated by the watchdog through logic alone, because clk_ref may
    // be stopped when it fires. ref_down keeps them in the outage state until
    // the sequencer, running again, has set lock_lost and restarted the search.
    assign hold      = hold_seq || ref_lost || ref_down;
    assign pump_en   = pump_en_seq && !(ref_lost || ref_down);
    assign locked    = locked_seq && !(ref_lost || ref_down);
    assign lock_lost = lock_lost_seq || ref_lost;

endmodule
