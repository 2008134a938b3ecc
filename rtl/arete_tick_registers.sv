`timescale 1ns / 1ps

module arete_tick_registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cfg_write,
    input  logic [1:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    input  logic [2:0] state,
    input  logic [2:0] band,
    input  logic       locked,
    input  logic       ref_lost,
    input  logic       search_failed,
    output logic [1:0] code,
    output logic       override,
    output logic [2:0] override_band,
    output logic       restart,
    output logic [7:0] cfg_rdata
);
    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] STATUS = 2'd1;
    localparam logic [1:0] BAND = 2'd2;

    logic write_sync;
    logic write_last;
    logic write_event;

    arete_tick_sync write_synchroniser (
        .clk(clk),
        .rst_n(rst_n),
        .d(cfg_write),
        .q(write_sync)
    );

    assign write_event = write_sync != write_last;

    // cfg_addr and cfg_wdata are held by the writer from before the toggle
    // until it is seen, so they are taken without a synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            write_last <= 1'b0;
            code <= 2'd3;
            override <= 1'b0;
            override_band <= 3'd4;
            restart <= 1'b0;
        end else begin
            write_last <= write_sync;
            restart <= 1'b0;
            if (write_event && cfg_addr == CTRL) begin
                code <= cfg_wdata[1:0];
                override <= cfg_wdata[2];
                override_band <= cfg_wdata[5:3];
                restart <= cfg_wdata[6] || cfg_wdata[1:0] != code
                    || cfg_wdata[2] != override || cfg_wdata[5:3] != override_band;
            end
        end

    // read back
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cfg_rdata <= 8'd0;
        else
            case (cfg_addr)
                CTRL: cfg_rdata <= {2'b00, override_band, override, code};
                STATUS: cfg_rdata <= {2'b00, state, search_failed, ref_lost, locked};
                BAND: cfg_rdata <= {5'd0, band};
                default: cfg_rdata <= 8'd0;
            endcase
endmodule
