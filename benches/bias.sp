bias: vref over temperature at the corner's process and supply

xbias en ibias_ldo ibias_cp vref vcm vdd vss bias

* supply and enable
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vss vss 0 0
ven en_src 0 pulse(0 {vdd} 0.2u 100p 100p 1 2)
ren en_src en 1k

* loads: the real regulator on vref and ibias_ldo, with a resistor for the line,
* and a stand-in of the charge pump bias diode and loop capacitor
vildo ibias_ldo ildo_in 0
xldo en vref ildo_in vreg vdd vss ldo
rline vreg vss 5.3k
xcp_diode ibias_cp ibias_cp vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpreset_cap vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
set num_threads=1
let vref_t = vector(3)
let ildo_t = vector(3)
let k = 0
foreach t -40 27 125
  set temp = $t
  tran 5n 8u 7u
  let vref_t[k] = mean(v(vref))
  let ildo_t[k] = mean(i(vildo))
  let k = k + 1
end

let vref_m40_v = vref_t[0]
let vref_27_v = vref_t[1]
let vref_125_v = vref_t[2]
let ibias_ua = ildo_t[1]*1e6
let vref_spread_pct = (vecmax(vref_t) - vecmin(vref_t))/0.8*100
echo "vref_m40_v = $&vref_m40_v"
echo "vref_27_v = $&vref_27_v"
echo "vref_125_v = $&vref_125_v"
echo "vref_spread_pct = $&vref_spread_pct"
echo "ibias_ua = $&ibias_ua"
quit
.endc
.end
