* model_start: loop capacitor node, start-up preset and release

.param vstart=0.8 startlevel=0 tstart=1 rprobe=1e12

vsup vdd 0 {vdd}

* reference held low, startb through a kit buffer
vref refsrc 0 0
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vstart startsrc 0 pwl(0 {startlevel} {tstart-50p} {startlevel} {tstart} {vdd})
xstartbuf startsrc 0 0 vdd vdd startb sky130_fd_sc_hd__buf_2

* band 0, pump idle, comparators enabled but not clocked
xtie 0 0 vdd vdd tiehi tielo sky130_fd_sc_hd__conb_1

* bias
xiref icp icomp ifloor vdd 0 iref

* everything that the top level hangs on vctrl and vrep
xline ref line_en vctrl tielo tielo tielo ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line
xstart startb ref ph0 ph8 vctrl refg fbg pfd_rstb line_en vdd 0 startup
xpump tielo tiehi tielo tiehi icp vctrl vrep vdd 0 cp
xcap vctrl vdd 0 loop_cap
xcomp vrep tielo tiehi vc_low vc_mid vc_high icomp vdd 0 vctrl_comp
cw_vctrl vctrl 0 20f
cw_vrep vrep 0 20f

* capacitance probe, opened by rprobe in the transients
vprobe probe 0 dc {vstart} ac 1
rprobe probe vctrl {rprobe}

.ic v(vctrl)={vstart}

.control
let vlow = 0.4

* capacitance at the lock point from the admittance at 1 mhz, startb high
alterparam vstart = $vlock
alterparam startlevel = $supply_v
alterparam rprobe = 1
reset
ac lin 1 1meg 1meg
let cap_pf = -imag(i(vprobe))/(2*pi*1e6)*1e12
echo loop_cap_pf = $&cap_pf
destroy all

* preset from a low level with startb held low
alterparam vstart = $&vlow
alterparam startlevel = 0
alterparam rprobe = 1e12
reset
tran 0.2n 400n 0 0.5n
meas tran v_end find v(vctrl) at=400n
meas tran v_before find v(vctrl) at=300n
let target = vlow + (1 - exp(-1))*(v_end - vlow)
meas tran t_tau when v(vctrl)=$&target rise=1
let drift_mv = abs(v_end - v_before)*1000
let tau_ns = t_tau*1e9
echo preset_v = $&v_end
echo preset_tau_ns = $&tau_ns
echo preset_drift_mv = $&drift_mv
destroy all

* release from the lock point with startb rising from 10 to 60 ps, as the controller's
* bridge drives it in the loop bench; vctrl creeps by about 1 mV for 30 ns after the
* preset turns off, so it is read at 40 ns
alterparam vstart = $vlock
alterparam tstart = 0.06n
reset
tran 2p 40n 0 20p
meas tran v_end find v(vctrl) at=40n
meas tran v_before find v(vctrl) at=30n
let pull_mv = (v_end - $vlock)*1000
let drift_mv = abs(v_end - v_before)*1000
echo pullup_mv = $&pull_mv
echo pullup_drift_mv = $&drift_mv
.endc

.end
