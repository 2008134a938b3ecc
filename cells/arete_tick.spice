.subckt arete_tick ref_in clk_out clk_div phase_ok ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset fll_up fll_dn sel_line ref_lost vdd vss

* supply
xbias ldo_en ibias_ldo ibias_cp vref vcm vdd vss bias
xldo ldo_en vref ibias_ldo vreg vdd vss ldo

* reference and line
xrefbuf ref_in ref vdd vss refbuf
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg vss delay_line

* divider and window
xprescaler tap mc hold prescaled vdd vss prescaler
xcounter prescaled c1 c0 inj_en realign ref tap mc sel timeout clk_div hold vdd vss counter

* detector and pump
xpfd ref_pd fb_pd timeout up dn phase_ok vdd vss pfd
xpump up dn fll_up fll_dn cp_en timeout preset vcm ibias_cp vctrl vdd vss charge_pump
xcap vctrl vss loop_cap

* output
xswitch ref fb sel_line ref_lost switched vdd vss clock_switch
xout switched clk_out vdd vss output_buffer

* wiring between blocks
cw_ref ref vss 20f $ refbuf to mux, counter and switch, about 150 um
cw_sel sel vss 4f $ counter to mux, about 30 um
cw_fb fb vss 4f $ line to the clock switch, about 30 um
cw_tap tap vss 8f $ line to prescaler and counter, about 60 um
cw_ref_pd ref_pd vss 3f $ matched detector inputs, equal routes
cw_fb_pd fb_pd vss 3f $ matched detector inputs, equal routes
cw_vctrl vctrl vss 5f $ pump to line
cw_timeout timeout vss 5f $ counter to detector and pump
cw_hold hold vss 4f $ counter to prescaler reset
cw_vreg vreg vss 10f $ regulator to line
.ends arete_tick
