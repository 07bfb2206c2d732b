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
xpo2 ifloor pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpo3 icomp pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* pump core
* a bandgap-derived current of its own, so that only the sheet spread of high_po is left between
* the corners. each branch carries vbe(xqa)/r2 + vt ln(8)/r0, with r2/r0 set so that the current
* rises with temperature as fast as high_po does and icp is flat from -40 to 105 c
* 96/3 for 20 ua a branch at the current density of the 48/3 outputs
xpa ea vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58
xpb eb vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 ad=27.84 as=27.84 pd=192.58 ps=192.58
* half a branch, 10 ua at tt
xpo1 icp vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 ad=13.92 as=13.92 pd=96.58 ps=96.58

* one unit inside a ring of eight
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb2 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 vss vss ee sky130_fd_pr__pnp_05v5_W3p40L3p40

* r0 about 5.5 kohm, each r2 about 74 kohm
* wider than the strips above, because the poly cd corner moves a 0.69 um strip by 1.6 % between
* ss and ff and that adds directly to the sheet spread
xr0 eb ee vss sky130_fd_pr__res_high_po_2p85 l=47.5
xra1 ea ra1 vss sky130_fd_pr__res_high_po_1p41 l=52
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po_1p41 l=52
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po_1p41 l=52
xra4 ra3 ra4 vss sky130_fd_pr__res_high_po_1p41 l=52
xra5 ra4 ra5 vss sky130_fd_pr__res_high_po_1p41 l=52
xra6 ra5 vss vss sky130_fd_pr__res_high_po_1p41 l=52
xrb1 eb rb1 vss sky130_fd_pr__res_high_po_1p41 l=52
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=52
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_1p41 l=52
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_1p41 l=52
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_1p41 l=52
xrb6 rb5 vss vss sky130_fd_pr__res_high_po_1p41 l=52

* amplifier
* 2 ua tail from the vgs over r core rather than from vg, so that the amplifier is alive before the
* pump core starts
xpt nb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=3 ad=2.78 as=2.78 pd=20.18 ps=20.18
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnt tail nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt inputs, because ea and eb fall to 0.59 v at 105 c and the tail still needs its vdsat
* 40/4 inputs and 9.6/6 loads for about 0.8 mv offset sigma and 1.5 % icp sigma at tt
xn1 dl eb tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xn2 vg ea tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* same current density as xpa, so that dl sits at vg and the offset has no systematic part
xl1 dl dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=6 ad=2.78 as=2.78 pd=20.18 ps=20.18
xl2 vg dl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=6 ad=2.78 as=2.78 pd=20.18 ps=20.18

* pump core start-up
* compares a tenth of a branch with 0.7 of the vgs over r current. sensing ea instead is not enough:
* with both pnps nearly off the whole branch current flows in r2, the amplifier sees no difference
* and its offset can hold the core at 0.3 to 0.55 of its current with ea near 0.5 to 0.7 v
xpd sense vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=3 ad=1.39 as=1.39 pd=10.18 ps=10.18
xnsd sense nb vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=2 ad=0.81 as=0.81 pd=6.18 ps=6.18
xpi kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xni kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* strong enough to overcome the 2 ua the amplifier can source into vg
xns6 vg kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
