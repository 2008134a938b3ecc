.subckt loop_cap vctrl vss
xmim vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2 $ 2.1 pF, with about 0.18 pF of pump and line gates g = 0.25 at the 467 ps/V of band 5 at tt
.ends loop_cap
