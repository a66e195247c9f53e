// ----------------------------------------------------------------------------
// logic_tb.sv  Controller closed around the real-number analog model
// ----------------------------------------------------------------------------
`timescale 1s/1fs

module logic_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    real    fref_hz;
    string  scenario;
    int     max_cycles;
    int     override_code;
    int     hold_windows;
    int     flag_cycles;
    real    bench_ratio;
    int     outage_state;
    int     outage_delay;
    int     outage_edges;
    int     outage_bound;
    int     stop_level;
    real    ref_start_s;
    int     div_stop_delay;
    real    div_stop_s;
    int     glitch_window;
    int     glitch_delay;
    int     glitch_periods;
    real    verify_offset_hz;
    int     verify_offsets;

    localparam int RESET = 0, START = 1, SEARCH = 2, ACQUIRE = 3, LOCKED = 4, FAILED = 5, VERIFY = 6;

    function automatic string state_name(input logic [2:0] code);
        case (code)
            3'd0:    return "RESET";
            3'd1:    return "START";
            3'd2:    return "SEARCH";
            3'd3:    return "ACQUIRE";
            3'd4:    return "LOCKED";
            3'd5:    return "FAILED";
            3'd6:    return "VERIFY";
            default: return "ILLEGAL";
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Model and controller
    // ------------------------------------------------------------------------
    logic       ref_in = 1'b0;
    logic       rst_n;
    logic       en, pump_en, hold;
    logic [3:0] band;
    logic       clk_ref, div_model, flag_model;
    logic [3:0] reg_addr  = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we    = 1'b0;
    logic [7:0] reg_rdata;
    logic       locked, lock_lost, cal_fail;

    // div_out and flag into the controller: the model's, stuck, or the bench's own
    localparam int FROM_MODEL = 0, STUCK_LOW = 1, STUCK_HIGH = 2, FROM_BENCH = 3;
    int   div_source  = FROM_MODEL;
    int   flag_source = FROM_MODEL;
    logic div_bench   = 1'b0;
    logic div_in, flag_in;

    assign div_in  = div_source == FROM_MODEL ? div_model :
                     div_source == FROM_BENCH ? div_bench : (div_source == STUCK_HIGH);
    assign flag_in = flag_source == FROM_MODEL ? flag_model : (flag_source == STUCK_HIGH);

    pll_analog_rn analog (
        .ref_in, .en, .pump_en, .hold, .band, .clk_ref, .div_out(div_model), .flag(flag_model));

    pll_controller dut (
        .clk_ref, .rst_n, .div_out(div_in), .flag(flag_in), .en, .pump_en, .hold, .band,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .locked, .lock_lost, .cal_fail);

    // ------------------------------------------------------------------------
    // Reference and bench divider
    // ------------------------------------------------------------------------
    // The reference can start late, and it stops at ref_stop_level once
    // ref_stop_request is set, until ref_resume. ref_double_request adds a
    // second rising edge DOUBLE_EDGE_S after the next one, and the edges
    // after it keep their times.
    localparam real DOUBLE_EDGE_S = 0.2e-9;

    bit   ref_stop_request   = 1'b0;
    logic ref_stop_level     = 1'b0;
    bit   ref_stopped        = 1'b0;
    bit   ref_double_request = 1'b0;
    event ref_resume;

    initial begin
        real early;
        early = 0.0;
        if (!$value$plusargs("fref_hz=%f", fref_hz)) fref_hz = 150e6;
        if (!$value$plusargs("ref_start_s=%f", ref_start_s)) ref_start_s = 0.0;
        if (ref_start_s > 0.0) #(ref_start_s);
        forever begin
            #(0.5 / fref_hz - early) ref_in = !ref_in;
            early = 0.0;
            if (ref_double_request && ref_in) begin
                ref_double_request = 1'b0;
                #(DOUBLE_EDGE_S / 2) ref_in = 1'b0;
                #(DOUBLE_EDGE_S / 2) ref_in = 1'b1;
                early = DOUBLE_EDGE_S;
            end
            if (ref_stop_request && ref_in == ref_stop_level) begin
                ref_stopped = 1'b1;
                @(ref_resume);
                ref_stopped      = 1'b0;
                ref_stop_request = 1'b0;
            end
        end
    end

    // A square wave at bench_ratio times the reference, started on demand.
    event bench_divider_start;
    initial begin
        @(bench_divider_start);
        forever #(0.5 / (fref_hz * bench_ratio)) div_bench = !div_bench;
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    int cycle = 0;
    int unknown_reports = 0;

    // Counted on the falling edge, so that every record made at a rising edge
    // sees a settled count.
    always @(negedge clk_ref)
        if (rst_n) cycle <= cycle + 1;

    // every output known at every edge once reset has been applied
    // Icarus gives $isunknown of a concatenation as 1 even when every bit is
    // known, so bits are tested one at a time.
    function automatic int unknown_bits(input logic [17:0] outputs);
        int count;
        count = 0;
        for (int k = 0; k < 18; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    always @(negedge clk_ref)
        if (unknown_bits({en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail}) != 0) begin
            if (unknown_reports < 4)
                $display("error: unknown output at cycle %0d: en %b pump_en %b hold %b band %b rdata %b status %b%b%b",
                         cycle, en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail);
            unknown_reports++;
        end

    // pump never with hold or without en
    always @(negedge clk_ref)
        if (rst_n && (pump_en && hold || pump_en && !en))
            $display("error: control outputs conflict at cycle %0d: en %b pump_en %b hold %b",
                     cycle, en, pump_en, hold);

    always @(dut.state)
        $display("state cycle=%0d time=%.6e to=%s band=%0d", cycle, $realtime,
                 state_name(dut.state), dut.band);

    always @(posedge clk_ref)
        if (dut.window_valid)
            $display("window cycle=%0d time=%.6e state=%s band=%0d sum=%0d whole=%0d void=%0d", cycle, $realtime,
                     state_name(dut.state), dut.band, dut.count_sum, dut.count_whole, dut.window_void);

    always @(posedge lock_lost) $display("lock_lost cycle=%0d", cycle);
    always @(negedge lock_lost) if (rst_n === 1'b1) $display("lock_lost_fell cycle=%0d time=%.6e", cycle, $realtime);
    always @(posedge cal_fail)  $display("cal_fail cycle=%0d", cycle);

    // watchdog and the sequencer's own response
    always @(posedge dut.ref_lost) $display("ref_lost_set cycle=%0d time=%.6e", cycle, $realtime);
    always @(negedge dut.ref_lost) if (rst_n === 1'b1) $display("ref_lost_fell cycle=%0d time=%.6e", cycle, $realtime);
    always @(posedge dut.lock_lost_seq) $display("lock_lost_set cycle=%0d time=%.6e", cycle, $realtime);
    always @(negedge dut.sequencer.ref_down_q)
        if (rst_n === 1'b1)
            $display("outage_released cycle=%0d time=%.6e state=%s timer=%0d", cycle, $realtime,
                     state_name(dut.state), dut.sequencer.timer);

    // ------------------------------------------------------------------------
    // Reference outage
    // ------------------------------------------------------------------------
    // clk_ref is stopped, so the outputs are sampled just after every rising
    // edge of div_out, which are counted from the last rising reference edge.
    int div_edges_since_ref = 0;
    bit outage_watch        = 1'b0;
    int outage_latency      = -1;
    int outage_broken       = 0;
    int outage_unknown      = 0;
    int outage_samples      = 0;

    always @(posedge ref_in) div_edges_since_ref = 0;
    always @(posedge div_in) div_edges_since_ref++;

    task automatic outage_sample();
        bit moved;
        outage_samples++;
        outage_unknown += unknown_bits({en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail});
        moved = hold === 1'b1 && pump_en === 1'b0 && locked === 1'b0 && lock_lost === 1'b1;
        if (moved && outage_latency < 0)
            outage_latency = div_edges_since_ref;
        else if (!moved && outage_latency >= 0) begin
            if (outage_broken < 4)
                $display("error: outputs left the outage state after %0d divided cycles: hold %b pump_en %b locked %b lock_lost %b",
                         div_edges_since_ref, hold, pump_en, locked, lock_lost);
            outage_broken++;
        end
    endtask

    always @(posedge div_in)
        if (outage_watch) begin
            #1e-12;
            if (outage_watch) outage_sample();
        end

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------
    // Inputs change on the falling edge, half a period from the edge that samples them.
    task automatic reg_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk_ref);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        reg_we    = 1'b0;
    endtask

    task automatic reg_read(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk_ref);
        reg_addr = address;
        reg_we   = 1'b0;
        @(negedge clk_ref);
        data = reg_rdata;
    endtask

    int register_errors = 0;

    // count updates that a read straddles
    int tear_old [2] = '{511, 512};
    int tear_new [2] = '{512, 511};

    task automatic expect_read(input logic [3:0] address, input logic [7:0] mask, input logic [7:0] want);
        logic [7:0] data;
        reg_read(address, data);
        if ((data & mask) !== (want & mask)) begin
            $display("error: register 0x%h reads 0x%h, expected 0x%h under mask 0x%h", address, data, want, mask);
            register_errors++;
        end
    endtask

    // ------------------------------------------------------------------------
    // Waits
    // ------------------------------------------------------------------------
    task automatic wait_state(input int wanted, input int limit, output bit reached);
        int stop;
        stop = cycle + limit;
        reached = 1'b0;
        while (cycle < stop && !reached) begin
            @(posedge clk_ref);
            #1e-12;
            reached = (dut.state == wanted);
        end
    endtask

    task automatic wait_windows(input int count);
        repeat (count) begin
            @(posedge clk_ref);
            while (!dut.window_valid) @(posedge clk_ref);
        end
    endtask

    // after lock and one window, div_out from the bench's own divider
    task automatic lock_then_bench_divider();
        bit reached;
        wait_state(LOCKED, max_cycles, reached);
        if (!reached) finish("not_locked");
        wait_windows(1);
        -> bench_divider_start;
        @(posedge div_bench);
        div_source = FROM_BENCH;
        $display("bench_divider cycle=%0d ratio=%.6f", cycle, bench_ratio);
    endtask

    task automatic finish(input string outcome);
        $display("result scenario=%s outcome=%s cycle=%0d state=%s band=%0d locked=%b lock_lost=%b cal_fail=%b count=%0d unknown=%0d register_errors=%0d",
                 scenario, outcome, cycle, state_name(dut.state), band, locked, lock_lost, cal_fail,
                 dut.last_count, unknown_reports, register_errors);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------
    int reset_unknown = 0;
    int reset_wrong   = 0;

    task automatic check_reset_outputs(input string when);
        logic [17:0] outputs;
        int unknown;
        outputs = {en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail};
        unknown = unknown_bits(outputs);
        reset_unknown += unknown;
        // reset values: en 0, pump_en 0, hold 1, band 8, rdata 0, status 0
        if (outputs !== {1'b0, 1'b0, 1'b1, 4'b1000, 8'd0, 3'b000}) begin
            $display("error: outputs %b %b %b %b %b %b%b%b %s, not their reset values",
                     en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail, when);
            reset_wrong++;
        end
        $display("reset_check when=%s unknown_bits=%0d", when, unknown);
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------
    initial begin
        bit reached;
        int start_cycle;

        if (!$value$plusargs("scenario=%s", scenario))      scenario = "lock";
        if (!$value$plusargs("max_cycles=%d", max_cycles))  max_cycles = 6000;
        if (!$value$plusargs("override=%d", override_code)) override_code = -1;
        if (!$value$plusargs("hold_windows=%d", hold_windows)) hold_windows = 4;
        if (!$value$plusargs("flag_cycles=%d", flag_cycles)) flag_cycles = 8;
        if (!$value$plusargs("bench_ratio=%f", bench_ratio)) bench_ratio = 1.0;
        if (!$value$plusargs("outage_state=%d", outage_state)) outage_state = LOCKED;
        if (!$value$plusargs("outage_delay=%d", outage_delay)) outage_delay = 40;
        if (!$value$plusargs("outage_edges=%d", outage_edges)) outage_edges = 400;
        if (!$value$plusargs("outage_bound=%d", outage_bound)) outage_bound = 12;
        if (!$value$plusargs("stop_level=%d", stop_level)) stop_level = 0;
        if (!$value$plusargs("div_stop_delay=%d", div_stop_delay)) div_stop_delay = 20;
        if (!$value$plusargs("div_stop_s=%f", div_stop_s)) div_stop_s = 0.0;
        if (!$value$plusargs("glitch_window=%d", glitch_window)) glitch_window = 1;
        if (!$value$plusargs("glitch_delay=%d", glitch_delay)) glitch_delay = 100;
        if (!$value$plusargs("glitch_periods=%d", glitch_periods)) glitch_periods = 0;
        if (!$value$plusargs("verify_offset_hz=%f", verify_offset_hz)) verify_offset_hz = 0.0;
        if (!$value$plusargs("verify_offsets=%d", verify_offsets)) verify_offsets = 0;

        if (scenario == "div_stuck") div_source = STUCK_LOW;
        if (scenario == "acquire_timeout") flag_source = STUCK_HIGH;

        // reset from X to 0 once every process waits, released between reference edges
        #1e-12;
        rst_n = 1'b0;
        #1e-9;
        if (scenario == "reset") check_reset_outputs("before_clock");
        #(3.3 / fref_hz);
        if (scenario == "reset") check_reset_outputs("held");
        rst_n = 1'b1;
        $display("released cycle=%0d time=%.6e", cycle, $realtime);
        $display("parameter cal_fail_counts=%0d watchdog_quiet_cycles=%0d", dut.CAL_FAIL_COUNTS,
                 dut.watchdog.QUIET_CYCLES);

        if (override_code >= 0) begin
            // written in START, so the search takes it
            repeat (8) @(posedge clk_ref);
            reg_write(4'h3, 8'h80 | 8'(override_code));
        end

        if (scenario == "search" || scenario == "override") begin
            wait_state(SEARCH, 200, reached);
            while (cycle < max_cycles && (dut.state == SEARCH || dut.state == VERIFY)) @(posedge clk_ref);
            #1e-12;
            finish(dut.state == SEARCH || dut.state == VERIFY ? "timeout" : "done");
        end else if (scenario == "glitch") begin
            int opened;
            wait_state(SEARCH, 200, reached);

            // the glitch_window-th window since the search began, glitch_delay cycles in
            opened = 0;
            while (opened < glitch_window && cycle < max_cycles && (dut.state == SEARCH || dut.state == VERIFY)) begin
                @(posedge clk_ref);
                #1e-12;
                if (dut.window.phase == 2'd1 && dut.window.timer == 9'd0) opened++;
            end
            if (opened < glitch_window) finish("no_window");
            repeat (glitch_delay) @(posedge clk_ref);
            $display("glitch cycle=%0d time=%.6e window=%0d periods=%0d state=%s band=%0d", cycle, $realtime,
                     glitch_window, glitch_periods, state_name(dut.state), dut.band);

            // a gap of glitch_periods missing rising edges, or a double edge when zero
            if (glitch_periods > 0) begin
                @(negedge clk_ref);
                ref_stop_level   = 1'b0;
                ref_stop_request = 1'b1;
                wait (ref_stopped);
                #(glitch_periods / fref_hz);
                -> ref_resume;
            end else begin
                @(negedge clk_ref);
                ref_double_request = 1'b1;
                @(posedge clk_ref);
            end

            while (cycle < max_cycles && dut.state != ACQUIRE && dut.state != FAILED) @(posedge clk_ref);
            #1e-12;
            finish(dut.state == ACQUIRE || dut.state == FAILED ? "done" : "timeout");
        end else if (scenario == "verify_offset") begin
            // the VCO moved by verify_offset_hz in each of the first verify_offsets verifying windows
            fork
                repeat (verify_offsets) begin
                    wait (dut.state == VERIFY);
                    analog.vco.offset_hz = verify_offset_hz;
                    analog.vco.update;
                    $display("vco_offset cycle=%0d time=%.6e hz=%.6e band=%0d", cycle, $realtime, verify_offset_hz,
                             dut.band);
                    wait (dut.state != VERIFY);
                    analog.vco.offset_hz = 0.0;
                    analog.vco.update;
                    $display("vco_offset cycle=%0d time=%.6e hz=0 band=%0d", cycle, $realtime, dut.band);
                end
            join_none
            wait_state(SEARCH, 200, reached);
            while (cycle < max_cycles && dut.state != ACQUIRE && dut.state != FAILED) @(posedge clk_ref);
            #1e-12;
            finish(dut.state == ACQUIRE || dut.state == FAILED ? "done" : "timeout");
        end else if (scenario == "acquire_div_stop") begin
            int locked_cycles, pump_cycles, dead_cycles, count_highest;
            bit resumed;
            wait_state(ACQUIRE, max_cycles, reached);
            if (!reached) finish("no_acquire");
            repeat (div_stop_delay) @(posedge clk_ref);
            @(negedge div_model);
            div_source = STUCK_LOW;
            $display("div_stopped cycle=%0d time=%.6e state=%s lock_count=%0d", cycle, $realtime,
                     state_name(dut.state), dut.sequencer.lock_count);
            if (div_stop_s > 0.0)
                fork
                    begin
                        #(div_stop_s);
                        div_source = FROM_MODEL;
                        $display("div_resumed cycle=%0d time=%.6e state=%s", cycle, $realtime, state_name(dut.state));
                    end
                join_none

            // outputs at every falling edge while div_out is held, then up to the end
            locked_cycles = 0;
            pump_cycles   = 0;
            dead_cycles   = 0;
            count_highest = 0;
            while (cycle < max_cycles && dut.state != FAILED) begin
                @(negedge clk_ref);
                if (div_source == STUCK_LOW) begin
                    dead_cycles++;
                    if (dut.sequencer.lock_count > count_highest) count_highest = dut.sequencer.lock_count;
                    if (locked !== 1'b0) locked_cycles++;
                    if (pump_en !== 1'b0) pump_cycles++;
                end
            end
            $display("div_dead_outputs cycles=%0d locked=%0d pump=%0d lock_count_highest=%0d", dead_cycles,
                     locked_cycles, pump_cycles, count_highest);

            // a stop that ends stays failed until a restart
            if (div_stop_s > 0.0) begin
                wait (div_source == FROM_MODEL);
                repeat (100) @(negedge clk_ref);
            end
            #1e-12;
            finish(dut.state == FAILED ? "done" : "timeout");
        end else if (scenario == "lock") begin
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_locked");
            $display("locked cycle=%0d time=%.6e", cycle, $realtime);
            wait_windows(hold_windows);
            #1e-12;
            finish("done");
        end else if (scenario == "div_stuck" || scenario == "acquire_timeout") begin
            wait_state(FAILED, max_cycles, reached);
            finish(reached ? "done" : "timeout");
        end else if (scenario == "div_stop") begin
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_locked");
            wait_windows(1);
            repeat (40) @(posedge clk_ref);
            @(negedge div_model);
            div_source = STUCK_LOW;
            $display("div_stopped cycle=%0d", cycle);
            wait_state(FAILED, 400, reached);
            finish(reached ? "done" : "timeout");
        end else if (scenario == "flag_loss") begin
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_locked");
            wait_windows(1);
            repeat (20) @(posedge clk_ref);
            @(negedge clk_ref);
            flag_source = STUCK_HIGH;
            $display("flag_forced cycle=%0d cycles=%0d", cycle, flag_cycles);
            repeat (flag_cycles) @(posedge clk_ref);
            @(negedge clk_ref);
            flag_source = FROM_MODEL;
            $display("flag_released cycle=%0d", cycle);
            start_cycle = cycle;
            repeat (16) @(posedge clk_ref);
            if (dut.state == LOCKED) begin
                wait_windows(2);
                #1e-12;
                finish("stayed");
            end
            wait_state(LOCKED, max_cycles, reached);
            wait_windows(1);
            #1e-12;
            finish(reached ? "relocked" : "not_relocked");
        end else if (scenario == "count_loss") begin
            lock_then_bench_divider();
            start_cycle = cycle;
            while (cycle < start_cycle + hold_windows * 270 && dut.state == LOCKED) @(posedge clk_ref);
            #1e-12;
            finish(dut.state == LOCKED ? "stayed" : "lost");
        end else if (scenario == "registers") begin
            logic [7:0] data;
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_locked");
            wait_windows(1);

            // read-only registers keep their value under writes of ones and zeros
            expect_read(4'h0, 8'hff, 8'(LOCKED));
            reg_write(4'h0, 8'hff);
            expect_read(4'h0, 8'hff, 8'(LOCKED));
            reg_write(4'h0, 8'h00);
            expect_read(4'h0, 8'hff, 8'(LOCKED));
            expect_read(4'h2, 8'hff, {4'd0, band});
            reg_write(4'h2, ~{4'd0, band});
            expect_read(4'h2, 8'hff, {4'd0, band});
            reg_read(4'h5, data);
            if (data !== dut.last_count[7:0]) begin
                $display("error: count low reads 0x%h against 0x%h", data, dut.last_count[7:0]);
                register_errors++;
            end
            reg_read(4'h6, data);
            if (data !== {6'd0, dut.last_count[9:8]}) begin
                $display("error: count high reads 0x%h against 0x%h", data, dut.last_count[9:8]);
                register_errors++;
            end
            reg_write(4'h5, 8'hff);
            reg_write(4'h6, 8'hff);
            reg_read(4'h6, data);
            if (data[7:2] !== 6'd0) begin
                $display("error: count high reads 0x%h after a write of ones", data);
                register_errors++;
            end

            // status: locked and cal_fail read-only, lock_lost cleared by a one
            expect_read(4'h1, 8'hff, 8'b001);
            reg_write(4'h1, 8'hfd);
            expect_read(4'h1, 8'hff, 8'b001);

            // override: every bit written and read back, with no effect while locked
            reg_write(4'h3, 8'h8a);
            expect_read(4'h3, 8'hff, 8'h8a);
            reg_write(4'h3, 8'h75);
            expect_read(4'h3, 8'hff, 8'h05);
            reg_write(4'h3, 8'h00);
            expect_read(4'h3, 8'hff, 8'h00);
            expect_read(4'h0, 8'hff, 8'(LOCKED));

            // unused addresses read zero and ignore writes
            for (int address = 7; address < 16; address++) begin
                reg_write(4'(address), 8'hff);
                expect_read(4'(address), 8'hff, 8'h00);
            end
            expect_read(4'h0, 8'hff, 8'(LOCKED));
            expect_read(4'h4, 8'hff, 8'h00);

            // control: only bit 0 restarts, and a restart searches again and locks
            reg_write(4'h4, 8'hfe);
            repeat (2) @(posedge clk_ref);
            expect_read(4'h0, 8'hff, 8'(LOCKED));
            reg_write(4'h4, 8'h01);
            repeat (2) @(posedge clk_ref);
            expect_read(4'h0, 8'hff, 8'(SEARCH));
            expect_read(4'h1, 8'hff, 8'b000);
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) begin
                $display("error: no lock after a restart");
                register_errors++;
            end

            // lock_lost set by a loss, kept through the next lock, cleared by a one
            @(negedge clk_ref);
            flag_source = STUCK_HIGH;
            repeat (10) @(posedge clk_ref);
            @(negedge clk_ref);
            flag_source = FROM_MODEL;
            expect_read(4'h1, 8'h02, 8'h02);
            wait_state(LOCKED, max_cycles, reached);
            expect_read(4'h1, 8'hff, 8'b011);
            reg_write(4'h1, 8'h02);
            expect_read(4'h1, 8'hff, 8'b001);
            if (lock_lost !== 1'b0) begin
                $display("error: lock_lost output still set after its clear");
                register_errors++;
            end
            #1e-12;
            finish("done");
        end else if (scenario == "reset") begin
            @(posedge clk_ref);
            #1e-12;
            check_reset_outputs("released");
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_locked");
            repeat (10) @(posedge clk_ref);
            #(0.25 / fref_hz);
            rst_n = 1'b0;
            #(0.1 / fref_hz);
            check_reset_outputs("asserted_in_lock");
            #(2.3 / fref_hz);
            rst_n = 1'b1;
            @(posedge clk_ref);
            #1e-12;
            check_reset_outputs("released_again");
            wait_state(LOCKED, max_cycles, reached);
            $display("reset_summary unknown_bits=%0d wrong=%0d relocked=%b", reset_unknown, reset_wrong, reached);
            finish(reached ? "done" : "not_relocked");
        end else if (scenario == "outage") begin
            wait_state(outage_state, max_cycles, reached);
            if (!reached) finish("state_not_reached");
            if (outage_state == LOCKED) wait_windows(1);
            repeat (outage_delay) @(posedge clk_ref);

            // stop, and hold the stop for outage_edges divided cycles
            ref_stop_level   = 1'(stop_level);
            ref_stop_request = 1'b1;
            wait (ref_stopped);
            outage_watch = 1'b1;
            $display("ref_stopped cycle=%0d time=%.6e level=%0d state=%s", cycle, $realtime, stop_level,
                     state_name(dut.state));
            // A case already failed ends here, because a pump left on makes the
            // filter model step finely for the rest of the outage. The check
            // waits for the sample taken 1 ps after the edge.
            while (div_edges_since_ref < outage_edges) begin
                @(posedge div_in);
                #2e-12;
                if (outage_broken || div_edges_since_ref >= outage_bound && outage_latency < 0) break;
            end
            #(0.3 / fref_hz);
            outage_watch = 1'b0;
            outage_sample();
            $display("outage edges=%0d latency=%0d broken=%0d unknown_bits=%0d samples=%0d",
                     div_edges_since_ref, outage_latency, outage_broken, outage_unknown, outage_samples);
            if (div_edges_since_ref < outage_edges) finish("outage_failed");

            // return, search and lock, lock_lost kept until cleared
            -> ref_resume;
            $display("ref_returned cycle=%0d time=%.6e", cycle, $realtime);
            wait_state(SEARCH, 20, reached);
            if (!reached) finish("no_search");
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_relocked");
            $display("relocked cycle=%0d time=%.6e lock_lost=%b", cycle, $realtime, lock_lost);
            wait_windows(1);
            expect_read(4'h1, 8'hff, 8'b011);
            $display("cleared cycle=%0d time=%.6e", cycle, $realtime);
            reg_write(4'h1, 8'h02);
            expect_read(4'h1, 8'hff, 8'b001);
            #1e-12;
            finish("done");
        end else if (scenario == "no_reference") begin
            int samples, wrong, unknown, div_edges;
            logic [17:0] outputs;
            samples = 0;
            wrong = 0;
            unknown = 0;
            div_edges = 0;
            fork
                begin : edges
                    forever @(posedge div_model) div_edges++;
                end
            join_none
            while ($realtime < ref_start_s) begin
                #10e-9;
                outputs = {en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail};
                unknown += unknown_bits(outputs);
                if (outputs !== {1'b0, 1'b0, 1'b1, 4'b1000, 8'd0, 3'b000}) begin
                    if (wrong < 4)
                        $display("error: outputs %b %b %b %b %b %b%b%b with no reference, not their reset values",
                                 en, pump_en, hold, band, reg_rdata, locked, lock_lost, cal_fail);
                    wrong++;
                end
                samples++;
            end
            $display("no_reference samples=%0d unknown_bits=%0d wrong=%0d div_edges=%0d", samples, unknown, wrong,
                     div_edges);
            @(posedge ref_in);
            $display("ref_started cycle=%0d time=%.6e", cycle, $realtime);
            wait_state(LOCKED, max_cycles, reached);
            if (!reached) finish("not_locked");
            $display("locked cycle=%0d time=%.6e", cycle, $realtime);
            wait_windows(1);
            #1e-12;
            finish("done");
        end else if (scenario == "count_tear") begin
            logic [7:0] low, high;
            int         seen;
            lock_then_bench_divider();

            // the low byte read on the edge that takes the new count, the high byte on the next
            foreach (tear_old[k]) begin
                seen = 0;
                while (!seen && cycle < max_cycles) begin
                    @(negedge clk_ref);
                    seen = dut.window_valid && dut.last_count == 10'(tear_old[k]) && dut.count_sum == 10'(tear_new[k]);
                end
                if (!seen) continue;
                reg_addr = 4'h5;
                reg_we   = 1'b0;
                @(negedge clk_ref);
                low      = reg_rdata;
                reg_addr = 4'h6;
                @(negedge clk_ref);
                high     = reg_rdata;
                $display("tear cycle=%0d old=%0d new=%0d low=%0d high=%0d read=%0d after=%0d", cycle, tear_old[k],
                         tear_new[k], low, high, {high[1:0], low}, dut.last_count);
            end
            #1e-12;
            finish("done");
        end else begin
            $display("error: no scenario %s", scenario);
            finish("unknown_scenario");
        end
    end

endmodule
