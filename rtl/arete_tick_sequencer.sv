`timescale 1ns / 1ps

module arete_tick_sequencer #(
    parameter int REGULATE_CYCLES = 64,
    parameter int FINE_CYCLES = 400,
    parameter int ACQUIRE_CYCLES = 250,
    parameter int HOLD_CYCLES = 1250,
    parameter int REALIGN_AT = 6,
    parameter int LOCK_CYCLES = 64,
    parameter int UNLOCK_CYCLES = 6,
    parameter int TARGET_COUNT = 64,
    parameter int FINE_COUNT = 65,
    parameter int COUNT_MIN = 61,
    parameter int COUNT_MAX = 67,
    parameter int TRICKLE_PER_COUNT = 4,
    parameter int TRICKLE_MAX = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate_rise,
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
    logic [7:0] cycles;
    logic gate_started;
    logic [1:0] bit_index;
    logic kept;
    logic [7:0] kept_count;
    logic base_pending;
    logic hit;
    logic [5:0] trickle;
    logic [6:0] ok_run;
    logic [2:0] miss_run;
    logic [1:0] returns;
    logic realigned;
    logic phase_sample;

    logic [7:0] count;
    logic [7:0] count_error;
    logic [7:0] trickle_length;

    assign count = cycles;
    assign count_error = count > FINE_COUNT ? count - FINE_COUNT : FINE_COUNT - count;
    assign trickle_length = count_error > TRICKLE_MAX / TRICKLE_PER_COUNT
        ? TRICKLE_MAX[7:0] : count_error * TRICKLE_PER_COUNT;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= REGULATE;
            timer <= 12'd0;
            cycles <= 8'd0;
            gate_started <= 1'b0;
            bit_index <= 2'd2;
            kept <= 1'b0;
            kept_count <= 8'd0;
            base_pending <= 1'b0;
            hit <= 1'b0;
            trickle <= 6'd0;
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
            phase_sample <= phase_ok;
            realign <= 1'b0;

            if (timer != 12'hfff)
                timer <= timer + 12'd1;

            if (gate_rise) begin
                cycles <= 8'd1;
                gate_started <= 1'b1;
            end else if (cycles != 8'hff) begin
                cycles <= cycles + 8'd1;
            end

            if (trickle != 6'd0) begin
                trickle <= trickle - 6'd1;
            end else begin
                fll_up <= 1'b0;
                fll_dn <= 1'b0;
            end

            // write to CTRL, or software restart
            if (restart && state != REGULATE) begin
                enter_search();
                returns <= 2'd0;
            end else
                case (state)
                    REGULATE:
                        if (timer == REGULATE_CYCLES - 1)
                            enter_search();

                    // binary search, one bit a gate, band 0 slowest
                    SEARCH: begin
                        c <= code;
                        if (ref_lost) begin
                            enter_search();
                        end else if (gate_rise && gate_started) begin
                            if (override) begin
                                finish_search(count);
                            end else if (base_pending) begin
                                finish_search(count);
                            end else begin
                                if (count <= TARGET_COUNT) begin
                                    kept <= 1'b1;
                                    kept_count <= count;
                                end else begin
                                    band[bit_index] <= 1'b0;
                                end
                                if (bit_index != 2'd0) begin
                                    band[bit_index - 2'd1] <= 1'b1;
                                    bit_index <= bit_index - 2'd1;
                                end else if (count <= TARGET_COUNT) begin
                                    finish_search(count);
                                end else if (kept) begin
                                    finish_search(kept_count);
                                end else begin
                                    base_pending <= 1'b1;
                                end
                            end
                        end
                    end

                    // trickle toward a count of 65
                    FINE:
                        if (ref_lost) begin
                            enter_hold();
                        end else if (gate_rise && gate_started) begin
                            if (count == FINE_COUNT) begin
                                hit <= 1'b1;
                                if (hit)
                                    enter_acquire();
                            end else if (count < COUNT_MIN || count > COUNT_MAX) begin
                                give_up();
                            end else begin
                                hit <= 1'b0;
                                trickle <= trickle_length[5:0] - 6'd1;
                                fll_up <= count < FINE_COUNT;
                                fll_dn <= count > FINE_COUNT;
                            end
                        end else if (timer == FINE_CYCLES - 1) begin
                            give_up();
                        end

                    ACQUIRE:
                        if (ref_lost) begin
                            enter_hold();
                        end else if (timer == ACQUIRE_CYCLES - 1) begin
                            give_up();
                        end else if (!realigned) begin
                            if (timer == REALIGN_AT - 1) begin
                                realign <= 1'b1;
                                inj_en <= 1'b1;
                                realigned <= 1'b1;
                            end
                        end else if (!realign) begin
                            if (!phase_sample)
                                ok_run <= 7'd0;
                            else if (ok_run == LOCK_CYCLES - 1)
                                enter_locked();
                            else
                                ok_run <= ok_run + 7'd1;
                        end

                    // reference loss before phase loss
                    LOCKED:
                        if (ref_lost) begin
                            enter_hold();
                        end else if (phase_sample) begin
                            miss_run <= 3'd0;
                        end else if (miss_run == UNLOCK_CYCLES - 1) begin
                            enter_acquire();
                        end else begin
                            miss_run <= miss_run + 3'd1;
                        end

                    HOLD:
                        if (!ref_lost) begin
                            if (timer < HOLD_CYCLES)
                                enter_fine(1'b0);
                            else
                                enter_search();
                        end

                    FAILED: ;

                    default:
                        enter_search();
                endcase
        end

    // output on the line while locked, in hold, and whenever the reference is lost
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            sel_line <= 1'b0;
        else
            sel_line <= state == LOCKED || state == HOLD || ref_lost;

    task automatic leave();
        timer <= 12'd0;
        hit <= 1'b0;
        ok_run <= 7'd0;
        miss_run <= 3'd0;
        realigned <= 1'b0;
        trickle <= 6'd0;
        fll_up <= 1'b0;
        fll_dn <= 1'b0;
        inj_en <= 1'b0;
        locked <= 1'b0;
    endtask

    task automatic enter_search();
        leave();
        state <= SEARCH;
        band <= override ? override_band : 3'd4;
        bit_index <= 2'd2;
        kept <= 1'b0;
        base_pending <= 1'b0;
        gate_started <= 1'b0;
        cp_en <= 1'b0;
        preset <= 1'b1;
        search_failed <= 1'b0;
    endtask

    task automatic finish_search(input logic [7:0] final_count);
        if (final_count < COUNT_MIN || final_count > COUNT_MAX) begin
            leave();
            state <= FAILED;
            preset <= 1'b1;
            cp_en <= 1'b0;
            search_failed <= 1'b1;
        end else begin
            enter_fine(1'b1);
        end
    endtask

    task automatic enter_fine(input logic on_gate);
        leave();
        state <= FINE;
        gate_started <= on_gate;
        preset <= 1'b0;
        cp_en <= 1'b1;
    endtask

    task automatic enter_acquire();
        leave();
        state <= ACQUIRE;
        preset <= 1'b0;
        cp_en <= 1'b1;
    endtask

    task automatic enter_locked();
        leave();
        state <= LOCKED;
        inj_en <= 1'b1;
        locked <= 1'b1;
        returns <= 2'd0;
    endtask

    task automatic enter_hold();
        leave();
        state <= HOLD;
        cp_en <= 1'b0;
    endtask

    // a third return to SEARCH ends the attempt
    task automatic give_up();
        if (returns == 2'd2) begin
            leave();
            state <= FAILED;
            preset <= 1'b1;
            cp_en <= 1'b0;
            search_failed <= 1'b1;
        end else begin
            returns <= returns + 2'd1;
            enter_search();
        end
    endtask
endmodule
