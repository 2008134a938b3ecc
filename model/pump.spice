.subckt charge_pump_bhv up dn fll_up fll_dn en hold preset vcm ibias vctrl vdd vss icp=40u vmin=0.2 vmax=1.6 rpreset=1k

* stand-in for the diode-connected bias input
rbias ibias vss 50k

* inputs as 0 to 1 levels
bup_on up_on vss v = 0.5 * (1 + tanh((v(up, vss) - 0.5 * v(vdd, vss)) / 0.02))
bdn_on dn_on vss v = 0.5 * (1 + tanh((v(dn, vss) - 0.5 * v(vdd, vss)) / 0.02))
bgate gate vss v = 0.5 * (1 + tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.02)) * 0.5 * (1 - tanh((v(hold, vss) - 0.5 * v(vdd, vss)) / 0.02))
btrickle trickle vss v = 0.5 * (1 + tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.02)) * 0.5 * (tanh((v(fll_up, vss) - 0.5 * v(vdd, vss)) / 0.02) - tanh((v(fll_dn, vss) - 0.5 * v(vdd, vss)) / 0.02))
bpreset_on preset_on vss v = 0.5 * (1 + tanh((v(preset, vss) - 0.5 * v(vdd, vss)) / 0.02))
rup_on up_on vss 1meg
rdn_on dn_on vss 1meg
rgate gate vss 1meg
rtrickle trickle vss 1meg
rpreset_on preset_on vss 1meg

* output compliance
bheadroom headroom vss v = 0.5 * (1 + tanh((vmax - v(vctrl, vss)) / 0.05))
bfootroom footroom vss v = 0.5 * (1 + tanh((v(vctrl, vss) - vmin) / 0.05))
rheadroom headroom vss 1meg
rfootroom footroom vss 1meg

* The trickle current is gated by en alone. hold comes from the counter timeout,
* which stays high while injection is off, and must not stop the frequency lock.
bpump vss vctrl i = icp * (v(gate) * (v(up_on) * v(headroom) - v(dn_on) * v(footroom)) + 0.01 * v(trickle))
bpreset vss vctrl i = v(preset_on) * (v(vcm, vss) - v(vctrl, vss)) / rpreset
.ends

.subckt loop_cap_bhv vctrl vss cloop=0.744p
cloop vctrl vss {cloop}
.ends
