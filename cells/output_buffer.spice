.subckt output_buffer in clk_out vdd vss

xp1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ light load on the switch
xn1 stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ taper of about 2.5
xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  $ taper of about 2.5
xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper of about 2.5
xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ taper of about 2.5
xp4 clk_out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.15 nf=4 ad=3.77 as=3.77 pd=26.58 ps=26.58  $ 2.6 times the nmos, so the output duty follows the input
xn4 clk_out stage3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 75 to 105 ps edges (20 to 80 %) into 150 fF
.ends output_buffer
