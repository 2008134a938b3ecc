.subckt delay_line_nand2 a b y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ rise matched to the stacked fall
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ same as mpa so both inputs match
xmna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, wide for the two-high stack
xmnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, wide for the two-high stack
.ends delay_line_nand2

* the two inputs take the top and the bottom of the stack in turn, so an edge on either input sees the same gate
.subckt delay_line_mux a b y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as delay_line_nand2
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ as delay_line_nand2
xmna1 y a mida vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of the nand2 stack, a on top
xmnb1 mida b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of the nand2 stack
xmnb2 y b midb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of the nand2 stack, b on top
xmna2 midb a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of the nand2 stack
.ends delay_line_mux

.subckt delay_line_nand3 a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives one or two gates of three times minimum
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives one or two gates of three times minimum
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives one or two gates of three times minimum
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ lvt, wide for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ lvt, wide for the three-high stack
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ lvt, wide for the three-high stack
.ends delay_line_nand3

.subckt delay_line_make a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ the rise of selb is the make edge of the close
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ rises at a reset only, no hurry
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ rises at a reset only, no hurry
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ lvt, three-high stack for the open
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ lvt, three-high stack for the open
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ lvt, three-high stack for the open
.ends delay_line_make

* on fb and ref_vreg, so kept small to spare the ring's speed
.subckt delay_line_close a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x minimum, the rise is not timed
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x minimum, the rise is not timed
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x minimum, the rise is not timed
xmna y a mid1 vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lvt, wide for the three-high stack
xmnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lvt, wide for the three-high stack
xmnc mid2 c vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lvt, wide for the three-high stack
.ends delay_line_close

.subckt delay_line_sense a y vreg vss
xmp y a vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x minimum, light on fb and ref_vreg
xmn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ lvt, 3x minimum
.ends delay_line_sense

* static gates of the band decode, minimum size
.subckt delay_line_inv a y vreg vss
xmp y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_inv

.subckt delay_line_nor2 a b y vreg vss
xmpa p1 a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpb y b p1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_nor2

.subckt delay_line_nor3 a b c y vreg vss
xmpa p1 a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpb p2 b p1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpc y c p2 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_nor3

* y = not(a and b or c)
.subckt delay_line_aoi21 a b c y vreg vss
xmpa p1 a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpb p1 b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpc y c p1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_aoi21

* y = not((a or b) and c)
.subckt delay_line_oai21 a b c y vreg vss
xmpa p1 a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpb y b p1 vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb y b n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnc n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_oai21

.subckt delay_line_nand2s a b y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_nand2s

.subckt delay_line_nand3s a b c y vreg vss
xmpa y a vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpb y b vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmpc y c vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, minimum
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
.ends delay_line_nand3s

* one band group: capacitor, its switch to ground, and the off plate's hold through a
* poly resistor and a transmission gate to the plate level
.subckt delay_line_group out keep off plate vreg vss
.ends delay_line_group
.subckt delay_line_stage in out pbias nbias keep1 keep2 keep3 keep4 keep5 keep6 keep7 off1 off2 off3 off4 off5 off6 off7 plate vreg vss

* starved inverter
xmps ptop pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.6 ps=108.6 $ 3.0x mpd, long against flicker
xmpi out in ptop vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ well above the starving current
xmni out in nbot vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt, well above the starving current
xmns nbot nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ 3.0x mnd, long against flicker

* band bank, group k leaves at band k, each group 1.16 times the next
xc1 out bot1 sky130_fd_pr__cap_mim_m3_1 w=3.60 l=3.60 $ 25.9 fF
xc2 out bot2 sky130_fd_pr__cap_mim_m3_1 w=3.34 l=3.34 $ 22.3 fF
xc3 out bot3 sky130_fd_pr__cap_mim_m3_1 w=3.10 l=3.10 $ 19.3 fF
xc4 out bot4 sky130_fd_pr__cap_mim_m3_1 w=2.88 l=2.88 $ 16.6 fF
xc5 out bot5 sky130_fd_pr__cap_mim_m3_1 w=2.68 l=2.68 $ 14.3 fF
xc6 out bot6 sky130_fd_pr__cap_mim_m3_1 w=2.48 l=2.48 $ 12.3 fF
xc7 out bot7 sky130_fd_pr__cap_mim_m3_1 w=2.31 l=2.31 $ 10.6 fF
xmsw1 bot1 keep1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6.48 l=0.15 ad=1.879 as=1.879 pd=13.54 ps=13.54 $ ron x c near 5 ps
xmsw2 bot2 keep2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.59 l=0.15 ad=1.621 as=1.621 pd=11.76 ps=11.76 $ ron x c near 5 ps
xmsw3 bot3 keep3 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.82 l=0.15 ad=1.398 as=1.398 pd=10.22 ps=10.22 $ ron x c near 5 ps
xmsw4 bot4 keep4 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.15 l=0.15 ad=1.204 as=1.204 pd=8.88 ps=8.88 $ ron x c near 5 ps
xmsw5 bot5 keep5 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.58 l=0.15 ad=1.038 as=1.038 pd=7.74 ps=7.74 $ ron x c near 5 ps
xmsw6 bot6 keep6 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.09 l=0.15 ad=0.8961 as=0.8961 pd=6.76 ps=6.76 $ ron x c near 5 ps
xmsw7 bot7 keep7 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.66 l=0.15 ad=0.7714 as=0.7714 pd=5.9 ps=5.9 $ ron x c near 5 ps

