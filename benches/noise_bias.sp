* line bias noise and the loop capacitance at the lock point

vsup vdd 0 {vdd}

* the line with its floor current from iref, the idle pump and the loop capacitor on vctrl
xiref icp icomp ifloor vdd 0 iref
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp 0 vdd 0 vdd icp vctrl vrep vdd 0 cp
xcap vctrl vdd 0 loop_cap
vb0 band0 0 {vdd*bit0}
vb1 band1 0 {vdd*bit1}
vb2 band2 0 {vdd*bit2}
xline 0 vdd vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line
vh vctrl 0 dc {vlock} ac 1
cw_vctrl vctrl 0 20f
cw_vrep vrep 0 20f

* sparse, because KLU breaks .noise
.options sparse

.control
* noise of each bias line, with its gain from vctrl at the lowest frequency
noise v(xline.vbn) vh dec 5 1e4 1e9
setplot noise1
let f = frequency
let s = onoise_spectrum
let gain = onoise_spectrum[0]/inoise_spectrum[0]
echo vctrl_figure bias_gain $&gain
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise vbn $&ff $&vv
  let k = k + 1
end

noise v(xline.vbn_end) vh dec 5 1e4 1e9
setplot noise3
let f = frequency
let s = onoise_spectrum
let gain = onoise_spectrum[0]/inoise_spectrum[0]
echo vctrl_figure bias_gain_end $&gain
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise vbn_end $&ff $&vv
  let k = k + 1
end

* their difference, for the part of the noise that the two lines share
noise v(xline.vbn, xline.vbn_end) vh dec 5 1e4 1e9
setplot noise5
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise vbn_diff $&ff $&vv
  let k = k + 1
end

* loop capacitance at 1 mhz
ac lin 1 1e6 1e6
let c = abs(imag(vh#branch))/(2*pi*1e6)
echo vctrl_figure c_loop_f $&c
.endc
.end
