.subckt delay_line_nand2 a b y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rise matched to the stacked fall
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same as mpa so both inputs match
xmna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, wide for the two-high stack
xmnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, wide for the two-high stack
.ends delay_line_nand2

* the two inputs take the top and the bottom of the stack in turn, so an edge on either input sees the same gate
.subckt delay_line_mux a b y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as delay_line_nand2
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as delay_line_nand2
xmna1 y a mida vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the nand2 stack, a on top
xmnb1 mida b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the nand2 stack
xmnb2 y b midb vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the nand2 stack, b on top
xmna2 midb a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the nand2 stack
.ends delay_line_mux

.subckt delay_line_nand3 a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one or two gates
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one or two gates
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives one or two gates
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, wide for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, wide for the three-high stack
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ lvt, wide for the three-high stack
.ends delay_line_nand3

.subckt delay_line_make a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ the rise of selb is the make edge of the close
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rises at a reset only, no hurry
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rises at a reset only, no hurry
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, three-high stack for the open
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, three-high stack for the open
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, three-high stack for the open
.ends delay_line_make

* on fb and ref_vreg, so kept small to spare the ring's speed
.subckt delay_line_close a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the rise is not timed
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the rise is not timed
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the rise is not timed
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, 2x minimum for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, 2x minimum for the three-high stack
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt, 2x minimum for the three-high stack
.ends delay_line_close

.subckt delay_line_sense a y vreg vss
xmp y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, a light load on fb and ref_vreg
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt minimum width
.ends delay_line_sense

.subckt delay_line_stage in out pbias nbias keep2 keep1 keep0 band2 band1 band0 plate vreg vss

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

* off plates held at the plate level
* a long channel would hold them with its own gate capacitance, so plain poly is used, sized where it loads
* the stage least (0.9 % at band 7 against no holder), about three times 1/(wC) of its plates at 700 MHz.
* The series switch opens the path for a bit whose capacitors are in, which keeps the plate level unloaded.
xrh0 bot0 hold0 vss sky130_fd_pr__res_xhigh_po_0p35 l=36 $ about 260 kohm against 95 kohm of one unit
xrh1 bot1 hold1 vss sky130_fd_pr__res_xhigh_po_0p35 l=18 $ about 130 kohm against two units
xrh2 bot2 hold2 vss sky130_fd_pr__res_xhigh_po_0p35 l=12 $ about 90 kohm against four units
xmh0 hold0 band0 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmh1 hold1 band1 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmh2 hold2 band2 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, far below the resistor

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

* plate level, half of vreg
xrpl1 vreg plate vss sky130_fd_pr__res_xhigh_po_0p35 l=50 $ about 0.36 Mohm, 2 uA through the pair
xrpl2 plate vss vss sky130_fd_pr__res_xhigh_po_0p35 l=50 $ equal to xrpl1
xcpl plate vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, holds the level against the plates' swing

* injection mux
* the counter opens the window on sel, and the latch below closes it once fb and ref_vreg are both high.
* selb rises one gate before selm falls, so the mux never lets go of a high output.
xfbn fb fbn vreg vss delay_line_sense
xrefn ref_vreg refn vreg vss delay_line_sense
xopenn sel refn fbn setn vreg vss delay_line_nand3
xclosen fb ref_vreg sel closen vreg vss delay_line_close
xselb closen selm sel selb vreg vss delay_line_make
xselm selb setn selm vreg vss delay_line_nand2
xfbsel fb selb fbgate vreg vss delay_line_nand2
xrefsel ref_vreg selm refgate vreg vss delay_line_nand2
xmux fbgate refgate mux vreg vss delay_line_mux

* starved stages
xs1 mux s1 pbias nbias keep2 keep1 keep0 band2 band1 band0 plate vreg vss delay_line_stage
xs2 s1 s2 pbias nbias keep2 keep1 keep0 band2 band1 band0 plate vreg vss delay_line_stage
xs3 s2 s3 pbias nbias keep2 keep1 keep0 band2 band1 band0 plate vreg vss delay_line_stage
xs4 s3 s4 pbias nbias keep2 keep1 keep0 band2 band1 band0 plate vreg vss delay_line_stage

* fb and tap drivers
* tap feeds only the divider, whose load changes within the reference period, so that change stays off fb
xmpfb fb s4 vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the mux, detector and close gates and the switch input, 4 % of fmax at ss over 2 um
xmnfb fb s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ lvt, fall matched to the rise
xmptap tap s4 vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the divider inputs and wire, about 25 fF
xmntap tap s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, half the pmos

* reference into the vreg domain
* ref reaches its gates through a copy of the fb driver and fb load, so that its edge has the slope and
* 1.6 V swing of fb. The copy adds about 120 ps ahead of the mux, a fixed latency that makes no spur.
xmpri refb ref vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ its slow edge stands in for s4, scaled with the driver copy
xmnri refb ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ lvt, half the pmos
xmprv ref_vreg refb vreg vreg sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of xmpfb
xmnrv ref_vreg refb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of xmnfb
xmpsw switch_dummy ref_vreg vreg vreg sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate of the switch's line input on fb, load copy
xmnsw switch_dummy ref_vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate of the switch's line input on fb, load copy

* detector pair
* each replica follows its edge's whole path, the select gate, the mux gate and the first stage's input
xrefpd1 ref_vreg sel ref_mid vreg vss delay_line_nand2
xrefpd2 vreg ref_mid ref_rep vreg vss delay_line_mux
xmprp ref_pd ref_rep vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate as the first stage's input
xmnrp ref_pd ref_rep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate as the first stage's input
xfbpd1 fb sel fb_mid vreg vss delay_line_nand2
xfbpd2 vreg fb_mid fb_rep vreg vss delay_line_mux
xmpfp fb_pd fb_rep vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmprp
xmnfp fb_pd fb_rep vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xmnrp

* wiring estimates
cw_mux mux vss 3f $ mux to first stage
cw_ref_rep ref_rep vss 3f $ as cw_mux
cw_fb_rep fb_rep vss 3f $ as cw_mux
cw_fb fb vss 4f $ fb to the mux, detector, close gates and switch
cw_ref_vreg ref_vreg vss 8f $ as fb, with the 4 fF outside the block to the switch
cw_sel sel vss 3f $ to the close latch and the detector pair
cw_selm selm vss 2f $ latch to the mux
cw_selb selb vss 2f $ latch to the mux
cw_tap tap vss 6f $ tap to prescaler and counter
cw_pbias pbias vss 5f $ bias rail along four stages
cw_nbias nbias vss 5f $ bias rail along four stages
cw_plate plate vss 5f $ plate rail along four stages
.ends delay_line
