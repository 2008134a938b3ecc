.subckt counter clk c1 c0 inj_en realign ref fb mc sel timeout clk_div hold vdd vss

* fb level restore
* the fb clocks run only through count 7 and while sel is high, which saves about 30 uW at 775 MHz.
xpf1 fbb fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt so a 1.6 v high input leaves it off
xpf2 fbb fben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate pull-up, minimum
xnf1 fbb fb nf1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, lvt
xnf2 nf1 fben vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, lvt
cw_fb fbb vss 2f $ about 15 um of met1 to the retiming flops
xpf3 fbr fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clocks the two retiming flops
xnf3 fbr fbb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clocks the two retiming flops
xpf4 c7n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpf5 c7n p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpf6 c7n p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xnf4 c7n p2 nf4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnf5 nf4 p1 nf5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnf6 nf5 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xpf7 fben c7n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum
xpf8 fben seln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum
xnf7 fben c7n nf7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum
xnf8 nf7 seln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand, minimum
xpf9 fbenb fben vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum
xnf9 fbenb fben vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum

* window clock
* it rests low when gated off. a tspc flop left with its clock high keeps a stale low y, which sets the window again when the reset lifts.
xpc2 pc2 fbenb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, 4x minimum for clock to sel
xpc3 ckw fb pc2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, regular vt still off at a 1.6 v high
xnc2 ckw fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ lvt, 1.5x minimum
xnc3 ckw fbenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
cw_ckw ckw vss 2f $ about 15 um of met1 to the window flop

* static inputs
xpc1 c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnc1 c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpc0 c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xnc0 c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xpe1 inj_enb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic level, minimum
xne1 inj_enb inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic level, minimum
xpr1 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate of load, minimum
xnr1 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate of load, minimum
xpk1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate loads, minimum
xnk1 clkb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt

* ripple divide by 8
* each toggle holds the inverse of its bit, so pk is the inverse of ok.
xq0 clk o0 holdn vdd vss counter_toggle
xq1 o0 o1 holdn vdd vss counter_toggle
xq2 o1 o2 holdn vdd vss counter_toggle
xpp0 p0 o0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode and pass-gate load, minimum
xnp0 p0 o0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode and pass-gate load, minimum
xpp1 p1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode and pass-gate load, minimum
xnp1 p1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ decode and pass-gate load, minimum
xpp2 p2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four gate loads, minimum
xnp2 p2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four gate loads, minimum
xpv0 o0 p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds o0 while its clock is low
xnv0 o0 p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpv1 o1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnv1 o1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpv2 o2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xnv2 o2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* pass-gate xnors against 1 c1 c0
xtn1a x1 c1 p1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtp1a x1 c1b p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtn1b x1 c1b o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtp1b x1 c1 o1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtn0a x0 c0 p0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtp0a x0 c0b p0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtn0b x0 c0b o0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control
xtp0b x0 c0 o0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static control

* modulus latch
xpm1 setn x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpm2 setn x0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpm3 setn p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xnm1 setn x1 nm1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnm2 nm1 x0 nm2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnm3 nm2 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xpl1 mcq setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpl2 mcq mcqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnl1 mcq setn nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnl2 nl1 mcqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpl3 mcqb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpl4 mcqb mcq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnl3 mcqb p2 nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnl4 nl2 mcq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpl5 mc mcqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the prescaler gate and wire
xnl5 mc mcqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the prescaler gate and wire
cw_mc mc vss 5f $ about 40 um of met1 to the prescaler

* terminal count decode
xpt1 tcn p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xpt2 tcn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xpt3 tcn p0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xpt4 tcn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xnt1 tcn clkb nt1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum
xnt2 nt1 p0 nt2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum
xnt3 nt2 p1 nt3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum
xnt4 nt3 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum

* retime on fb
xs1 fbr tcn tcs vdd vss counter_flop
xs2 fbr tcs tcdb vdd vss counter_flop
* the window is armed for one fb period only, so it opens at most once a count cycle
xpd1 dwn tcs vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpd2 dwn tcdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpd3 dwn refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xnd1 dwn tcs nd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, lvt for the half-period setup
xnd2 nd1 tcdb nd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, lvt for the half-period setup
xnd3 nd2 refb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, lvt for the half-period setup

