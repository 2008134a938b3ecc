`timescale 1ns / 1ps

module logic_cosim (
    input  logic       clk_div_in,
    input  logic       ref_in_in,
    input  logic       phase_ok,
    input  logic       rst_n_in,
    input  logic       cfg_write_in,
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
    output logic [2:0] state
);
    logic clk_div;
    logic ref_in;
    logic cfg_write;
    logic rst_n;

    // Icarus cannot take back an event of a rejected analog step, so an edge
    // can arrive twice a few ps apart. The 5 ps inertial delay swallows the repeat.
    assign #0.005 clk_div = clk_div_in;
    assign #0.005 ref_in = ref_in_in;
    assign #0.005 cfg_write = cfg_write_in;

    // A reset that is low from the start gives no edge, and with no clk_div
    // before the regulator is up the flops would stay unknown. The delay turns
    // the start into an edge from x.
    assign #0.005 rst_n = rst_n_in;

    arete_tick_control control (
        .clk_div(clk_div),
        .ref_in(ref_in),
        .phase_ok(phase_ok),
        .rst_n(rst_n),
        .cfg_write(cfg_write),
        .cfg_addr(cfg_addr),
        .cfg_wdata(cfg_wdata),
        .ldo_en(ldo_en),
        .band(band),
        .c(c),
        .inj_en(inj_en),
        .realign(realign),
        .cp_en(cp_en),
        .preset(preset),
        .fll_up(fll_up),
        .fll_dn(fll_dn),
        .sel_line(sel_line),
        .ref_lost(ref_lost),
        .locked(locked),
        .search_failed(search_failed),
        .state(state),
        .cfg_rdata()
    );
endmodule