* off plates held at the plate level, about three times 1/(wC) of the group at 700 MHz
xrh1 bot1 hold1 vss sky130_fd_pr__res_xhigh_po_0p35 l=3.7 $ about 26 kohm
xrh2 bot2 hold2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.2 $ about 31 kohm
xrh3 bot3 hold3 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.9 $ about 35 kohm
xrh4 bot4 hold4 vss sky130_fd_pr__res_xhigh_po_0p35 l=5.7 $ about 41 kohm
xrh5 bot5 hold5 vss sky130_fd_pr__res_xhigh_po_0p35 l=6.6 $ about 48 kohm
xrh6 bot6 hold6 vss sky130_fd_pr__res_xhigh_po_0p35 l=7.7 $ about 55 kohm
xrh7 bot7 hold7 vss sky130_fd_pr__res_xhigh_po_0p35 l=8.9 $ about 64 kohm
xmhn1 hold1 off1 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp1 hold1 keep1 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways
xmhn2 hold2 off2 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp2 hold2 keep2 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways
xmhn3 hold3 off3 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp3 hold3 keep3 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways
xmhn4 hold4 off4 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp4 hold4 keep4 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways
xmhn5 hold5 off5 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp5 hold5 keep5 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways
xmhn6 hold6 off6 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp6 hold6 keep6 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways
xmhn7 hold7 off7 plate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, far below the resistor
xmhp7 hold7 keep7 plate vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the gate conducts both ways

cw_out out vss 4.3f $ 50 um to the next stage and along the bank
.ends delay_line_stage
* Floorplan: the mux and stages 1 and 2 on the upper row, stages 3 and 4 folded back on the
* lower row, so fb ends under the mux. Wire loads are the route lengths at 85 aF/um.
.subckt delay_line ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg vss

* starving bias
xmvi pbias vctrl vsrc vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt so it conducts from 0.45 V, long against flicker
xrvi1 vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6 $ three of about 7 kohm, set the tuning gain
xrvi2 vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6 $ as xrvi1
xrvi3 vsrc vss vss sky130_fd_pr__res_high_po_0p35 l=6 $ as xrvi1
xrmin1 pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ three of about 36 kohm, current kept at any vctrl
xrmin2 pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as xrmin1
xrmin3 pbias vss vss sky130_fd_pr__res_xhigh_po_0p35 l=5 $ as xrmin1
xmnmin pbias vreg vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=1.45 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long triode device, its current falls when hot
xmpd pbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ diode, same length as the starving pmos
xmpm nbias pbias vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ copy of mpd into the nmos diode
xmnd nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ diode, same length as the starving nmos

* band decode, thermometer: group k leaves (offk high) at band k and above
xkeep1 band0 band1 band2 keep1 vreg vss delay_line_nor3
xkeep2 band1 band2 keep2 vreg vss delay_line_nor2
xkeep3 band1 band0 band2 keep3 vreg vss delay_line_aoi21
xkeep4 band2 keep4 vreg vss delay_line_inv
xkeep5 band1 band0 band2 keep5 vreg vss delay_line_oai21
xkeep6 band2 band1 keep6 vreg vss delay_line_nand2s
xkeep7 band2 band1 band0 keep7 vreg vss delay_line_nand3s
xoff1 keep1 off1 vreg vss delay_line_inv
xoff2 keep2 off2 vreg vss delay_line_inv
xoff3 keep3 off3 vreg vss delay_line_inv
xoff4 keep4 off4 vreg vss delay_line_inv
xoff5 keep5 off5 vreg vss delay_line_inv
xoff6 keep6 off6 vreg vss delay_line_inv
xoff7 keep7 off7 vreg vss delay_line_inv

* plate level, half of vreg
* high_po, because an xhigh_po divider let one operating point put the plate at -0.8 V
xrpl1 vreg plate vss sky130_fd_pr__res_high_po_0p35 l=31 $ about 36 kohm, settles the plate within a few ns
xrpl2 plate vss vss sky130_fd_pr__res_high_po_0p35 l=31 $ equal to xrpl1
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
xrefsel ref_vreg refen refgate vreg vss delay_line_nand2

