hold: droop of the control voltage with the pump held at 125 C

* control input of the line, as in delay_line
.subckt line_control_input vctrl vreg vss
xmvi pbias vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvi vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6
xrmin pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5
xmnmin pbias vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpd pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends line_control_input

* supplies
vsup vdd 0 {vdd}
vline vreg 0 {vreg}

* bias stays enabled through a hold
ven bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xbias bias_en ibias_ldo ibias_cp vref vcm vdd 0 bias
xldo_diode ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* HOLD: pump disabled, timeout high, no detector or trickle pulses
vcp_en cp_en_src 0 0
rcp_en cp_en_src cp_en 1k
vhold hold_src 0 {vdd}
rhold hold_src hold 1k
vquiet quiet_src 0 0
rup quiet_src up 1k
rdn quiet_src dn 1k
rfup quiet_src fll_up 1k
rfdn quiet_src fll_dn 1k

* vctrl starts at the lock point through the preset switch, released at 100 ns
* The preset input stands in for vcm, so that the start voltage can be swept.
vstart start 0 0.8
rstart start vstart 10k
vpreset preset_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rpreset preset_src preset 1k

xpump up dn fll_up fll_dn cp_en hold preset vstart ibias_cp vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
cw_vctrl vctrl 0 5f
xline vctrl vreg 0 line_control_input

.nodeset v(xpump.pbias_slow)=1.05

.control
set num_threads=1
option temp = 125
let droops = vector(3)
let k = 0
foreach start 0.55 0.8 1.1
  alter vstart dc = $start
  tran 2n 20u 0 50n
  meas tran v_begin avg v(vctrl) from=4.9u to=5.1u > /dev/null
  meas tran v_end avg v(vctrl) from=19.8u to=20u > /dev/null
  let droops[k] = 1e3*(v_end - v_begin)/14.9
  let droop = droops[k]
  echo "droop from $start V: $&droop mV/us"
  let k = k + 1
  destroy
end
let worst = droops[0]
if abs(droops[1]) > abs(worst)
  let worst = droops[1]
end
if abs(droops[2]) > abs(worst)
  let worst = droops[2]
end
echo "hold_droop_mv_per_us = $&worst"
quit
.endc
.end
