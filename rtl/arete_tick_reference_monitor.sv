`timescale 1ns / 1ps

module arete_tick_reference_monitor #(
    parameter int LOSS_CYCLES = 3,
    parameter int HALF_MIN = 16,
    parameter int HALF_MAX = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic quarter,
    input  logic gate,
    output logic gate_toggle,
    output logic ref_lost
);
    logic quarter_last;
    logic gate_last;
    logic [1:0] quiet;
    logic [6:0] half;
    logic [1:0] good;
    logic [1:0] filled;

    logic quarter_toggle;
    logic half_in_range;

    assign quarter_toggle = quarter != quarter_last;
    assign gate_toggle = gate != gate_last;
    assign half_in_range = half >= HALF_MIN && half <= HALF_MAX;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            quarter_last <= 1'b0;
            gate_last <= 1'b0;
            quiet <= 2'd0;
            half <= 7'd0;
            good <= 2'd0;
            filled <= 2'd0;
            ref_lost <= 1'b0;
        end else begin
            quarter_last <= quarter;
            gate_last <= gate;

            // Loss, from the divide-by-4 toggle. The first three comparisons after reset
            // see the synchroniser's reset value and are not counted as quiet.
            if (filled != 2'd3)
                filled <= filled + 2'd1;
            if (quarter_toggle || filled != 2'd3)
                quiet <= 2'd0;
            else if (quiet != 2'd3)
                quiet <= quiet + 2'd1;

            // half periods of the divide-by-64 gate
            if (gate_toggle)
                half <= 7'd1;
            else if (half != 7'd127)
                half <= half + 7'd1;

            if (!ref_lost) begin
                good <= 2'd0;
                if (!quarter_toggle && quiet == LOSS_CYCLES - 1)
                    ref_lost <= 1'b1;
            end else if (gate_toggle) begin
                if (!half_in_range)
                    good <= 2'd0;
                else if (good == 2'd1)
                    ref_lost <= 1'b0;
                else
                    good <= good + 2'd1;
            end else if (half > HALF_MAX) begin
                good <= 2'd0;
            end
        end
endmodule