* reference enable
* refen is selm and s3. s3 rises about 460 ps after the fb fall at every corner once the loop holds the
* period, so a reference that comes earlier waits for it, and the edge that leaves the mux is moved at
* most about 0.1 period toward it; selb still holds the own edge. the detector replicas take sel, not refen.
xmps3i s3b s3 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its rise is not timed
xmns3i s3b s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ lvt, trips early on the slow s3 rise
xselmi selm selmb vreg vss delay_line_inv
xmpen1 pen1 selmb vreg vreg sky130_fd_pr__pfet_01v8 w=4.41 l=0.15 ad=1.279 as=1.279 pd=9.4 ps=9.4 $ two in series, drive the reference nand's gate in time
xmpen2 refen s3b pen1 vreg sky130_fd_pr__pfet_01v8 w=4.41 l=0.15 ad=1.279 as=1.279 pd=9.4 ps=9.4 $ two in series, s3b at the output
xmnen1 refen selmb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, the fall is not timed
xmnen2 refen s3b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, the fall is not timed
xmux fbgate refgate mux vreg vss delay_line_mux

* starved stages
xs1 mux s1 pbias nbias keep1 keep2 keep3 keep4 keep5 keep6 keep7 off1 off2 off3 off4 off5 off6 off7 plate vreg vss delay_line_stage
xs2 s1 s2 pbias nbias keep1 keep2 keep3 keep4 keep5 keep6 keep7 off1 off2 off3 off4 off5 off6 off7 plate vreg vss delay_line_stage
xs3 s2 s3 pbias nbias keep1 keep2 keep3 keep4 keep5 keep6 keep7 off1 off2 off3 off4 off5 off6 off7 plate vreg vss delay_line_stage
xs4 s3 s4 pbias nbias keep1 keep2 keep3 keep4 keep5 keep6 keep7 off1 off2 off3 off4 off5 off6 off7 plate vreg vss delay_line_stage

* fb and tap drivers
* tap feeds only the divider, whose load changes within the reference period, so that change stays off fb
xmpfb fb s4 vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ drives the mux, detector and close gates and the switch input
xmnfb fb s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ lvt, fall matched to the rise
xmptap tap s4 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the divider inputs and wire, about 25 fF
xmntap tap s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, half the pmos

* reference into the vreg domain
* ref reaches its gates through a copy of the fb driver and fb load, so that its edge has the slope and
* 1.6 V swing of fb. The copy adds a fixed latency ahead of the mux, which makes no spur.
xmpri refb ref vreg vreg sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.096 as=1.096 pd=8.14 ps=8.14 $ its slow edge stands in for s4, scaled with the driver copy
xmnri refb ref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.92 l=0.15 ad=0.5568 as=0.5568 pd=4.42 ps=4.42 $ lvt, half the pmos
xmprv ref_vreg refb vreg vreg sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ copy of xmpfb
xmnrv ref_vreg refb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ copy of xmnfb
xmpsw switch_dummy ref_vreg vreg vreg sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate of the switch's line input on fb, load copy
xmnsw switch_dummy ref_vreg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate of the switch's line input on fb, load copy

* detector pair
* each replica follows its edge's whole path, the select gate, the mux gate and the first stage's input
xrefpd1 ref_vreg sel ref_mid vreg vss delay_line_nand2
xrefpd2 vreg ref_mid ref_rep vreg vss delay_line_mux
xmprp ref_pd ref_rep vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gate as the first stage's input
xmnrp ref_pd ref_rep vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate as the first stage's input
xfbpd1 fb sel fb_mid vreg vss delay_line_nand2
xfbpd2 vreg fb_mid fb_rep vreg vss delay_line_mux
xmpfp fb_pd fb_rep vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xmprp
xmnfp fb_pd fb_rep vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xmnrp

* wiring, from the floorplan's route lengths
cw_mux mux vss 1.3f $ mux to first stage, 15 um
cw_ref_rep ref_rep vss 1.3f $ as cw_mux
cw_fb_rep fb_rep vss 1.3f $ as cw_mux
cw_fb fb vss 3.4f $ fb to the mux, detector and close gates, 40 um
cw_ref_vreg ref_vreg vss 7.4f $ as fb, with the 4 fF outside the block to the switch
cw_sel sel vss 3.4f $ to the close latch and the detector pair, 40 um
cw_selm selm vss 1.7f $ latch to the mux, 20 um
cw_selb selb vss 1.7f $ latch to the mux, 20 um
cw_refen refen vss 1.7f $ enable to the reference nand, 20 um
cw_tap tap vss 1.7f $ tap to the block edge, 20 um
cw_pbias pbias vss 11f $ bias rail along four stages, 130 um
cw_nbias nbias vss 11f $ bias rail along four stages, 130 um
cw_plate plate vss 18f $ plate rail and the 28 hold drops, 210 um
.ends delay_line
