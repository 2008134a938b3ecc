delay line tuning bench

xdut ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line

* supplies
vdd vdd 0 {vdd}
vsup vsup 0 {vreg}
rsup vsup vreg 0.5
cdec vreg 0 2n

* ref and sel low, so the ring runs free
vref refsrc 0 0
rref refsrc ref 1k
vsel selsrc 0 0
rsel selsrc sel 1k

vctl ctlsrc 0 0.825
rctl ctlsrc vctrl 1k
vb2 b2src 0 0
rb2 b2src band2 1k
vb1 b1src 0 0
rb1 b1src band1 1k
vb0 b0src 0 0
rb0 b0src band0 1k

* next stages: clock switch on fb, prescaler and counter on tap, detector on ref_pd and fb_pd
.include benches/line_loads.spice
xloads fb tap ref_pd fb_pd vdd 0 delay_line_loads

* start the ring away from its metastable point
.ic v(xdut.mux)=0
.csparam vdd_level={vdd}

.control
set num_threads=1
let ftab = vector(48)
let ttab = vector(48)
let flo = vector(8)
let fhi = vector(8)
let duty = 0
let iline = 0
let fslow = 0

* tuning curves
* Each run is paused 0.3 ns after the fourth fb rise expected from the last slower run, and
* is repeated in full where that rise is missing. K_T is the difference of the 0.75 V and
* 0.9 V periods and keeps 5 ps steps there. The other levels take 10 ps, which moves their
* frequencies by less than 0.15 % at every corner.
let tband = 0
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor($band/2) - 2*bit2
  let bit0 = $band - 2*floor($band/2)
  let vbit2 = 1.8*bit2
  let vbit1 = 1.8*bit1
  let vbit0 = 1.8*bit0
  alter vb2 dc = $&vbit2
  alter vb1 dc = $&vbit1
  alter vb0 dc = $&vbit0
  let step = 0
  let tend = 20n
  if tband > 0
    let tend = 4.3n + 4*tband
  end
  foreach vc 0.45 0.6 0.75 0.9 1.05 1.2
    alter vctl dc = $vc
    let tmax = 10p - 5p*((step eq 2) + (step eq 3))
    stop when time > $&tend
    tran $&tmax 30n 0 $&tmax
    delete all
    let above = v(fb) gt 0.8
    let last = length(above) - 1
    let rising = (above[1,last] - above[0,last-1]) gt 0
    if mean(rising*(time[1,last] gt 4n))*last < 3.5
      destroy
      tran $&tmax 30n 0 $&tmax
    end
    meas tran tper trig v(fb) val=0.8 td=4n rise=1 targ v(fb) val=0.8 td=4n rise=4
    let idx = $band*6 + step
    let ttab[idx] = tper/3
    let ftab[idx] = 3e-6/tper
    let fnow = 3e-6/tper
    let tend = 4.3n + tper*4/3
    if step = 0
      let tband = tper/3
      let flo[$band] = fnow
      let fhi[$band] = fnow
    end
    if fnow < flo[$band]
      let flo[$band] = fnow
    end
    if fnow > fhi[$band]
      let fhi[$band] = fnow
    end
    let step = step + 1
    destroy
  end
end

* Each band at the two ends of the control range, where the main pump stops. A deck cannot read
* the pump bench, so the compliance ends that the trickle bench measured at each corner are taken
* here by the corner's supply. The crossings take the ends of the corner with their supply.
let vstop_low = 0.136
let vstop_high = 1.452
if vdd_level < 1.75
  let vstop_low = 0.171
  let vstop_high = 1.311
end
if vdd_level > 1.85
  let vstop_low = 0.117
  let vstop_high = 1.558
end
let fstop_low = vector(8)
let fstop_high = vector(8)
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor($band/2) - 2*bit2
  let bit0 = $band - 2*floor($band/2)
  let vbit2 = 1.8*bit2
  let vbit1 = 1.8*bit1
  let vbit0 = 1.8*bit0
  alter vb2 dc = $&vbit2
  alter vb1 dc = $&vbit1
  alter vb0 dc = $&vbit0
  foreach side 0 1
    let vend = vstop_low
    let tslow = ttab[$band*6]
    let tend = 4.3n + 8*tslow
    if $side = 1
      let vend = vstop_high
      let tend = 4.3n + 4*ttab[$band*6 + 5]
    end
    alter vctl dc = $&vend
    stop when time > $&tend
    tran 10p 45n 0 10p
    delete all
    let above = v(fb) gt 0.8
    let last = length(above) - 1
    let rising = (above[1,last] - above[0,last-1]) gt 0
    if mean(rising*(time[1,last] gt 4n))*last < 3.5
      destroy
      tran 10p 45n 0 10p
    end
    meas tran tper trig v(fb) val=0.8 td=4n rise=1 targ v(fb) val=0.8 td=4n rise=4
    if $side = 0
      let fstop_low[$band] = 3e-6/tper
    else
      let fstop_high[$band] = 3e-6/tper
    end
    destroy
  end
