pfdcp: detector, charge pump and the matched nand pair of the line

vsupply vdd 0 {vdd}
vline vreg 0 {vreg}

* reference through the reference buffer, its edges set in the control block
vref ref_src 0 pwl(0 0 2n 0 2.06n {vdd} 4n {vdd} 4.06n 0)
rref ref_src ref_in 100
xrefbuf ref_in ref vdd 0 refbuf
cw_ref ref 0 20f

* window from a copy of the counter's sel driver, set in the control block
vseln seln_src 0 pwl(0 {vdd} 1n {vdd})
rseln seln_src seln 1k
xmps sel seln vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the counter's xps3, 3x the first 3 um for the scaled line's 3x gate load on sel
xmns sel seln 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as the counter's xns3, half the pmos
cw_sel sel 0 4f

* line, running free between windows
* The line runs from its own held control voltage, so the charge of one event does not move the next offset.
vband2 band2_src 0 {vdd}
rband2 band2_src band2 1k
vband1 band1 0 0
vband0 band0 0 0
vlinectrl line_ctrl_src 0 0.825
rlinectrl line_ctrl_src line_ctrl 100k
xline ref sel line_ctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line
.include benches/line_loads.spice
xnext fb tap vdd 0 delay_line_output_loads
cw_ref_pd ref_pd 0 3f
cw_fb_pd fb_pd 0 3f
.ic v(xline.mux)=0

* detector, cleared until the first event
vclear clear_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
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
vpreset preset_src 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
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
set num_threads=1
option klu

* waveforms for tcl/post_pfdcp.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12

let supply = @vsupply[dc]
let half_ref = supply / 2
let half_line = @vline[dc] / 2
set supply = "$&supply"
set half_ref = "$&half_ref"
set half_line = "$&half_line"

* net current over the control range
* Every point of a dc sweep here ends in gmin stepping, about 1 s each, so only the net current is swept.
alter vupdc dc = $supply
alter vdndc dc = $supply
dc vforce 0.45 1.2 0.075
let pump_net = vforce#branch
wrdata pump.txt pump_net

* each switch alone at vcm
alter vdndc dc = 0
dc vforce 0.825 0.825 0.075
let up_only = vforce#branch
alter vupdc dc = 0
alter vdndc dc = $supply
dc vforce 0.825 0.825 0.075
let dn_only = -vforce#branch
let pump_up = dc2.up_only
wrdata pump_vcm.txt pump_up dn_only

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

* free line, its period and the reference's delay to the mux
tran 2p 20n 0 20p
meas tran ref_in_edge when v(ref_in)=$half_ref rise=1 > /dev/null
meas tran ref_mux_edge when v(xline.ref_vreg)=$half_line rise=1 > /dev/null
meas tran fall_first when v(fb)=$half_line fall=1 td=8n > /dev/null
meas tran own_first when v(fb)=$half_line rise=1 td=$&fall_first > /dev/null
meas tran own_fifth when v(fb)=$half_line rise=5 td=$&fall_first > /dev/null
let period = (own_fifth - own_first)/4
let ref_delay = ref_mux_edge - ref_in_edge
let periods = floor(5n/period + 0.5)

* events about 5 ns apart, each a whole number of line periods after the last injected edge
* The own edge follows the last injected edge by that many periods, so the reference edge is set at the
* wanted offset from it: -80 ps for two events, then 10 ps later at every event, to +80 ps. The window opens 150 ps
* after the fb fall ahead of the own edge and closes 480 ps after the own edge.
let own = own_first
let previous_fall = fall_first
set ref_pwl = "0 0"
set sel_pwl = "0 $supply"
let k = 0
while k lt 18
  let offset = -80p
  if k gt 0
    let offset = -80p + 10p*(k - 1)
  end
  let at_mux = own - offset
  let ref_up = at_mux - ref_delay
  let ref_up_end = ref_up + 60p
  let ref_down = ref_up + 2.5n
  let ref_down_end = ref_down + 60p
  let sel_on = own - period/2 + 150p
  let sel_on_end = sel_on + 60p
  let sel_off = own + 480p
  let sel_off_end = sel_off + 60p
  set ref_pwl = "$ref_pwl $&ref_up 0 $&ref_up_end $supply $&ref_down $supply $&ref_down_end 0"
  set sel_pwl = "$sel_pwl $&sel_on $supply $&sel_on_end 0 $&sel_off 0 $&sel_off_end $supply"
  let own = at_mux + periods*period
  let k = k + 1
end
alter @vref[pwl] = [ $ref_pwl ]
alter @vseln[pwl] = [ $sel_pwl ]

* sweep, the first event left out
* A step of 10 ps moves vctrl by only 0.2 mV. The noise that reltol 1e-4 alone left on the steps came from
* long time steps across the detector's edges, so trtol 2 shortens those and the node tolerances stay.
option trtol=2
* the last event's control voltage is read 4.7 ns after its edge
let t_stop = at_mux + 4.8n
set t_stop = "$&t_stop"
tran 2p $t_stop 0 20p
wrdata wave.txt v(xline.ref_vreg) v(fb) v(vctrl) v(up) v(dn) v(vdd) v(vreg)
quit
.endc
.end
