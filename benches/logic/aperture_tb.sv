// ----------------------------------------------------------------------------
// aperture_tb.sv  Locked div_out swept or held, random resolution
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module aperture_tb;

    real fref_hz;
    int  windows_wanted;
    int  windows_per_step;
    real step_s;
    int  seed;
    real hold_s;
    int  hold_cycles;
    bit  holding;

    logic       clk_ref = 1'b0;
    logic       div_out = 1'b0;
    logic       rst_n;
    logic       en, pump_en, hold, locked, lock_lost, cal_fail;
    logic [3:0] band;
    logic [7:0] reg_rdata;

    pll_controller dut (
        .clk_ref, .rst_n, .div_out, .flag(1'b0), .en, .pump_en, .hold, .band,
        .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata, .locked, .lock_lost, .cal_fail);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // div_out runs at the reference frequency, its phase stretched by step_s
    // every windows_per_step windows once the controller has locked. With
    // +hold_s its rising edge stays hold_s after clk_ref's rising edge (before
    // it when negative), where lock places it, and is never moved.
    real div_shift_s = 0.0;

    initial begin
        if (!$value$plusargs("fref_hz=%f", fref_hz)) fref_hz = 153.75e6;
        holding = $value$plusargs("hold_s=%f", hold_s);
        forever #(0.5 / fref_hz) clk_ref = !clk_ref;
    end

    initial begin
        real shift;
        #(holding ? 0.5 / fref_hz + hold_s : 0.37 / fref_hz);
        forever begin
            div_out = 1'b1;
            #(0.5 / fref_hz);
            div_out = 1'b0;
            shift = div_shift_s;
            div_shift_s = 0.0;
            #(0.5 / fref_hz + shift);
        end
    end

    // ------------------------------------------------------------------------
    // Synchroniser apertures
    // ------------------------------------------------------------------------
    // A change inside the aperture leaves the first stage at a random level
    // until its next clock, as a metastable flop may resolve either way.
    logic div_out_n;
    logic upset_rise, upset_fall, upset_toggle, upset_done_rise, upset_done_fall;
    logic upset_watchdog_rise, upset_watchdog_fall;
    int   hits_rise = 0, hits_fall = 0, hits_reference = 0, hits_monitor = 0, hits_watchdog = 0;

    assign div_out_n = !div_out;

    aperture_watch watch_rise          (.clk(div_out),   .d(dut.window_en),       .upset(upset_rise));
    aperture_watch watch_fall          (.clk(div_out_n), .d(dut.window_en),       .upset(upset_fall));
    aperture_watch watch_toggle        (.clk(clk_ref),   .d(dut.monitor.toggle),  .upset(upset_toggle));
    aperture_watch watch_done_rise     (.clk(clk_ref),   .d(dut.done_rise),       .upset(upset_done_rise));
    aperture_watch watch_done_fall     (.clk(clk_ref),   .d(dut.done_fall),       .upset(upset_done_fall));
    aperture_watch watch_watchdog_rise (.clk(div_out),   .d(dut.watchdog.toggle), .upset(upset_watchdog_rise));
    aperture_watch watch_watchdog_fall (.clk(div_out_n), .d(dut.watchdog.toggle), .upset(upset_watchdog_fall));

    function automatic logic resolve();
        return 1'($random(seed));
    endfunction

    // one upset: the first stage forced to a random level for a moment
`define RESOLVE_ON(upset, hits, stage) \
    always @(upset) begin \
        hits++; \
        #0.1e-12; \
        if (resolve()) force stage = 1'b1; \
        else           force stage = 1'b0; \
        #0.1e-12 release stage; \
    end

    `RESOLVE_ON(upset_rise, hits_rise, dut.counter_rise.window_sync.stage)
    `RESOLVE_ON(upset_fall, hits_fall, dut.counter_fall.window_sync.stage)
    `RESOLVE_ON(upset_toggle, hits_monitor, dut.monitor.toggle_sync_cell.stage)
    `RESOLVE_ON(upset_done_rise, hits_reference, dut.window.rise_done_sync.stage)
    `RESOLVE_ON(upset_done_fall, hits_reference, dut.window.fall_done_sync.stage)
    `RESOLVE_ON(upset_watchdog_rise, hits_watchdog, dut.watchdog.toggle_rise_sync.stage)
    `RESOLVE_ON(upset_watchdog_fall, hits_watchdog, dut.watchdog.toggle_fall_sync.stage)

`undef RESOLVE_ON

    // ------------------------------------------------------------------------
    // Sweep or hold
    // ------------------------------------------------------------------------
    int cycle = 0, locked_cycle = 0;
    int windows = 0, losses = 0, whole_min = 511, whole_max = 0, off_nominal = 0, unknown = 0;
    int exits = 0, dead_in_lock = 0;
    logic [2:0] state_last = 3'd0;

    always @(posedge clk_ref) if (rst_n) cycle <= cycle + 1;

    always @(posedge lock_lost) begin
        losses++;
        $display("lock_lost cycle=%0d since_lock=%0d div_dead=%b state=%0d",
                 cycle, cycle - locked_cycle, dut.div_dead, dut.state);
    end

    always @(posedge cal_fail) $display("cal_fail cycle=%0d since_lock=%0d state=%0d", cycle, cycle - locked_cycle, dut.state);

    always @(posedge clk_ref) begin
        if (state_last == 3'd4 && dut.state != 3'd4) exits++;
        state_last <= dut.state;
    end

    always @(posedge dut.div_dead) if (locked_cycle > 0) dead_in_lock++;

    // rising div_out edge less the nearest rising clk_ref edge
    real ref_rise_s = 0.0, offset_s = 0.0;

    always @(posedge clk_ref) ref_rise_s = $realtime;

    always @(posedge div_out) begin
        offset_s = $realtime - ref_rise_s;
        if (offset_s > 0.5 / fref_hz) offset_s -= 1.0 / fref_hz;
    end

    int ref_lost_rises = 0;
    always @(posedge dut.ref_lost) ref_lost_rises++;

    always @(negedge clk_ref)
        if (rst_n !== 1'b1 ? 1'b0 : (^{en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail}) === 1'bx)
            unknown++;

    initial begin
        real swept_s;
        if (!$value$plusargs("windows=%d", windows_wanted))    windows_wanted = 1000;
        if (!$value$plusargs("per_step=%d", windows_per_step)) windows_per_step = 8;
        if (!$value$plusargs("step_s=%f", step_s))             step_s = 50e-12;
        if (!$value$plusargs("seed=%d", seed))                 seed = 1;
        if (!$value$plusargs("cycles=%d", hold_cycles))        hold_cycles = 1500000;

        #1e-12;
        rst_n = 1'b0;
        #(3.3 / fref_hz);
        rst_n = 1'b1;

        while (dut.state != 3'd4 && cycle < 4000) @(posedge clk_ref);
        if (dut.state != 3'd4) begin
            $display("result outcome=not_locked cycle=%0d state=%0d", cycle, dut.state);
            $finish;
        end
        $display("locked cycle=%0d band=%0d", cycle, band);
        locked_cycle = cycle;

        if (holding) begin
            while (cycle < locked_cycle + hold_cycles && dut.state != 3'd5) begin
                @(posedge clk_ref);
                if (dut.window_valid && dut.state == 3'd4) begin
                    windows++;
                    if (dut.count_whole < whole_min) whole_min = dut.count_whole;
                    if (dut.count_whole > whole_max) whole_max = dut.count_whole;
                    if (dut.count_whole != 256) off_nominal++;
                end
            end
            $display("result outcome=done cycles=%0d offset_ps=%.1f windows=%0d losses=%0d exits=%0d dead_in_lock=%0d lock_lost=%b cal_fail=%b whole_min=%0d whole_max=%0d off_nominal=%0d hits_rise=%0d hits_fall=%0d hits_reference=%0d hits_monitor=%0d hits_watchdog=%0d ref_lost_rises=%0d unknown=%0d state=%0d",
                     cycle - locked_cycle, offset_s * 1e12, windows, losses, exits, dead_in_lock,
                     lock_lost, cal_fail, whole_min, whole_max, off_nominal, hits_rise, hits_fall, hits_reference,
                     hits_monitor, hits_watchdog, ref_lost_rises, unknown, dut.state);
            $finish;
        end

        swept_s = 0.0;
        while (windows < windows_wanted || swept_s < 1.0 / fref_hz) begin
            @(posedge clk_ref);
            if (dut.window_valid) begin
                windows++;
                if (dut.count_whole < whole_min) whole_min = dut.count_whole;
                if (dut.count_whole > whole_max) whole_max = dut.count_whole;
                if (dut.count_whole != 256) off_nominal++;
                if (windows % windows_per_step == 0) begin
                    div_shift_s = step_s;
                    swept_s += step_s;
                end
            end
            if (cycle > 2000000) break;
        end
        $display("result outcome=done windows=%0d swept_ps=%.0f losses=%0d lock_lost=%b whole_min=%0d whole_max=%0d off_nominal=%0d hits_rise=%0d hits_fall=%0d hits_reference=%0d hits_monitor=%0d hits_watchdog=%0d ref_lost_rises=%0d unknown=%0d state=%0d",
                 windows, swept_s * 1e12, losses, lock_lost, whole_min, whole_max, off_nominal, hits_rise, hits_fall,
                 hits_reference, hits_monitor, hits_watchdog, ref_lost_rises, unknown, dut.state);
        $finish;
    end

endmodule
