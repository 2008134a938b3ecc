pfdcp: detector, charge pump and the matched nand pair of the line

* fb input of the counter, the same gates as its level restore and window clock
.subckt counter_fb_input fb vdd vss
xmp1 restore fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1 restore fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmp2 clock fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn2 clock fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
c1 restore vss 2f
c2 clock vss 2f
.ends counter_fb_input

vsupply vdd 0 {vdd}
vline vreg 0 {vreg}

* reference, low phase shortened by 5 ps every cycle
* ref falls with x and rises with y, whose period is 5 ps shorter. The line turns the fall into the rise of fb,
* so fb arrives 5 ps later against the next rise of ref at every event.
vx x_src 0 pulse({vdd} 0 4n 80p 80p 2.84n 5n)
rx x_src x 1k
vy y_src 0 pulse({vdd} 0 3n 80p 80p 2.42n 5n)
ry y_src y 1k
xor x y 0 0 vdd vdd ref_in sky130_fd_sc_hd__or2_1
xrefbuf ref_in ref vdd 0 refbuf
cw_ref ref 0 20f

* line with the window held open
* The line runs from its own held control voltage, so the charge of one event does not move the next offset.
vsel sel_src 0 {vdd}
rsel sel_src sel 1k
vband2 band2_src 0 {vdd}
rband2 band2_src band2 1k
vband1 band1 0 0
vband0 band0 0 0
vlinectrl line_ctrl_src 0 0.825
rlinectrl line_ctrl_src line_ctrl 100k
xline ref sel line_ctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line
cw_ref_pd ref_pd 0 3f
cw_fb_pd fb_pd 0 3f
cw_fb fb 0 4f
cw_tap tap 0 8f

* counter, prescaler and switch inputs
xcounterin fb vdd 0 counter_fb_input
xprescalerin tap 0 0 vdd vdd prescaler_in sky130_fd_sc_hd__inv_1
xswitchin tap 0 0 vdd vdd switch_in sky130_fd_sc_hd__inv_1

* detector, cleared until the first event
vclear clear_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rclear clear_src clear 1k
cw_clear clear 0 5f
xpfd ref_pd fb_pd clear up dn phase_ok vdd 0 pfd
xlogicin phase_ok 0 0 vdd vdd logic_in sky130_fd_sc_hd__inv_1

* pump, preset to vcm until the first event
ibias vdd ibias 10u
vcm vcm_src 0 0.825
rcm vcm_src vcm 10k
ven en_src 0 {vdd}
ren en_src en 1k
vhold hold 0 0
vfll fll 0 0
vpreset preset_src 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
rpreset preset_src preset 1k
xpump up dn fll fll en hold preset vcm ibias vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
cw_vctrl vctrl 0 5f
xlinein 0 vctrl 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the line's control input in its place, same gate

* second pump with vctrl forced, for its currents
ibiasdc vdd ibiasdc 10u
vupdc updc 0 0
vdndc dndc 0 0
vfupdc fupdc 0 0
vfdndc fdndc 0 0
vholddc holddc 0 0
vforce vforced 0 0.825
xpumpdc updc dndc fupdc fdndc en holddc 0 vcm ibiasdc vforced vdd 0 charge_pump

* In one mismatch sample the operating point search left the filtered pump bias floating and drove the
* 500 kohm filter resistor's model out of range. Starting that node near its value avoids it.
.nodeset v(xpump.pbias_slow)=1.05 v(xpumpdc.pbias_slow)=1.05

.control
* waveforms for tcl/post_pfdcp.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12

* currents over the control range
dc vforce 0.45 1.2 0.075
let supply = v(vdd)[0]
let half_ref = supply / 2
let half_line = v(vreg)[0] / 2
set supply = "$&supply"
set half_ref = "$&half_ref"
set half_line = "$&half_line"
alter vupdc dc = $supply
alter vdndc dc = $supply
dc vforce 0.45 1.2 0.075
let net = vforce#branch
alter vdndc dc = 0
dc vforce 0.45 1.2 0.075
let up_only = vforce#branch
alter vupdc dc = 0
alter vdndc dc = $supply
dc vforce 0.45 1.2 0.075
let dn_only = -vforce#branch
let pump_net = dc2.net
let pump_up = dc3.up_only
wrdata pump.txt pump_net pump_up dn_only

* trickle with hold high, as in the frequency lock
alter vupdc dc = 0
alter vdndc dc = 0
alter vholddc dc = $supply
alter vfupdc dc = $supply
op
let trickle_up_ua = 1e6 * vforce#branch
echo "trickle_up_ua = $&trickle_up_ua"
alter vfupdc dc = 0
alter vfdndc dc = $supply
op
let trickle_dn_ua = -1e6 * vforce#branch
echo "trickle_dn_ua = $&trickle_dn_ua"
alter vfdndc dc = 0
alter vholddc dc = 0

* the third event at a fixed low phase sets the vernier start to -100 ps
* Offsets are taken from ref as it enters the mux nand gates (xline.ref_vreg), because the line's
* reference buffer adds a fixed latency that is no phase error. The measures write to /dev/null, so that only
* the figures are printed.
tran 2p 17n 0 20p
meas tran ref_third when v(xline.ref_vreg)=$half_line rise=3 > /dev/null
meas tran fb_third when v(fb)=$half_line rise=3 > /dev/null
let width = 2.42n + (fb_third - ref_third) + 110p
set width = "$&width"
alter @vy[pulse] = [ $supply 0 3n 80p 80p $width 4.995n ]

* sweep, one event every 5 ns, the first two left out
* A step of 5 ps moves vctrl by only 0.25 mV, so the sweep runs at reltol 1e-5. At 1e-4 the steps carried
* about 0.15 mV of numerical noise.
option reltol=1e-5
tran 2p 182n 0 20p
wrdata wave.txt v(xline.ref_vreg) v(fb) v(vctrl) v(up) v(dn) v(vdd) v(vreg)
quit
.endc
.end
