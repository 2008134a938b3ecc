.subckt arete_tick_model ref_in clk_out clk_div phase_ok ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset
+ fll_up fll_dn sel_line ref_lost vdd vss
+ f0_b0=560e6 f0_b1=600e6 f0_b2=640e6 f0_b3=680e6 f0_b4=720e6 f0_b5=760e6 f0_b6=800e6 f0_b7=840e6
+ kt=0.15e-9 kt_b0=-1 kt_b1=-1 kt_b2=-1 kt_b3=-1 kt_b4=-1 kt_b5=-1 kt_b6=-1 kt_b7=-1 kt2=0 vmid=0.8
+ icp=40e-6 mdn=1 itrickle=0.4e-6 cloop=0.744e-12 vcm=0.8 vctrl0=0.8 rpreset=1e3 ileak=0
+ vmin=0.2 vmax=1.6 vmin_trickle=0.2 vmax_trickle=1.6
+ trst=100e-12 spe=0 tok=120e-12 nto=2.5 trealign=80e-9 treg=3e-6 line_out=0

nphase ref_in clk_out clk_div phase_ok ldo_en band2 band1 band0 c1 c0 inj_en realign cp_en preset
+ fll_up fll_dn sel_line ref_lost vctrl err sel timeout vdd vss arete_tick_phase_model
.model arete_tick_phase_model arete_tick_phase
+ f0_b0={f0_b0} f0_b1={f0_b1} f0_b2={f0_b2} f0_b3={f0_b3} f0_b4={f0_b4} f0_b5={f0_b5} f0_b6={f0_b6} f0_b7={f0_b7}
+ kt={kt} kt_b0={kt_b0} kt_b1={kt_b1} kt_b2={kt_b2} kt_b3={kt_b3} kt_b4={kt_b4} kt_b5={kt_b5} kt_b6={kt_b6}
+ kt_b7={kt_b7} kt2={kt2} vmid={vmid} icp={icp} mdn={mdn} itrickle={itrickle} cloop={cloop} vcm={vcm}
+ vctrl0={vctrl0} rpreset={rpreset} ileak={ileak} vmin={vmin} vmax={vmax}
+ vmin_trickle={vmin_trickle} vmax_trickle={vmax_trickle} trst={trst} spe={spe} tok={tok} nto={nto}
+ trealign={trealign} treg={treg} line_out={line_out}

.ends arete_tick_model

* The phase counters need far more relative accuracy than the default reltol gives: a Newton
* iterate accepted within 1e-3 moves vctrl by up to a millivolt and the error by picoseconds.
.options reltol=1e-6
