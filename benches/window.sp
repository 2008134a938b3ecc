window bench, the line's window close with its own edge late and at a realign release

.param ff_corner = {vdd > 1.85 ? 1 : 0}
.param ss_corner = {vdd < 1.75 ? 1 : 0}
* bands 5, 7 and 3 at tt, ss and ff at the fitted lock points of N = 31, as the loop runs them
.param band2_level = {ff_corner ? 0 : vdd}
.param band1_level = {(ss_corner + ff_corner) * vdd}
.param band0_level = {vdd}
.param vctrl_level = {ss_corner ? 0.614 : (ff_corner ? 0.888 : 0.914)}

* supplies
vsup vdd 0 {vdd}
vline vreg 0 {vreg}

* static controls through 1 kohm
vb2 b2s 0 {band2_level}
vb1 b1s 0 {band1_level}
vb0 b0s 0 {band0_level}
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
vctl ctls 0 {vctrl_level}
rctl ctls vctrl 1k

* reference through the reference buffer, one pulse for the calibration run
vref refs 0 pwl(0 0 2n 0 2.06n {vdd} 4n {vdd} 4.06n 0)
rref refs ref_in 100
xrefbuf ref_in ref vdd 0 refbuf
cw_ref ref 0 20f

* sel through a copy of the counter's sel driver, low for the calibration run
vseln selns 0 pwl(0 {vdd} 1n {vdd} 1.06n {vdd} 2n {vdd} 2.06n {vdd})
rseln selns seln 1k
xmps sel seln vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as the counter's xps3, 3x the first 3 um for the scaled line's 3x gate load on sel
xmns sel seln 0 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ as the counter's xns3, half the pmos
cw_sel sel 0 4f

* line and its next stages
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line
.include benches/line_loads.spice
xloads fb tap ref_pd fb_pd vdd 0 delay_line_loads

.ic v(xline.mux)=0

.control
set num_threads=1
option method=trap

* free ring and the reference's delay to the mux
tran 2p 12n 0 5p
let vdd_level = v(vdd)[0]
let half_line = v(vreg)[0]/2
let high_line = 0.95*v(vreg)[0]
let half_ref = vdd_level/2
meas tran tin when v(ref_in)=$&half_ref rise=1
meas tran tmux when v(xline.ref_vreg)=$&half_line rise=1
let ref_delay = tmux - tin
meas tran tfall when v(fb)=$&half_line fall=1 td=7n
meas tran town when v(fb)=$&half_line rise=1 td=$&tfall
meas tran tnext when v(fb)=$&half_line fall=1 td=$&town
let period = tnext - tfall
let line_mhz = 1e-6/period
let sel_on = tfall + 120p
let sel_on_end = sel_on + 60p
set vdd_level = "$&vdd_level"
set half_line = "$&half_line"
set high_line = "$&high_line"
set ref_delay = "$&ref_delay"
set tfall = "$&tfall"
set town = "$&town"
set line_mhz = "$&line_mhz"
set sel_on = "$&sel_on"
set sel_on_end = "$&sel_on_end"

* own edge late by 0 to 300 ps, aimed 50 ps later because sel's load moves the edge
* the counter's sel opens 120 ps after the fb fall and closes 1 ns after the own edge, both long before
* and after the line's own close
set margins = ""
set dips = ""
set lates = ""
foreach late 50e-12 150e-12 250e-12 350e-12
  let ref_at = $town - $late - $ref_delay
  let ref_end = ref_at + 60p
  let ref_off = ref_at + 20n
  let ref_off_end = ref_off + 60p
  let sel_off = $town + 1n
  let sel_off_end = sel_off + 60p
  alter @vref[pwl] = [ 0 0 $&ref_at 0 $&ref_end $vdd_level $&ref_off $vdd_level $&ref_off_end 0 ]
  alter @vseln[pwl] = [ 0 $vdd_level $sel_on $vdd_level $sel_on_end 0 $&sel_off 0 $&sel_off_end $vdd_level ]
  tran 2p 14n 0 5p
  meas tran tref when v(xline.ref_vreg)=$half_line rise=1 td=$tfall
  meas tran tfb when v(fb)=$half_line rise=1 td=$tfall
  meas tran trelease when v(xline.selm)=$half_line fall=1 td=$tfall
  meas tran tfbfall when v(fb)=$half_line fall=1 td=$&tfb
  meas tran thigh when v(xline.mux)=$high_line rise=1 td=$tfall
  let from = thigh
  if tfb > thigh
    let from = tfb
  end
  meas tran vlow min v(xline.mux) from=$&from to=$&tfbfall
  let late_now = 1e12*(tfb - tref)
  let margin_now = 1e12*(tfbfall - trelease)
  let dip_now = 100*vlow/v(vreg)[0]
  echo "own edge $&late_now ps late: release $&margin_now ps before the fb fall, mux at least $&dip_now % of vreg"
  set lates = "$lates $&late_now"
  set margins = "$margins $&margin_now"
  set dips = "$dips $&dip_now"
  destroy
end

* realign release, the ring held low for 1 ns before the reference edge
* The dips are taken from where the mux first reaches 95 % of vreg, so a slow rise is not read as a dip.
let ref_at = $town + 1n - $ref_delay
let ref_end = ref_at + 60p
let ref_off = ref_at + 20n
let ref_off_end = ref_off + 60p
let sel_off = ref_at + 2n
let sel_off_end = sel_off + 60p
alter @vref[pwl] = [ 0 0 $&ref_at 0 $&ref_end $vdd_level $&ref_off $vdd_level $&ref_off_end 0 ]
alter @vseln[pwl] = [ 0 $vdd_level $sel_on $vdd_level $sel_on_end 0 $&sel_off 0 $&sel_off_end $vdd_level ]
tran 2p 16n 0 5p
meas tran tref when v(xline.ref_vreg)=$half_line rise=1 td=$tfall
meas tran trelease when v(xline.selm)=$half_line fall=1 td=$&tref
meas tran tfbfall when v(fb)=$half_line fall=1 td=$&tref
meas tran thigh when v(xline.mux)=$high_line rise=1 td=$&tref
meas tran vlow min v(xline.mux) from=$&thigh to=$&tfbfall
let realign_margin_ps = 1e12*(tfbfall - trelease)
let realign_dip_pct = 100*vlow/v(vreg)[0]

compose margins values $margins
compose dips values $dips
compose lates values $lates
let line_mhz = $line_mhz
let release_margin_ps = vecmin(margins)
let close_dip_pct = vecmin(dips)
let dip_pct = close_dip_pct
if realign_dip_pct < dip_pct
  let dip_pct = realign_dip_pct
end
let latest_ps = vecmax(lates)
echo "line_mhz = $&line_mhz"
echo "latest_own_edge_ps = $&latest_ps"
echo "release_margin_ps = $&release_margin_ps"
echo "realign_margin_ps = $&realign_margin_ps"
echo "close_dip_pct = $&close_dip_pct"
echo "realign_dip_pct = $&realign_dip_pct"
echo "dip_pct = $&dip_pct"
quit
.endc
.end
