* loop_cap
.subckt loop_cap vctrl vdd vss
XC vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
