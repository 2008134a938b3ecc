* bands near 775 mhz (n = 31) and 700 mhz (n = 28), picked from the corner supply
* At ss band 6 ran only 759 mhz at 1.04 v in its first count cycle, so n = 31 takes band 7 there.
* The control presets are set in the control block from the corner's own lock points.
.param ff_corner = {vdd > 1.85 ? 1 : 0}
.param ss_corner = {vdd < 1.75 ? 1 : 0}
.param band_n31 = {ss_corner ? 7 : (ff_corner ? 3 : 5)}
.param band_n28 = {band_n31 - 1}
.param n28_case = 0
.param band_code = {n28_case ? band_n28 : band_n31}
.param band2_level = {floor(band_code/4) * vdd}
.param band1_level = {(floor(band_code/2) - 2*floor(band_code/4)) * vdd}
.param band0_level = {(band_code - 2*floor(band_code/2)) * vdd}
.param vctrl_start = 0.8
.param inj_level = 1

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
vc1 c1s 0 {n28_case ? 0 : vdd}
rc1 c1s c1 1k
vc0 c0s 0 {n28_case ? 0 : vdd}
rc0 c0s c0 1k
vinj injs 0 {inj_level * vdd}
rinj injs inj_en 1k
ven ens 0 {vdd}
ren ens en 1k
vpre pres 0 0
rpre pres preset 1k
vfll flls 0 0
rfll flls fll 1k

* realign from 0.5 ns, released by the first reference edge at 10 ns
vrea reas 0 pwl(0 0 0.5n 0 0.6n {vdd} 30n {vdd} 30.1n 0)
rrea reas realign 1k

* reference
* three edges in lock, stuck high from 130 to 200 ns, stuck low to 290 ns, then edges 45 ns apart so that each comes 5 ns later in the line cycle than the one before
vref refs 0 pwl(0 0
+ 9.94n 0 10n {vdd} 29.94n {vdd} 30n 0
+ 49.94n 0 50n {vdd} 69.94n {vdd} 70n 0
+ 89.94n 0 90n {vdd} 109.94n {vdd} 110n 0
+ 129.94n 0 130n {vdd} 199.94n {vdd} 200n 0
+ 289.94n 0 290n {vdd} 309.94n {vdd} 310n 0
+ 334.94n 0 335n {vdd} 354.94n {vdd} 355n 0
+ 379.94n 0 380n {vdd} 399.94n {vdd} 400n 0
+ 424.94n 0 425n {vdd} 444.94n {vdd} 445n 0
+ 469.94n 0 470n {vdd} 489.94n {vdd} 490n 0
+ 514.94n 0 515n {vdd} 534.94n {vdd} 535n 0
+ 559.94n 0 560n {vdd} 579.94n {vdd} 580n 0
+ 604.94n 0 605n {vdd} 624.94n {vdd} 625n 0)
rref refs ref_in 100

* blocks
xrefbuf ref_in ref vdd 0 refbuf
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line
xprescaler tap mc hold prescaled vdd 0 prescaler
xcounter prescaled c1 c0 inj_en realign ref tap mc sel timeout clk_div hold vdd 0 counter
xpfd ref_pd fb_pd timeout up dn phase_ok vdd 0 pfd
xpump up dn fll fll en timeout preset vcm ibias vctrl vdd 0 charge_pump
xcap vctrl 0 loop_cap
xswitch ref fb 0 0 switched vdd 0 clock_switch

* bias and preset level
ibias vdd ibias 10u
vcm vcm_src 0 0.8
rcm vcm_src vcm 80k

* wiring, as at the top level
cw_ref ref 0 20f
cw_sel sel 0 4f
cw_fb fb 0 4f
cw_tap tap 0 8f
cw_ref_pd ref_pd 0 3f
cw_fb_pd fb_pd 0 3f
cw_vctrl vctrl 0 5f
cw_timeout timeout 0 5f

* logic loads, input-sized stand-ins for one clock buffer and one flop input
xpq1 ql clk_div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnq1 ql clk_div 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpk1 kl phase_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnk1 kl phase_ok 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout switched 0 10f

