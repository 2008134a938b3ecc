.subckt delay_line_bhv ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg vss
nline ref sel vctrl band2 band1 band0 fb_drive tap_drive ref_pd_drive fb_pd_drive vreg vss delay_line_model
.model delay_line_model delay_line_va
+ f0_b0={f0_b0} f0_b1={f0_b1} f0_b2={f0_b2} f0_b3={f0_b3}
+ f0_b4={f0_b4} f0_b5={f0_b5} f0_b6={f0_b6} f0_b7={f0_b7}
+ kt={kt}

* output resistance, so that a capacitive load does not sit directly on a model source
rfb fb_drive fb 100
rtap tap_drive tap 100
rref_pd ref_pd_drive ref_pd 100
rfb_pd fb_pd_drive fb_pd 100
.ends
