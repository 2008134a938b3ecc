outswitch bench

* supplies, the switch and buffer on their own source for i_out_ua
vsup vdd 0 {vdd}
vout vdd_out 0 {vdd}
vreg vreg 0 {vreg}

* reference, 100 ps edges through a source resistance, stopping high at 1165 ns
vref_src ref_src 0 pulse(0 {vdd} 5n 100p 100p 19.9n 40n 29)
vref_stop ref_stuck ref_src pwl(0 0 1165n 0 1165.1n {vdd})
rref ref_stuck ref_in 500
xrefbuf ref_in ref vdd 0 refbuf
cw_ref ref 0 20f $ refbuf to mux, counter and switch, about 150 um

* stand-in for the counter window latch, 10 fF
xlp latch_y ref vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 nf=1 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ counter window latch, 10 fF
xln latch_y ref 0 0 sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ counter window latch, 10 fF

* free-running line, sel low, vctrl and band trimmed to 775 MHz below
vsel_line sel_low 0 0
rsel_line sel_low sel 1k
vtune tune_src 0 0.8
rtune tune_src vctrl 1k
vband2 band2_src 0 {vdd}
rband2 band2_src band2 1k
vband1 band1_src 0 0
rband1 band1_src band1 1k
vband0 band0_src 0 0
rband0 band0_src band0 1k
xline ref sel vctrl band2 band1 band0 fb tap ref_pd fb_pd vreg 0 delay_line
cw_fb fb 0 4f $ line to counter, about 30 um
cw_ref_pd ref_pd 0 3f $ matched detector inputs
cw_fb_pd fb_pd 0 3f $ matched detector inputs
cw_tap tap 0 8f $ line to prescaler and switch, about 60 um

* stand-ins for the level-restoring inputs of counter, prescaler and detector
xcntp cnt_y fb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the switch input
xcntn cnt_y fb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the switch input
xprep pre_y tap vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the switch input
xpren pre_y tap 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the switch input
xrpdp rpd_y ref_pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the switch input
xrpdn rpd_y ref_pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the switch input
xfpdp fpd_y fb_pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as the switch input
xfpdn fpd_y fb_pd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as the switch input

* start the ring
.ic v(xline.mux)=0

* selection: up at four reference phases, down at four others
vsel sel_src 0 pwl(0 0 85.5n 0 85.6n {vdd} 175.3n {vdd} 175.4n 0 265n 0 265.1n {vdd} 355.7n {vdd} 355.8n 0
+ 450.2n 0 450.3n {vdd} 540.6n {vdd} 540.7n 0 665.1n 0 665.2n {vdd} 760.4n {vdd} 760.5n 0 857n 0 857.1n {vdd}
+ 985n {vdd} 985.1n 0 1285n 0 1285.1n {vdd})
rsel sel_src sel_line 1k

* reference loss as the logic reports it, three clk_div cycles after the last reference edge
vlost lost_src 0 pwl(0 0 1285n 0 1285.1n {vdd})
rlost lost_src ref_lost 1k

* device under test
xswitch ref tap sel_line ref_lost switched vdd_out 0 clock_switch
xout switched clk_out vdd_out 0 output_buffer
cload clk_out 0 150f

.control

* trim the line to 775 MHz
* Band 4 is tried first. A band that is slow at the top of the control range gives way to
* the next faster one, and a band that is fast at the bottom to the next slower one.
let band = 4
let phase = 0
let low = 0.45
let high = 1.2
let flow = 0
let fhigh = 0
let vnow = 1.2
let vlast = 1.2
let flast = 0
let supply = 0
let simband = 4
let step = 0
while step < 10
  let simband = band
  let vlast = vnow
  alter vtune dc = $&vnow
  tran 10p 12n
  let supply = v(vdd)[0]
  let x = v(tap) - 0.8
  let n = length(x)
  let x0 = x[0,n-2]
  let x1 = x[1,n-1]
  let t0 = time[0,n-2]
  let t1 = time[1,n-1]
  let up = (x0 lt 0) and (x1 ge 0) and (t0 gt 4n)
  let ups = mean(up)*length(up)
  let tc = (t0 - x0*(t1-t0)/(x1-x0+1-up))*up + 1 - up
  let order = sortorder(tc)
  let flast = 0
  if ups gt 2.5
    let flast = (ups-1)/(tc[order[ups-1]] - tc[order[0]])
  end
  if phase eq 0
    if flast ge 775e6
      let fhigh = flast
      let phase = 1
      let vnow = low
    else
      if band lt 7
        let band = band + 1
      else
        let step = 10
      end
    end
  else
    if phase eq 1
      if flast le 775e6
        let flow = flast
        let phase = 2
        let vnow = low + (775e6 - flow)*(high - low)/(fhigh - flow)
      else
        if band gt 0
          let band = band - 1
          let phase = 0
          let vnow = high
        else
          let step = 10
        end
      end
    else
      if flast lt 775e6
        let low = vnow
        let flow = flast
      else
        let high = vnow
        let fhigh = flast
      end
      let vnow = low + (775e6 - flow)*(high - low)/(fhigh - flow)
      if abs(flast - 775e6) lt 1e6
        let step = 10
      end
    end
  end
  if band ne simband
    let b2 = floor(band/4)
    let b1 = floor(band/2) - 2*b2
    let b0 = band - 2*floor(band/2)
    let level2 = b2*supply
    let level1 = b1*supply
    let level0 = b0*supply
    alter vband2 dc = $&level2
    alter vband1 dc = $&level1
    alter vband0 dc = $&level0
  end
  let step = step + 1
  destroy
end

* last trial setting
let b2 = floor(simband/4)
let b1 = floor(simband/2) - 2*b2
let b0 = simband - 2*floor(simband/2)
let level2 = b2*supply
let level1 = b1*supply
let level0 = b0*supply
alter vband2 dc = $&level2
alter vband1 dc = $&level1
alter vband0 dc = $&level0
alter vtune dc = $&vlast
let line_mhz = flast/1e6
echo "line at $&line_mhz MHz in band $&simband, vctrl $&vlast V"

* switchover and reference loss
tran 20p 1400n

* waveforms for tcl/post_outswitch.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(vdd) v(clk_out) v(tap) i(vout) v(ref)
quit
.endc

