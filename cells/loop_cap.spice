.subckt loop_cap vctrl vss
xmim vctrl vss sky130_fd_pr__cap_mim_m3_1 w=17.05 l=17.05 $ 0.59 pF, with the 0.15 pF that the pump and line gates add, 0.74 pF for g = 0.25
.ends loop_cap
