* vctrl_comp
.subckt vctrl_comp vrep clk comp_en vc_low vc_mid vc_high icomp vdd vss

* thresholds
* 28 equal units: taps at 7, 14 and 20 units from vss (0.25, 0.5 and 0.714 of vdd)
xr1 vdd rd1 vss sky130_fd_pr__res_high_po_0p69 l=10
xr2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p69 l=10
xr3 rd2 rd3 vss sky130_fd_pr__res_high_po_0p69 l=10
xr4 rd3 rd4 vss sky130_fd_pr__res_high_po_0p69 l=10
xr5 rd4 rd5 vss sky130_fd_pr__res_high_po_0p69 l=10
xr6 rd5 rd6 vss sky130_fd_pr__res_high_po_0p69 l=10
xr7 rd6 rd7 vss sky130_fd_pr__res_high_po_0p69 l=10
xr8 rd7 th_high vss sky130_fd_pr__res_high_po_0p69 l=10
xr9 th_high rd9 vss sky130_fd_pr__res_high_po_0p69 l=10
xr10 rd9 rd10 vss sky130_fd_pr__res_high_po_0p69 l=10
xr11 rd10 rd11 vss sky130_fd_pr__res_high_po_0p69 l=10
xr12 rd11 rd12 vss sky130_fd_pr__res_high_po_0p69 l=10
xr13 rd12 rd13 vss sky130_fd_pr__res_high_po_0p69 l=10
xr14 rd13 th_mid vss sky130_fd_pr__res_high_po_0p69 l=10
xr15 th_mid rd15 vss sky130_fd_pr__res_high_po_0p69 l=10
xr16 rd15 rd16 vss sky130_fd_pr__res_high_po_0p69 l=10
xr17 rd16 rd17 vss sky130_fd_pr__res_high_po_0p69 l=10
xr18 rd17 rd18 vss sky130_fd_pr__res_high_po_0p69 l=10
xr19 rd18 rd19 vss sky130_fd_pr__res_high_po_0p69 l=10
xr20 rd19 rd20 vss sky130_fd_pr__res_high_po_0p69 l=10
xr21 rd20 th_low vss sky130_fd_pr__res_high_po_0p69 l=10
xr22 th_low rd22 vss sky130_fd_pr__res_high_po_0p69 l=10
xr23 rd22 rd23 vss sky130_fd_pr__res_high_po_0p69 l=10
xr24 rd23 rd24 vss sky130_fd_pr__res_high_po_0p69 l=10
xr25 rd24 rd25 vss sky130_fd_pr__res_high_po_0p69 l=10
xr26 rd25 rd26 vss sky130_fd_pr__res_high_po_0p69 l=10
xr27 rd26 rd27 vss sky130_fd_pr__res_high_po_0p69 l=10
xr28 rd27 vss vss sky130_fd_pr__res_high_po_0p69 l=10
* tap capacitors absorb the latch kickback
xch th_high vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcm th_mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcl th_low vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input filter
* matches the taps' capacitance, so kickback moves both inputs alike and vrep sees little of it
xrf vrep vin vss sky130_fd_pr__res_high_po_0p69 l=20
xcf vin vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* bias
* comp_en low starves every tail, and the latches then hold their last result
* the wide switch and the 8/2 diode hold the pin near 0.75 v, which keeps the reference output
* saturated at ss, -40 c, 1.71 v
xen icomp comp_en vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* stopped, icomp flows into a matched dummy diode, so the reference output keeps its drain
* voltage and no step reaches the reference's other outputs
xenb comp_enb comp_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenbp comp_enb comp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdis icomp comp_enb vdum vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdd vdum vdum vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/2 like the nmos tails, so each tail copies icomp 1:1
xbd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbm vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high comparator
* the tail is a 10 ua mirror rather than a clock switch, to limit kickback
xth tailh vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xiha xah vin tailh vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xihb xbh th_high tailh vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlha oah obh xah vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlhb obh oah xbh vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkha oah obh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkhb obh oah vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrha oah clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrhb obh clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static sr latch, set by the falling output
xsha vc_high oah vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshb qbh obh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhha vc_high qbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhhb qbh vc_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgha vc_high qbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xghb qbh vc_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* mid comparator
xtm tailm vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xima xam vin tailm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
ximb xbm th_mid tailm vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlma oam obm xam vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlmb obm oam xbm vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkma oam obm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkmb obm oam vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrma oam clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrmb obm clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* static sr latch
xsma vc_mid oam vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsmb qbm obm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhma vc_mid qbm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhmb qbm vc_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgma vc_mid qbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgmb qbm vc_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low comparator
* lvt pmos input, because vrep near 0.45 v leaves an nmos pair no headroom.
* it resets while clk is high and decides on the falling edge
xtl taill vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xila xal vin taill vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xilb xbl th_low taill vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlla oal obl xal vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllb obl oal xbl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkla oal obl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xklb obl oal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrla oal clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrlb obl clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* static sr latch, set by the rising output
xsla qbl obl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xslb vc_low oal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhla vc_low qbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhlb qbl vc_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xgla vc_low qbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xglb qbl vc_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
