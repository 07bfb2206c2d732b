* cp: current-steering charge pump with a replica buffer
.subckt cp rup rupb rdn rdnb ibias vctrl vrep vdd vss

* mirrors, 10 uA in, 30 uA out
* long and wide for 2 % up/dn sigma and low channel-length modulation
XNbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNsink sink ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
XNmir pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* lvt source stays saturated with 0.3 V of headroom (vctrl 1.4 V at 1.71 V)
XPbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
XPsrc source pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58

* steering switches
* transmission gates, because neither device alone conducts from 0.3 to 1.5 V
XPup vctrl rupb source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNup vctrl rup source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPupidle vrep rup source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNupidle vrep rupb source vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNdn vctrl rdn sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdn vctrl rdnb sink vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNdnidle vrep rdnb sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPdnidle vrep rdn sink vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica buffer, n-input half, 40 uA tail
XNtail ntail ibias vss vss sky130_fd_pr__nfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
XNin nload vctrl ntail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNfb vrep vrep ntail vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPload nload nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPout vrep nload vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica buffer, p-input half, 30 uA tail
XPtail ptail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=37.12 as=37.12 pd=256.58 ps=256.58
XPin pload vctrl ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPfb vrep vrep ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNload pload pload vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNout vrep pload vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* extra sink capacitance centres the switching offset of the pump
* between the low and high ends of the vctrl range
XCsink sink vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* holds vrep while a pulse unbalances the idle branch
XCrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends
