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
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58  $ 18x xpbd, 90 uA tail for the first-stage gain at 1 MHz
cw_pb pb vss 5f  $ 40 um of metal 1

* error amplifier, first stage
xin_ref d1 vref tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.7 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ lvt, wide for weak inversion at 45 uA, short for less gate charge
xin_fb n1 fb tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=0.7 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ matches xin_ref
xld_d d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ wide so d1 sits near n1, short to keep the mirror pole and n1 load small
xld_o n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matches xld_d
xrz n1 nz vss sky130_fd_pr__res_high_po w=0.35 l=14  $ 15 k, zero near 4.4 MHz with xcc, n1 pole above 100 MHz
xcc nz vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35  $ 2.45 pf, integrator of the first stage
cw_n1 n1 vss 3f  $ 20 um of metal 1

* the pmos input pair and nmos load keep n1 referred to vss, so supply ripple
* reaches the second stage only as common mode. the pair sits in its own nwell tied
* to the tail, because with the well on vdd its 40 ff of gate-to-body capacitance
* put 1 % of the supply ripple onto vref.

* error amplifier, second stage
xcs csd n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ short, wide enough for gm/id near that of xpd up to 300 uA
xcasc pg ibias csd vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ cascode, same size as xcs
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.18 nf=15 ad=87 as=87 pd=600.58 ps=600.58  $ 3/40 of the pass device, same fingers, keeps the pg pole above the loop's unity gain
cw_pg pg vss 20f  $ 150 um across the pass device

* without the cascode, the output conductance of xcs lets the pass gate follow only
* 90 % of the supply ripple. its gate is on the 0.85 V bias diode, not on vref, since
* its gate-to-drain capacitance would couple the pass gate swing into the reference.

* pass device
xpass0 vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=50 ad=290 as=290 pd=2000.58 ps=2000.58  $ 4 mm in all, near threshold at 3 mA with 87 mV across it
xpass1 vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=50 ad=290 as=290 pd=2000.58 ps=2000.58  $ second quarter
xpass2 vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=50 ad=290 as=290 pd=2000.58 ps=2000.58  $ third quarter
xpass3 vreg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=50 ad=290 as=290 pd=2000.58 ps=2000.58  $ fourth quarter

* the pass device and its diode take l = 0.18 um, not the minimum. at 0.15 um the drain
* barrier lowering leaves gm/gds near 1 at 3 mA and 87 mV, and the diode, with the full vsg
* across it, drew up to five times its share of the mirror current.

* divider
xrtop vreg fb vss sky130_fd_pr__res_high_po w=0.35 l=79  $ 80 k, 10 uA through the divider
xrbot fb vss vss sky130_fd_pr__res_high_po w=0.35 l=79  $ equal to xrtop for vreg = 2 vref
xcff vreg fb sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pf, raises the feedback ratio toward 1 above 1 MHz
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 ff, sets the high-frequency ratio with xcff
cw_fb fb vss 3f  $ 20 um of metal 1

* output capacitor, 900 pf
xcout0 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf each, sets the unity gain at 3 mA in the tt and ff corners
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
xcout15 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout16 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout17 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout18 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout19 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout20 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout21 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout22 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout23 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout24 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout25 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout26 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout27 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout28 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout29 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout30 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout31 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout32 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout33 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout34 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout35 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout36 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout37 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout38 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout39 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout40 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout41 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout42 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout43 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
xcout44 vreg vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pf
cw_vreg vreg vss 20f  $ 150 um of wide metal around the capacitor

.ends ldo
