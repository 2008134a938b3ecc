divider bench, prescaler and counter at 1.0 ghz, the reference stuck low after one realign

.param per=1n
.param edge=60p

* supplies, the divider alone on vdiv
vdiv vddiv 0 {vdd}
vsup vdd 0 {vdd}
vline vline 0 {vreg}

* line stand-in, tap and fb buffers in the 1.6 v domain
vclk src 0 pulse(0 {vreg} 0.5n {edge} {edge} {per/2-edge} {per})
rclk src lin 200
xpl1 lb lin vline vline sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl1 lb lin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 fb lb vline vline sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2 fb lb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl3 tap lb vline vline sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl3 tap lb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* logic levels through 1 kohm, realign released by one ref pulse at 3 ns
.param c1code=0 c0code=0
vc1 c1s 0 {c1code*vdd}
vc0 c0s 0 {c0code*vdd}
rc1 c1s c1 1k
rc0 c0s c0 1k
vinj injs 0 pwl(0 0 0.5n 0 0.6n {vdd})
rinj injs inj_en 1k
vrea reas 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)
rrea reas realign 1k
vref refs 0 pwl(0 0 3n 0 3.06n {vdd} 5n {vdd} 5.06n 0)
rref refs ref 200

* divider under test
xpre tap mc hold pout vddiv 0 prescaler
xcnt pout c1 c0 inj_en realign ref tap mc sel timeout clk_div hold vddiv 0 counter

* sel load, the real delay line running on its own at mid control
vctl vctl 0 0.8
xline ref sel vctl 0 0 0 line_fb line_tap line_ref_pd line_fb_pd vline 0 delay_line
cline_tap line_tap 0 10f
cw_sel sel 0 4f
cw_fb fb 0 4f
cw_tap tap 0 8f

* timeout load, input-sized stand-ins for the detector clear nor and the pump hold inverter
xpt1 tl1 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnt1 tl1 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpt2 tl2 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnt2 tl2 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_timeout timeout 0 5f

* clk_div load, a stand-in for one logic clock buffer input
xpq1 ql clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1 ql clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* the counter's realign timer starts at its idle levels, since its xhigh_po resistors otherwise admit a solution at megavolts
.ic v(xcnt.r1)={vdd} v(xcnt.r2)=0 v(xcnt.r3)={vdd} v(xcnt.r4)=0 v(xcnt.rc)=0
* the line's mux starts low, as in the other benches that run the line: without it no operating point of the
* scaled line converged, and the pseudo-transient start ran over 25 minutes at tt and ss
.ic v(xline.mux)=0

.control
set num_threads=1
option method=trap

