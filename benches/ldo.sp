ldo: supply rejection at 1 MHz with the running delay line as load and at fixed loads, fed by the real bias

.subckt ldo_input_standin in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ldo_input_standin

xbias en ibias_ldo ibias_cp vref vcm vdd_bias vss bias
xldo en vref ibias_ldo vreg vdd_ldo vss ldo
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg_line vss delay_line

* supply, 10 mV at 1 MHz on top of the corner's vdd
vdd vdd_src 0 dc {vdd} ac 0 sin({vdd} 0.01 1meg)
rdd vdd_src vdd 0.5
vss vss 0 0
vam_bias vdd vdd_bias 0
vam_ldo vdd vdd_ldo 0
vam_line vreg vreg_link 0

* fixed-load runs: the line is lifted off vreg and a bench sink takes its place
rlink vreg_link vreg_line 1m
iload vreg vss dc 0 ac 0

* loop gain: vref and fb respond alike, so an ac current into vref gives fb/vref = t/(1 + t)
iinj vss vref dc 0 ac 0

* enable, high from the operating point for the ripple run, made a step for the start-up run
ven en_src 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
ren en_src en 1k

* line held free running in band 4, vctrl near the middle of its range
vref_in ref_src 0 0
rref ref_src ref 1k
vsel sel_src 0 0
rsel sel_src sel 1k
vctl vctrl_src 0 0.8
rctl vctrl_src vctrl 10k
vb2 band2_src 0 {vdd}
rb2 band2_src band2 1k
vb1 band1_src 0 0
rb1 band1_src band1 1k
vb0 band0_src 0 0
rb0 band0_src band0 1k

* line outputs into 1.8 V input stand-ins, as in the counter, prescaler, switch and detector
xload_fb fb load_fb vdd vss ldo_input_standin
xload_pre tap load_pre vdd vss ldo_input_standin
xload_sw tap load_sw vdd vss ldo_input_standin
xload_rpd ref_pd load_rpd vdd vss ldo_input_standin
xload_fpd fb_pd load_fpd vdd vss ldo_input_standin

* other bias outputs into stand-ins of their receivers
xcp_diode ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpreset_cap vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ic v(xline.mux)=0

.control
set num_threads=1
save v(vdd) v(vreg) i(vam_ldo) i(vam_line) v(vref) v(xldo.fb)

* ripple run, everything up from the operating point and the line kicked at 0.
* reltol 1e-3 gives the same psrr as 1e-4 within 0.1 dB in a third of the time.
option reltol=1e-3
tran 100p 2.5u
linearize v(vdd) v(vreg) i(vam_ldo) i(vam_line)
let t = time
let window = (t ge 0.5e-6)
let n = mean(window)*length(t)
let w = 2*pi*1e6

* remove the slow tail of the line start with a straight line through the cycle means
* Two cycles from 0.5 us give the psrr of three cycles from 1 us within 0.15 dB at every corner.
let cycle1 = window*(t lt 1.5e-6)
let cycle2 = (t ge 1.5e-6)
let m1 = mean(v(vreg)*cycle1)/mean(cycle1)
let m2 = mean(v(vreg)*cycle2)/mean(cycle2)
let x = (t - 1.5e-6)/1e-6
let vreg_flat = v(vreg) - ((m1 + m2)/2 + (m2 - m1)*x)

let vdd_s = mean(v(vdd)*sin(w*t)*window)*length(t)*2/n
let vdd_c = mean(v(vdd)*cos(w*t)*window)*length(t)*2/n
let vreg_s = mean(vreg_flat*sin(w*t)*window)*length(t)*2/n
let vreg_c = mean(vreg_flat*cos(w*t)*window)*length(t)*2/n
let psrr_db = 20*log10(sqrt(vdd_s^2 + vdd_c^2)/sqrt(vreg_s^2 + vreg_c^2))

* level, headroom and current over the last cycle, once the line start has settled
let settled = (t ge 1.5e-6)
let vreg_v = mean(v(vreg)*settled)/mean(settled)
let drop = (v(vdd) - v(vreg))*settled + 10*(1 - settled)
let headroom_mv = vecmin(drop)*1000
let iq_ua = mean((i(vam_ldo) - i(vam_line))*settled)/mean(settled)*1e6
let vdd_dc = mean(v(vdd)*window)/mean(window)
set vdd_level = $&vdd_dc

echo "psrr_db = $&psrr_db"
echo "vreg_v = $&vreg_v"
echo "headroom_mv = $&headroom_mv"
echo "iq_ua = $&iq_ua"

* fixed loads, small-signal: 3.0 mA, the largest load the regulator is sized for; 1.3 mA, the scaled
* line's largest current at lock over tt, ss, ff and N = 28 and 31 (1.27 mA, line bench), rounded up;
* and 0.3 mA, the smallest load
alter rlink = 1e9
* loop control uses variables, because every analysis opens a new plot
set case = max
foreach load 3.0e-3 1.3e-3 0.3e-3
  alter iload dc = $load
  op
  let vreg_load = v(vreg)
  let drop_load = (v(vdd) - v(vreg))*1000
  let iq_load = (i(vam_ldo) - $load)*1e6
  echo "vreg_{$case}_load_v = $&vreg_load"
  echo "drop_{$case}_load_mv = $&drop_load"
  echo "iq_{$case}_load_ua = $&iq_load"

  alter @vdd[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 100k 1g
  let rejection = db(v(vdd)/v(vreg))
  meas ac psrr_load find rejection at=1meg
  echo "psrr_{$case}_load_db = $&psrr_load"

  alter @vdd[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 100k 1g
  let g = v(xldo.fb)/v(vref)
  let loop = db(g/(1 - g))
  let loop_phase = 180/pi*cph(g/(1 - g))
  meas ac gain_1m find loop at=1meg
  meas ac unity when loop=0
  meas ac phase_unity find loop_phase at=unity
  let unity_mhz = unity/1e6
  let margin = 180 + phase_unity
  echo "loop_gain_{$case}_load_db = $&gain_1m"
  echo "unity_{$case}_load_mhz = $&unity_mhz"
  echo "pm_{$case}_load_deg = $&margin"
  if $load > 2e-3
    set case = line
  else
    set case = min
  end
end
alter @iinj[acmag] = 0
alter iload dc = 0
alter rlink = 1m

* start-up run, bias and regulator enabled together at 0.1 us as at the top level
* The run pauses at the first point at 1.576 V, the only one that the measure reads. ngspice
* may log the pause as a convergence failure, but the points before it are those of a full run.
alter @ven[pulse] = [ 0 $vdd_level 0.1u 100p 100p 1 2 ]
stop when v(vreg) > 1.576
tran 100p 3u
delete all
let late = 1 - (v(vreg) ge 1.576)
let startup_us = (vecmin(time + late) - 0.1e-6)*1e6
echo "startup_us = $&startup_us"
quit
.endc
.end
