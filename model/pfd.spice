.subckt pfd_bhv ref_pd fb_pd clear up dn phase_ok vdd vss vth=0.8 trst=100p tedge=5p tok=120p

* Each state is a 1 pF node driven toward its logic target. The capacitance is large so that
* the charge stays far above chgtol and the step control follows every edge.
.param cstate=1p
.func hi(x) {0.5 * (1 + tanh((x - 0.5) / 0.05))}

* input events and clear, as 0 to 1 levels
bref_seen ref_seen vss v = 0.5 * (1 + tanh((vth - v(ref_pd, vss)) / 0.02))
bfb_seen fb_seen vss v = 0.5 * (1 + tanh((vth - v(fb_pd, vss)) / 0.02))
bclear_in clear_in vss v = 0.5 * (1 + tanh((v(clear, vss) - 0.5 * v(vdd, vss)) / 0.02))
rref_seen ref_seen vss 1meg
rfb_seen fb_seen vss 1meg
rclear_in clear_in vss 1meg

* up and dn flags, set by their input and held until reset
bup_state vss up_state i = cstate / tedge * ((1 - hi(v(reset_state))) * (1 - v(clear_in)) * (v(ref_seen) + (1 - v(ref_seen)) * hi(v(up_state))) - v(up_state))
bdn_state vss dn_state i = cstate / tedge * ((1 - hi(v(reset_state))) * (1 - v(clear_in)) * (v(fb_seen) + (1 - v(fb_seen)) * hi(v(dn_state))) - v(dn_state))
cup_state up_state vss {cstate}
cdn_state dn_state vss {cstate}

* reset after trst of overlap, held until both inputs are high again
bdelay_state vss delay_state i = cstate * (hi(v(up_state)) * hi(v(dn_state)) / trst - (1 - hi(v(up_state)) * hi(v(dn_state))) * v(delay_state) / tedge)
bdelay_done delay_done vss v = 0.5 * (1 + tanh((v(delay_state) - 1) / 0.02))
breset_state vss reset_state i = cstate / tedge * (1 - (1 - v(clear_in)) * (1 - v(delay_done)) * (1 - (1 - (1 - v(ref_seen)) * (1 - v(fb_seen))) * hi(v(reset_state))) - v(reset_state))
rdelay_done delay_done vss 1meg
cdelay_state delay_state vss {cstate}
creset_state reset_state vss {cstate}

* lone-flag time in ns, sampled against tok when the reset fires and cleared after both flags
bgap_state vss gap_state i = cstate * ((hi(v(up_state)) + hi(v(dn_state)) - 2 * hi(v(up_state)) * hi(v(dn_state))) * 1e9 - (1 - hi(v(reset_state))) * (1 - hi(v(up_state))) * (1 - hi(v(dn_state))) * v(gap_state) / tedge)
bok_state vss ok_state i = cstate / tedge * ((1 - v(clear_in)) * (hi(v(reset_state)) * 0.5 * (1 + tanh((tok * 1e9 - v(gap_state)) / 0.005)) + (1 - hi(v(reset_state))) * hi(v(ok_state))) - v(ok_state))
cgap_state gap_state vss {cstate}
cok_state ok_state vss {cstate}

* outputs
bup up vss v = v(vdd, vss) * v(up_state)
bdn dn vss v = v(vdd, vss) * v(dn_state)
bphase_ok phase_ok vss v = v(vdd, vss) * v(ok_state)
.ends
