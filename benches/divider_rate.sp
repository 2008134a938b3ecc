divider rate bench, prescaler and counter at 700 mhz with c = 4, 775 mhz with c = 7 and 350 mhz with c = 4

.param per=1.4286n
.param edge=50p
.param c1code=0 c0code=0

* supplies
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

* 25 mhz reference through the reference buffer, logic pins through 2 kohm
vref refs 0 pulse(0 {vdd} 7n 0.5n 0.5n 19.5n 40n)
rref refs ref_in 1k
xrefbuf ref_in ref vdd 0 refbuf
vc1 c1s 0 {c1code*vdd}
vc0 c0s 0 {c0code*vdd}
rc1 c1s c1 2k
rc0 c0s c0 2k
rinj 0 inj_en 2k
rrea 0 realign 2k

* divider under test
xpre tap mc hold pout vdd 0 prescaler
xcnt pout c1 c0 inj_en realign ref tap mc sel timeout clk_div hold vdd 0 counter

* loads and wires of the top level
csel_gates sel 0 20f
cw_sel sel 0 4f
cw_fb fb 0 4f
cw_tap tap 0 8f
cw_ref ref 0 20f
cw_timeout timeout 0 5f
cw_hold hold 0 4f
xpt1 tl1 timeout vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnt1 tl1 timeout 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpq1 ql clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1 ql clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

* the realign timer starts at its idle levels, since its xhigh_po resistors otherwise admit a solution at megavolts
.ic v(xcnt.r1)={vdd} v(xcnt.r2)=0 v(xcnt.r3)={vdd} v(xcnt.r4)=0 v(xcnt.rc)=0

.control
set num_threads=1
option method=trap

* tap rising edges between successive clk_div rises, over the 2nd to the 6th rise
* the 350 mhz case runs at half the lowest lock rate, so the counter's clock phases are twice as long as in lock
let nmin = vector(3)
let nmax = vector(3)
let k = 0
while k lt 3
  if k eq 0
    alterparam per=1.4286n
    alterparam c1code=0
    alterparam c0code=0
    let tend = 260n
  end
  if k eq 1
    alterparam per=1.2903n
    alterparam c1code=1
    alterparam c0code=1
    let tend = 270n
  end
  if k eq 2
    alterparam per=2.8571n
    alterparam c1code=0
    alterparam c0code=0
    let tend = 520n
  end
  reset
  tran 20p $&tend
  let high = v(tap) gt 0.8
  let last = length(high) - 1
  let rising = high[1,last] - high[0,last-1]
  let later = time[1,last]
  let lowest = 1000
  let highest = 0
  let j = 2
  while j lt 6
    let jnext = j + 1
    meas tran ta when v(clk_div)=0.9 rise=$&j
    meas tran tb when v(clk_div)=0.9 rise=$&jnext
    let inside = (later gt ta) * (later le tb)
    let counted = rising * (rising gt 0) * inside
    let n = mean(counted)*length(counted)
    if n lt lowest
      let lowest = n
    end
    if n gt highest
      let highest = n
    end
    let j = j + 1
  end
  let nmin[k] = lowest
  let nmax[k] = highest
  let k = k + 1
end
let n_700_c4_min = nmin[0]
let n_700_c4_max = nmax[0]
let n_775_c7_min = nmin[1]
let n_775_c7_max = nmax[1]
let n_350_c4_min = nmin[2]
let n_350_c4_max = nmax[2]
echo "n_700_c4_min = $&n_700_c4_min"
echo "n_700_c4_max = $&n_700_c4_max"
echo "n_775_c7_min = $&n_775_c7_min"
echo "n_775_c7_max = $&n_775_c7_max"
echo "n_350_c4_min = $&n_350_c4_min"
echo "n_350_c4_max = $&n_350_c4_max"
quit
.endc
.end
