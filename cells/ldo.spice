.subckt ldo en vref ibias vreg vdd vss

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static load
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static load
xoff_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pulls the pass gate to vdd when off
xoff_nb ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only shunts the 10 uA input

* bias
xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ diode for the 10 uA input, long for matching
xnmir pb ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of xnb, 5 uA
xpbd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt to match the tail
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 6x xpbd, 30 uA tail
cw_pb pb vss 5f  $ 40 um of metal 1

* error amplifier, first stage
xin_ref d1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ lvt, weak inversion at 0.8 V input for the tail headroom
xin_fb n1 fb tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ matches xin_ref
xld_d d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide so d1 sits near the level of n1
xld_o n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xld_d
xrz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=20  $ 21 k, zero near 6 MHz with xcc
xcc nz vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25  $ 1.25 pf, integrator of the first stage
cw_n1 n1 vss 3f  $ 20 um of metal 1

* the pmos input pair and nmos load keep n1 referred to vss, so supply ripple
* reaches the second stage only as common mode. the pair sits in its own nwell tied
* to the tail, because with the well on vdd its 40 ff of gate-to-body capacitance
* put 1 % of the supply ripple onto vref.

* error amplifier, second stage
xcs csd n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ short and small to keep the n1 pole above 100 MHz
xcasc pg ibias csd vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode, same size as xcs
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=2 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 1/40 of the pass device
cw_pg pg vss 20f  $ 150 um across the pass device

* without the cascode, the output conductance of xcs lets the pass gate follow only
* 90 % of the supply ripple. its gate is on the 0.85 V bias diode, not on vref, since
* its gate-to-drain capacitance would couple the pass gate swing into the reference.

* pass device
xpass0 vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=50 ad=290 as=290 pd=2000.58 ps=2000.58  $ weak inversion at 1.5 mA with 86 mV across it
xpass1 vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=50 ad=290 as=290 pd=2000.58 ps=2000.58  $ second half of the 2 mm pass device

* divider
xrtop vreg fb vss sky130_fd_pr__res_high_po w=0.35 l=79  $ 80 k, 10 uA through the divider
xrbot fb vss vss sky130_fd_pr__res_high_po w=0.35 l=79  $ equal to xrtop for vreg = 2 vref
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pf, raises the feedback ratio toward 1 above 1 MHz
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 ff, sets the high-frequency ratio with xcff
cw_fb fb vss 3f  $ 20 um of metal 1

* output capacitor, 300 pf
xcout0 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf each
xcout1 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout2 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout3 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout4 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout5 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout6 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout7 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout8 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout9 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout10 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout11 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout12 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout13 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout14 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
cw_vreg vreg vss 20f  $ 150 um of wide metal around the capacitor

.ends ldo
