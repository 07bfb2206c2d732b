* support: current reference, vctrl comparators, lock sampler and clock divider

.param start=10u
.param low_ratio={7/28} mid_ratio=0.5 high_ratio={20/28}
.param stage={6.25n/8}

vsup vdd 0 {vdd}

* reference into diode loads like those of the receiving blocks
xref icp icomp ifloor vdd 0 iref
vicp icp icp_d 0
vifloor ifloor ifloor_d 0
vicomp icomp icomp_d 0
xdcp icp_d icp_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfl ifloor_d ifloor_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparators: vrep ramps slowly (2 mV a clock) through a window around each threshold
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
ven ensrc 0 {vdd}
xenbuf ensrc 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2
vramp rampsrc 0 pwl(0 0.3 200n 0.3
+ 500n {low_ratio*vdd-0.04} 1.5u {low_ratio*vdd+0.04}
+ 1.8u {mid_ratio*vdd-0.04} 2.8u {mid_ratio*vdd+0.04}
+ 3.1u {high_ratio*vdd-0.04} 4.1u {high_ratio*vdd+0.04})
xrsrc rampsrc vrep 0 sky130_fd_pr__res_high_po_0p69 l=20
xcomp vrep clk comp_en vc_low vc_mid vc_high icomp_d vdd 0 vctrl_comp
xll vc_low 0 0 vdd vdd ll sky130_fd_sc_hd__inv_1
xlm vc_mid 0 0 vdd vdd lm sky130_fd_sc_hd__inv_1
xlh vc_high 0 0 vdd vdd lh sky130_fd_sc_hd__inv_1

* eight-phase stimulus: stages of T/8 (locked, reads 1100) and T/16 (reads 0000)
* the pulses start after the comparator run, so their breakpoints do not slow it
vp0 p0 0 pulse(0 {vdd} {start} 60p 60p 3.065n 6.25n)
vp1 p1 0 pulse(0 {vdd} {start+stage} 60p 60p 3.065n 6.25n)
vp3 p3 0 pulse(0 {vdd} {start+3*stage} 60p 60p 3.065n 6.25n)
vp5 p5 0 pulse(0 {vdd} {start+5*stage} 60p 60p 3.065n 6.25n)
vp7 p7 0 pulse(0 {vdd} {start+7*stage} 60p 60p 3.065n 6.25n)
vq1 q1 0 pulse(0 {vdd} {start+stage/2} 60p 60p 3.065n 6.25n)
vq3 q3 0 pulse(0 {vdd} {start+3*stage/2} 60p 60p 3.065n 6.25n)
vq5 q5 0 pulse(0 {vdd} {start+5*stage/2} 60p 60p 3.065n 6.25n)
vq7 q7 0 pulse(0 {vdd} {start+7*stage/2} 60p 60p 3.065n 6.25n)
xbp0 p0 0 0 vdd vdd ph0 sky130_fd_sc_hd__buf_2
xbp1 p1 0 0 vdd vdd ph1 sky130_fd_sc_hd__buf_2
xbp3 p3 0 0 vdd vdd ph3 sky130_fd_sc_hd__buf_2
xbp5 p5 0 0 vdd vdd ph5 sky130_fd_sc_hd__buf_2
xbp7 p7 0 0 vdd vdd ph7 sky130_fd_sc_hd__buf_2
xbq1 q1 0 0 vdd vdd fph1 sky130_fd_sc_hd__buf_2
xbq3 q3 0 0 vdd vdd fph3 sky130_fd_sc_hd__buf_2
xbq5 q5 0 0 vdd vdd fph5 sky130_fd_sc_hd__buf_2
xbq7 q7 0 0 vdd vdd fph7 sky130_fd_sc_hd__buf_2
xlock ph0 ph1 ph3 ph5 ph7 code0 code1 code2 code3 vdd 0 lock_sampler
xfast ph0 fph1 fph3 fph5 fph7 fcode0 fcode1 fcode2 fcode3 vdd 0 lock_sampler
xlc0 code0 0 0 vdd vdd lc0 sky130_fd_sc_hd__inv_1
xlc1 code1 0 0 vdd vdd lc1 sky130_fd_sc_hd__inv_1
xlc2 code2 0 0 vdd vdd lc2 sky130_fd_sc_hd__inv_1
xlc3 code3 0 0 vdd vdd lc3 sky130_fd_sc_hd__inv_1
xlf0 fcode0 0 0 vdd vdd lf0 sky130_fd_sc_hd__inv_1
xlf1 fcode1 0 0 vdd vdd lf1 sky130_fd_sc_hd__inv_1
xlf2 fcode2 0 0 vdd vdd lf2 sky130_fd_sc_hd__inv_1
xlf3 fcode3 0 0 vdd vdd lf3 sky130_fd_sc_hd__inv_1

