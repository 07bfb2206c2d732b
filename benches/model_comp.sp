* model_comp: thresholds and sense of the vctrl comparators, clocked at 40 mhz

.param low_ratio={7/28} mid_ratio=0.5 high_ratio={20/28} span=40m

vsup vdd 0 {vdd}

* reference into diode loads like those of the receiving blocks
xref icp icomp ifloor vdd 0 iref
xdcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfl ifloor ifloor 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controller clock and enable
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
xclkbuf clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
ven ensrc 0 {vdd}
xenbuf ensrc 0 0 vdd vdd comp_en sky130_fd_sc_hd__buf_2

* vrep crosses each nominal threshold up and down at 2.5 mV a clock, one threshold every 1.9 us
vramp rampsrc 0 pwl(0 {low_ratio*vdd-span} 150n {low_ratio*vdd-span} 950n {low_ratio*vdd+span}
+ 1000n {low_ratio*vdd+span} 1800n {low_ratio*vdd-span}
+ 1900n {mid_ratio*vdd-span} 2050n {mid_ratio*vdd-span} 2850n {mid_ratio*vdd+span}
+ 2900n {mid_ratio*vdd+span} 3700n {mid_ratio*vdd-span}
+ 3800n {high_ratio*vdd-span} 3950n {high_ratio*vdd-span} 4750n {high_ratio*vdd+span}
+ 4800n {high_ratio*vdd+span} 5600n {high_ratio*vdd-span})
xrsrc rampsrc vrep 0 sky130_fd_pr__res_high_po_0p69 l=20

xcomp vrep clk comp_en vc_low vc_mid vc_high icomp vdd 0 vctrl_comp
xll vc_low 0 0 vdd vdd ll sky130_fd_sc_hd__inv_1
xlm vc_mid 0 0 vdd vdd lm sky130_fd_sc_hd__inv_1
xlh vc_high 0 0 vdd vdd lh sky130_fd_sc_hd__inv_1

.control
save v(vrep) v(vc_low) v(vc_mid) v(vc_high)
tran 0.5n 5650n
wrdata comp.dat v(vrep) v(vc_low) v(vc_mid) v(vc_high)
.endc

.end
