`timescale 1ns / 1ps

// The count needs no known start, but without the reset a simulation would
// keep it unknown. A release that is metastable only shifts the count by one.
module arete_tick_reference_divider (
    input  logic ref_in,
    input  logic rst_n,
    output logic quarter,
    output logic gate
);
    logic [5:0] count;

    always_ff @(posedge ref_in or negedge rst_n)
        if (!rst_n)
            count <= 6'd0;
        else
            count <= count + 6'd1;

    assign quarter = count[1];
    assign gate = count[5];
endmodule
