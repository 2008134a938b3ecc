`timescale 1ns / 1ps

module arete_tick_control (
    input  logic       clk_div,
    input  logic       ref_in,
    input  logic       phase_ok,
    input  logic       rst_n,
    input  logic       cfg_write,
    input  logic [1:0] cfg_addr,
    input  logic [7:0] cfg_wdata,
    output logic       ldo_en,
    output logic [2:0] band,
    output logic [1:0] c,
    output logic       inj_en,
    output logic       realign,
    output logic       cp_en,
    output logic       preset,
    output logic       fll_up,
    output logic       fll_dn,
    output logic       sel_line,
    output logic       ref_lost,
    output logic       locked,
    output logic       search_failed,
    output logic [2:0] state,
    output logic [7:0] cfg_rdata
);
    logic reset_meta;
    logic reset_n;
    logic quarter;
    logic gate;
    logic quarter_sync;
    logic gate_sync;
    logic gate_toggle;
    logic [1:0] code;
    logic override;
    logic [2:0] override_band;
    logic restart;

    // The regulator is enabled in reset, before clk_div can run. A flop set by
    // the reset, in place of a constant, so that a simulator reports the level.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            ldo_en <= 1'b1;
        else
            ldo_en <= 1'b1;

    // reset, asserted at once and released on clk_div
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end

    arete_tick_reference_divider reference_divider (
        .ref_in(ref_in),
        .rst_n(rst_n),
        .quarter(quarter),
        .gate(gate)
    );

    // crossings from the reference
    arete_tick_sync quarter_synchroniser (
        .clk(clk_div),
        .rst_n(reset_n),
        .d(quarter),
        .q(quarter_sync)
    );

    arete_tick_sync gate_synchroniser (
        .clk(clk_div),
        .rst_n(reset_n),
        .d(gate),
        .q(gate_sync)
    );

    arete_tick_reference_monitor reference_monitor (
        .clk(clk_div),
        .rst_n(reset_n),
        .quarter(quarter_sync),
        .gate(gate_sync),
        .gate_toggle(gate_toggle),
        .ref_lost(ref_lost)
    );

    arete_tick_registers registers (
        .clk(clk_div),
        .rst_n(reset_n),
        .cfg_write(cfg_write),
        .cfg_addr(cfg_addr),
        .cfg_wdata(cfg_wdata),
        .state(state),
        .band(band),
        .locked(locked),
        .ref_lost(ref_lost),
        .search_failed(search_failed),
        .code(code),
        .override(override),
        .override_band(override_band),
        .restart(restart),
        .cfg_rdata(cfg_rdata)
    );

    arete_tick_sequencer sequencer (
        .clk(clk_div),
        .rst_n(reset_n),
        .gate_toggle(gate_toggle),
        .ref_lost(ref_lost),
        .phase_ok(phase_ok),
        .restart(restart),
        .code(code),
        .override(override),
        .override_band(override_band),
        .state(state),
        .band(band),
        .c(c),
        .inj_en(inj_en),
        .realign(realign),
        .cp_en(cp_en),
        .preset(preset),
        .fll_up(fll_up),
        .fll_dn(fll_dn),
        .sel_line(sel_line),
        .locked(locked),
        .search_failed(search_failed)
    );
endmodule