* window flop
xw ckw dwn win wrst vdd vss counter_window

* window reset
xpw1 pw1 fbb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xpw2 fbref refb pw1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xnw1 fbref fbb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnw2 fbref refb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpw3 pw3 fbref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 2.4x minimum
xpw4 pw4 missed pw3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 2.4x minimum
xpw5 wrstb inj_enb pw4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, 2.4x minimum
xnw3 wrstb fbref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnw4 wrstb missed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xnw5 wrstb inj_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpw6 wrst wrstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives two reset gates
xnw6 wrst wrstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two reset gates

* window opening
* opening pulls seln down from the fb fall while the window is armed, two stages ahead of the window flop,
* and win then holds sel until the reset. the stacks below keep the nor and the pull-up from meeting.
xpo5 po5 dwn vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, 6x minimum for the fb fall to sel
xpo6 po6 wrst po5 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series, 6x minimum
xpo7 opening fb po6 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ fb at the output; regular vt still off at a 1.6 v high
xno5 opening dwn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xno6 opening wrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xno7 opening fb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, ends the pulse on the fb rise

* sel driver
xps1 ps1 opening vdd vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ three in series, as fast as the two of 1.26 um before
xps6 ps6 win ps1 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ three in series
xps2 seln hold ps6 vdd sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ three in series
xns0 seln opening vss vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ lvt, opens sel about 200 ps after the fb fall at ss and -40 c
xns1 seln win vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt, holds sel after the opening pulse
xns2 seln hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xps3 sel seln vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ drives the line's window latch, detector nands and wire, switches once a reference period; 3x the first 3 um for the scaled line's 3x gate load, so sel rises well within the open gate's pulse at ss
xns3 sel seln vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ half the pmos, 3x with it

* replica delay
* poly rc sets the delay, about 3.4 ns at ff and 6.3 ns at ss. The hold of the ring at ss and the capture of a fast ring at ff leave little room around that spread.
xpy1 y1 sel vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ well below the resistor, so the rc sets the delay
xny1 y1 sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ well below the resistor, so the rc sets the delay
xry1 y1 r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ about 58 kohm, 0.8 to 1.4 ns a stage with the 18 ff below
xcy1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 ff, small mim that keeps the resistor short
xpy2 y2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ well below the resistor, so the rc sets the delay
xny2 y2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ well below the resistor, so the rc sets the delay
xry2 y2 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ as xry1
xcy2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as xcy1
xpy3 y3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ well below the resistor, so the rc sets the delay
xny3 y3 r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ well below the resistor, so the rc sets the delay
xry3 y3 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ as xry1
xcy3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as xcy1
xpy4 y4 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ well below the resistor, so the rc sets the delay
xny4 y4 r3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ well below the resistor, so the rc sets the delay
xry4 y4 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ as xry1
xcy4 r4 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as xcy1
xpy5 y5 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares up the slow rc edge
xny5 y5 r4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ squares up the slow rc edge
xpy6 seld y5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum
xny6 seld y5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum

* timeout latch
* a missed reference edge or a realign sets it, and o2 clears it on entry to count 4, well before the next window.
xpx1 msn sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpx2 msn seld vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xpx3 msn refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three-input nand, minimum
xnx1 msn sel nx1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnx2 nx1 seld nx2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnx3 nx2 refb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xpx4 missed msn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpx5 missed holdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpx6 missed missb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnx4 missed msn nx4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnx5 nx4 holdn nx5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xnx6 nx5 missb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ three in series, 1.5x minimum
xpx7 missb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xpx8 missb missed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnx7 missb o2 nx7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum
xnx8 nx7 missed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch nand, minimum

* timeout driver
* count 6 adds a pulse of one low clock phase in mid-cycle, which clears phase_ok in the detector about ten
* line periods after clk_div has sampled it. the decode takes clkb like the terminal count, because the wrap
* ripples through 110 while the clock is still high.
xpk4 count6n p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xpk5 count6n p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xpk6 count6n o0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xpk8 count6n clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xnk8 count6n clkb nk8 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum as in tcn
xnk6 nk8 o0 nk6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum
xnk5 nk6 p1 nk5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum
xnk4 nk5 p2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, 1.5x minimum
xpk7 count6 count6n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum
xnk7 count6 count6n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum
xpo1 po1 missed vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xpo2 po2 inj_enb po1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xpo4 toutn count6 po2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series, 3x minimum
xno1 toutn missed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xno2 toutn inj_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xno4 toutn count6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpo3 timeout toutn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the detector clear and pump hold
xno3 timeout toutn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the detector clear and pump hold

