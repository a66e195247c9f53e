// ----------------------------------------------------------------------------
// pll_sequencer.sv  Start-up, band search, lock and loss of lock
// ----------------------------------------------------------------------------
module pll_sequencer #(
    parameter int CAL_FAIL_COUNTS = 4
) (
    input  logic       clk_ref,
    input  logic       rst_n,

    // analog side
    input  logic       flag,
    input  logic       div_edge,
    input  logic       div_dead,
    input  logic       ref_down,
    output logic       en,
    output logic       pump_en,
    output logic       hold,
    output logic [3:0] band,

    // count window
    output logic       window_start,
    output logic       window_abort,
    input  logic       window_idle,
    input  logic       window_valid,
    input  logic       window_timeout,
    input  logic       window_void,
    input  logic [9:0] count_sum,
    input  logic [8:0] count_whole,

    // register block
    input  logic       override_enable,
    input  logic [3:0] override_code,
    input  logic       restart,
    input  logic       lock_lost_clear,
    output logic [2:0] state,
    output logic [9:0] last_count,
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail
);

    // ------------------------------------------------------------------------
    // States and timing
    // ------------------------------------------------------------------------
    localparam logic [2:0] RESET   = 3'd0,
                           START   = 3'd1,
                           SEARCH  = 3'd2,
                           ACQUIRE = 3'd3,
                           LOCKED  = 3'd4,
                           FAILED  = 3'd5,
                           VERIFY  = 3'd6;

    localparam int START_CYCLES    = 128;
    localparam int SETTLE_CYCLES   = 16;
    localparam int RESETTLE_CYCLES = 128;
    localparam int ACQUIRE_CYCLES  = 512;
    localparam int LOCK_CYCLES     = 64;
    localparam int FLAG_CYCLES     = 8;

    localparam logic [9:0] TARGET       = 10'd512;
    localparam logic [8:0] WHOLE_LOW    = 9'd254;
    localparam logic [8:0] WHOLE_HIGH   = 9'd258;
    localparam logic [9:0] MISS_ALLOWED = 10'(CAL_FAIL_COUNTS);
    localparam logic [9:0] VERIFY_MISS  = 10'd3;
    localparam logic [9:0] VERIFY_SPLIT = 10'd2;

    // search step kinds
    localparam logic [1:0] BINARY = 2'd0, FIFTH = 2'd1, SINGLE = 2'd2;

    function automatic logic [9:0] miss(input logic [9:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic [2:0] state_next;
    logic [9:0] timer, timer_next;
    logic [6:0] lock_count, lock_count_next;
    logic [3:0] flag_count, flag_count_next;
    logic       flag_q, ref_down_q;
    logic       retried, retried_next;
    logic       searched_again, searched_again_next;
    logic [9:0] chosen_count, chosen_count_next;

    logic [1:0] step_kind, step_kind_next;
    logic [1:0] bit_index, bit_index_next;
    logic       counting, counting_next;
    logic       first_step, first_step_next;
    logic [3:0] trial, trial_next;
    logic [3:0] kept_code, kept_code_next;
    logic [9:0] kept_count, kept_count_next;
    logic [9:0] rejected_count, rejected_count_next;
    logic       have_kept, have_kept_next;
    logic       have_rejected, have_rejected_next;

    logic [3:0] band_next;
    logic [9:0] last_count_next;
    logic       lock_lost_next, cal_fail_next;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        logic       enter_search, on_hold, fail, missed, choose, lose, outage;
        logic [3:0] code_a, code_b, chosen_code;
        logic [9:0] count_a, count_b, choice_count;
        logic       two_candidates;

        state_next          = state;
        timer_next          = timer;
        lock_count_next     = lock_count;
        flag_count_next     = flag_count;
        retried_next        = retried;
        searched_again_next = searched_again;
        chosen_count_next   = chosen_count;
        step_kind_next      = step_kind;
        bit_index_next      = bit_index;
        counting_next       = counting;
        first_step_next     = first_step;
        trial_next          = trial;
        kept_code_next      = kept_code;
        kept_count_next     = kept_count;
        rejected_count_next = rejected_count;
        have_kept_next      = have_kept;
        have_rejected_next  = have_rejected;
        band_next           = band;
        last_count_next     = window_valid ? count_sum : last_count;
        lock_lost_next      = lock_lost;
        cal_fail_next       = cal_fail;
        window_start        = 1'b0;
        window_abort        = 1'b0;

        enter_search   = 1'b0;
        on_hold        = (state == START || state == VERIFY);
        outage         = ref_down_q && state != RESET;
        fail           = 1'b0;
        missed         = 1'b0;
        choose         = 1'b0;
        lose           = 1'b0;
        code_a         = kept_code;
        count_a        = kept_count;
        code_b         = trial;
        count_b        = count_sum;
        two_candidates = 1'b0;
        chosen_code    = trial;
        choice_count   = count_sum;

        case (state)
            RESET: begin
                state_next = START;
                timer_next = '0;
            end

            START:
                if (timer == 10'(START_CYCLES - 1))
                    enter_search = 1'b1;
                else
                    timer_next = timer + 10'd1;

            SEARCH:
                if (div_dead || window_timeout)
                    fail = 1'b1;
                else if (!counting) begin
                    if (timer == (first_step ? 10'(RESETTLE_CYCLES - 1) : 10'(SETTLE_CYCLES - 1))) begin
                        window_start    = 1'b1;
                        counting_next   = 1'b1;
                        first_step_next = 1'b0;
                    end else
                        timer_next = timer + 10'd1;
                end else if (window_valid && window_void) begin
                    // counted again after the settling wait
                    counting_next = 1'b0;
                    timer_next    = '0;
                end else if (window_valid) begin
                    counting_next = 1'b0;
                    timer_next    = '0;
                    case (step_kind)
                        SINGLE:
                            choose = 1'b1;

                        // code 0 against code 1, counted as the last rejected
                        FIFTH: begin
                            code_a         = 4'd0;
                            count_a        = count_sum;
                            code_b         = 4'd1;
                            count_b        = rejected_count;
                            two_candidates = 1'b1;
                            choose         = 1'b1;
                        end

                        default: begin
                            code_a  = kept_code;
                            count_a = kept_count;
                            code_b  = trial;
                            count_b = rejected_count;
                            if (count_sum > TARGET) begin
                                kept_code_next  = trial;
                                kept_count_next = count_sum;
                                have_kept_next  = 1'b1;
                                code_a          = trial;
                                count_a         = count_sum;
                            end else begin
                                rejected_count_next = count_sum;
                                have_rejected_next  = 1'b1;
                                count_b             = count_sum;
                            end

                            if (bit_index != 2'd0) begin
                                bit_index_next = bit_index - 2'd1;
                                trial_next     = kept_code_next | (4'd1 << (bit_index - 2'd1));
                                band_next      = trial_next;
                            end else if (!have_kept_next) begin
                                step_kind_next = FIFTH;
                                trial_next     = 4'd0;
                                band_next      = 4'd0;
                            end else if (!have_rejected_next) begin
                                chosen_code  = kept_code_next;
                                choice_count = kept_count_next;
                                choose       = 1'b1;
                            end else begin
                                // the last kept code is c and the last rejected is c + 1
                                code_b         = kept_code_next + 4'd1;
                                two_candidates = 1'b1;
                                choose         = 1'b1;
                            end
                        end
                    endcase
                end

            // the chosen code counted once more
            // A count out of step with the search's own, by a lost or added
            // reference period, repeats the search once. A second sets cal_fail.
            VERIFY:
                if (div_dead || window_timeout)
                    fail = 1'b1;
                else if (!counting) begin
                    if (timer == 10'(SETTLE_CYCLES - 1)) begin
                        window_start  = 1'b1;
                        counting_next = 1'b1;
                    end else
                        timer_next = timer + 10'd1;
                end else if (window_valid) begin
                    counting_next = 1'b0;
                    timer_next    = '0;
                    if (!window_void) begin
                        if (distance(count_sum, chosen_count) >= VERIFY_SPLIT || miss(count_sum) > VERIFY_MISS) begin
                            if (searched_again)
                                missed = 1'b1;
                            else begin
                                searched_again_next = 1'b1;
                                enter_search        = 1'b1;
                            end
                        end else begin
                            state_next      = ACQUIRE;
                            lock_count_next = '0;
                        end
                    end
                end

            // A cycle counts toward lock only when a divided edge came in it,
            // because the window detector holds its last flag without one.
            ACQUIRE:
                if (div_dead || timer == 10'(ACQUIRE_CYCLES - 1)) begin
                    if (retried)
                        fail = 1'b1;
                    else begin
                        retried_next = 1'b1;
                        enter_search = 1'b1;
                    end
                end else begin
                    timer_next = timer + 10'd1;
                    if (flag_q)
                        lock_count_next = '0;
                    else if (div_edge) begin
                        if (lock_count == 7'(LOCK_CYCLES - 1)) begin
                            state_next          = LOCKED;
                            retried_next        = 1'b0;
                            searched_again_next = 1'b0;
                            flag_count_next     = '0;
                        end else
                            lock_count_next = lock_count + 7'd1;
                    end
                end

            LOCKED: begin
                window_start = window_idle;
                if (flag_q)
                    flag_count_next = flag_count + 4'd1;
                else
                    flag_count_next = '0;
                if (div_dead || window_timeout)
                    lose = 1'b1;
                else if (flag_q && flag_count == 4'(FLAG_CYCLES - 1))
                    lose = 1'b1;
                else if (window_valid && (count_whole <= WHOLE_LOW || count_whole >= WHOLE_HIGH))
                    lose = 1'b1;
            end

            FAILED: ;

            default:
                state_next = RESET;
        endcase

        // nearest of the two candidates, ties to the slower band
        if (choose) begin
            if (two_candidates) begin
                if (miss(count_a) < miss(count_b)) begin
                    chosen_code  = code_a;
                    choice_count = count_a;
                end else begin
                    chosen_code  = code_b;
                    choice_count = count_b;
                end
            end
            band_next         = chosen_code;
            chosen_count_next = choice_count;
            if (miss(choice_count) > MISS_ALLOWED)
                missed = 1'b1;
            else begin
                state_next = VERIFY;
                timer_next = '0;
            end
        end

        if (lose) begin
            lock_lost_next      = 1'b1;
            window_abort        = 1'b1;
            enter_search        = 1'b1;
            retried_next        = 1'b0;
            searched_again_next = 1'b0;
        end else if (lock_lost_clear)
            lock_lost_next = 1'b0;

        // A band that misses is chosen only as its window completes, so the
        // window is idle already and is not aborted. This keeps the choice's
        // arithmetic off the abort, which reaches every window register.
        if (fail || missed) begin
            state_next    = FAILED;
            cal_fail_next = 1'b1;
            counting_next = 1'b0;
        end
        if (fail)
            window_abort = 1'b1;

        // a restart outranks whatever else this cycle holds
        // A reference outage is a restart held until the reference is back.
        // On the reference's return lock_lost is set here on its second rising
        // edge. ref_lost, which holds the lock_lost port until then, falls no
        // sooner than two divided cycles after the first falling edge, which is
        // later at every div_out the VCO can give. The copy of ref_down is
        // cleared in RESET, because ref_down can leave reset one edge after
        // rst_sync_n when rst_n is released close to a clk_ref edge.
        if (restart && state != RESET && state != START || outage) begin
            enter_search        = 1'b1;
            window_abort        = 1'b1;
            window_start        = 1'b0;
            cal_fail_next       = 1'b0;
            retried_next        = 1'b0;
            searched_again_next = 1'b0;
        end
        if (outage)
            lock_lost_next = 1'b1;

        // After the pump has run, C1 still holds the old control voltage and
        // follows the hold through R with a time constant near 0.25 us, so the
        // first window of such a search waits as long as START. After an outage
        // the VCO has run free on the hold, so it waits as long from START too.
        if (enter_search) begin
            state_next         = SEARCH;
            timer_next         = '0;
            counting_next      = 1'b0;
            first_step_next    = !on_hold || outage;
            have_kept_next     = 1'b0;
            have_rejected_next = 1'b0;
            kept_code_next     = 4'd0;
            bit_index_next     = 2'd3;
            if (override_enable) begin
                step_kind_next = SINGLE;
                trial_next     = override_code;
            end else begin
                step_kind_next = BINARY;
                trial_next     = 4'b1000;
            end
            band_next = trial_next;
        end
    end

    // ------------------------------------------------------------------------
    // State and outputs, all from flops
    // ------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state          <= RESET;
            timer          <= '0;
            lock_count     <= '0;
            flag_count     <= '0;
            flag_q         <= 1'b0;
            ref_down_q     <= 1'b0;
            retried        <= 1'b0;
            searched_again <= 1'b0;
            chosen_count   <= '0;
            step_kind      <= BINARY;
            bit_index      <= 2'd3;
            counting       <= 1'b0;
            first_step     <= 1'b0;
            trial          <= 4'b1000;
            kept_code      <= '0;
            kept_count     <= '0;
            rejected_count <= '0;
            have_kept      <= 1'b0;
            have_rejected  <= 1'b0;
            band           <= 4'b1000;
            last_count     <= '0;
            lock_lost      <= 1'b0;
            cal_fail       <= 1'b0;
            en             <= 1'b0;
            pump_en        <= 1'b0;
            hold           <= 1'b1;
            locked         <= 1'b0;
        end else begin
            state          <= state_next;
            timer          <= timer_next;
            lock_count     <= lock_count_next;
            flag_count     <= flag_count_next;
            flag_q         <= flag;
            ref_down_q     <= ref_down && state != RESET;
            retried        <= retried_next;
            searched_again <= searched_again_next;
            chosen_count   <= chosen_count_next;
            step_kind      <= step_kind_next;
            bit_index      <= bit_index_next;
            counting       <= counting_next;
            first_step     <= first_step_next;
            trial          <= trial_next;
            kept_code      <= kept_code_next;
            kept_count     <= kept_count_next;
            rejected_count <= rejected_count_next;
            have_kept      <= have_kept_next;
            have_rejected  <= have_rejected_next;
            band           <= band_next;
            last_count     <= last_count_next;
            lock_lost      <= lock_lost_next;
            cal_fail       <= cal_fail_next;
            en             <= (state_next != RESET);
            pump_en        <= (state_next == ACQUIRE || state_next == LOCKED);
            hold           <= !(state_next == ACQUIRE || state_next == LOCKED);
            locked         <= (state_next == LOCKED);
        end

endmodule
