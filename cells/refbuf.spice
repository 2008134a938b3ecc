.subckt refbuf ref_in ref vdd vss

* schmitt input
xp1 top ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 2.5 times the nmos stack, trip near 0.95 V
xp2 trig ref_in top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as xp1
xp3 top trig vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long feedback device, 0.2 V of hysteresis
xn1 bot ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ small stack, 5 fF on ref_in
xn2 trig ref_in bot vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ same as xn1
xn3 bot trig vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long feedback device, 0.2 V of hysteresis

* edge sharpening
xp4 stage1 trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the trigger
xn4 stage1 trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xp5 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout of about 3
xn5 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fanout of about 3
xp6 ref stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 50 to 85 ps edges (20 to 80 %) into 40 fF
xn6 ref stage2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 50 to 85 ps edges (20 to 80 %) into 40 fF
.ends refbuf
