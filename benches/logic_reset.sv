`timescale 1ns / 1ps

module logic_reset;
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

    localparam int WIDTH = 32;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int checks = 0;

    assign outputs = {ldo_en, band, c, inj_en, realign, cp_en, preset, fll_up, fll_dn,
                      sel_line, ref_lost, locked, search_failed, state, cfg_rdata};

    task automatic check();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    // the reference runs from the start, clk_div only once the regulator is up
    initial forever #20 ref_in = ~ref_in;

    initial begin
        #5 rst_n = 1'b0;
        #1 check();

        // no clk_div yet
        repeat (50) #40 check();

        fork
            forever #19.3 clk_div = ~clk_div;
        join_none
        repeat (20) @(posedge clk_div) #1 check();

        // release away from either clock edge
        #7 rst_n = 1'b1;
        repeat (400) @(posedge clk_div) #1 check();

        if (checks < 400)
            $display("reset test ran %0d checks only", checks);
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end
endmodule
