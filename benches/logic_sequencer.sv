`timescale 1ns / 1ps

module logic_sequencer;
    localparam real REF_PERIOD = 40.0;
    localparam real VMID = 0.8;
    localparam real VMIN = 0.2;
    localparam real VMAX = 1.6;

    localparam logic [2:0] REGULATE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] FINE = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] HOLD = 3'd5;
    localparam logic [2:0] FAILED = 3'd6;

    logic clk_div = 1'b0;
    logic ref_in = 1'b0;
    logic phase_ok = 1'b0;
    logic rst_n = 1'b1;
    logic cfg_write = 1'b0;
    logic [1:0] cfg_addr = 2'd0;
    logic [7:0] cfg_wdata = 8'd0;

    logic ldo_en;
    logic [2:0] band;
    logic [1:0] c;
    logic inj_en;
    logic realign;
    logic cp_en;
    logic preset;
    logic fll_up;
    logic fll_dn;
    logic sel_line;
    logic ref_lost;
    logic locked;
    logic search_failed;
    logic [2:0] state;
    logic [7:0] cfg_rdata;

    arete_tick_control dut (.*);

    // plant: line frequency per band and control voltage, ideal capture
    real band_step = 0.021;
    real line_scale = 1.0;
    real tuning = 0.1;
    real gain = 0.25;
    real drift = 1.0;
    real vctrl = VMID;
    real error = 0.0;
    int ref_mode = 0;
    bit aligned = 1'b0;
    bit in_lock = 1'b0;
    real last_update = 0.0;

    function automatic real line_frequency();
        real f;
        f = 25.0e-3 * 31 * line_scale * (1.0 + band_step * ($itor(band) - 4.0));
        return f * drift * (1.0 + tuning * (vctrl - VMID));
    endfunction

    // One trickle cycle of 40 ns moves the line by g/100.
    function automatic real trickle_rate();
        return gain / (100.0 * tuning * 40.0);
    endfunction

    function automatic real line_count();
        return 64.0 * line_frequency() / (ratio() * 25.0e-3);
    endfunction

    function automatic int ratio();
        return $isunknown(c) ? 31 : 28 + c;
    endfunction

    // reference: 0 running, 1 stuck high, 2 stuck low
    initial forever begin
        #(REF_PERIOD / 2);
        if (ref_mode == 0)
            ref_in = ~ref_in;
        else
            ref_in = ref_mode == 1;
    end

    // control voltage, integrated every nanosecond
    initial forever begin
        #1;
        if (preset) begin
            vctrl = VMID;
            drift = 1.0;
        end
        else if (cp_en && fll_up)
            vctrl = vctrl + trickle_rate();
        else if (cp_en && fll_dn)
            vctrl = vctrl - trickle_rate();
        if (vctrl > VMAX)
            vctrl = VMAX;
        if (vctrl < VMIN)
            vctrl = VMIN;
        error = line_frequency() / (ratio() * 25.0e-3) - 1.0;
    end

    always @(posedge realign)
        aligned = ref_mode == 0;

    always @(negedge inj_en)
        aligned = 1'b0;

    // capture: slow by half a line period or fast by one and a half
    always @(posedge ref_in) begin
        in_lock = inj_en && aligned && ref_mode == 0
            && error > -0.5 / ratio() && error < 1.5 / ratio();
        if (in_lock && cp_en)
            vctrl = vctrl - gain * error / tuning;
    end

    // Every start restarts clk_div at the same point of the reference, so that a case reads the
    // same counts whatever ran before it.
    event restart_clock;
    initial forever begin
        fork
            forever begin
                if (in_lock) begin
                    #(REF_PERIOD / 2) clk_div = 1'b1;
                    #(REF_PERIOD / 2) clk_div = 1'b0;
                end else begin
                    #(ratio() / line_frequency() / 2) clk_div = 1'b1;
                    #(ratio() / line_frequency() / 2) clk_div = 1'b0;
                end
                phase_ok = in_lock && error * REF_PERIOD > -0.12 && error * REF_PERIOD < 0.12;
            end
            @(restart_clock);
        join_any
        disable fork;
        clk_div = 1'b0;
    end

    // state record
    int failures = 0;
    int cases = 0;
    string trail;
    realtime entered;

    // reference loss declared while the reference runs
    int false_losses = 0;
    always @(posedge ref_lost)
        if (ref_mode == 0)
            false_losses++;

    always @(state) begin
        trail = {trail, $sformatf(" %0d", state)};
        entered = $realtime;
    end

    // extremes of the line count while in FINE
    real fine_low = 1.0e9;
    real fine_high = 0.0;
    always @(posedge clk_div)
        if (state == FINE) begin
            if (line_count() < fine_low)
                fine_low = line_count();
            if (line_count() > fine_high)
                fine_high = line_count();
        end

    // FINE entries and their time, the longest stay and the latest timer value in FINE
    realtime fine_entered;
    real fine_longest = 0.0;
    int fine_timer = 0;
    always @(state)
        if (state == FINE)
            fine_entered = $realtime;
        else if ($realtime - fine_entered > fine_longest && fine_entered > 0.0)
            fine_longest = $realtime - fine_entered;

    always @(negedge clk_div)
        if (state == FINE && dut.sequencer.timer > fine_timer)
            fine_timer = dut.sequencer.timer;

    // final count of the search, the first count that FINE pushes from
    int search_count = -1;
    always @(negedge clk_div)
        if (state == FINE && search_count < 0)
            search_count = dut.sequencer.start_count;

    // clk_div edges while the reference is stopped
    realtime last_clk_div;
    real clk_div_gap = 0.0;
    always @(posedge clk_div) begin
        if ($realtime - last_clk_div > clk_div_gap)
            clk_div_gap = $realtime - last_clk_div;
        last_clk_div = $realtime;
    end

    task automatic start(input real scale, input real step);
        @(posedge ref_in) #1 rst_n = 1'b0;
        -> restart_clock;
        ref_mode = 0;
        line_scale = scale;
        band_step = step;
        tuning = 0.1;
        gain = 0.25;
        trail = "";
        #100 rst_n = 1'b1;
    endtask

    // A cold start at N = 31 whose search ends on count, at g, with the band's tuning given.
    task automatic start_at(input real count, input real step, input int at_band, input real g,
                            input real slope);
        @(posedge ref_in) #1 rst_n = 1'b0;
        -> restart_clock;
        ref_mode = 0;
        band_step = step;
        line_scale = count / 64.0 / (1.0 + step * (at_band - 4));
        tuning = slope;
        gain = g;
        trail = "";
        fine_low = 1.0e9;
        fine_high = 0.0;
        fine_entered = 0.0;
        fine_longest = 0.0;
        fine_timer = 0;
        search_count = -1;
        #100 rst_n = 1'b1;
    endtask

    // FINE from below stays under 66, from above over 64, and never returns to SEARCH
    task automatic expect_fine(input string name, input real count, input int at_band);
        expect_state(name, ACQUIRE, 40);
        expect_true({name, " band"}, band == at_band);
        expect_true({name, " no return"}, trail == " 0 1 2 3");
        expect_true({name, " not past 65"}, count < 65.0 ? fine_high < 66.0 : fine_low > 64.0);
        $display("  FINE %0.2f us, line count %0.2f to %0.2f", fine_longest / 1000.0, fine_low, fine_high);
    endtask

    // as expect_fine, from a search that ended on a given count
    task automatic expect_fine_from(input string name, input real count, input int at_band,
                                    input int final_count);
        expect_fine(name, count, at_band);
        expect_true({name, " search count"}, search_count == final_count);
        $display("  search count %0d, FINE timer at most %0d of %0d", search_count, fine_timer,
                 dut.sequencer.FINE_CYCLES);
    endtask

    task automatic write(input logic [1:0] address, input logic [7:0] data);
        cfg_addr = address;
        cfg_wdata = data;
        #5 cfg_write = ~cfg_write;
        #400;
    endtask

    task automatic expect_state(input string name, input logic [2:0] want, input real limit_us);
        realtime begun;
        begun = $realtime;
        while (state != want && $realtime - begun < limit_us * 1000.0)
            #100;
        cases++;
        if (state != want) begin
            failures++;
            $display("case %s: FAIL, state %0d after %0.1f us, states%s", name, state, limit_us, trail);
        end else begin
            $display("case %s: pass, state %0d at %0.2f us, band %0d, states%s", name, state,
                     ($realtime - begun) / 1000.0, band, trail);
        end
    endtask

    task automatic expect_true(input string name, input bit condition);
        cases++;
        if (!condition) begin
            failures++;
            $display("case %s: FAIL", name);
        end else
            $display("case %s: pass", name);
    endtask

    real gains[2] = '{0.214, 0.560};
    real ends[4] = '{0.171, 0.178, 0.2, 0.6};

    initial begin
        // cold start at N = 31, nominal and with the line off at band 4
        start(1.0, 0.021);
        expect_state("cold nominal", LOCKED, 40);
        #200 expect_true("cold nominal flags", locked && sel_line && !ref_lost && !search_failed);

        start(0.90, 0.021);
        expect_state("cold 10 % slow", LOCKED, 40);
        start(0.70, 0.15);
        expect_state("cold 30 % slow", LOCKED, 40);
        start(1.05, 0.021);
        expect_state("cold 5 % fast", LOCKED, 40);

        // the band above 64 is nearer 65 than the one below
        start(0.9008, 0.15);
        expect_state("search ends at 66", LOCKED, 40);
        expect_true("search ends at 66 band", band == 3'd5);

        // FINE from the counts that SEARCH takes, at the lowest and the highest g
        foreach (gains[i]) begin
            start_at(61.05, 0.15, 4, gains[i], 0.1);
            expect_fine($sformatf("fine from 61 at g %0.3f", gains[i]), 61.05, 4);
            start_at(64.05, 0.15, 4, gains[i], 0.1);
            expect_fine($sformatf("fine from 64 at g %0.3f", gains[i]), 64.05, 4);

            // end bands, 7.5 % off with a reach 10 % beyond the target
            start_at(68.8, 0.05, 0, gains[i], 0.3);
            expect_fine($sformatf("band 0 7.5 %% fast at g %0.3f", gains[i]), 68.8, 0);
            start_at(59.2, 0.05, 7, gains[i], 0.3);
            expect_fine($sformatf("band 7 7.5 %% slow at g %0.3f", gains[i]), 59.2, 7);
        end

        // Ends of the search window and of the end bands, at the ends of g and at the lowest
        // fitted g. Bands 22 % apart keep the neighbours of 59 and 71 outside the window.
        foreach (ends[i]) begin
            start_at(59.05, 0.22, 4, ends[i], 0.3);
            expect_fine_from($sformatf("fine from 59 at g %0.3f", ends[i]), 59.05, 4, 59);
            start_at(70.95, 0.22, 4, ends[i], 0.3);
            expect_fine_from($sformatf("fine from 71 at g %0.3f", ends[i]), 70.95, 4, 71);
            start_at(56.05, 0.05, 7, ends[i], 0.3);
            expect_fine_from($sformatf("band 7 from 56 at g %0.3f", ends[i]), 56.05, 7, 56);
            start_at(72.05, 0.05, 0, ends[i], 0.3);
            expect_fine_from($sformatf("band 0 from 72 at g %0.3f", ends[i]), 72.05, 0, 72);
        end

        // band 7 12 % slow, beyond the reach: V_ctrl stops at its end and FINE leaves early
        start_at(56.3, 0.05, 7, 0.214, 0.05);
        expect_state("out of reach", FAILED, 80);
        expect_true("out of reach leaves FINE early", fine_timer > 0
            && fine_timer < dut.sequencer.FINE_CYCLES - 40);
        expect_true("out of reach returns", trail == " 0 1 2 1 2 1 2 6");
        $display("  longest FINE %0.2f us, %0d cycles, states%s", fine_longest / 1000.0, fine_timer, trail);

        // no band reaches
        start(0.75, 0.021);
        expect_state("search fails", FAILED, 20);
        expect_true("search fails flags", search_failed && !locked && !sel_line);

        // reference stuck in LOCKED: loss before phase loss
        start(1.0, 0.021);
        expect_state("lock for loss", LOCKED, 40);
        trail = "";
        ref_mode = 1;
        expect_state("stuck high in LOCKED", HOLD, 1);
        expect_true("no ACQUIRE before HOLD", trail == " 5");
        ref_mode = 0;
        expect_state("return after stuck high", LOCKED, 25);

        trail = "";
        ref_mode = 2;
        expect_state("stuck low in LOCKED", HOLD, 1);
        expect_true("no ACQUIRE before HOLD, low", trail == " 5");

        // control voltage drifts in hold, then the reference returns
        drift = 1.4;
        #5000 ref_mode = 0;
        expect_state("return 40 % fast", LOCKED, 40);
        ref_mode = 1;
        expect_state("lost again", HOLD, 1);
        drift = 0.9;
        #5000 ref_mode = 0;
        expect_state("return 10 % slow", LOCKED, 40);

        // hold longer than the 1 % time
        ref_mode = 2;
        #60000 trail = "";
        ref_mode = 0;
        expect_state("return after a long hold", LOCKED, 40);
        expect_true("long hold searches again", trail.substr(0, 1) == " 1");

        // stuck in ACQUIRE, before the realign
        start(1.0, 0.021);
        expect_state("reach ACQUIRE", ACQUIRE, 40);
        ref_mode = 1;
        expect_state("stuck high in ACQUIRE", HOLD, 1);
        expect_true("no realign on a dead reference", !realign);
        ref_mode = 0;
        expect_state("return in ACQUIRE", LOCKED, 25);

        // phase jump that keeps the window shut
        trail = "";
        aligned = 1'b0;
        expect_state("phase jump", ACQUIRE, 1);
        expect_state("relock after jump", LOCKED, 12);

        // reference lost in the middle of SEARCH
        start(1.0, 0.021);
        expect_state("reach SEARCH", SEARCH, 5);
        #4000 ref_mode = 2;
        trail = "";
        expect_state("lost in SEARCH", HOLD, 1);
        expect_true("lost in SEARCH flags", ref_lost && sel_line);
        #10000 ref_mode = 0;
        expect_state("search again after the loss", LOCKED, 40);
        expect_true("search again from SEARCH", trail.substr(0, 3) == " 5 1");

        // a write of C in HOLD waits for the reference
        expect_true("lock before the write in HOLD", state == LOCKED);
        ref_mode = 2;
        expect_state("hold for the write", HOLD, 1);
        trail = "";
        clk_div_gap = 0.0;
        write(2'd0, 8'h01);
        #50000;
        expect_true("write in HOLD stays in HOLD", trail == "" && state == HOLD && sel_line && c == 2'd3);
        expect_true("clk_div runs in HOLD", clk_div_gap < 100.0);
        ref_mode = 0;
        expect_state("write in HOLD acted on", LOCKED, 40);
        expect_true("write in HOLD searched with C = 5", trail.substr(0, 3) == " 1 2" && c == 2'd1);

        // new C while locked
        trail = "";
        write(2'd0, 8'h00);
        expect_true("C write leaves lock", state == SEARCH && c == 2'd0 && !sel_line);
        expect_state("relock at N = 28", LOCKED, 40);

        // band override and read-back
        write(2'd0, {2'b00, 3'd5, 1'b1, 2'd3});
        expect_state("override", LOCKED, 40);
        expect_true("override band", band == 3'd5);
        cfg_addr = 2'd2;
        #200 expect_true("BAND read", cfg_rdata == 8'd5);
        cfg_addr = 2'd1;
        #200 expect_true("STATUS read", cfg_rdata == {2'b00, LOCKED, 1'b0, 1'b0, 1'b1});

        expect_true("no loss while the reference runs", false_losses == 0);

        $display("sequencer_cases = %0d", cases);
        $display("sequencer_failures = %0d", failures);
        $finish;
    end
endmodule