end

* every band at VCM, the preset level where the search reads it; VCM is the bias's 0.8 V,
* held to 1.5 % like VREF
let fpreset = vector(8)
foreach band 0 1 2 3 4 5 6 7
  let bit2 = floor($band/4)
  let bit1 = floor($band/2) - 2*bit2
  let bit0 = $band - 2*floor($band/2)
  let vbit2 = 1.8*bit2
  let vbit1 = 1.8*bit1
  let vbit0 = 1.8*bit0
  alter vb2 dc = $&vbit2
  alter vb1 dc = $&vbit1
  alter vb0 dc = $&vbit0
  alter vctl dc = 0.8
  let tend = 6.3n + 4*ttab[$band*6 + 2]
  stop when time > $&tend
  tran 10p 20n 0 10p
  delete all
  let above = v(fb) gt 0.8
  let last = length(above) - 1
  let rising = (above[1,last] - above[0,last-1]) gt 0
  if mean(rising*(time[1,last] gt 6n))*last < 3.5
    destroy
    tran 10p 20n 0 10p
  end
  meas tran tper trig v(fb) val=0.8 td=6n rise=1 targ v(fb) val=0.8 td=6n rise=4
  let fpreset[$band] = 3e-6/tper
  destroy
end

* lock level of every band at N = 28 and 31, linear between the sweep's levels, 0 where the band
* does not reach the target
let lockv = vector(16)
let locki = vector(16)
let target = vector(2)
let target[0] = 700
let target[1] = 775
foreach case 0 1
  foreach band 0 1 2 3 4 5 6 7
    let vlock = 0
    foreach level 0 1 2 3 4
      let flow = ftab[$band*6 + $level]
      let fhigh = ftab[$band*6 + $level + 1]
      if flow < target[$case] & fhigh >= target[$case]
        let vlock = 0.45 + 0.15*$level + 0.15*(target[$case] - flow)/(fhigh - flow)
      end
    end
    let lockv[$case*8 + $band] = vlock
  end
end

* supply current at each band's lock point
foreach case 0 1
  foreach band 0 1 2 3 4 5 6 7
    let vlock = lockv[$case*8 + $band]
    if vlock > 0
      let bit2 = floor($band/4)
      let bit1 = floor($band/2) - 2*bit2
      let bit0 = $band - 2*floor($band/2)
      let vbit2 = 1.8*bit2
      let vbit1 = 1.8*bit1
      let vbit0 = 1.8*bit0
      alter vb2 dc = $&vbit2
      alter vb1 dc = $&vbit1
      alter vb0 dc = $&vbit0
      alter vctl dc = $&vlock
      let tend = 4.3n + 4e-6/target[$case]
      stop when time > $&tend
      tran 10p 20n 0 10p
      delete all
      let above = v(fb) gt 0.8
      let last = length(above) - 1
      let rising = (above[1,last] - above[0,last-1]) gt 0
      if mean(rising*(time[1,last] gt 4n))*last < 3.5
        destroy
        tran 10p 20n 0 10p
      end
      meas tran tlock1 when v(fb)=0.8 rise=1 td=4n
      meas tran tlock4 when v(fb)=0.8 rise=4 td=4n
      meas tran ilock avg i(vsup) from=tlock1 to=tlock4
      let locki[$case*8 + $band] = -1e6*ilock
      destroy
    end
  end
end

* duty cycle and supply current, band 4 at mid range, ending as the sweep's runs
alter vb2 dc = 1.8
alter vb1 dc = 0
alter vb0 dc = 0
alter vctl dc = 0.825
let tend = 4.3n + 4*ttab[26]
stop when time > $&tend
tran 5p 20n 0 5p
delete all
let above = v(fb) gt 0.8
let last = length(above) - 1
let rising = (above[1,last] - above[0,last-1]) gt 0
if mean(rising*(time[1,last] gt 4n))*last < 3.5
  destroy
  tran 5p 20n 0 5p
end
meas tran trise1 when v(fb)=0.8 rise=1 td=4n
meas tran tfall1 when v(fb)=0.8 fall=1 td=trise1
meas tran trise2 when v(fb)=0.8 rise=2 td=4n
meas tran trise4 when v(fb)=0.8 rise=4 td=4n
meas tran isup avg i(vsup) from=trise1 to=trise4
let duty = 100*(tfall1 - trise1)/(trise2 - trise1)
let iline = -1e6*isup
destroy

* slowest band with vctrl at 0 V, as after a reference loss
alter vb2 dc = 0
alter vctl dc = 0
let tend = 6.3n + 3.3*ttab[0]
stop when time > $&tend
tran 5p 20n 0 5p
delete all
let above = v(fb) gt 0.8
let last = length(above) - 1
let rising = (above[1,last] - above[0,last-1]) gt 0
if mean(rising*(time[1,last] gt 6n))*last < 2.5
  destroy
  tran 5p 20n 0 5p