* fb rising edges between the fb falls that open the first two windows after the realign
* Each run is paused 1 ns after the third sel rise, at 58.4 ns plus 2 ns a step of C at every
* corner, and is repeated in full where that rise is missing. ngspice may log the pause as a
* convergence failure, but the points before it are those of a full run. The C = 7 run stops
* the line stand-in after the fb fall that opens the second window, as the mux holds a ring
* whose reference is missing, and runs on to 80 ns for the timeout below.
let line_period = 1n
let ncount = vector(4)
let clk_div_at = vector(4)
let pulse_at = vector(4)
let sample_after = vector(4)
let clear_after = vector(4)
let ripple_start = vector(4)
let ripple_end = vector(4)
let sel_delay = vector(4)
let k = 0
while k lt 4
  if k eq 0
    alterparam c1code=0
    alterparam c0code=0
  end
  if k eq 1
    alterparam c1code=0
    alterparam c0code=1
  end
  if k eq 2
    alterparam c1code=1
    alterparam c0code=0
  end
  if k eq 3
    alterparam c1code=1
    alterparam c0code=1
  end
  reset
  let tend = 59.5n + 2n*k
  if k eq 3
    let vline_level = @vclk[pulse][1]
    alter @vclk[pulse] = [ 0 $&vline_level 0.5n 60p 60p 0.44n 1n 64 ]
    let tend = 80n
  end
  stop when time > $&tend
  tran 50p 80n
  delete all
  let above = v(sel) gt 0.9
  let last = length(above) - 1
  if mean((above[1,last] - above[0,last-1]) gt 0)*last lt 2.5
    destroy
    tran 50p 80n
  end
  meas tran tsel1 when v(sel)=0.9 rise=2
  meas tran tsel2 when v(sel)=0.9 rise=3
  let from1 = tsel1 - 0.9n
  let from2 = tsel2 - 0.9n
  meas tran tfall1 when v(fb)=0.8 fall=1 td=$&from1
  meas tran tfall2 when v(fb)=0.8 fall=1 td=$&from2
  let high = v(fb) gt 0.8
  let last = length(high) - 1
  let rising = high[1,last] - high[0,last-1]
  let later = time[1,last]
  let inside = (later gt tfall1) * (later le tfall2)
  let counted = rising * (rising gt 0) * inside
  let ncount[k] = mean(counted)*length(counted)
  let sel_delay[k] = (tsel1 - tfall1)*1e12

  * the cycle after the first window, with the line running through the wrap
  meas tran tedge when v(fb)=0.8 rise=1 td=$&tsel1
  meas tran tdiv when v(clk_div)=0.9 rise=1 td=$&tsel1
  meas tran tpulse when v(timeout)=0.9 rise=1 td=$&tsel1
  let clk_div_at[k] = (tdiv - tsel1)/line_period
  let pulse_at[k] = (tpulse - tsel1)/line_period
  let sample_after[k] = (tdiv - tedge)/line_period
  let clear_after[k] = (tpulse - tdiv)/line_period

  * the wrap passes 110 one toggle after the clock edge, so the count 6 decode needs clkb low
  * from before o0 rises until after p1 falls
  meas tran tclock when v(xcnt.clkb)=0.9 fall=1 td=$&tsel1
  meas tran tclock_end when v(xcnt.clkb)=0.9 rise=1 td=$&tclock
  meas tran tbit0 when v(xcnt.o0)=0.9 rise=1 td=$&tsel1
  meas tran tbit1 when v(xcnt.p1)=0.9 fall=1 td=$&tsel1
  let ripple_start[k] = (tbit0 - tclock)*1e12
  let ripple_end[k] = (tclock_end - tbit1)*1e12
  let k = k + 1
end
let n_c4 = ncount[0]
let n_c5 = ncount[1]
let n_c6 = ncount[2]
let n_c7 = ncount[3]
echo "n_c4 = $&n_c4"
echo "n_c5 = $&n_c5"
echo "n_c6 = $&n_c6"
echo "n_c7 = $&n_c7"

* window opening and positions after sel in periods of the 1.0 ghz line, worst over C
let sel_delay_ps = vecmax(sel_delay)
echo "sel_delay_ps = $&sel_delay_ps"
let clk_div_periods = vecmin(clk_div_at)
let pulse_periods = vecmin(pulse_at)
let sample_periods = vecmin(sample_after)
let clear_periods = vecmin(clear_after)
let ripple_start_ps = vecmin(ripple_start)
let ripple_end_ps = vecmin(ripple_end)
echo "clk_div_periods = $&clk_div_periods"
echo "pulse_periods = $&pulse_periods"
echo "sample_periods = $&sample_periods"
echo "clear_periods = $&clear_periods"
echo "ripple_start_ps = $&ripple_start_ps"
echo "ripple_end_ps = $&ripple_end_ps"

* missed-edge timeout, c = 7, from the second window of the run above
* The line is held by the mux while it waits for the reference, so no fb edge comes until the timeout.
* The replica delay is a fixed time, so it is also given in periods of the 775 mhz line.
meas tran tout when v(timeout)=0.9 rise=1 td=$&tsel2
let timeout_ns = (tout - tsel2)*1e9
let timeout_periods = timeout_ns*0.775
echo "timeout_ns = $&timeout_ns"
echo "timeout_periods = $&timeout_periods"

* power at 775 mhz over one counter cycle, c = 7, paused 1 ns after the fourth sel rise
alterparam per=1.2903n
reset
let tend = 124n
stop when time > $&tend
tran 50p 135n
delete all
let above = v(sel) gt 0.9
let last = length(above) - 1
if mean((above[1,last] - above[0,last-1]) gt 0)*last lt 3.5
  destroy
  tran 50p 135n
end
meas tran ta when v(sel)=0.9 rise=3
meas tran tb when v(sel)=0.9 rise=4
meas tran idiv avg i(vdiv) from=ta to=tb
meas tran vsupply avg v(vddiv) from=ta to=tb
let power_uw = -idiv*vsupply*1e6
echo "power_uw = $&power_uw"
quit
.endc
.end
