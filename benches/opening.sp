opening bench, the window opened by the counter at the line's lock point, the reference from early to 300 ps late

* supplies
vsup vdd 0 {vdd}
vline vreg 0 {vreg}

* band 7 and the control level where the whole deck held N = 31 at ss, 1.71 V and -40 C
vb2 b2s 0 {vdd}
vb1 b1s 0 {vdd}
vb0 b0s 0 {vdd}
rb2 b2s band2 1k
rb1 b1s band1 1k
rb0 b0s band0 1k
vctl ctls 0 0.917
rctl ctls vctrl 1k

* logic pins through 2 kohm with 100 ps edges, c1 c0 = 11
vc1 c1s 0 {vdd}
vc0 c0s 0 {vdd}
rc1 c1s c1 2k
rc0 c0s c0 2k
vinj injs 0 pwl(0 0 0.5n 0 0.6n {vdd})
rinj injs inj_en 2k
vrea reas 0 pwl(0 0 1n 0 1.1n {vdd} 24n {vdd} 24.1n 0)
rrea reas realign 2k

* reference, 0.5 ns edges through 1 kohm; its first edge releases the realign, the second is moved by each case
vref refs 0 pwl(0 0 3n 0 3.5n {vdd} 23n {vdd} 23.5n 0 60n 0 60.5n {vdd})
rref refs ref_in 1k

* blocks as at the top level
xrefbuf ref_in ref vdd 0 refbuf
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line
xprescaler tap mc hold prescaled vdd 0 prescaler
xcounter prescaled c1 c0 inj_en realign ref tap mc sel timeout clk_div hold vdd 0 counter
cw_ref ref 0 20f
cw_sel sel 0 4f
cw_fb fb 0 4f
cw_tap tap 0 8f
cw_ref_pd ref_pd 0 3f
cw_fb_pd fb_pd 0 3f
cw_timeout timeout 0 5f
cw_hold hold 0 4f

* next stages: clock switch input on fb, detector inputs, detector clear and pump hold on timeout, a logic clock buffer on clk_div
xpsw1 sw1 fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsw1 sw1 fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprd rd ref_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnrd rd ref_pd 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpfd fd fb_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnfd fd fb_pd 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpt1 tl1 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnt1 tl1 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt2 tl2 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnt2 tl2 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpq1 ql clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1 ql clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* operating point with the ring held and the counter's timers idle, as in the loop deck
.ic v(xline.mux)=0 v(xprescaler.ya)={vdd} v(xprescaler.yb)=0
.ic v(xcounter.r1)={vdd} v(xcounter.r2)=0 v(xcounter.r3)={vdd} v(xcounter.r4)=0 v(xcounter.rc)=0
.ic v(xcounter.seenb)={vdd} v(xcounter.seen)=0
.options rshunt=1e11

.control
set num_threads=1
option method=trap

* calibration, the second reference edge kept away from the window
tran 2p 47n 0 5p
let vdd_level = v(vdd)[0]
let half_vdd = vdd_level/2
let half_line = v(vreg)[0]/2
meas tran tin0 when v(ref_in)=$&half_vdd rise=1
meas tran tref0 when v(xline.ref_vreg)=$&half_line rise=1
meas tran tmux0 when v(xline.mux)=$&half_line rise=1 td=$&tref0
meas tran tsel when v(sel)=$&half_vdd rise=1 td=30n
let from = tsel - 700p
meas tran tfall when v(fb)=$&half_line fall=1 td=$&from
let from = tfall - 1.6n
meas tran tprev when v(fb)=$&half_line fall=1 td=$&from
meas tran town when v(fb)=$&half_line rise=1 td=$&tfall
meas tran tset when v(xline.selb)=$&half_line fall=1 td=$&tsel
let ref_delay = tref0 - tin0
let mux_delay = tmux0 - tref0
let line_mhz = 1e-6/(tfall - tprev)
let sel_after_fall_ps = 1e12*(tsel - tfall)
let sel_lead_ps = 1e12*(town - tsel)
let set_lead_ps = 1e12*(town - tset)
echo "line_mhz = $&line_mhz"
echo "sel_after_fall_ps = $&sel_after_fall_ps"
echo "sel_lead_ps = $&sel_lead_ps"
echo "set_lead_ps = $&set_lead_ps"
echo "reference to mux output at the realign release: $&mux_delay s"
set vdd_level = "$&vdd_level"
set half_line = "$&half_line"
set tfall = "$&tfall"
set town = "$&town"
set tsel = "$&tsel"
set ref_delay = "$&ref_delay"
set mux_delay = "$&mux_delay"

* The reference reaches the mux from 300 ps after to 300 ps before the ring's own edge. The mux output
* follows whichever edge it takes by about the same gate delay, so an edge taken from the ring lands
* nearer the own edge's time than the reference's. Up to 100 ps before the own edge the mux must take
* the reference. Taken 200 or 300 ps before it, the reference would cut the fb high phase to about
* 445 and 345 ps, against the 500 ps a slow capture keeps, so there the cases are judged on the
* shortest fb phase around the window only.
set missed_list = ""
set lag_list = ""
set phase_list = ""
foreach late -300e-12 -100e-12 100e-12 200e-12 300e-12
  let ref_at = $town - $late - $ref_delay - 250p
  let ref_top = ref_at + 500p
  alter @vref[pwl] = [ 0 0 3n 0 3.5n $vdd_level 23n $vdd_level 23.5n 0 $&ref_at 0 $&ref_top $vdd_level ]
  tran 2p 47n 0 5p
  meas tran tref when v(xline.ref_vreg)=$half_line rise=1 td=$tfall
  meas tran tmux when v(xline.mux)=$half_line rise=1 td=$tfall
  let late_now = 1e12*($town - tref)
  let lag_now = 1e12*(tmux - tref - $mux_delay)
  meas tran tup when v(fb)=$half_line rise=1 td=$tfall
  meas tran tdown when v(fb)=$half_line fall=1 td=$&tup
  let phase_now = 1e12*min(tup - $tfall, tdown - tup)
  let missed_now = 0
  if $late < 150e-12
    if abs(lag_now) > abs(late_now)/2
      let missed_now = 1
    end
  end
  let sel_to_ref = 1e12*(tref - $tsel)
  echo "own edge $&late_now ps late, reference $&sel_to_ref ps after sel: mux output $&lag_now ps from the reference's timing, missed $&missed_now, shortest fb phase $&phase_now ps"
  set missed_list = "$missed_list $&missed_now"
  set phase_list = "$phase_list $&phase_now"
  let lag_size = abs(lag_now)
  set lag_list = "$lag_list $&lag_size"
  destroy
end
compose misses values $missed_list
compose lags values $lag_list
let missed = mean(misses)*length(misses)
let lag_max_ps = vecmax(lags)
compose phases values $phase_list
let min_phase_ps = vecmin(phases)
echo "missed = $&missed"
echo "lag_max_ps = $&lag_max_ps"
echo "min_phase_ps = $&min_phase_ps"
quit
.endc
.end
