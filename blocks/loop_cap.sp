* loop_cap
.subckt loop_cap vctrl vdd vss
* five plates, 5 times the single one. the 31 ua pump and the timed switch drives raised the
* steepest reshaper-on detector gain within 40 ps of zero about five times, and with 3.37
* plates the loop bandwidth at ff read 21.7 mhz
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
