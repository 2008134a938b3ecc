Arete-Tick phase model, free-running period and a phase step against the first-order loop

.param n=31 fref=25e6 f0=760e6 kt=0.15e-9 icp=40e-6 cloop=0.744e-12 vdd=1.8
.param vlock={0.8 + (1 / f0 - 1 / (n * fref)) / kt}
.param vstart={vlock - 100e-12 / (n * kt)}
.param vfree=0.9
.csparam t_free={1 / f0 - kt * (vfree - 0.8)} g_set={n * kt * icp / cloop}

.include arete_tick_model.spice

vvdd vdd 0 {vdd}
vldo ldo_en 0 {vdd}
vband2 band2 0 {vdd}
vband1 band1 0 0
vband0 band0 0 {vdd}
vc1 c1 0 {vdd}
vc0 c0 0 {vdd}
vpreset preset 0 0
vfll_up fll_up 0 0
vfll_dn fll_dn 0 0
vref_lost ref_lost 0 0

* free-running line
xfree 0 free_out free_div free_ok ldo_en band2 band1 band0 c1 c0 0 0 0 preset fll_up fll_dn 0 ref_lost vdd 0
+ arete_tick_model treg=5n vctrl0={vfree} f0_b5={f0} kt={kt}

* loop started 100 ps late by a realign that the reference edge at 100 ns releases
vref ref_src 0 pulse(0 {vdd} {20n - 50p} 100p 100p {20n - 100p} {1 / fref})
rref ref_src ref 50
vrealign realign 0 pwl(0 0 65n 0 65.1n {vdd} 110n {vdd} 110.1n 0)
vinj_en inj_en 0 pwl(0 0 65n 0 65.1n {vdd})
xloop ref loop_out loop_div loop_ok ldo_en band2 band1 band0 c1 c0 inj_en realign vdd preset fll_up fll_dn 0 ref_lost vdd 0
+ arete_tick_model treg=5n vctrl0={vstart} f0_b5={f0} kt={kt} icp={icp} cloop={cloop} spe=0

.control
set num_threads=1
set numdgt=12
pre_shell mkdir -p build/model
pre_shell openvaf model/arete_tick_model.va -o build/model/arete_tick_model.osdi
pre_osdi build/model/arete_tick_model.osdi
tran 1n 760n 0 5n

* free-running period from 16 counter cycles of N line periods
meas tran first when v(free_div)=0.9 rise=2
meas tran last when v(free_div)=0.9 rise=18
let period_error = abs((last - first) / (16 * 31) - t_free) * 1e12
echo "free_period_error_ps = $&period_error"

* errors sampled in mid-cycle after each window, and g from each pair
let previous = 0
let g_sum = 0
let g_low = 1
let g_high = 0
let k = 0
while k < 14
  let at = 160n + k * 40n
  meas tran value find v(xloop.err) at=$&at
  if k = 0
    let first_ps = value * 1e3
  else
    let g_one = 1 - value / previous
    let g_sum = g_sum + g_one
    if g_one < g_low
      let g_low = g_one
    end
    if g_one > g_high
      let g_high = g_one
    end
  end
  let previous = value
  let k = k + 1
end
let g_fit = g_sum / 13
let g_spread = g_high - g_low
echo "step_first_ps = $&first_ps"
echo "step_g_fit = $&g_fit"
echo "step_g_set = $&g_set"
echo "step_g_spread = $&g_spread"
quit
.endc
.end
