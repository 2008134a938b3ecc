* bands near 775 mhz (n = 31) and 700 mhz (n = 28), picked from the corner supply
* The control presets are set in the control block from the corner's own lock points.
.param ff_corner = {vdd > 1.85 ? 1 : 0}
.param ss_corner = {vdd < 1.75 ? 1 : 0}
.param band_n31 = {ss_corner ? 7 : (ff_corner ? 3 : 5)}
.param band_n28 = {band_n31 - 2}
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
* the counter's realign timer starts at its idle levels, since its xhigh_po resistors otherwise admit a solution at megavolts
.ic v(xcounter.r1)={vdd} v(xcounter.r2)=0 v(xcounter.r3)={vdd} v(xcounter.r4)=0 v(xcounter.rc)=0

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

* line frequency with injection off at the middle control level, then at each outer level that a preset below
* interpolates to
* The pump is held while injection is off, so vctrl keeps its start value.
alterparam inj_level = 0
compose levels values 0.6 0.85 1.1
compose freq_n31 values 0 0 0
compose freq_n28 values 0 0 0
foreach band_case 0 1
  let lowest = 1e12
  let highest = 0
  let i = 0
  while i lt 4
    if case_band[i] = $band_case
      if targets[i] < lowest
        let lowest = targets[i]
      end
      if targets[i] > highest
        let highest = targets[i]
      end
    end
    let i = i + 1
  end
  foreach k 1 0 2
    let needed = highest gt 0
    let middle = (1 - $band_case)*freq_n31[1] + $band_case*freq_n28[1]
    if $k = 0
      if lowest > middle
        let needed = 0
      end
    end
    if $k = 2
      if highest <= middle
        let needed = 0
      end
    end
    if needed = 1
      alterparam n28_case = $band_case
      let level = levels[$k]
      alterparam vctrl_start = $&level
      reset
      tran $step 34n
      meas tran period trig v(fb) val=0.8 td=15n rise=1 targ v(fb) val=0.8 td=15n rise=9
      let f = 8/period
      if $band_case = 0
        let freq_n31[$k] = f
      else
        let freq_n28[$k] = f
      end
      destroy
    end
  end
end
echo "f_n31_mhz: $&freq_n31"
echo "f_n28_mhz: $&freq_n28"

* control presets
compose presets values 0 0 0 0
let i = 0
while i lt 4
  let freq = freq_n31
  if case_band[i] = 1
    let freq = freq_n28
  end
  let target = targets[i]
  let j = 0
  if target > freq[1]
    let j = 1
  end
  if freq[j]*freq[j+1] = 0
    echo "error: no free run at a level that the preset needs"
    quit 1
  end
  let presets[i] = levels[j] + (target - freq[j])*(levels[j+1] - levels[j])/(freq[j+1] - freq[j])
  let i = i + 1
end

* the cases, waveforms for tcl/post_refloss.tcl
alterparam inj_level = 1
let i = 0
foreach name $names
  let i = i + 1
  set file = $files[$&i]
  let preset = presets[i - 1]
  let band = case_band[i - 1]
  let length = lengths[i - 1]
  echo "vctrl_{$name}_v = $&preset"
  alterparam n28_case = $&band
  alterparam vctrl_start = $&preset
  reset
  tran $step $&length
  wrdata $file v(fb) v(timeout) v(up) v(dn)
  destroy
end
quit
.endc
