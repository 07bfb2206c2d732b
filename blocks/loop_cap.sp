* loop_cap
.subckt loop_cap vctrl vdd vss
* 3.37 times the single 30x30 plate, because the 31 ua pump raised the reshaper-on detector
* gain 3.27 to 3.35 times and the loop gain must not rise
XC1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=11
.ends
