* edge_comb
.subckt edge_comb ref_in startb band0 band1 band2 sel1 sel2 sel3 sel4 sel5 sel6 sel7 bypass comp_en
+ clk_out clk_div4 vc_low vc_mid vc_high code0 code1 code2 code3 vdd vss

* bias
xiref icp icomp ifloor vdd vss iref

* line and start-up
xline ref_in line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd vss delay_line
xstart startb ref_in ph0 ph8 vctrl refg fbg pfd_rstb line_en vdd vss startup

* detector, reshaper, pump
xpfd refg fbg pfd_rstb up upb dn dnb vdd vss pfd
xreshape up dn bypass rup rupb rdn rdnb vdd vss reshaper
xpump rup rupb rdn rdnb icp vctrl vrep vdd vss cp
xcap vctrl vdd vss loop_cap

* output path
xcomb cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 sel1 sel2 sel3 sel4 sel5 sel6 sel7 retime comb_out vdd vss edge_combiner
xout comb_out clk_out vdd vss out_buffer

* monitors
xcomp vrep clk_div4 comp_en vc_low vc_mid vc_high icomp vdd vss vctrl_comp
xsample sample ph1 ph3 ph5 ph7 code0 code1 code2 code3 vdd vss lock_sampler
xdiv ref_in clk_div4 vdd vss clock_div

* clock taps
* the sampler clock on ph0 and the retime clock on ph8 are each buffered, with a
* dummy buffer on the other tap, so ph0 and ph8 carry equal loads into the pfd
xsample_buf ph0 vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
xretime_buf ph8 vss vss vdd vdd retime sky130_fd_sc_hd__buf_2
xsample_dummy ph8 vss vss vdd vdd sample_dummy sky130_fd_sc_hd__buf_2
xretime_dummy ph0 vss vss vdd vdd retime_dummy sky130_fd_sc_hd__buf_2

* service tap dummies
* ph2, ph4 and ph6 get one gate each, like the sampler inputs on the odd taps
xdummy2 ph2 vss vss vdd vdd dummy2 sky130_fd_sc_hd__inv_1
xdummy4 ph4 vss vss vdd vdd dummy4 sky130_fd_sc_hd__inv_1
xdummy6 ph6 vss vss vdd vdd dummy6 sky130_fd_sc_hd__inv_1

* estimated wire loads, 0.2 fF/um
* every combiner tap is routed the same 60 um so the taps stay matched
cw_cph1 cph1 vss 12f
cw_cph2 cph2 vss 12f
cw_cph3 cph3 vss 12f
cw_cph4 cph4 vss 12f
cw_cph5 cph5 vss 12f
cw_cph6 cph6 vss 12f
cw_cph7 cph7 vss 12f
cw_cph8 cph8 vss 12f
cw_ph0 ph0 vss 16f
cw_ph8 ph8 vss 16f
cw_ph1 ph1 vss 8f
cw_ph3 ph3 vss 8f
cw_ph5 ph5 vss 8f
cw_ph7 ph7 vss 8f
cw_refg refg vss 6f
cw_fbg fbg vss 6f
cw_up up vss 4f
cw_dn dn vss 4f
cw_rup rup vss 4f
cw_rupb rupb vss 4f
cw_rdn rdn vss 4f
cw_rdnb rdnb vss 4f
cw_vctrl vctrl vss 20f
cw_vrep vrep vss 20f
cw_line_en line_en vss 4f
cw_icp icp vss 10f
cw_ifloor ifloor vss 10f
cw_icomp icomp vss 10f
cw_comb_out comb_out vss 6f
cw_sample sample vss 10f
cw_retime retime vss 10f
cw_clk_out clk_out vss 10f
cw_clk_div4 clk_div4 vss 6f
.ends