* the line starts held, so every clock sits at a rail
* the prescaler's precharge nodes float while its clock is high, and at ss the operating point fails without a start value for them
.ic v(xline.mux)=0 v(xprescaler.ya)={vdd} v(xprescaler.yb)=0 v(vctrl)={vctrl_start}
* the counter's timer chains start at their idle levels, since their xhigh_po resistors otherwise admit a solution at
* megavolts; one such solution at ss put the replica's first inverter at -40 v, so seld rose early and left dn on
.ic v(xcounter.r1)={vdd} v(xcounter.r2)=0 v(xcounter.r3)={vdd} v(xcounter.r4)=0 v(xcounter.rc)=0
.ic v(xcounter.y1)={vdd} v(xcounter.y2)=0 v(xcounter.y3)={vdd} v(xcounter.y4)=0 v(xcounter.y5)={vdd} v(xcounter.seld)=0
* The detector's flops start in reset. Left to the operating point, some cases started with DN high for
* 1.4 ns, which took 33 mV off the 1.67 pF loop capacitor and the line 2.6 % from its preset.
.ic v(xpfd.reset_b)=0

* The rows judge phases of 500 ps and gaps of ns. A 200 ns run at tt took 43147 iterations at
* reltol 1e-3 against 48257 at the header's 1e-4, and the loop decks run at 1e-3 too.
.options reltol=1e-3

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
option numdgt=12
* Every step sits at this limit, so it sets the run time. At 40 ps the ss and ff figures moved with the step
* (the reference lands within 100 ps of the ring's own edge there), so the cases keep 20 ps.
set step = 20p

* cases of each bench: name, band (0 for n = 31, 1 for n = 28), line frequency and length
* The lock and 3 % cases run through the loss and the return. The 0.3 % slow cases and the fast edge of the
* frequency lock's hand-over (3.1 %) are judged on their first captures, which come at 50 and 90 ns.
if fast_cases = 0
  set names = ( lock slow slow03 slow03_28 )
  set files = ( wave.txt wave_slow.txt wave_slow03.txt wave_slow03_28.txt )
  compose case_band values 0 0 0 1
  compose targets values 775e6 763.375e6 772.675e6 697.9e6
else
  set names = ( fast fast28 edge edge28 )
  set files = ( wave_fast.txt wave_fast28.txt wave_edge.txt wave_edge28.txt )
  compose case_band values 0 1 0 1
  compose targets values 798.25e6 721e6 799.025e6 721.7e6
end
* each case runs one pump delay of the post past its length, so a timeout at its end can be judged
compose lengths values 661e-9 661e-9 101e-9 101e-9

* free runs and presets, also written for tcl/post_refloss.tcl to check
* Each free run is the first count cycle of a case, cut before the reference acts at 50 ns, and reads the same
* 20 periods from 12 ns that the post judges each case on, because the period ripples within a count cycle.
* The first runs at the middle level. A Newton step at 0.3 of the frequency a volt, under the line's 0.31 to
* 0.44 near its lock points, aims the second at the near end of the band's targets, at least 3 % away, so it
* lands there or beyond. A secant through both puts the third 0.17 of the targets' span inside their other end,
* which keeps every target close to two runs (a single target gets a run at its own level). Each preset is the
* secant through the two runs that bracket its target, corrected by two Newton steps on the parabola through
* the three runs, because the line's curvature moved a linear preset by as much as the offset tested. The
* parabola's error grows with the distance to the runs: with runs 1.3 % and 0.8 % beyond the targets, the
* lock case at ss ran 0.031 % slow.
set presetfile = refloss_presets.txt
echo "* free runs and presets" > $presetfile
compose run_level values 0 0 0 0 0 0
compose run_freq values 0 0 0 0 0 0
compose band_runs values 0 0
foreach band_case 0 1
  let count = 0
  let lowest = 1e12
  let highest = 0
  let i = 0
  while i lt 4
    if case_band[i] = $band_case
      let count = count + 1
      if targets[i] < lowest
        let lowest = targets[i]
      end
      if targets[i] > highest
        let highest = targets[i]
      end
    end
    let i = i + 1
  end
  if count > 0
    let middle = (lowest + highest)/2
    let span = highest - lowest
    alterparam n28_case = $band_case
    foreach k 0 1 2
      let r = 3*$band_case + $k
      if $k = 0
        let level = 0.85
      end
      if $k = 1
        let aim = lowest
        let step_sign = 1
        if run_freq[r - 1] > middle
          let aim = highest
          let step_sign = -1
        end
        if abs(aim - run_freq[r - 1]) < 0.03*run_freq[r - 1]
          let aim = run_freq[r - 1]*(1 + 0.03*step_sign)
        end
        let level = run_level[r - 1] + (aim - run_freq[r - 1])/(0.3*run_freq[r - 1])
      end
      if $k = 2
        let aim = lowest + 0.17*span
        if run_freq[r - 1] < middle
          let aim = highest - 0.17*span
        end
        let level = run_level[r - 1] + (aim - run_freq[r - 1])*(run_level[r - 1] - run_level[r - 2])/(run_freq[r - 1] - run_freq[r - 2])
      end
      if level < 0.3
        echo "error: free run of band $band_case at $&level V, below the line's control range"
        quit 1
      end
      if level > 1.6
        echo "error: free run of band $band_case at $&level V, above the line's control range"
        quit 1
      end
      alterparam vctrl_start = $&level
      reset
      tran $step 48.5n

      * A failed measure keeps the value it finds, so a line too slow for its 21 rises reads as zero.
      let period = 0
      meas tran period trig v(fb) val=0.8 td=12n rise=1 targ v(fb) val=0.8 td=12n rise=21
      if period <= 0
        echo "error: free run of band $band_case at $&level V has fewer than 21 fb rises from 12 to 48.5 ns"
        quit 1
      end
      let run_level[r] = level
      let frequency = 20/period
      let run_freq[r] = frequency
      echo "run $band_case $&level $&frequency" >> $presetfile
      destroy
    end
    let band_runs[$band_case] = 3
  end
end
echo "free_run_levels_v: $&run_level"
echo "free_run_mhz: $&run_freq"

* control presets
compose presets values 0 0 0 0
let i = 0
while i lt 4
  let r = 3*case_band[i]
  let target = targets[i]
  if band_runs[case_band[i]] < 3
    echo "error: no free runs in the band of case $&i"
    quit 1
  end

  * bracketing pair, else the two nearest
  let below = -1
  let above = -1
  let k = r
  while k lt r + 3
    if run_freq[k] <= target
      if below < 0
        let below = k
      else
        if run_freq[k] > run_freq[below]
          let below = k
        end
      end
    else
      if above < 0
        let above = k
      else
        if run_freq[k] < run_freq[above]
          let above = k
        end
      end
    end
    let k = k + 1
  end
  if below < 0 or above < 0
    let farthest = r
    let k = r + 1
    while k lt r + 3
      if abs(run_freq[k] - target) > abs(run_freq[farthest] - target)
        let farthest = k
      end
      let k = k + 1
    end
    let below = r
    let above = r + 1
    if farthest = r
      let below = r + 2
    end
    if farthest = r + 1
      let above = r + 2
    end
  end
  let slope = (run_freq[above] - run_freq[below])/(run_level[above] - run_level[below])
  if slope <= 0
    echo "error: free runs give no rising slope for case $&i"
    quit 1
  end
  let level = run_level[below] + (target - run_freq[below])/slope

  * parabola through the three runs, in Newton's form
  let x1 = run_level[r]
  let x2 = run_level[r + 1]
  let x3 = run_level[r + 2]
  let f1 = run_freq[r]
  let f2 = run_freq[r + 1]
  let f3 = run_freq[r + 2]
  let d12 = (f2 - f1)/(x2 - x1)
  let d23 = (f3 - f2)/(x3 - x2)
  let d123 = (d23 - d12)/(x3 - x1)
  foreach newton 1 2
    let value = f1 + d12*(level - x1) + d123*(level - x1)*(level - x2)
    let slope = d12 + d123*(2*level - x1 - x2)
    if slope <= 0
      echo "error: the free runs' parabola falls at the preset of case $&i"
      quit 1
    end
    let level = level - (value - target)/slope
  end
  let presets[i] = level
  let i = i + 1
end

* the cases, waveforms for tcl/post_refloss.tcl
let i = 0
foreach name $names
  let i = i + 1
  set file = $files[$&i]
  let preset = presets[i - 1]
  let band = case_band[i - 1]
  let length = lengths[i - 1]
  let target = targets[i - 1]
  let lock = 25e6*(31 - 3*band)
  echo "vctrl_{$name}_v = $&preset"
  echo "case $name $&band $&lock $&target $&preset" >> $presetfile
  alterparam n28_case = $&band
  alterparam vctrl_start = $&preset
  reset
  tran $step $&length
  wrdata $file v(fb) v(timeout) v(up) v(dn)
  destroy
end
quit
.endc
