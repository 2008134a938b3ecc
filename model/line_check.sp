Arete-Tick behavioural line, free-running period against its parameters

.param f0_b0=680e6 f0_b1=696e6 f0_b2=712e6 f0_b3=728e6
.param f0_b4=744e6 f0_b5=760e6 f0_b6=776e6 f0_b7=792e6
.param kt=0.15e-9
.csparam t0_b0={1 / f0_b0} t0_b7={1 / f0_b7} kt_check={kt}

.include line.spice

vvreg vreg 0 1.6
vref ref 0 0
vsel sel 0 0
vvctrl vctrl 0 0.8
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line_bhv
cfb fb 0 2f
ctap tap 0 2f

.options reltol=1e-5

.control
pre_shell openvaf model/line.va -o model/line.osdi
pre_osdi model/line.osdi
set num_threads=1

* bands 0 and 7 at both ends of the vctrl range, periods 10 to 30 after start
let worst = 0
foreach band 0 7
  foreach control 0.45 1.2
    alter vband2 dc = $band / 7 * 1.8
    alter vband1 dc = $band / 7 * 1.8
    alter vband0 dc = $band / 7 * 1.8
    alter vvctrl dc = $control
    tran 10p 45n 0 1n uic
    meas tran first when v(fb)=0.8 rise=10
    meas tran last when v(fb)=0.8 rise=30
    let period = (last - first) / 20
    if $band = 0
      let expected = t0_b0 - kt_check * ($control - 0.8)
    else
      let expected = t0_b7 - kt_check * ($control - 0.8)
    end
    let error = abs(period - expected) * 1e12
    if error > worst
      let worst = error
    end
  end
end
echo "period_error_ps = $&worst"
quit
.endc
.end
