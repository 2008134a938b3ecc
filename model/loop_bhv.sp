Arete-Tick behavioural loop at N = 31

* line fit, band 0 slowest
.param f0_b0=680e6 f0_b1=696e6 f0_b2=712e6 f0_b3=728e6
.param f0_b4=744e6 f0_b5=760e6 f0_b6=776e6 f0_b7=792e6
.param kt=0.15e-9

* loop
.param icp=40e-6 cloop=0.744e-12 n=31
.param fref=25e6 vdd=1.8 vreg=1.6 band=6

* The line starts on a vctrl that puts the first replaced edge e_start late.
.param e_start=100e-12
.param f0_band={(band == 0) * f0_b0 + (band == 1) * f0_b1 + (band == 2) * f0_b2 + (band == 3) * f0_b3
+ + (band == 4) * f0_b4 + (band == 5) * f0_b5 + (band == 6) * f0_b6 + (band == 7) * f0_b7}
.param vlock={0.8 + (1 / f0_band - 1 / (n * fref)) / kt}
.param vstart={vlock - e_start / (n * kt)}
.csparam g_set={n * kt * icp / cloop}

.include line.spice
.include divider.spice
.include pfd.spice
.include pump.spice

* supplies
vvdd vdd 0 {vdd}
vvreg vreg 0 {vreg}

* reference, first rising edge at 10 ns
vref_src ref_src 0 pulse(0 {vdd} {10n - 40p} 80p 80p {0.5 / fref - 80p} {1 / fref})
rref ref_src ref 100
cref ref 0 10f

* logic inputs
vband2 band2 0 {vdd * floor(band / 4)}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vc1 c1 0 {vdd * floor((n - 28) / 2)}
vc0 c0 0 {vdd * (n - 28 - 2 * floor((n - 28) / 2))}
ven en 0 {vdd}
vfll_up fll_up 0 0
vfll_dn fll_dn 0 0
vvcm vcm 0 {vstart}
ibias vdd ibias 10u

* preset until 25 ns, then injection on with a realign from 35 ns, released by the reference edge at 50 ns
vpreset preset 0 pwl(0 {vdd} 25n {vdd} 25.1n 0)
vinj_en inj_en 0 pwl(0 0 35n 0 35.1n {vdd})
vrealign realign 0 pwl(0 0 35n 0 35.1n {vdd} 80n {vdd} 80.1n 0)

* loop
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line_bhv
xcounter tap c1 c0 inj_en realign ref fb mc sel timeout clk_div vdd 0 counter_bhv
xpfd ref_pd fb_pd timeout up dn phase_ok vdd 0 pfd_bhv
xpump up dn fll_up fll_dn en timeout preset vcm ibias vctrl vdd 0 charge_pump_bhv icp={icp}
xcap vctrl 0 loop_cap_bhv cloop={cloop}

* prescaler and logic stand-in loads
ctap tap 0 5f
cmc mc 0 5f
cclk_div clk_div 0 5f
cphase_ok phase_ok 0 5f

* At the default reltol the Newton error on the line ramps moves the edges by tenths of a picosecond.
.options reltol=1e-5

.control
pre_shell openvaf model/line.va -o model/line.osdi
pre_shell iverilog -o model/divider.vvp model/divider.v
pre_osdi model/line.osdi
set num_threads=1
tran 10p 700n 0 1n uic

* error of the replaced edge in each window after the release, fb against ref
let cycles = 16
let e = vector(cycles)
let k = 0
while k < cycles
  let index = k + 1
  meas tran tref when v(ref_pd)=0.8 fall=$&index td=60n
  meas tran tfb when v(fb_pd)=0.8 fall=$&index td=60n
  let e[k] = (tfb - tref) * 1e12
  let k = k + 1
end

let k = 0
while k < cycles
  let value = e[k]
  set label = e$&k
  echo {$label}_ps = $&value
  let k = k + 1
end

* least-squares fit of e(k+1) = (1 - g) e(k) over the cycles above 2 ps
let sxy = 0
let sxx = 0
let k = 0
while k < cycles - 1
  if abs(e[k]) > 2
    let sxy = sxy + e[k] * e[k + 1]
    let sxx = sxx + e[k] * e[k]
  end
  let k = k + 1
end
let g_fit = 1 - sxy / sxx
echo "g_fit = $&g_fit"
echo "g_set = $&g_set"
let vctrl_end = v(vctrl)[length(v(vctrl)) - 1]
echo "vctrl_end = $&vctrl_end"
rusage time
quit
.endc
.end
