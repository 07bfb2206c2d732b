* startup
.subckt startup startb ref ph0 fb vctrl refg fbg pfd_rstb line_en vdd vss

* reset buffer
xir1 rst startb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xir2 rst startb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xir3 rstb rst vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xir4 rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vctrl preset
* l=0.5 keeps the off-state leakage onto the loop capacitor low at 105 C
xpre vctrl rstb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* line enable, set on the first falling ref edge after release
* d is tied high, so the master is just a discharge of mb1 while ref is high
xm1a mb1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1b mb1 ref m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm1c m1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xs1a s1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1b q1 mb1 s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1c q1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq1 q1 vss vss vdd vdd qb1 sky130_fd_sc_hd__inv_1
xe1 qb1 vss vss vdd vdd en_fb sky130_fd_sc_hd__inv_1
xe2 qb1 vss vss vdd vdd line_en sky130_fd_sc_hd__inv_1
xe3 qb1 vss vss vdd vdd pfd_rstb sky130_fd_sc_hd__inv_1

* reference enable, set on the falling edge of the first ph0 pulse
* clocked by ph0, not ref, so the enable always lands while ph0 is low, whatever the input stage delay
xm2a mb2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm2b mb2 ph0 m2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm2c m2 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xs2a s2 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2b q2 mb2 s2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2c q2 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq2 q2 vss vss vdd vdd qb2 sky130_fd_sc_hd__inv_1
xe4 qb2 vss vss vdd vdd en_ref sky130_fd_sc_hd__inv_1

* dummy copy on fb
* matches the clock load that the reference enable puts on ph0
xm3a mb3 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm3b mb3 fb m3 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xm3c m3 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xs3a s3 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3b q3 mb3 s3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3c q3 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq3 q3 vss vss vdd vdd qb3 sky130_fd_sc_hd__inv_1

* matched gates
xg1 ph0 en_ref vss vss vdd vdd refn sky130_fd_sc_hd__nand2_1
xg2 refn vss vss vdd vdd refg sky130_fd_sc_hd__inv_1
xg3 fb en_fb vss vss vdd vdd fbn sky130_fd_sc_hd__nand2_1
xg4 fbn vss vss vdd vdd fbg sky130_fd_sc_hd__inv_1
.ends
