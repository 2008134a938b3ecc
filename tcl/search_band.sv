`timescale 1ns / 1ps

module search_band;
    localparam real REF_PERIOD = 40.0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] FINE = 3'd2;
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

    // line frequency of each band at the preset level, MHz
    real frequency [8];
    int n;

    // The line holds the preset level through SEARCH, so each band runs at its own frequency.
    function automatic real line_mhz();
        return frequency[$isunknown(band) ? 4 : band];
    endfunction

    initial forever begin
        #(REF_PERIOD / 2);
        ref_in = ~ref_in;
    end

    initial forever begin
        #(500.0 * (28 + ($isunknown(c) ? 3 : c)) / line_mhz()) clk_div = 1'b1;
        #(500.0 * (28 + ($isunknown(c) ? 3 : c)) / line_mhz()) clk_div = 1'b0;
    end

    initial begin
        string name;
        real value;
        for (int k = 0; k < 8; k++) begin
            name = $sformatf("f%0d=%%f", k);
            value = 0.0;
            if (!$value$plusargs(name, value) || !(value > 0.0)) begin
                $display("error: no frequency for band %0d", k);
                $finish;
            end
            frequency[k] = value;
        end
        if (!$value$plusargs("n=%d", n) || n < 28 || n > 31) begin
            $display("error: N must be 28 to 31");
            $finish;
        end

        // C written in REGULATE, where it starts no search of its own
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #200 cfg_wdata = {6'd0, 2'(n - 28)};
        #5 cfg_write = ~cfg_write;

        wait (state == SEARCH);
        fork
            wait (state != SEARCH);
            #60000;
        join_any
        if (state == SEARCH)
            $display("error: search still running after 60 us");
        else if (c != 2'(n - 28))
            $display("error: search ran with C = %0d", c);
        else begin
            $display("band = %0d", band);
            $display("state = %0s", state == FINE ? "FINE" : state == FAILED ? "FAILED" : "OTHER");
        end
        $finish;
    end
endmodule
