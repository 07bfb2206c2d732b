* iref
.subckt iref icp icomp ifloor vdd vss

* vgs over r core
* the current is vgs(xm1)/r. xm1 runs above its zero-tc point, so its vgs rises with temperature
* and offsets most of the poly resistor's rise, and the current falls 1 to 5 % from -40 to 105 c
* lvt 4/7: the length sets that overdrive, and lvt keeps the stack within 1.71 v at ss and -40 c
xm1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=7 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide, short lvt follower with a low vgs despite its body effect, so that x leaves xp2 saturated
* at ss, -40 c, 1.71 v
xm2 pd x g vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* about 80 kohm of high_po in four strips, sized for 9.9 ua at tt
* res_xhigh_po is avoided because its model body is voltage dependent and ngspice applies none of its tempco
xr1 g r1 vss sky130_fd_pr__res_high_po_0p69 l=42.8
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=42.8
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=42.8
xr4 r3 vss vss sky130_fd_pr__res_high_po_0p69 l=42.8

* pmos mirror
* lvt, because a standard pfet needs 1.1 to 1.4 v at 10 ua and would not fit above xm1 and xm2.
* 48/3 for matching, about 1.3 % sigma per output in mismatch samples
xp1 pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xp2 x pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* start-up
* st falls once g reaches a vgs, which turns xns3 off in operation
xps1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lvt, so that it still overcomes xps1 at ss and -40 c
xns2 st g vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long and weak, so that it cannot sink the whole mirror current and pin pd just above g
xns3 pd st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs
* copies of xp1. every receiver is an nmos diode near 0.8 v, which leaves them saturated at 1.71 v
xpo1 icp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpo2 ifloor pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpo3 icomp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
.ends
