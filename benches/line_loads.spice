.subckt delay_line_output_loads fb tap vdd vss

* clock switch line input on fb
xmpsw1 sw1 fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the switch's xp1
xmnsw1 sw1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the switch's xn1
xmpsw2 sw2 sw1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the switch's xp2
xmnsw2 sw2 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the switch's xn2

* prescaler clock input on tap
xmppr1 pr1 tap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the prescaler's xpi1
xmnpr1 pr1 tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the prescaler's xni1
xmppr2 pr2 pr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the prescaler's xpi2
xmnpr2 pr2 pr1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as the prescaler's xni2
cpr2 pr2 vss 10f $ the prescaler's clocked gates and wire

* counter fb inputs on tap, restore and window clock with their clocks running
xmpcr cr tap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the counter's xpf1
xmncr cr tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the counter's xnf1
xmpcw cw tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the counter's xpc3
xmncw cw tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as the counter's xnc2
ccr cr vss 2f $ as the counter's restore wire
ccw cw vss 2f $ as the counter's window clock wire

* wiring outside the line, as at the top level
cw_fb fb vss 4f $ to the clock switch
cw_tap tap vss 8f $ to the prescaler and counter
.ends delay_line_output_loads

.subckt delay_line_loads fb tap ref_pd fb_pd vdd vss
xnext fb tap vdd vss delay_line_output_loads

* detector inputs
xmprd rd ref_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the detector's xpref
xmnrd rd ref_pd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the detector's xnref
xmpfd fd fb_pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the detector's xpfb
xmnfd fd fb_pd vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as the detector's xnfb

cw_ref_pd ref_pd vss 3f $ to the detector
cw_fb_pd fb_pd vss 3f $ to the detector
.ends delay_line_loads