end
meas tran tslow trig v(fb) val=0.8 td=6n rise=1 targ v(fb) val=0.8 td=6n rise=3
let fslow = 2e-6/tslow
destroy

* period drift over 1 us at band 5 and mid control, from 100 ns on
alter vb2 dc = 1.8
alter vb1 dc = 0
alter vb0 dc = 1.8
alter vctl dc = 0.825
save v(fb)
tran 10p 1.03u 0 10p
meas tran tearly trig v(fb) val=0.8 td=100n rise=1 targ v(fb) val=0.8 td=100n rise=17
meas tran tlate trig v(fb) val=0.8 td=1.0u rise=1 targ v(fb) val=0.8 td=1.0u rise=17
let drift = 1e12*abs(tlate - tearly)/16
let period_early = 1e12*tearly/16
let period_late = 1e12*tlate/16
set drift = "$&drift"
set period_early = "$&period_early"
set period_late = "$&period_late"
destroy

* tuning table, MHz at vctrl 0.45 0.6 0.75 0.9 1.05 1.2 V
foreach band 0 1 2 3 4 5 6 7
  let row = floor(ftab[$band*6]+0.5)
  let row2 = floor(ftab[$band*6 + 1]+0.5)
  let row3 = floor(ftab[$band*6 + 2]+0.5)
  let row4 = floor(ftab[$band*6 + 3]+0.5)
  let row5 = floor(ftab[$band*6 + 4]+0.5)
  let row6 = floor(ftab[$band*6 + 5]+0.5)
  echo "band $band MHz: $&row $&row2 $&row3 $&row4 $&row5 $&row6"
end

* smallest overlap of adjacent bands, -100 % where a band is not faster than the one below
let overlap = 1000
foreach band 0 1 2 3 4 5 6
  let next = $band + 1
  let lo0 = flo[$band]
  let hi0 = fhi[$band]
  let lo1 = flo[next]
  let hi1 = fhi[next]
  let span = hi0 - lo0
  if hi1 - lo1 < span
    let span = hi1 - lo1
  end
  let share = 100*(hi0 - lo1)/span
  if lo1 <= lo0 | hi1 <= hi0
    let share = -100
  end
  if share < overlap
    let overlap = share
  end
end

let fmin = vecmin(ftab)
let fmax = vecmax(ftab)
let kt = 1e12*abs(ttab[26] - ttab[27])/0.15
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "kt_ps_per_v = $&kt"
echo "duty_pct = $&duty"
echo "i_line_ua = $&iline"
echo "f_vctrl0_mhz = $&fslow"
echo "drift_1us_ps = $drift"
echo "period_100ns_ps = $period_early"
echo "period_1us_ps = $period_late"
let high = 100*(fhi[7]/775 - 1)
let low = 100*(700/flo[0] - 1)
echo "headroom_high_pct = $&high"
echo "headroom_low_pct = $&low"
set vunit = _v
set iunit = _ua
foreach band 0 1 2 3 4 5 6 7
  let v28 = lockv[$band]
  let v31 = lockv[8 + $band]
  let i28 = locki[$band]
  let i31 = locki[8 + $band]
  if v28 > 0
    echo "vlock_n28_b$band$vunit = $&v28"
    echo "i_lock_n28_b$band$iunit = $&i28"
  end
  if v31 > 0
    echo "vlock_n31_b$band$vunit = $&v31"
    echo "i_lock_n31_b$band$iunit = $&i31"
  end
end
set preset = _preset_mhz
foreach band 0 1 2 3 4 5 6 7
  let fband = fpreset[$band]
  echo "f_b$band$preset = $&fband"
end
echo "vstop_low_v = $&vstop_low"
echo "vstop_high_v = $&vstop_high"
set stoplow = _stop_low_mhz
set stophigh = _stop_high_mhz
set upunit = _pct
foreach band 0 1 2 3 4 5 6 7
  let fend = fstop_low[$band]
  echo "f_b$band$stoplow = $&fend"
  let fend = fstop_high[$band]
  echo "f_b$band$stophigh = $&fend"
  let reach = 100*(fstop_high[$band]/fpreset[$band] - 1)
  echo "reach_up_b$band$upunit = $&reach"
  let reach = 100*(1 - fstop_low[$band]/fpreset[$band])
  echo "reach_down_b$band$upunit = $&reach"
end
set lo = _lo_mhz
set hi = _hi_mhz
set ktunit = _ps_per_v
foreach band 0 1 2 3 4 5 6 7
  let flow = flo[$band]
  let fhigh = fhi[$band]
  let ktband = 1e12*abs(ttab[$band*6 + 2] - ttab[$band*6 + 3])/0.15
  echo "f_b$band$lo = $&flow"
  echo "f_b$band$hi = $&fhigh"
  echo "kt_b$band$ktunit = $&ktband"
end
quit
.endc
.end
