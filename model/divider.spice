.subckt counter_bhv clk c1 c0 inj_en realign ref fb mc sel timeout clk_div vdd vss

* input loads
cclk clk vss 2f
cfb fb vss 2f
cref ref vss 2f

* bridges in
afb [fb] [fb_d] adc_line
alogic [ref c1 c0 inj_en realign] [ref_d c1_d c0_d inj_en_d realign_d] adc_logic
.model adc_line adc_bridge(in_low=0.79 in_high=0.81 rise_delay=1e-12 fall_delay=1e-12)
.model adc_logic adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)

* logic
alogic_core [fb_d ref_d c1_d c0_d inj_en_d realign_d] [sel_d timeout_d clk_div_d mc_d] divider_model
.model divider_model d_cosim(simulation="ivlng" sim_args=["model/divider.vvp"] delay=1e-12)

* bridges out, scaled to vdd
aout [sel_d timeout_d clk_div_d mc_d] [sel_u timeout_u clk_div_u mc_u] dac_unit
.model dac_unit dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)
bsel sel vss v = v(vdd, vss) * v(sel_u)
btimeout timeout vss v = v(vdd, vss) * v(timeout_u)
bclk_div clk_div vss v = v(vdd, vss) * v(clk_div_u)
bmc mc vss v = v(vdd, vss) * v(mc_u)
.ends