* realign release flop
xpa1 ra1 realign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic level, minimum
xna1 ra1 realign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow logic level, minimum
xpa2 ra ra1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the rc and four gates
xna2 ra ra1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the rc and four gates
xpa3 ya ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, one gate load
xna3 ya ra1 na3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, ra1 stands in for the first stage with d tied high
xna4 na3 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa4 seenb ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa5 seenb ra vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holds seenb high while realign is low, 3x minimum to overturn the keeper at ss and -40 c
xna5 seenb ref na5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt against leakage over the 20 ns low phase of ref
xna6 na5 ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt against leakage
xps4 seen seenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
xns4 seen seenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
xps5 seenb seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds seenb through the 20 ns low phase of ref
xns5 seenb seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* realign limit
* an rc of about 80 ns ends the hold without a clock, so a lost reference cannot stop the line.
xrr1 ra rc vss sky130_fd_pr__res_xhigh_po_0p35 l=152 $ 1.1 mohm, poly so the limit needs no clock
xcr1 rc vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 116 ff, about 80 ns to the inverter threshold at tt
xnr2 rc ra1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the rc as soon as realign falls
xpr2 rcb rc vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum to limit the crossing current
xnr3 rcb rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum

* realign hold
xph1 holdn ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xph2 holdn seenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xph3 holdn rcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xph4 holdn inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four-input nand, minimum
xnh1 holdn seenb nh1 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, lvt for the release on the ref rise
xnh2 nh1 ra nh2 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, lvt
xnh3 nh2 rcb nh3 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, lvt
xnh4 nh3 inj_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ four in series, lvt
xph5 hold holdn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the sel nor and the prescaler reset
xnh5 hold holdn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos
cw_hold hold vss 5f $ about 40 um of met1 to the prescaler

* clk_div buffer
* clk_div is the top bit itself, so it rises on entry to count 4, 15 line periods after the wrap since count 0 lasts three, and is low in realign
xpq0 clk_divb p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum, lighter on p2 than the driver
xnq0 clk_divb p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate load, minimum
xpq1 clk_div clk_divb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the logic clock tree input and wire
xnq1 clk_div clk_divb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos
cw_clk_div clk_div vss 5f $ about 40 um of met1 to the logic

.ends counter

.subckt counter_flop ck d q vdd vss
xp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x minimum
xp2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x minimum
xn1 x d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, one gate load
xn2 y x n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two gate loads, 2x minimum to beat the keeper at ss and -40 c within half an fb period
xn4 q ck n4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xn5 n4 y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xp6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
xn6 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
xp7 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds q while the clock is low
xn7 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends counter_flop

.subckt counter_toggle ck q rstb vdd vss
xp1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x minimum
xp2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x minimum
xp5 x rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets x so y empties and q stays high on release
xn1 x q n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xn6 n1 rstb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the pull-down during reset
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, one gate load
xn2 y x n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next clock, the pass gates and an inverter
xp6 q rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds q high in reset while ck is low
xn4 q ck n4 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xn5 n4 y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum

* y keeper
* the top bit's clock stays high for about 10 ns in lock, and at ff, 1.89 v and 125 c the off lvt
* pull-down empties the precharged y within that phase, so q would toggle twice on one clock edge.
* the keeper takes its gate from q, low whenever y must hold high, so y carries no extra gate.
xp7 k1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, long so the keeper stays far below the two lvt pull-downs that empty y
xp8 y q k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper switch, minimum gate on q
.ends counter_toggle

.subckt counter_window ck d q rst vdd vss
xp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x minimum
xp2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, 2x minimum
xn1 x d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ precharge, one gate load
xn2 y x n2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, lvt for clock to sel, clocked only near the window
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, lvt for clock to sel
xp4 p4 rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, 4x minimum for clock to sel
xp5 q y p4 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series, 4x minimum for clock to sel
xn4 q ck n4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xn5 n4 y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xn6 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears q
xp7 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
xn7 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter, minimum
xp8 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds the window while fb is high
xn8 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
.ends counter_window
