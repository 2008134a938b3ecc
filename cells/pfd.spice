.subckt pfd ref_pd fb_pd clear up dn phase_ok vdd vss

* level-restoring inputs
xpref ref_clk ref_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pull-up makes the event edge, regular vt stays off at a 1.6 V high
xnref ref_clk ref_pd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the pull-up, trip point below mid-swing of the 1.6 V input
xpfb fb_clk fb_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as xpref, the two inputs must match
xnfb fb_clk fb_pd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ same as xnref

* tri-state core
xffup ref_clk vdd reset_b vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1 $ kit flop, d tied high
xffdn fb_clk vdd reset_b vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1 $ as xffup

* reset when both are high, or on clear
xpand1 both_b up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on up
xpand2 both_b dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum load on dn
xnand1 both_b up nand_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
xnand2 nand_mid dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
xpboth both both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sized to drive the nor
xnboth both both_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pull-up
xpnor1 nor_mid clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the two-high stack, release is not critical
xpnor2 reset_b both nor_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the two-high stack
xnnor1 reset_b both vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast pull-down, asserts the reset of both flops
xnnor2 reset_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xnnor1
cw_reset reset_b vss 2f $ about 20 um to both flops

* window check
* Each flop samples one side, delayed by two inverters, on the rising edge of the other. phase_ok falls when
* either side led by more than about 100 ps (80 ps at ff, 145 ps at ss).
xpul1 up_1 up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay chain, minimum size
xnul1 up_1 up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay chain, minimum size
xpul2 up_late up_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with the flop setup, sets the window near 120 ps
xnul2 up_late up_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ with the flop setup, sets the window near 120 ps
xpdl1 dn_1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same chain as for up
xndl1 dn_1 dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same chain as for up
xpdl2 dn_late dn_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same chain as for up
xndl2 dn_late dn_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same chain as for up
xffupearly dn up_late vss vss vdd vdd up_early sky130_fd_sc_hd__dfxtp_1 $ kit flop, its setup is part of the window
xffdnearly up dn_late vss vss vdd vdd dn_early sky130_fd_sc_hd__dfxtp_1 $ as xffupearly

* fresh every counter cycle
* A completed event, both flops set, marks the cycle. The counter pulses clear in mid-cycle, after the logic
* has sampled phase_ok, so a cycle without an event inside the window, or with a timeout, reads low.
xpclr clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, one flop reset
xnclr clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one flop reset
xffseen both vdd clear_b vss vss vdd vdd seen seen_b sky130_fd_sc_hd__dfrbp_1 $ kit flop, clocked by the end of every event
xpok1 ok_mid1 up_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, drives only the logic
xpok2 ok_mid2 dn_early ok_mid1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, drives only the logic
xpok3 phase_ok seen_b ok_mid2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, drives only the logic
xnok1 phase_ok up_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only the logic
xnok2 phase_ok dn_early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only the logic
xnok3 phase_ok seen_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives only the logic
cw_up up vss 2f $ about 20 um inside the detector
cw_dn dn vss 2f $ about 20 um inside the detector
.ends pfd
