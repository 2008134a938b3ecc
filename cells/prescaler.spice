.subckt prescaler clk mc rst out vdd vss

* input level restore
xpi1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt so a 1.6 v high input leaves it off
xni1 ckb clk vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt, light load
xpi2 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight clocked gates
xni2 ck ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos for an equal edge
cw_ck ck vss 2f $ about 15 um of met1 over the two flops

* reset to u = 0, v = 1
* u = 0, v = 1 is the state after every counter wrap, and from it the first count after release takes three clock edges like every other first count. v is forced directly. u clears on the first high clock phase through ya, because a direct pull-down on u made the operating point fail at ss.
xpr1 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum
xnr1 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow input, minimum

* flop u, next u = nor(v, mc and u)
xpa1 pa1 v vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, widened for the half-period charge at ss
xpa2 pa2 mc pa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, widened
xpa3 pa2 u pa1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series, widened
xpa4 xa ck pa2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, widened
xna1 xa v vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xna2 xa mc na1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xna3 na1 u vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xpa5 ya ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, one gate load
xpa8 ya rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum beside the precharge
xna4 ya xa na2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xna5 na2 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
xpa6 u ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives stage one of both flops
xna6 u ck na3 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xna7 na3 ya vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xpa7 ub u vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ one flop input
xna8 ub u vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xpk1 u ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds u while the clock is low
xnk1 u ub vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* flop v, next v = u
xpb1 pb1 ub vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xpb2 xb ck pb1 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xnb1 xb ub vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xpb3 yb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, one gate load
xnb2 yb xb nb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xnb3 nb1 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clock load
xpb4 v yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives flop u and the buffer
xnb4 v ck nb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xnb5 nb2 yb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series, 1.5x minimum
xnb6 yb rst vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ reset, 1.5x minimum to win over the precharge if the clock runs
xpb6 v rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset, minimum, only the keeper opposes it

* output buffer
* out is v, which rises as the cycle leaves u = 1, v = 0, so mc set during one cycle sets the length of the next and has a whole cycle to settle.
xpo1 vb v vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small first stage to keep v fast
xno1 vb v vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum lvt
xpk2 v vb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, holds v while the clock is low
xnk2 v vb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xpo2 out vb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the counter clock and about 5 ff of wire
xno2 out vb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the pmos
cw_out out vss 5f $ about 40 um of met1 to the counter

.ends prescaler
