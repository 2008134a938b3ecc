.subckt loop_cap vctrl vss
xmim vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 $ 1.67 pF, centres g between 0.2 and 0.6 over the bands at tt, ss and ff
.ends loop_cap
