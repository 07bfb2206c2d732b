* vctrl noise: the pump with both switches on, its reference, and the comparators on vrep at the lock point

vsup vdd 0 {vdd}
vnin nin 0 dc 0 ac 1
rnin nin 0 1k

* both switches on, bias from iref
xiref_a icp_a0 icomp_a ifloor_a vdd 0 iref
vm_a icp_a0 icp_a 0
xicomp_a icomp_a icomp_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xifloor_a ifloor_a ifloor_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp_a vdd 0 vdd 0 icp_a vctrl_a vrep_a vdd 0 cp
vh_a vctrl_a 0 {vlock}
hp_a p_a 0 vh_a 1
cw_vrep_a vrep_a 0 20f

* both switches on, ideal bias at iref's current
ib_b vdd icp_b dc 10u
xcp_b vdd 0 vdd 0 icp_b vctrl_b vrep_b vdd 0 cp
vh_b vctrl_b 0 {vlock}
hp_b p_b 0 vh_b 1
cw_vrep_b vrep_b 0 20f

* idle, with the comparators on vrep
xiref_c icp_c icomp_c ifloor_c vdd 0 iref
xifloor_c ifloor_c ifloor_c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp_c 0 vdd 0 vdd icp_c vctrl_c vrep_c vdd 0 cp
xcomp_c vrep_c 0 vdd low_c mid_c high_c icomp_c vdd 0 vctrl_comp
vh_c vctrl_c 0 {vlock}
hp_c p_c 0 vh_c 1
cw_vctrl_c vctrl_c 0 20f
cw_vrep_c vrep_c 0 20f

* idle, no comparators
xiref_d icp_d icomp_d ifloor_d vdd 0 iref
xicomp_d icomp_d icomp_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xifloor_d ifloor_d ifloor_d 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp_d 0 vdd 0 vdd icp_d vctrl_d vrep_d vdd 0 cp
vh_d vctrl_d 0 {vlock}
cw_vrep_d vrep_d 0 20f
isw_s 0 xcp_d.source dc 0 ac 0
isw_k 0 xcp_d.sink dc 0 ac 0

* sparse, because KLU breaks .noise
.options sparse

.control
op
let ibias = i(vm_a)
alter ib_b dc = $&ibias
let ibias_ua = ibias*1e6
echo vctrl_figure iref_ua $&ibias_ua

noise v(p_a) vnin dec 5 1e4 1e9
setplot noise1
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise pump_total $&ff $&vv
  let k = k + 1
end

noise v(p_b) vnin dec 5 1e4 1e9
setplot noise3
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise pump_ideal $&ff $&vv
  let k = k + 1
end

noise v(p_c) vnin dec 5 1e4 1e9
setplot noise5
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise idle $&ff $&vv
  let k = k + 1
end

noise v(vrep_c) vnin dec 5 1e4 1e9
setplot noise7
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise vrep_comp $&ff $&vv
  let k = k + 1
end

noise v(vrep_d) vnin dec 5 1e4 1e9
setplot noise9
let f = frequency
let s = onoise_spectrum
let k = 0
while k < length(f)
  let ff = f[k]
  let vv = s[k]
  echo vctrl_noise vrep_bare $&ff $&vv
  let k = k + 1
end

* capacitance of the pump's switched nodes
alter @isw_s[acmag] = 1
ac lin 1 1e9 1e9
let c = imag(1/v(xcp_d.source))/(2*pi*1e9)
echo vctrl_figure c_source_f $&c
alter @isw_s[acmag] = 0
alter @isw_k[acmag] = 1
ac lin 1 1e9 1e9
let c = imag(1/v(xcp_d.sink))/(2*pi*1e9)
echo vctrl_figure c_sink_f $&c
.endc
.end
