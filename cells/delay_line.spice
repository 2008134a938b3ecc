.subckt delay_line_nand2 a b y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rise matched to the stacked fall
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as mpa so both inputs match
xmna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, wide for the two-high stack
xmnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, wide for the two-high stack
.ends delay_line_nand2

.subckt delay_line_stage in out pbias nbias keep2 keep1 keep0 vreg vss

* starved inverter
xmps ptop pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2.7x mpd, long against flicker
xmpi out in ptop vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well above the starving current
xmni out in nbot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, well above the starving current
xmns nbot nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5x mnd, long against flicker

* band bank, one unit for bit 0
xc0 out bot0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit, about 2.4 fF
xc1a out bot1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc1b out bot1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc2a out bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc2b out bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc2c out bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xc2d out bot2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit
xmsw0 bot0 keep0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ron x c near 5 ps, small off-state drain
xmsw1 bot1 keep1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with its two units
xmsw2 bot2 keep2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with its four units

cw_out out vss 3f $ stage to stage and bank wiring
.ends delay_line_stage

.subckt delay_line ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg vss

* starving bias
xmvi pbias vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so it conducts from 0.45 V, long against flicker
xrvi vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6 $ about 7 kohm, sets the tuning gain
xrmin pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ about 36 kohm, current kept at any vctrl
xmnmin pbias vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long triode device, its current falls when hot
xmpd pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode, same length as the starving pmos
xmpm nbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of mpd into the nmos diode
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, same length as the starving nmos

* band decode, a set bit takes its capacitors out
xmpk0 keep0 band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, minimum
xmnk0 keep0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
xmpk1 keep1 band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, minimum
xmnk1 keep1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum
xmpk2 keep2 band2 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ static, minimum
xmnk2 keep2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static, minimum

* injection mux
xmps0 selb sel vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, sel moves once a reference period
xmns0 selb sel vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt minimum width
xfbsel fb selb fbgate vreg vss delay_line_nand2
xrefsel ref_vreg sel refgate vreg vss delay_line_nand2
xmux fbgate refgate mux vreg vss delay_line_nand2

* starved stages
xs1 mux s1 pbias nbias keep2 keep1 keep0 vreg vss delay_line_stage
xs2 s1 s2 pbias nbias keep2 keep1 keep0 vreg vss delay_line_stage
xs3 s2 s3 pbias nbias keep2 keep1 keep0 vreg vss delay_line_stage
xs4 s3 s4 pbias nbias keep2 keep1 keep0 vreg vss delay_line_stage

* fb and tap drivers, both from s4 so that tap loads never reach fb
xmpfb fb s4 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two nand inputs and the counter input
xmnfb fb s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, fall matched to the rise
xmptap tap s4 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the fb driver to stay in phase
xmntap tap s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the fb driver to stay in phase

* reference into the vreg domain
* ref reaches both of its nand gates through a copy of the fb driver and fb load, so that its edge has the
* slope and 1.6 V swing of fb. Taken straight from the 1.8 V pin, ref switched its nand 21 ps sooner than
* fb at tt. The copy adds about 120 ps ahead of the mux, a fixed latency that makes no spur.
xmpri refb ref vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, its slow edge stands in for s4
xmnri refb ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt minimum width
xmprv ref_vreg refb vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmpfb
xmnrv ref_vreg refb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xmnfb
xmpcnt1 count_dummy1 ref_vreg vreg vreg sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ gate of the counter's fb restore, load copy
xmncnt1 count_dummy1 ref_vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ gate of the counter's fb restore, load copy
xmpcnt2 count_dummy2 ref_vreg vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ gate of the counter's window clock, load copy
xmncnt2 count_dummy2 ref_vreg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ gate of the counter's window clock, load copy

* detector pair, matched to xrefsel
xrefpd ref_vreg sel ref_pd vreg vss delay_line_nand2
xfbpd fb sel fb_pd vreg vss delay_line_nand2

* wiring estimates
cw_mux mux vss 3f $ mux to first stage
cw_fb fb vss 4f $ fb to the mux, detector nand and counter
cw_ref_vreg ref_vreg vss 8f $ as fb, with the 4 fF outside the block to the counter
cw_count_dummy1 count_dummy1 vss 2f $ as the counter's restore output
cw_count_dummy2 count_dummy2 vss 2f $ as the counter's window clock
cw_tap tap vss 6f $ tap to prescaler and clock switch
cw_pbias pbias vss 5f $ bias rail along four stages
cw_nbias nbias vss 5f $ bias rail along four stages
.ends delay_line
