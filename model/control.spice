.subckt arete_tick_control clk_div ref_in phase_ok rst_n cfg_write cfg_addr1 cfg_addr0
+ cfg_wdata7 cfg_wdata6 cfg_wdata5 cfg_wdata4 cfg_wdata3 cfg_wdata2 cfg_wdata1 cfg_wdata0
+ ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset fll_up fll_dn sel_line ref_lost
+ locked search_failed state2 state1 state0 vdd vss

* The inputs carry no pin capacitance. Behind the model's 100 ohm drivers a few fF
* make sub-picosecond time constants that cost a quarter of the run time, and
* the model's edges do not depend on them.

* bridges in, with no unknown band: an x between two levels is a clock edge to the logic
ain [%vd(clk_div vss) %vd(ref_in vss) %vd(phase_ok vss) %vd(rst_n vss) %vd(cfg_write vss)
+ %vd(cfg_addr1 vss) %vd(cfg_addr0 vss)
+ %vd(cfg_wdata7 vss) %vd(cfg_wdata6 vss) %vd(cfg_wdata5 vss) %vd(cfg_wdata4 vss)
+ %vd(cfg_wdata3 vss) %vd(cfg_wdata2 vss) %vd(cfg_wdata1 vss) %vd(cfg_wdata0 vss)]
+ [clk_div_d ref_in_d phase_ok_d rst_n_d cfg_write_d cfg_addr1_d cfg_addr0_d
+ cfg_wdata7_d cfg_wdata6_d cfg_wdata5_d cfg_wdata4_d cfg_wdata3_d cfg_wdata2_d cfg_wdata1_d cfg_wdata0_d]
+ adc_control
.model adc_control adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)

* logic, compiled from rtl/ with the wrapper benches/logic_cosim.sv
acore [clk_div_d ref_in_d phase_ok_d rst_n_d cfg_write_d cfg_addr1_d cfg_addr0_d
+ cfg_wdata7_d cfg_wdata6_d cfg_wdata5_d cfg_wdata4_d cfg_wdata3_d cfg_wdata2_d cfg_wdata1_d cfg_wdata0_d]
+ [ldo_en_d band2_d band1_d band0_d c1_d c0_d inj_en_d realign_d cp_en_d preset_d
+ fll_up_d fll_dn_d sel_line_d ref_lost_d locked_d search_failed_d state2_d state1_d state0_d]
+ control_logic
.model control_logic d_cosim(simulation="ivlng" sim_args=["build/logic/control.vvp"] delay=100e-12)

* bridges out, 0 to 1, then scaled to vdd
aout [ldo_en_d band2_d band1_d band0_d c1_d c0_d inj_en_d realign_d cp_en_d preset_d
+ fll_up_d fll_dn_d sel_line_d ref_lost_d locked_d search_failed_d state2_d state1_d state0_d]
+ [ldo_en_u band2_u band1_u band0_u c1_u c0_u inj_en_u realign_u cp_en_u preset_u
+ fll_up_u fll_dn_u sel_line_u ref_lost_u locked_u search_failed_u state2_u state1_u state0_u]
+ dac_unit
.model dac_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

* output drivers, about a 1x cell
bldo_en ldo_en_v vss v = v(vdd, vss) * v(ldo_en_u)
bband2 band2_v vss v = v(vdd, vss) * v(band2_u)
bband1 band1_v vss v = v(vdd, vss) * v(band1_u)
bband0 band0_v vss v = v(vdd, vss) * v(band0_u)
bc1 c1_v vss v = v(vdd, vss) * v(c1_u)
bc0 c0_v vss v = v(vdd, vss) * v(c0_u)
binj_en inj_en_v vss v = v(vdd, vss) * v(inj_en_u)
brealign realign_v vss v = v(vdd, vss) * v(realign_u)
bcp_en cp_en_v vss v = v(vdd, vss) * v(cp_en_u)
bpreset preset_v vss v = v(vdd, vss) * v(preset_u)
bfll_up fll_up_v vss v = v(vdd, vss) * v(fll_up_u)
bfll_dn fll_dn_v vss v = v(vdd, vss) * v(fll_dn_u)
bsel_line sel_line_v vss v = v(vdd, vss) * v(sel_line_u)
bref_lost ref_lost_v vss v = v(vdd, vss) * v(ref_lost_u)
blocked locked_v vss v = v(vdd, vss) * v(locked_u)
bsearch_failed search_failed_v vss v = v(vdd, vss) * v(search_failed_u)
bstate2 state2_v vss v = v(vdd, vss) * v(state2_u)
bstate1 state1_v vss v = v(vdd, vss) * v(state1_u)
bstate0 state0_v vss v = v(vdd, vss) * v(state0_u)
rldo_en ldo_en_v ldo_en 2k
rband2 band2_v band2 2k
rband1 band1_v band1 2k
rband0 band0_v band0 2k
rc1 c1_v c1 2k
rc0 c0_v c0 2k
rinj_en inj_en_v inj_en 2k
rrealign realign_v realign 2k
rcp_en cp_en_v cp_en 2k
rpreset preset_v preset 2k
rfll_up fll_up_v fll_up 2k
rfll_dn fll_dn_v fll_dn 2k
rsel_line sel_line_v sel_line 2k
rref_lost ref_lost_v ref_lost 2k
rlocked locked_v locked 2k
rsearch_failed search_failed_v search_failed 2k
rstate2 state2_v state2 2k
rstate1 state1_v state1 2k
rstate0 state0_v state0 2k
.ends arete_tick_control
