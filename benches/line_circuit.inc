vsup vdd 0 {vdd}

* reference, 160 mhz through a kit buffer
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* enable, and band bits that the control block sets with alter
xtie 0 0 vdd vdd line_en tielo sky130_fd_sc_hd__conb_1
vb0 b0src 0 0
vb1 b1src 0 0
vb2 b2src 0 0
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* vctrl, swept below
vvc vctrl 0 0.9

xline ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line

* combiner loads, one pulse-generator input a tap
xlc1 cph1 0 0 vdd vdd lc1 sky130_fd_sc_hd__inv_1
xlc2 cph2 0 0 vdd vdd lc2 sky130_fd_sc_hd__inv_1
xlc3 cph3 0 0 vdd vdd lc3 sky130_fd_sc_hd__inv_1
xlc4 cph4 0 0 vdd vdd lc4 sky130_fd_sc_hd__inv_1
xlc5 cph5 0 0 vdd vdd lc5 sky130_fd_sc_hd__inv_1
xlc6 cph6 0 0 vdd vdd lc6 sky130_fd_sc_hd__inv_1
xlc7 cph7 0 0 vdd vdd lc7 sky130_fd_sc_hd__inv_1
xlc8 cph8 0 0 vdd vdd lc8 sky130_fd_sc_hd__inv_1

* service loads: start-up, pfd and clock gates on ph0 and ph8, one gate elsewhere
xls0a ph0 0 0 vdd vdd ls0a sky130_fd_sc_hd__inv_1
xls0b ph0 0 0 vdd vdd ls0b sky130_fd_sc_hd__inv_1
xls0c ph0 0 0 vdd vdd ls0c sky130_fd_sc_hd__inv_1
xls0d ph0 0 0 vdd vdd ls0d sky130_fd_sc_hd__inv_1
xls1 ph1 0 0 vdd vdd ls1 sky130_fd_sc_hd__inv_1
xls2 ph2 0 0 vdd vdd ls2 sky130_fd_sc_hd__inv_1
xls3 ph3 0 0 vdd vdd ls3 sky130_fd_sc_hd__inv_1
xls4 ph4 0 0 vdd vdd ls4 sky130_fd_sc_hd__inv_1
xls5 ph5 0 0 vdd vdd ls5 sky130_fd_sc_hd__inv_1
xls6 ph6 0 0 vdd vdd ls6 sky130_fd_sc_hd__inv_1
xls7 ph7 0 0 vdd vdd ls7 sky130_fd_sc_hd__inv_1
xls8a ph8 0 0 vdd vdd ls8a sky130_fd_sc_hd__inv_1
xls8b ph8 0 0 vdd vdd ls8b sky130_fd_sc_hd__inv_1
xls8c ph8 0 0 vdd vdd ls8c sky130_fd_sc_hd__inv_1
xls8d ph8 0 0 vdd vdd ls8d sky130_fd_sc_hd__inv_1

* rest state of the line as the first guess of every operating point: at ff and -40 c
* newton does not converge from zero on the tap outputs and band plates, and falls back
* to gmin stepping. the extracted line's node names come first, then the schematic's
.nodeset v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0 v(ph5)=0 v(ph6)=0 v(ph7)=0 v(ph8)=0
.nodeset v(cph1)=0 v(cph2)=0 v(cph3)=0 v(cph4)=0 v(cph5)=0 v(cph6)=0 v(cph7)=0 v(cph8)=0
.nodeset v(xline.cdummy)=0
.nodeset v(xline.xcell0_bot0)=0 v(xline.xcell0_bot1)=0 v(xline.xcell0_bot2)=0
.nodeset v(xline.xcell1_bot0)=0 v(xline.xcell1_bot1)=0 v(xline.xcell1_bot2)=0
.nodeset v(xline.xcell2_bot0)=0 v(xline.xcell2_bot1)=0 v(xline.xcell2_bot2)=0
.nodeset v(xline.xcell3_bot0)=0 v(xline.xcell3_bot1)=0 v(xline.xcell3_bot2)=0
.nodeset v(xline.xcell4_bot0)=0 v(xline.xcell4_bot1)=0 v(xline.xcell4_bot2)=0
.nodeset v(xline.xcell5_bot0)=0 v(xline.xcell5_bot1)=0 v(xline.xcell5_bot2)=0
.nodeset v(xline.xcell6_bot0)=0 v(xline.xcell6_bot1)=0 v(xline.xcell6_bot2)=0
.nodeset v(xline.xcell7_bot0)=0 v(xline.xcell7_bot1)=0 v(xline.xcell7_bot2)=0
.nodeset v(xline.xcell8_bot0)=0 v(xline.xcell8_bot1)=0 v(xline.xcell8_bot2)=0
.nodeset v(xline.xdummy_bot0)=0 v(xline.xdummy_bot1)=0 v(xline.xdummy_bot2)=0
.nodeset v(xline.xcell0.bot0)=0 v(xline.xcell0.bot1)=0 v(xline.xcell0.bot2)=0
.nodeset v(xline.xcell1.bot0)=0 v(xline.xcell1.bot1)=0 v(xline.xcell1.bot2)=0
.nodeset v(xline.xcell2.bot0)=0 v(xline.xcell2.bot1)=0 v(xline.xcell2.bot2)=0
.nodeset v(xline.xcell3.bot0)=0 v(xline.xcell3.bot1)=0 v(xline.xcell3.bot2)=0
.nodeset v(xline.xcell4.bot0)=0 v(xline.xcell4.bot1)=0 v(xline.xcell4.bot2)=0
.nodeset v(xline.xcell5.bot0)=0 v(xline.xcell5.bot1)=0 v(xline.xcell5.bot2)=0
.nodeset v(xline.xcell6.bot0)=0 v(xline.xcell6.bot1)=0 v(xline.xcell6.bot2)=0
.nodeset v(xline.xcell7.bot0)=0 v(xline.xcell7.bot1)=0 v(xline.xcell7.bot2)=0
.nodeset v(xline.xcell8.bot0)=0 v(xline.xcell8.bot1)=0 v(xline.xcell8.bot2)=0
.nodeset v(xline.xdummy.bot0)=0 v(xline.xdummy.bot1)=0 v(xline.xdummy.bot2)=0
