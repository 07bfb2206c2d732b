* iref_start: current reference from the operating point and from supply ramps

* the supply starts at its final value for the operating point, and at 0 v for the ramps
.param ramp=1u start={vdd}

vsup vdd 0 pwl(0 {start} {ramp} {vdd})

* reference into the receivers' own diodes and the comparator bias
xref icp icomp ifloor vdd 0 iref
vicp icp icp_d 0
vifloor ifloor ifloor_d 0
vicomp icomp icomp_d 0
xdcp icp_d icp_d 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdfl ifloor_d ifloor_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep vrep 0 {vdd/2}
xcomp vrep 0 vdd vc_low vc_mid vc_high icomp_d vdd 0 vctrl_comp

.control
* operating point
op
let icp_ua = i(vicp)*1e6
let ifloor_ua = i(vifloor)*1e6
let icomp_ua = i(vicomp)*1e6
let startup_gate_mv = v(xref.st)*1000
print icp_ua ifloor_ua icomp_ua startup_gate_mv
set icp_final = "$&icp_ua"
set ifloor_final = "$&ifloor_ua"
set icomp_final = "$&icomp_ua"

* 1 us ramp from 0 v, settling time and the currents 20 us later
alterparam start=0
reset
tran 10n 20u
let icp_now = i(vicp)*1e6
let low = 0.95*$icp_final
meas tran settle_time_s when icp_now=$&low cross=last
let ramp_settle_us = settle_time_s*1e6
* trap integration rings on these branch currents from step to step, so the
* final currents are averages over the last 5 us and the ripple is read on the mirror gate
let late = time gt 15u
let ramp_icp_err_pct = 100*abs(mean(icp_now*late)/mean(late)/$icp_final - 1)
let ramp_ifloor_err_pct = 100*abs(mean(i(vifloor)*late)/mean(late)*1e6/$ifloor_final - 1)
let ramp_icomp_err_pct = 100*abs(mean(i(vicomp)*late)/mean(late)*1e6/$icomp_final - 1)
let gate = v(xref.pd)
let ramp_ripple_mv = 1000*(vecmax(gate*late) - vecmin(gate + 10*(1 - late)))
print ramp_settle_us ramp_ripple_mv ramp_icp_err_pct ramp_ifloor_err_pct ramp_icomp_err_pct

* 100 us ramp, slow enough for the start-up path to release partway up
alterparam ramp=100u
reset
tran 100n 140u
let late = time gt 120u
let slow_icp_err_pct = 100*abs(mean(i(vicp)*late)/mean(late)*1e6/$icp_final - 1)
let slow_ifloor_err_pct = 100*abs(mean(i(vifloor)*late)/mean(late)*1e6/$ifloor_final - 1)
let slow_icomp_err_pct = 100*abs(mean(i(vicomp)*late)/mean(late)*1e6/$icomp_final - 1)
print slow_icp_err_pct slow_ifloor_err_pct slow_icomp_err_pct
.endc
.end
