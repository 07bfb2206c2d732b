* noise path: the schematic line open at its lock point, the combiner at x4 and the output buffer

vsup vdd 0 {vdd}

* every node has a 1 tohm shunt, which moves no edge, for the dummy cell's isolated starved node
.options rshunt=1e12

* reference, 160 mhz through a kit buffer
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* enable, band and selects through kit cells
xtie 0 0 vdd vdd line_en tielo sky130_fd_sc_hd__conb_1
vb0 b0src 0 {vdd*bit0}
vb1 b1src 0 {vdd*bit1}
vb2 b2src 0 {vdd*bit2}
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2
vsel selsrc 0 {vdd}
xselbuf selsrc 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* vctrl held at the lock point, with the lag run's step in series (vlock, the band bits and
* the step come from the script)
vvc vheld 0 {vlock}
vstep vctrl vheld pwl(0 0 {lag_up - 0.6e-9} 0 {lag_up} {lag_step} {lag_down - 0.6e-9} {lag_step} {lag_down} 0)

xline ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line

* floor current from the reference
xiref icp icomp ifloor vdd 0 iref
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* service loads as at the top level
xsample_buf ph0 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xretime_dummy ph0 0 0 vdd vdd retime_dummy sky130_fd_sc_hd__buf_2
xstart_ph0 ph0 vdd 0 0 vdd vdd start_ph0 sky130_fd_sc_hd__nand2_1
xretime_buf ph8 0 0 vdd vdd retime sky130_fd_sc_hd__buf_2
xsample_dummy ph8 0 0 vdd vdd sample_dummy sky130_fd_sc_hd__buf_2
xstart_ph8 ph8 vdd 0 0 vdd vdd start_ph8 sky130_fd_sc_hd__nand2_1
xls1 ph1 0 0 vdd vdd ls1 sky130_fd_sc_hd__inv_1
xls2 ph2 0 0 vdd vdd ls2 sky130_fd_sc_hd__inv_1
xls3 ph3 0 0 vdd vdd ls3 sky130_fd_sc_hd__inv_1
xls4 ph4 0 0 vdd vdd ls4 sky130_fd_sc_hd__inv_1
xls5 ph5 0 0 vdd vdd ls5 sky130_fd_sc_hd__inv_1
xls6 ph6 0 0 vdd vdd ls6 sky130_fd_sc_hd__inv_1
xls7 ph7 0 0 vdd vdd ls7 sky130_fd_sc_hd__inv_1
cw_ph0 ph0 0 16f
cw_ph8 ph8 0 16f
cw_ph1 ph1 0 8f
cw_ph3 ph3 0 8f
cw_ph5 ph5 0 8f
cw_ph7 ph7 0 8f
cw_sample sample 0 10f
cw_retime retime 0 10f

* combiner at x4 and the output buffer into 100 ff
xcomb cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 sel sel sel sel sel sel sel retime comb_out vdd 0 edge_combiner
xout comb_out clk_out vdd 0 out_buffer
cw_cph1 cph1 0 12f
cw_cph2 cph2 0 12f
cw_cph3 cph3 0 12f
cw_cph4 cph4 0 12f
cw_cph5 cph5 0 12f
cw_cph6 cph6 0 12f
cw_cph7 cph7 0 12f
cw_cph8 cph8 0 12f
cw_comb_out comb_out 0 6f
cw_clk_out clk_out 0 10f
cload clk_out 0 100f
