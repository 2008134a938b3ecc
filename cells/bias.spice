.subckt bias en ibias_ldo ibias_cp vref vcm vdd vss

* enable
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, static load
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static load
xoff_g vgp en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hvt and long for low leakage
xoff_b nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only pulls a diode node down

* the off switch on vgp is hvt because a standard device leaks tens of nA at ff and 125 C,
* which unbalances the amplifier and costs 2 % of vref

* core mirror
xpa va vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit of 5 uA, lvt for headroom at -40 C
xpb vb vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit, long for output resistance

* bandgap branches
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40  $ one emitter
xq2_0 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 1 of 8 for delta vbe = ut ln 8
xq2_1 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 2 of 8
xq2_2 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 3 of 8
xq2_3 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 4 of 8
xq2_4 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 5 of 8
xq2_5 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 6 of 8
xq2_6 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 7 of 8
xq2_7 vss vss vq2 sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 8 of 8
xr1a va vss vss sky130_fd_pr__res_high_po w=0.35 l=266  $ 266 k, r1/r2 sets the temperature slope
xr1b vb vss vss sky130_fd_pr__res_high_po w=0.35 l=258  $ 3 % below r1a
xr2 vb vq2 vss sky130_fd_pr__res_high_po w=0.35 l=24.1  $ 25 k, 2.1 uA ptat at 27 C
cw_va va vss 5f  $ 40 um of metal 1
cw_vb vb vss 5f  $ 40 um of metal 1

* r1b is 3 % short of r1a. while the pnps are still off, both branches are plain
* resistors and va = vb at any current, so the loop could rest there. the short r1b
* keeps vb below va in that region, which drives the current up until the pnps conduct.

* error amplifier
xamp_t nb vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18  $ 0.8 of a unit, 4 uA tail for start-up slew
xamp_nb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide so the tail saturates at 0.17 V
xamp_tail tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches amp_nb
xamp_inp amp_d vb tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ lvt in weak inversion, leaves 0.17 V on the tail at 125 C
xamp_inn vgp va tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches amp_inp
xamp_ld amp_d amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ unit current density, no systematic offset
xamp_lo vgp amp_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=4 ad=1.856 as=1.856 pd=13.38 ps=13.38  $ matches amp_ld
cw_vgp vgp vss 20f  $ 150 um to eleven mirror gates

* the 6 pf of mirror gates on vgp is the dominant pole of the core loop. an extra
* capacitor there made vgp slew so slowly after the kick that vref overshot by 20 %.

* start-up
xsu_up kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, a fraction of a microamp
xsu_sense kick va vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, beats su_up with va at 0.52 V
xsu_kick vgp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ long for low leakage once off
xsu_off kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, holds kick low when off

* reference, 0.8 V
xpr vref_raw vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xr3 vref_raw vss vss sky130_fd_pr__res_high_po w=0.35 l=162.4  $ 163 k, sets 0.8 V
xrf0 vref_raw vref_f1 vss sky130_fd_pr__res_high_po w=0.35 l=800  $ 0.8 M, a quarter of the filter
xrf1 vref_f1 vref_f2 vss sky130_fd_pr__res_high_po w=0.35 l=800  $ 0.8 M
xrf2 vref_f2 vref_f3 vss sky130_fd_pr__res_high_po w=0.35 l=800  $ 0.8 M
xrf3 vref_f3 vref vss sky130_fd_pr__res_high_po w=0.35 l=800  $ 0.8 M, 25 kHz pole with xcf
xcf vref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pf
xfast vref_raw fast vref vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ lvt, stays well on with 0.9 V of drive at ss and -40 C
xfast_dummy vref fastb vref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ half of xfast, takes back its channel charge
cw_vref vref vss 5f  $ 40 um of metal 2

* vref_raw carries 5 % of the supply ripple at 1 MHz, because 0.2 % of gate error on
* a unit mirror swings 163 k by that much. the 3.2 M and 2 pf filter takes it to 0.1 %.
* its 6 us time constant would break the 3 us regulator start-up, so xfast shorts the
* filter for the first 2 to 3 us after en rises. it is a lone nmos because a pmos switch
* couples the supply into vref through its well.

* start-up timer
xtm_src tmr vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=4 ad=0.464 as=0.464 pd=3.78 ps=3.78  $ a tenth of a unit, 0.5 uA
xtm_rst tmr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, empties the timer when off
xtm_cap tmr vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pf, trips 2 to 3 us after en
xtm_snap tmr fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, pulls tmr to vdd once tripped
xtm_ip fast tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long to limit crowbar on the slow ramp
xtm_in fast tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long to limit crowbar on the slow ramp
xtm_bp fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum
xtm_bn fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* control voltage preset
xpcm0 vcm vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xpcm1 vcm vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xr4 vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=80.7  $ half of r3, 81 k source for the preset

* bias outputs, 10 uA each
xpldo0 ibias_ldo vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xpldo1 ibias_ldo vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xpcp0 ibias_cp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit
xpcp1 ibias_cp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ unit

.ends bias
