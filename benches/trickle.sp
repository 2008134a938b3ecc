trickle: frequency-lock trickle of the charge pump with the main pump held

* control input of the line, as in delay_line
.subckt line_control_input vctrl vreg vss
xmvi pbias vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrvi1 vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6
xrvi2 vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6
xrvi3 vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6
xrmin1 pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xrmin2 pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xrmin3 pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xmnmin pbias vreg vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1.45 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpd pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
.ends line_control_input

* supplies
vsup vdd 0 {vdd}
vline vreg 0 {vreg}

* bias, enabled from the start
ven en_src 0 {vdd}
ren en_src en 1k
xbias en ibias_ldo ibias_cp vref vcm vdd 0 bias
xldo_diode ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm_cap vcm 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* injection off: timeout holds the main pump and the detector is idle
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
vup up_src 0 0
rup up_src up 1k
vdn dn_src 0 0
rdn dn_src dn 1k

* preset to vcm until 150 ns, then four up and four down pulses of one clk_div period
vpreset preset_src 0 pwl(0 {vdd} 150n {vdd} 150.1n 0)
rpreset preset_src preset 1k
vfup fup_src 0 pulse(0 {vdd} 300n 100p 100p 40n 160n 4)
rfup fup_src fll_up 1k
vfdn fdn_src 0 pulse(0 {vdd} 1000n 100p 100p 40n 160n 4)
rfdn fdn_src fll_dn 1k
cw_fll fll_up 0 5f
cw_fldn fll_dn 0 5f

* pump under test, loaded as in the loop
xpump up dn fll_up fll_dn en hold preset vcm ibias_cp vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
cw_vctrl vctrl 0 5f
xline vctrl vreg 0 line_control_input

* second pump on a forced control node, for I_cp and C_loop
xbias2 en ibias_ldo2 ibias_cp2 vref2 vcm2 vdd 0 bias
xldo_diode2 ibias_ldo2 ibias_ldo2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm_cap2 vcm2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vupdc updc 0 0
vdndc dndc 0 0
vfupdc fupdc 0 0
vfdndc fdndc 0 0
vholddc holddc 0 {vdd}
vforce vforced 0 pwl(0 0.8 1.8u 0.8 1.85u 0.85)
xpumpdc updc dndc fupdc fdndc en holddc 0 vcm2 ibias_cp2 vforced vdd 0 charge_pump
xcapdc vforced 0 loop_cap
cw_vforced vforced 0 5f
xlinedc vforced vreg 0 line_control_input

.nodeset v(xpump.pbias_slow)=1.05 v(xpumpdc.pbias_slow)=1.05

.control
set num_threads=1

* pump currents at 0.8 V
op
let supply = v(vdd)
set supply = "$&supply"
alter vholddc dc = 0
alter vupdc dc = $supply
op
let i_up = vforce#branch
set iup = "$&i_up"
alter vupdc dc = 0
alter vdndc dc = $supply
op
let i_dn = -vforce#branch
set idn = "$&i_dn"
alter vdndc dc = 0
alter vholddc dc = $supply
let i_cp = ($iup + $idn)/2
let i_cp_ua = 1e6*i_cp
echo "i_cp_ua = $&i_cp_ua"
set icp = "$&i_cp"

* currents of the forced pump over the whole supply, for tcl/post_trickle.tcl
set wr_singlescale
set wr_vecnames
option numdgt=10
alter vholddc dc = 0
alter vupdc dc = $supply
dc vforce 0 $supply 0.02
let pump_up = vforce#branch
wrdata pump_up.txt pump_up
alter vupdc dc = 0
alter vdndc dc = $supply
dc vforce 0 $supply 0.02
let pump_dn = -vforce#branch
wrdata pump_dn.txt pump_dn
alter vdndc dc = 0
alter vholddc dc = $supply
alter vfupdc dc = $supply
dc vforce 0 $supply 0.02
let trickle_up = vforce#branch
wrdata trickle_up.txt trickle_up
alter vfupdc dc = 0
alter vfdndc dc = $supply
dc vforce 0 $supply 0.02
let trickle_dn = -vforce#branch
wrdata trickle_dn.txt trickle_dn
alter vfdndc dc = 0

* both main switches on, as in the detector's reset overlap: up minus down
alter vupdc dc = $supply
alter vdndc dc = $supply
alter vholddc dc = 0
dc vforce 0 $supply 0.02
let pump_both = vforce#branch
wrdata pump_both.txt pump_both
alter vupdc dc = 0
alter vdndc dc = 0
alter vholddc dc = $supply

* pulses
tran 20p 1.9u 0 1n
meas tran v_pre find v(vctrl) at=280n > /dev/null
meas tran v_up1 find v(vctrl) at=380n > /dev/null
meas tran v_up4 find v(vctrl) at=860n > /dev/null
meas tran v_dn4 find v(vctrl) at=1560n > /dev/null
meas tran v_drift find v(vctrl) at=1760n > /dev/null
meas tran i_flat avg i(vforce) from=1.7u to=1.79u > /dev/null
meas tran i_ramp avg i(vforce) from=1.81u to=1.845u > /dev/null

* expected step from I_cp/100 over 40 ns into the measured C_loop
let c_loop = (i_flat - i_ramp)/1e6
let c_loop_pf = 1e12*c_loop
let expected_mv = 1e3*($icp/100)*40e-9/c_loop
let step_up_mv = 1e3*(v_up4 - v_pre)/4
let step_dn_mv = 1e3*(v_up4 - v_dn4)/4
let ratio_up = step_up_mv/expected_mv
let ratio_dn = step_dn_mv/expected_mv
let first_up_mv = 1e3*(v_up1 - v_pre)
let drift_mv_per_us = 1e3*(v_drift - v_dn4)/0.2
echo "c_loop_pf = $&c_loop_pf"
echo "trickle_expected_mv = $&expected_mv"
echo "trickle_first_up_mv = $&first_up_mv"
echo "trickle_step_up_mv = $&step_up_mv"
echo "trickle_step_dn_mv = $&step_dn_mv"
echo "trickle_ratio_up = $&ratio_up"
echo "trickle_ratio_dn = $&ratio_dn"
echo "held_drift_mv_per_us = $&drift_mv_per_us"
quit
.endc
.end
