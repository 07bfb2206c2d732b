* delay_cell: current-starved inverter, reader and switched band bank
.subckt delay_cell in out vbn vbp band0 band1 band2 vdd vss

* starved inverter
* long starving nmos for matching, since it alone times the rising taps
* low-vt pmos because the standard one has no headroom at 1.71 v
* the starving pair and switches carry twice the bias diodes' current, because the
* drawn cell's wiring doubles the load on mid and the bot nodes
xsp sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpi mid in sp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni mid in sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn sn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches the charge that sp hands to mid, so rising and falling delays track at low current
xcsn sn vss sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7

* reader, with a top restore that snaps mid to the rail once the reader has
* switched, so a stage's rising delay does not depend on how long its input was low
xtr1 tr in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtr2 mid out tr vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp out mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrn out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fixed unit on the starved node keeps the band 0 to 1 step small
xcf mid vss sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45

* band bank, unit capacitors repeated for ratio matching
* a deselected capacitor is shorted across by its pmos rather than left floating,
* since a floating plate clamps below ground and drifts the delay over many cycles
xc0 mid bot0 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xw0 bot0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xs0 bot0 band0 mid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xc1a mid bot1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xc1b mid bot1 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xw1 bot1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xs1 bot1 band1 mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xc2a mid bot2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xc2b mid bot2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xc2c mid bot2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xc2d mid bot2 sky130_fd_pr__cap_mim_m3_1 w=1.45 l=1.45
xw2 bot2 band2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xs2 bot2 band2 mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