* divider on the same reference, loaded by a controller clock pin
xdiv ph0 clk_div4 vdd 0 clock_div
xld clk_div4 0 0 vdd vdd ld sky130_fd_sc_hd__inv_2

.control
op
let icp_ua = i(vicp)*1e6
let ifloor_ua = i(vifloor)*1e6
let icomp_ua = i(vicomp)*1e6
print icp_ua ifloor_ua icomp_ua

* comparator thresholds, each taken in its own slow window
tran 0.5n 4.2u
let supply = v(vdd)[0]
let half = supply/2
let n = length(time)
let vth_low_v = 0
let vth_mid_v = 0
let vth_high_v = 0
let comp_offset_mv = 1000
let found = 0
let high = v(vc_low) gt half
let late = time gt 200n
if mean(pos(high[1,n-1] - high[0,n-2])*late[1,n-1]) gt 0
  meas tran vth_low_v find v(vrep) when v(vc_low)=$&half rise=1 td=200n
  let found = found + 1
end
let high = v(vc_mid) gt half
let late = time gt 1.5u
if mean(pos(high[1,n-1] - high[0,n-2])*late[1,n-1]) gt 0
  meas tran vth_mid_v find v(vrep) when v(vc_mid)=$&half rise=1 td=1.5u
  let found = found + 1
end
let high = v(vc_high) gt half
let late = time gt 2.8u
if mean(pos(high[1,n-1] - high[0,n-2])*late[1,n-1]) gt 0
  meas tran vth_high_v find v(vrep) when v(vc_high)=$&half rise=1 td=2.8u
  let found = found + 1
end
if found eq 3
  let errors = 1000*abs(vector(3))
  let errors[0] = 1000*abs(vth_low_v - 7/28*supply)
  let errors[1] = 1000*abs(vth_mid_v - 0.5*supply)
  let errors[2] = 1000*abs(vth_high_v - 20/28*supply)
  let comp_offset_mv = vecmax(errors)
end
print vth_low_v vth_mid_v vth_high_v comp_offset_mv

* sampler and divider on a 160 mhz stimulus
alterparam start=1n
reset
tran 20p 130n
let supply = v(vdd)[0]
let half = supply/2
let n = length(time)
let late = time gt 50n
let early = time le 50n
let code_ok = 1
foreach bit code2 code3
  if vecmin(v($bit)*late + supply*early) lt half
    let code_ok = 0
  end
end
foreach bit code0 code1 fcode0 fcode1 fcode2 fcode3
  if vecmax(v($bit)*late) gt half
    let code_ok = 0
  end
end
print code_ok

let div_mhz = 0
let high = v(clk_div4) gt half
if mean(pos(high[1,n-1] - high[0,n-2])*late[1,n-1])*(n-1) gt 2.5
  meas tran div_first when v(clk_div4)=$&half rise=1 td=50n
  meas tran div_third when v(clk_div4)=$&half rise=3 td=50n
  let div_mhz = 2/(div_third - div_first)/1e6
end
print div_mhz
.endc
.end
