.subckt charge_pump_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about twice the pull-down for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives one switch gate of a few fF
.ends charge_pump_inverter

.subckt charge_pump_strong_pullup a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.2 times the inverter pull-up, centres the zero-charge offset between ss and ff
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as in charge_pump_inverter
.ends charge_pump_strong_pullup

.subckt charge_pump_nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum width
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as xpa
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the two-high stack
.ends charge_pump_nand

.subckt charge_pump up dn fll_up fll_dn en hold preset vcm ibias vctrl vdd vss
* I_cp is units times 10 uA. The loop capacitor must be rescaled with it.
.param units = 4

* gating
xholdinv hold hold_b vdd vss charge_pump_inverter
xgo en hold_b go_n vdd vss charge_pump_nand
xgoinv go_n go vdd vss charge_pump_inverter

* switch drive
* Each dummy switch opens only after its output switch has been on for two gate delays, and closes as soon as
* the pulse ends, so neither source node floats at an edge.
xup up go up_n vdd vss charge_pump_nand
xupinv up_n up_p vdd vss charge_pump_inverter
xupout up_p up_out vdd vss charge_pump_inverter
xupdelay1 up_p up_late_n vdd vss charge_pump_inverter
xupdelay2 up_late_n up_late vdd vss charge_pump_inverter
xupheld up_p up_late up_held_n vdd vss charge_pump_nand
xupdummy up_held_n up_dummy vdd vss charge_pump_inverter
xdn dn go dn_n vdd vss charge_pump_nand
xdninv dn_n dn_p vdd vss charge_pump_inverter
xdnout dn_n dn_out vdd vss charge_pump_strong_pullup
xdndelay1 dn_p dn_late_n vdd vss charge_pump_inverter
xdndelay2 dn_late_n dn_late vdd vss charge_pump_inverter
xdndummy dn_p dn_late dn_dummy vdd vss charge_pump_nand
* hold is high whenever injection is off, which is when the frequency lock runs, so the trickle
* is gated by en alone
xfu fll_up en fu_n vdd vss charge_pump_nand
xfuinv fu_n fu_p vdd vss charge_pump_inverter
xfd fll_dn en fd_n vdd vss charge_pump_nand
xfdinv fd_n fd_p vdd vss charge_pump_inverter
xpresetinv preset preset_b vdd vss charge_pump_inverter

* bias
xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode for the 10 uA from bias, long for mirror accuracy
xntail ptail ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one unit for the amplifier tails
xptail ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a small overdrive, the tails need headroom at vctrl 1.2 V and 1.71 V
cw_nbias ibias vss 4f $ about 40 um to the sinks

* dummy buffer
xpta tail_a ptail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA tail, mirrors xptail
xpa1 mir_a vctrl tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt in weak inversion so the pair still works at vctrl 1.2 V and 1.71 V
xpa2 dummy dummy tail_a tail_a sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xpa1, follower input
xna1 mir_a mir_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, long for a low offset
xna2 dummy mir_a vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xna1
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds the dummy within a few mV while one side is switched out

* matching amplifier and replica
xptb tail_b ptail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA tail, mirrors xptail
xpb1 mir_b vrep tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt for the vctrl range, as xpa1
xpb2 bal_b vctrl tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as xpb1
xnb1 mir_b mir_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode load
xnb2 bal_b bal_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same load as xnb1 keeps the pair balanced
xnb3 pbias mir_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice xnb1, 10 uA into the pmos diode
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one source unit, about 0.3 V overdrive for matching within the headroom
xprep rep_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica source, one unit
xprepsw vrep vss rep_p rep_p sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ replica of an on up switch at a quarter width
xnrepsw vrep vdd rep_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica of an on down switch at a quarter width
xnrep rep_n ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica sink, one unit
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, dominant pole of the matching loop
* The pump sources take pbias through a 0.5 us filter. The replica loop moves pbias for a few ns after every
* vctrl step, and unfiltered this changed the up current of the next event by up to 15 %.
xrfilter pbias pbias_slow vss sky130_fd_pr__res_high_po_0p35 l=500 $ about 500 kohm, high_po because the xhigh_po body model overflowed in the operating point at ss and -40 C
xcfilter pbias_slow vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF to vdd, with xrfilter 0.5 us
cw_pbias pbias_slow vss 4f $ about 40 um to the sources

* pump
xpsrc src_p pbias_slow vdd vdd sky130_fd_pr__pfet_01v8 w={8*units} l=2 nf={units} ad={0.29*8*units} as={0.29*8*units} pd={2*(8*units+0.29)} ps={2*(8*units+0.29)} $ units of the replica source
xnsink src_n ibias vss vss sky130_fd_pr__nfet_01v8 w={6*units} l=3 nf={units} ad={0.29*6*units} as={0.29*6*units} pd={2*(6*units+0.29)} ps={2*(6*units+0.29)} $ units of the replica sink
xpup vctrl up_out src_p src_p sky130_fd_pr__pfet_01v8_lvt w={0.5*units} l=0.35 ad={0.29*0.5*units} as={0.29*0.5*units} pd={2*(0.5*units+0.29)} ps={2*(0.5*units+0.29)} $ lvt with the body on its source for headroom at vctrl 0.45 V
xpupd dummy up_dummy src_p src_p sky130_fd_pr__pfet_01v8_lvt w={0.5*units} l=0.35 ad={0.29*0.5*units} as={0.29*0.5*units} pd={2*(0.5*units+0.29)} ps={2*(0.5*units+0.29)} $ as xpup
xndn vctrl dn_out src_n vss sky130_fd_pr__nfet_01v8_lvt w={0.42*units} l=0.15 ad={0.29*0.42*units} as={0.29*0.42*units} pd={2*(0.42*units+0.29)} ps={2*(0.42*units+0.29)} $ lvt for headroom at vctrl 1.2 V
xndnd dummy dn_dummy src_n vss sky130_fd_pr__nfet_01v8_lvt w={0.42*units} l=0.15 ad={0.29*0.42*units} as={0.29*0.42*units} pd={2*(0.42*units+0.29)} ps={2*(0.42*units+0.29)} $ as xndn

* trickle
xptrk trk_p pbias_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, the narrow device carries more than its ratio, about 0.4 uA
xpfu vctrl fu_n trk_p trk_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, 0.4 uA needs no width
xpfud dummy fu_p trk_p trk_p sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xpfu
xntrk trk_n ibias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.4 uA
xnfd vctrl fd_p trk_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xnfdd dummy fd_n trk_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xnfd

* preset
xnpreset vctrl preset vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 to 5 kohm over corners, settles the loop capacitor in a few ns
xppreset vctrl preset_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt so the gate conducts across the vcm range
.ends charge_pump
