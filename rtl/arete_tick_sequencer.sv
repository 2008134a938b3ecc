`timescale 1ns / 1ps

module arete_tick_sequencer #(
    parameter int REGULATE_CYCLES = 64,
    parameter int FINE_CYCLES = 680,
    parameter int ACQUIRE_CYCLES = 250,
    parameter int HOLD_CYCLES = 1250,
    parameter int REALIGN_AT = 8,
    parameter int LOCK_CYCLES = 64,
    parameter int UNLOCK_CYCLES = 6,
    parameter int TARGET_COUNT = 64,
    parameter int FINE_COUNT = 65,
    parameter int COUNT_MIN = 59,
    parameter int COUNT_MAX = 71,
    parameter int END_REACH = 8,
    parameter int STEP_FIRST = 8,
    parameter int STEP_MAX = 64,
    parameter int PUSH_MAX = 63,
    parameter int SHORT_PUSH = 8,
    parameter int STALL_CYCLES = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate_toggle,
    input  logic       ref_lost,
    input  logic       phase_ok,
    input  logic       restart,
    input  logic [1:0] code,
    input  logic       override,
    input  logic [2:0] override_band,
    output logic [2:0] state,
    output logic [2:0] band,
    output logic [1:0] c,
    output logic       inj_en,
    output logic       realign,
    output logic       cp_en,
    output logic       preset,
    output logic       fll_up,
    output logic       fll_dn,
    output logic       sel_line,
    output logic       locked,
    output logic       search_failed
);
    localparam logic [2:0] REGULATE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] FINE = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] HOLD = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    logic [11:0] timer;
    logic [6:0] half;
    logic [6:0] previous_half;
    logic [1:0] fresh;
    logic [1:0] bit_index;
    logic kept;
    logic [7:0] kept_count;
    logic rejected;
    logic [7:0] rejected_count;
    logic base_pending;
    logic last_valid;
    logic [7:0] last_count;
    logic [5:0] trickle;
    logic [6:0] step;
    logic [7:0] pushed;
    logic [7:0] start_count;
    logic push_up;
    logic pushing;
    logic [7:0] stall_count;
    logic [7:0] stalled;
    logic resume_search;
    logic pending;
    logic [6:0] ok_run;
    logic [2:0] miss_run;
    logic [1:0] returns;
    logic realigned;
    logic phase_sample;

    logic [2:0] state_next;
    logic [11:0] timer_next;
    logic [6:0] half_next;
    logic [6:0] previous_half_next;
    logic [1:0] fresh_next;
    logic [1:0] bit_index_next;
    logic kept_next;
    logic [7:0] kept_count_next;
    logic rejected_next;
    logic [7:0] rejected_count_next;
    logic base_pending_next;
    logic last_valid_next;
    logic [7:0] last_count_next;
    logic [5:0] trickle_next;
    logic [6:0] step_next;
    logic [7:0] pushed_next;
    logic [7:0] start_count_next;
    logic push_up_next;
    logic pushing_next;
    logic [7:0] stall_count_next;
    logic [7:0] stalled_next;
    logic resume_search_next;
    logic pending_next;
    logic [6:0] ok_run_next;
    logic [2:0] miss_run_next;
    logic [1:0] returns_next;
    logic realigned_next;
    logic phase_sample_next;
    logic [2:0] band_next;
    logic [1:0] c_next;
    logic inj_en_next;
    logic realign_next;
    logic cp_en_next;
    logic preset_next;
    logic fll_up_next;
    logic fll_dn_next;
    logic locked_next;
    logic search_failed_next;

    logic reading_valid;
    logic [7:0] count;
    logic [7:0] count_error;
    logic [7:0] fine_low;
    logic [7:0] fine_high;
    logic [7:0] moved;
    logic [9:0] step_estimate;
    logic [6:0] step_used;
    logic [2:0] kept_band;

    // count over the last 64 reference cycles, read at every toggle of the gate
    assign count = {1'b0, previous_half} + {1'b0, half};
    assign reading_valid = gate_toggle && fresh == 2'd2;

    assign count_error = count > FINE_COUNT ? count - FINE_COUNT : FINE_COUNT - count;

    // An end band tunes one way only, so its window reaches END_REACH counts on that side.
    assign fine_low = band == 3'd7 ? TARGET_COUNT - END_REACH : COUNT_MIN;
    assign fine_high = band == 3'd0 ? TARGET_COUNT + END_REACH : COUNT_MAX;

    // Trickle cycles per count, in quarter cycles, learnt from the cycles pushed and the
    // counts moved since the first push of one direction. Each reading is within one count
    // of the line, so the line moved less than moved + 2 counts, and a push of the count
    // error times pushed / (moved + 2) cycles a count ends short of 65.
    assign moved = push_up ? (count > start_count ? count - start_count : 8'd0)
                           : (count < start_count ? start_count - count : 8'd0);
    assign step_estimate = {pushed, 2'b00} / {2'b00, moved + 8'd2};
    assign step_used = step_estimate > STEP_MAX ? STEP_MAX[6:0]
        : step_estimate > step ? step_estimate[6:0] : step;

    // band left by the last search step
    assign kept_band = count <= TARGET_COUNT ? band : band & 3'b110;

    always_comb begin
        state_next = state;
        timer_next = timer;
        half_next = half;
        previous_half_next = previous_half;
        fresh_next = fresh;
        bit_index_next = bit_index;
        kept_next = kept;
        kept_count_next = kept_count;
        rejected_next = rejected;
        rejected_count_next = rejected_count;
        base_pending_next = base_pending;
        last_valid_next = last_valid;
        last_count_next = last_count;
        trickle_next = trickle;
        step_next = step;
        pushed_next = pushed;
        start_count_next = start_count;
        push_up_next = push_up;
        pushing_next = pushing;
        stall_count_next = stall_count;
        stalled_next = stalled;
        resume_search_next = resume_search;
        pending_next = pending;
        ok_run_next = ok_run;
        miss_run_next = miss_run;
        returns_next = returns;
        realigned_next = realigned;
        phase_sample_next = phase_sample;
        band_next = band;
        c_next = c;
        inj_en_next = inj_en;
        realign_next = realign;
        cp_en_next = cp_en;
        preset_next = preset;
        fll_up_next = fll_up;
        fll_dn_next = fll_dn;
        locked_next = locked;
        search_failed_next = search_failed;

        phase_sample_next = phase_ok;
        realign_next = 1'b0;

        if (timer != 12'hfff)
            timer_next = timer + 12'd1;

        // a reading counts only halves that begin after the last trickle cycle
        if (gate_toggle) begin
            previous_half_next = half;
            half_next = 7'd1;
            if (fll_up || fll_dn)
                fresh_next = 2'd0;
            else if (fresh != 2'd2)
                fresh_next = fresh + 2'd1;
        end else if (half != 7'h7f) begin
            half_next = half + 7'd1;
        end

        if (trickle != 6'd0) begin
            trickle_next = trickle - 6'd1;
        end else begin
            fll_up_next = 1'b0;
            fll_dn_next = 1'b0;
        end

        // A write to CTRL while the reference is lost waits for its return, because SEARCH
        // would move the output to the dead reference and its gate would never close.
        if (restart && state != REGULATE && (state == HOLD || ref_lost)) begin
            pending_next = 1'b1;
        end else if (restart && state != REGULATE) begin
            enter_search();
            returns_next = 2'd0;
        end else
            case (state)
                REGULATE:
                    if (timer == REGULATE_CYCLES - 1)
                        enter_search();

                // binary search, one bit a reading, band 0 slowest
                SEARCH: begin
                    c_next = code;
                    if (ref_lost) begin
                        enter_hold();
                        resume_search_next = 1'b1;
                    end else if (reading_valid) begin
                        if (override) begin
                            finish_search(count);
                        end else if (base_pending) begin
                            choose_band(3'd0, count, rejected, rejected_count);
                        end else begin
                            if (count <= TARGET_COUNT) begin
                                kept_next = 1'b1;
                                kept_count_next = count;
                            end else begin
                                band_next[bit_index] = 1'b0;
                                rejected_next = 1'b1;
                                rejected_count_next = count;
                            end
                            // A new band waits a whole half before its reading starts, because
                            // the gate toggle that starts the next half was synchronised on the
                            // old band's clk_div: with bands 1.16 apart that alone moved a
                            // reading by up to a count.
                            if (bit_index != 2'd0) begin
                                band_next[bit_index - 2'd1] = 1'b1;
                                bit_index_next = bit_index - 2'd1;
                                fresh_next = 2'd0;
                            end else if (count <= TARGET_COUNT) begin
                                choose_band(kept_band, count, rejected, rejected_count);
                            end else if (kept) begin
                                choose_band(kept_band, kept_count, 1'b1, count);
                            end else begin
                                base_pending_next = 1'b1;
                                fresh_next = 2'd0;
                            end
                        end
                    end
                end

                // trickle toward a count of 65
                FINE:
                    if (ref_lost) begin
                        enter_hold();
                    end else if (timer == FINE_CYCLES - 1) begin
                        give_up();
                    end else if (reading_valid) begin
                        last_valid_next = 1'b1;
                        last_count_next = count;
                        if (count == FINE_COUNT && last_valid && last_count == FINE_COUNT) begin
                            enter_acquire();
                        end else if (count < fine_low || count > fine_high) begin
                            give_up();
                        end else if (stalled >= STALL_CYCLES && (push_up
                                ? count < stall_count + 8'd2 : count + 8'd2 > stall_count)) begin
                            // V_ctrl at an end of its range
                            give_up();
                        end else if (count_error >= 8'd2
                                || (count_error == 8'd1 && last_valid && last_count == count)) begin
                            push(count, count_error, step_used,
                                 pushed != 8'd0 && push_up == (count < FINE_COUNT),
                                 pushed != 8'd0 ? step >> 1 : step);
                        end else begin
                            pushing_next = 1'b0;
                        end
                    end

                ACQUIRE:
                    if (ref_lost) begin
                        enter_hold();
                    end else if (timer == ACQUIRE_CYCLES - 1) begin
                        give_up();
                    end else if (!realigned) begin
                        if (timer == REALIGN_AT - 1) begin
                            realign_next = 1'b1;
                            inj_en_next = 1'b1;
                            realigned_next = 1'b1;
                        end
                    end else if (!realign) begin
                        if (!phase_sample)
                            ok_run_next = 7'd0;
                        else if (ok_run == LOCK_CYCLES - 1)
                            enter_locked();
                        else
                            ok_run_next = ok_run + 7'd1;
                    end

                // reference loss before phase loss
                LOCKED:
                    if (ref_lost) begin
                        enter_hold();
                    end else if (phase_sample) begin
                        miss_run_next = 3'd0;
                    end else if (miss_run == UNLOCK_CYCLES - 1) begin
                        enter_acquire();
                    end else begin
                        miss_run_next = miss_run + 3'd1;
                    end

                // writes made in the hold, and a hold from SEARCH, search again
                HOLD:
                    if (!ref_lost) begin
                        if (pending) begin
                            enter_search();
                            returns_next = 2'd0;
                        end else if (resume_search || timer >= HOLD_CYCLES) begin
                            enter_search();
                        end else begin
                            enter_fine(2'd0);
                        end
                    end

                FAILED:
                    if (pending && !ref_lost)
                        enter_search();

                default:
                    enter_search();
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= REGULATE;
            timer <= 12'd0;
            half <= 7'd0;
            previous_half <= 7'd0;
            fresh <= 2'd0;
            bit_index <= 2'd2;
            kept <= 1'b0;
            kept_count <= 8'd0;
            rejected <= 1'b0;
            rejected_count <= 8'd0;
            base_pending <= 1'b0;
            last_valid <= 1'b0;
            last_count <= 8'd0;
            trickle <= 6'd0;
            step <= STEP_FIRST[6:0];
            pushed <= 8'd0;
            start_count <= 8'd0;
            push_up <= 1'b0;
            pushing <= 1'b0;
            stall_count <= 8'd0;
            stalled <= 8'd0;
            resume_search <= 1'b0;
            pending <= 1'b0;
            ok_run <= 7'd0;
            miss_run <= 3'd0;
            returns <= 2'd0;
            realigned <= 1'b0;
            phase_sample <= 1'b0;
            band <= 3'd4;
            c <= 2'd3;
            inj_en <= 1'b0;
            realign <= 1'b0;
            cp_en <= 1'b0;
            preset <= 1'b1;
            fll_up <= 1'b0;
            fll_dn <= 1'b0;
            locked <= 1'b0;
            search_failed <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            half <= half_next;
            previous_half <= previous_half_next;
            fresh <= fresh_next;
            bit_index <= bit_index_next;
            kept <= kept_next;
            kept_count <= kept_count_next;
            rejected <= rejected_next;
            rejected_count <= rejected_count_next;
            base_pending <= base_pending_next;
            last_valid <= last_valid_next;
            last_count <= last_count_next;
            trickle <= trickle_next;
            step <= step_next;
            pushed <= pushed_next;
            start_count <= start_count_next;
            push_up <= push_up_next;
            pushing <= pushing_next;
            stall_count <= stall_count_next;
            stalled <= stalled_next;
            resume_search <= resume_search_next;
            pending <= pending_next;
            ok_run <= ok_run_next;
            miss_run <= miss_run_next;
            returns <= returns_next;
            realigned <= realigned_next;
            phase_sample <= phase_sample_next;
            band <= band_next;
            c <= c_next;
            inj_en <= inj_en_next;
            realign <= realign_next;
            cp_en <= cp_en_next;
            preset <= preset_next;
            fll_up <= fll_up_next;
            fll_dn <= fll_dn_next;
            locked <= locked_next;
            search_failed <= search_failed_next;
        end

    // output on the line while locked, in hold, and whenever the reference is lost
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sel_line <= 1'b0;
        else
            sel_line <= state == LOCKED || state == HOLD || ref_lost;

    task automatic leave();
        timer_next = 12'd0;
        last_valid_next = 1'b0;
        ok_run_next = 7'd0;
        miss_run_next = 3'd0;
        realigned_next = 1'b0;
        trickle_next = 6'd0;
        step_next = STEP_FIRST[6:0];
        pushed_next = 8'd0;
        pushing_next = 1'b0;
        stalled_next = 8'd0;
        resume_search_next = 1'b0;
        fll_up_next = 1'b0;
        fll_dn_next = 1'b0;
        inj_en_next = 1'b0;
        locked_next = 1'b0;
    endtask

    task automatic enter_search();
        leave();
        pending_next = 1'b0;
        state_next = SEARCH;
        band_next = override ? override_band : 3'd4;
        bit_index_next = 2'd2;
        kept_next = 1'b0;
        rejected_next = 1'b0;
        base_pending_next = 1'b0;
        fresh_next = 2'd0;
        cp_en_next = 1'b0;
        preset_next = 1'b1;
        search_failed_next = 1'b0;
    endtask

    // of the bands either side of a count of 64, take the one nearer 65
    task automatic choose_band(input logic [2:0] slow_band, input logic [7:0] slow_count,
                               input logic have_fast, input logic [7:0] fast_count);
        if (have_fast && slow_band != 3'd7 && fast_count <= COUNT_MAX
                && (slow_count + fast_count < 2 * FINE_COUNT || slow_count < COUNT_MIN)) begin
            band_next = slow_band + 3'd1;
            finish_search(fast_count);
        end else begin
            band_next = slow_band;
            finish_search(slow_count);
        end
    endtask

    // An end band is taken whenever FINE can tune toward 65 within the band's reach.
    task automatic finish_search(input logic [7:0] final_count);
        if ((final_count >= COUNT_MIN && final_count <= COUNT_MAX)
                || (band_next == 3'd0 && final_count > TARGET_COUNT
                    && final_count <= TARGET_COUNT + END_REACH)
                || (band_next == 3'd7 && final_count < TARGET_COUNT
                    && final_count >= TARGET_COUNT - END_REACH)) begin
            enter_fine(2'd1);
            first_push(final_count);
        end else begin
            leave();
            state_next = FAILED;
            preset_next = 1'b1;
            cp_en_next = 1'b0;
            search_failed_next = 1'b1;
        end
    endtask

    task automatic enter_fine(input logic [1:0] boundaries);
        leave();
        state_next = FINE;
        fresh_next = boundaries;
        preset_next = 1'b0;
        cp_en_next = 1'b1;
    endtask

    // The first push of FINE uses the final count of SEARCH, taken at the preset level.
    task automatic first_push(input logic [7:0] final_count);
        if (final_count == FINE_COUNT) begin
            last_valid_next = 1'b1;
            last_count_next = final_count;
        end else begin
            start_count_next = final_count;
            pushed_next = 8'd0;
            stall_count_next = final_count;
            stalled_next = 8'd0;
            start_trickle(final_count < FINE_COUNT, final_count < FINE_COUNT
                ? FINE_COUNT - final_count : final_count - FINE_COUNT, STEP_FIRST[6:0]);
        end
    endtask

    // A push the other way starts a new estimate of the step from half the last one, because a
    // reversal means the line went past 65; a full step dithered 64 and 66 at low g. The task
    // takes every value it reads as an argument, so that always_comb sees them all.
    task automatic push(input logic [7:0] reading, input logic [7:0] error, input logic [6:0] learnt,
                        input logic continuing, input logic [6:0] restart_step);
        if (!continuing || (push_up ? reading >= stall_count + 8'd2 : reading + 8'd2 <= stall_count)) begin
            stall_count_next = reading;
            stalled_next = 8'd0;
        end
        if (!continuing) begin
            start_count_next = reading;
            pushed_next = 8'd0;
            step_next = restart_step;
            start_trickle(reading < FINE_COUNT, error, restart_step);
        end else begin
            step_next = learnt;
            start_trickle(reading < FINE_COUNT, error, learnt);
        end
    endtask

    task automatic start_trickle(input logic up, input logic [7:0] error,
                                 input logic [6:0] quarter_cycles);
        logic [14:0] length;
        length = ({7'd0, error} * {8'd0, quarter_cycles}) >> 2;
        if (length > PUSH_MAX)
            length = PUSH_MAX;
        if (length == 15'd0)
            length = 15'd1;
        trickle_next = length[5:0] - 6'd1;
        fll_up_next = up;
        fll_dn_next = !up;
        push_up_next = up;
        pushing_next = 1'b1;
        pushed_next = {1'b0, pushed_next} + {3'b000, length[5:0]} > 9'd255
            ? 8'd255 : pushed_next + {2'b00, length[5:0]};
        stalled_next = {1'b0, stalled_next} + {3'b000, length[5:0]} > 9'd255
            ? 8'd255 : stalled_next + {2'b00, length[5:0]};
        // A short push ends early in the half that it starts, which then still counts. The
        // reading lags the line by about error * length / 128 counts, a quarter count at most.
        fresh_next = length > SHORT_PUSH && {7'd0, error} * length > 15'd32 ? 2'd0 : 2'd1;
        last_valid_next = 1'b0;
    endtask

    task automatic enter_acquire();
        leave();
        state_next = ACQUIRE;
        preset_next = 1'b0;
        cp_en_next = 1'b1;
    endtask

    task automatic enter_locked();
        leave();
        state_next = LOCKED;
        inj_en_next = 1'b1;
        locked_next = 1'b1;
        returns_next = 2'd0;
    endtask

    task automatic enter_hold();
        leave();
        state_next = HOLD;
        cp_en_next = 1'b0;
    endtask

    // a third return to SEARCH ends the attempt
    task automatic give_up();
        if (returns == 2'd2) begin
            leave();
            state_next = FAILED;
            preset_next = 1'b1;
            cp_en_next = 1'b0;
            search_failed_next = 1'b1;
        end else begin
            returns_next = returns + 2'd1;
            enter_search();
        end
    endtask
endmodule
