.subckt clock_switch ref line sel_line ref_lost out vdd vss

* line input, restored to 1.8 V
xp1 line_b line vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ hvt holds leakage down with the gate at 1.6 V, trip near 0.82 V
xn1 line_b line vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width, light load on the tap
xp2 line_r line_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fanout of 2
xn2 line_r line_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ fanout of 2

* reference input
xp3 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on ref
xn3 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xp4 ref_r ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the line side
xn4 ref_r ref_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the line side

* enables, cross-coupled
* There is no reset. A power-up state with both enables high clears itself within two
* edges of each clock, because each side arms only while the other enable is low.
xsel sel_line vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1  $ smallest kit inverter
xarm_line sel_b en_ref vss vss vdd vdd arm_line sky130_fd_sc_hd__nor2_1  $ static path, smallest size
xarm_ref sel_line en_line vss vss vdd vdd arm_ref sky130_fd_sc_hd__nor2_1  $ static path, smallest size

* line side, on the falling edge of line
* en_line moves about 0.3 ns after the line falls at ss and must settle inside the
* line's low phase, so these flops are clocked from line_b with no further buffering.
xsync_line line_b arm_line vss vss vdd vdd meta_line sky130_fd_sc_hd__dfxtp_1  $ first stage takes the asynchronous arm
xhold_line line_b meta_line vss vss vdd vdd en_line sky130_fd_sc_hd__dfxtp_1  $ smallest kit flop, 0.3 ns clock to q at ss

* reference side, on the falling edge of ref
* A dead reference leaves these flops without a clock, so ref_lost clears them through their
* reset. Should the reference stop high while selected, the output then falls once and waits for the line side.
xlost ref_lost vss vss vdd vdd ref_ok sky130_fd_sc_hd__inv_1  $ smallest kit inverter
xsync_ref ref_b arm_ref ref_ok vss vss vdd vdd meta_ref sky130_fd_sc_hd__dfrtp_1  $ first stage takes the asynchronous arm, reset by ref_lost
xhold_ref ref_b meta_ref ref_ok vss vss vdd vdd en_ref sky130_fd_sc_hd__dfrtp_1  $ smallest kit flop with a reset

* gating and merge
xp5 pass_line line_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ single pmos against a two-high stack
xp6 pass_line en_line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ single pmos against a two-high stack
xn5 pass_line line_r stack_line vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high stack at twice minimum, clock on top
xn6 stack_line en_line vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high stack at twice minimum
xp7 pass_ref ref_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the line side
xp8 pass_ref en_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the line side
xn7 pass_ref ref_r stack_ref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the line side
xn8 stack_ref en_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as the line side
xp9 out pass_line vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives only the output buffer
xp10 out pass_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives only the output buffer
xn9 out pass_line merge vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high stack at twice minimum, line path on top
xn10 merge pass_ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two-high stack at twice minimum
.ends clock_switch
