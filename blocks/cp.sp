* cp: current-steering charge pump with a replica buffer
.subckt cp rup rupb rdn rdnb ibias vctrl vrep vdd vss

* mirrors, 10 uA in, 31 uA out
* long and wide for low channel-length modulation
* 31 ua centres the 1.43 times spread of the pump over the corners and crossings in 25 to 40 ua
* the source is 2 % narrower than the mirror ratio gives, which balances up and dn at vctrl 0.9 v
XNbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNsink sink ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=4 ad=14.5 as=14.5 pd=100.58 ps=100.58
XNmir pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* at vctrl 1.4 v and a 1.71 v supply the lvt source is only 81 mv above vdsat at ss and 34 mv
* at ff and 105 c, where up is 5 % below its value at vctrl 0.9 v
XPbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
XPsrc source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=130.5 l=4 ad=37.85 as=37.85 pd=261.58 ps=261.58

* steering switches
* transmission gates, because neither device alone conducts from 0.3 to 1.5 V
* scaled with the pump current, because their charge injection does not scale and at half the
* current with full-size switches the detector offset under mismatch reached 45 ps at ss
* lvt nmos, because near mid-supply at ss up conducts mostly through its pmos and dn through
* its nmos, and the slow switch nodes then leave twice the charge at zero phase
* no capacitor on either switch node, because a 98 ff mim on the sink alone moved the
* bypassed zero by 13 to 26 ps
XPup vctrl rupb source vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.16 ps=9.16
XNup vctrl rup source vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.96 ps=4.96
XPupidle vrep rup source vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.16 ps=9.16
XNupidle vrep rupb source vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.96 ps=4.96
XNdn vctrl rdn sink vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.96 ps=4.96
XPdn vctrl rdnb sink vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.16 ps=9.16
XNdnidle vrep rdnb sink vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.96 ps=4.96
XPdnidle vrep rdn sink vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.16 ps=9.16

* replica buffer input stage, folded cascode with complementary pairs
* vrep drives the non-inverting side because the output stage inverts
XNtail ntail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNin nfold vrep ntail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNref nfoldo vctrl ntail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPtail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=85 l=4 ad=24.65 as=24.65 pd=170.58 ps=170.58
XPin pfold vrep ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPref pfoldo vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPtop nfold pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=107 l=4 ad=31.03 as=31.03 pd=214.58 ps=214.58
XPtopo nfoldo pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=107 l=4 ad=31.03 as=31.03 pd=214.58 ps=214.58
XPcas mirror pcas nfold vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPcaso amp pcas nfoldo vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XNcas mirror ncas pfold vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNcaso amp ncas pfoldo vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNbot pfold mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNboto pfoldo mirror vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode biases
* folding nodes about 0.1 V (pmos side) and 0.2 V (nmos side) inside the rails at ss
XNpcas pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPncas ncas pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58
XNncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica buffer output stage, 60 uA
* nmos gain device, so the amp node sits near the mirror node and the folded stage stays balanced
XPout vrep pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=255 l=4 ad=73.95 as=73.95 pd=510.58 ps=510.58
XNout vrep amp vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* miller compensation
* crep loads the output, so phase margin needs the largest mim and a series resistor
* near 1/gm of the output device to cancel the right-half-plane zero
XCc amp ccz sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRz ccz vrep vss sky130_fd_pr__res_high_po_0p69 l=4

* holds vrep while a pulse unbalances the idle branch
XCrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
