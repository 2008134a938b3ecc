`timescale 1ps/1fs

module counter_bhv(fb_in, ref_in, c1, c0, inj_en, realign_in, sel, timeout, clk_div, mc);
    input fb_in, ref_in, c1, c0, inj_en, realign_in;
    output sel, timeout, clk_div, mc;

    // two line periods at 775 MHz, and two reference periods
    parameter window_limit = 2600;
    parameter realign_limit = 80000;

    reg sel = 0;
    reg missed = 0;
    reg holding = 0;
    reg released = 0;
    integer count = 0;

    // A rejected analog step is not undone here, and the repeated bridge event arrives as a
    // sub-picosecond glitch. The inertial delay of the continuous assignments removes it.
    wire fb, ref, realign;
    assign #5 fb = fb_in;
    assign #5 ref = ref_in;
    assign #5 realign = realign_in;

    wire [5:0] n = 28 + 2 * c1 + c0;
    wire [5:0] c = 4 + 2 * c1 + c0;
    wire fb_and_ref = fb & ref;

    // The prescaler's count 0 lasts 3 line periods, so counter count 6 begins at line count
    // 21, 22 or 23 (C = 4, 5, 6 and 7). The cell clears phase_ok there in the low phase of
    // the counter clock, 2 line periods in.
    wire [5:0] clear_at = (c >= 6 ? 23 : 17 + c) + 2;
    wire clearing = inj_en && !holding && count == clear_at;

    // clk_div is the counter's top bit: high from counter count 4 (line count 15) to the wrap
    assign timeout = missed | holding | released | clearing | !inj_en;
    assign clk_div = (count >= 15);
    assign mc = (count >= 4 * c);

    // line count, zero at the replaced edge
    always @(posedge fb)
        if (holding || count >= n - 1)
            count <= 0;
        else
            count <= count + 1;

    // window opens on the fb fall that ends count n - 1, only while ref is low
    always @(negedge fb) begin
        if (inj_en && !holding && count == n - 1 && !ref)
            sel <= 1;
        if (released)
            released <= 0;
        if (missed && count == n / 2)
            missed <= 0;
    end

    always @(posedge fb_and_ref)
        if (!holding) begin
            sel <= 0;
            disable window_timer;
        end

    // missed reference edge
    always @(posedge sel) begin : window_timer
        #(window_limit);
        if (sel && !holding) begin
            sel <= 0;
            missed <= 1;
        end
    end

    // realign holds the count at zero with sel forced high until the next ref rise
    always @(posedge realign) begin
        holding <= 1;
        sel <= 1;
        count <= 0;
    end

    always @(posedge ref)
        if (holding) begin
            holding <= 0;
            sel <= 0;
            released <= 1;
            count <= 0;
            disable realign_timer;
        end

    always @(negedge realign)
        if (holding) begin
            holding <= 0;
            sel <= 0;
            disable realign_timer;
        end

    // no reference edge during realign
    always @(posedge holding) begin : realign_timer
        #(realign_limit);
        if (holding) begin
            holding <= 0;
            sel <= 0;
        end
    end
endmodule
