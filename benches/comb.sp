* comb bench: edge combiner and output buffer

.param t0=1n stage=781.25p period=6.25n
.param c1=5 c2=10 c3=15 c4=20
.param tsel=2n tr=50p

vsup vdd 0 {vdd}
vip vip 0 {vdd}

* ideal taps
vt1 src1 0 pulse(0 {vdd} {t0+1*stage} {tr} {tr} {period/2-tr} {period})
vt2 src2 0 pulse(0 {vdd} {t0+2*stage} {tr} {tr} {period/2-tr} {period})
vt3 src3 0 pulse(0 {vdd} {t0+3*stage} {tr} {tr} {period/2-tr} {period})
vt4 src4 0 pulse(0 {vdd} {t0+4*stage} {tr} {tr} {period/2-tr} {period})
vt5 src5 0 pulse(0 {vdd} {t0+5*stage} {tr} {tr} {period/2-tr} {period})
vt6 src6 0 pulse(0 {vdd} {t0+6*stage} {tr} {tr} {period/2-tr} {period})
vt7 src7 0 pulse(0 {vdd} {t0+7*stage} {tr} {tr} {period/2-tr} {period})
vt8 src8 0 pulse(0 {vdd} {t0+8*stage} {tr} {tr} {period/2-tr} {period})

* tap drivers, like the line's combiner buffers
xd1 src1 0 0 vdd vdd tap1 sky130_fd_sc_hd__buf_2
xd2 src2 0 0 vdd vdd tap2 sky130_fd_sc_hd__buf_2
xd3 src3 0 0 vdd vdd tap3 sky130_fd_sc_hd__buf_2
xd4 src4 0 0 vdd vdd tap4 sky130_fd_sc_hd__buf_2
xd5 src5 0 0 vdd vdd tap5 sky130_fd_sc_hd__buf_2
xd6 src6 0 0 vdd vdd tap6 sky130_fd_sc_hd__buf_2
xd7 src7 0 0 vdd vdd tap7 sky130_fd_sc_hd__buf_2
xd8 src8 0 0 vdd vdd tap8 sky130_fd_sc_hd__buf_2
xdr src8 0 0 vdd vdd rclk sky130_fd_sc_hd__buf_2
cw1 tap1 0 12f
cw2 tap2 0 12f
cw3 tap3 0 12f
cw4 tap4 0 12f
cw5 tap5 0 12f
cw6 tap6 0 12f
cw7 tap7 0 12f
cw8 tap8 0 12f
cwr rclk 0 16f

* ratio selects: x4, x2 at c1, x1 at c2, x0.5 at c3, x4 at c4
* every change lands between taps 2 and 3, where an unretimed select would cut a cycle short
.param s1={t0+c1*period+tsel} s2={t0+c2*period+tsel} s3={t0+c3*period+tsel} s4={t0+c4*period+tsel}
vodd odd 0 pwl(0 {vdd} {s1} {vdd} {s1+tr} 0 {s4} 0 {s4+tr} {vdd})
vtwo two 0 pwl(0 {vdd} {s2} {vdd} {s2+tr} 0 {s4} 0 {s4+tr} {vdd})
vfour four 0 pwl(0 {vdd} {s3} {vdd} {s3+tr} 0 {s4} 0 {s4+tr} {vdd})
xsodd odd 0 0 vdd vdd selodd sky130_fd_sc_hd__buf_2
xstwo two 0 0 vdd vdd seltwo sky130_fd_sc_hd__buf_2
xsfour four 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2

* device under test, wire loads as at the top level
xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 selodd seltwo selodd sel4 selodd seltwo selodd rclk comb_out vip 0 edge_combiner
xbuf comb_out out vip 0 out_buffer
cw_comb_out comb_out 0 6f
cw_out out 0 10f
cload out 0 100f

.tran 5p 160n 0 7.5p

.control
save v(vdd) v(src1) v(src8) v(tap1) v(rclk) v(comb_out) v(out) i(vip) v(xdut.clk) v(xdut.selb1)
+ v(xdut.pb1) v(xdut.pb2) v(xdut.pb3) v(xdut.pb4) v(xdut.pb5) v(xdut.pb6) v(xdut.pb7) v(xdut.pb8)
run

let vdd0 = v(vdd)[0]
let vh = vdd0/2
let vlo = vdd0*0.1
let vhi = vdd0*0.9
let t0 = 1e-9
let stage = 781.25e-12
let period = 6.25e-9
let half = 390e-12
let bad = 0

* tap edge
let tap_edge = -1
meas tran tap_edge trig v(tap1) val=$&vlo rise=2 targ v(tap1) val=$&vhi rise=2 > /dev/null
if tap_edge le 0
  let bad = bad + 1
end
let tap_edge_ps = tap_edge*1e12

* delays from tap 8 (cycle 1) to the toggle clock and the output
let t8 = t0 + 2*period + 25e-12
let dclk = -1
let dout = -1
meas tran dclk trig at=$&t8 targ v(xdut.clk) val=$&vh rise=1 td=$&t8 > /dev/null
meas tran dout trig at=$&t8 targ v(out) val=$&vh cross=1 td=$&t8 > /dev/null
* the cycle windows below need both to land before the next tap's edge
if dout < 0 or dout gt 2*half or dclk < 0 or dclk gt dout
  let bad = bad + 1
end

* output edges on a uniform grid
linearize v(out)
let npts = length(time)
let n1 = npts - 1
let n2 = npts - 2
let high = v(out) gt tran1.vh
let edge = abs(high[1,$&n1] - high[0,$&n2])
let tt = time[1,$&n1]
setplot tran1

* cnt[m] holds the output edges made by the taps of cycle m
let boundary = vector(27)*period + t0 + 25e-12 + half + dout
setplot tran2
let cnt = vector(26)
let m = 0
dowhile m < 26
  let lo = tran1.boundary[m]
  let hi = tran1.boundary[m+1]
  let win = (tt gt lo) * (tt le hi)
  let cnt[m] = mean(win*edge)*length(win)
  let m = m + 1
end
setplot tran1
let cnt = tran2.cnt

* settled windows, three cycles each
let edges_x4 = cnt[2] + cnt[3] + cnt[4]
let edges_x2 = cnt[7] + cnt[8] + cnt[9]
let edges_x1 = cnt[12] + cnt[13] + cnt[14]
let edges_x05 = cnt[17] + cnt[18] + cnt[19]
let edges_x4_return = cnt[22] + cnt[23] + cnt[24]

* a select changes in cycle c, which keeps the old ratio, so cycles c-1 to c+2 hold two old and two new counts
let g1 = abs(cnt[4] + cnt[5] + cnt[6] + cnt[7] - (8 + 8 + 4 + 4))
let g2 = abs(cnt[9] + cnt[10] + cnt[11] + cnt[12] - (4 + 4 + 2 + 2))
let g3 = abs(cnt[14] + cnt[15] + cnt[16] + cnt[17] - (2 + 2 + 1 + 1))
let g4 = abs(cnt[19] + cnt[20] + cnt[21] + cnt[22] - (1 + 1 + 8 + 8))
let glitches = g1 + g2 + g3 + g4

* x4 window: output edges paired with their toggle clocks
let ta = boundary[2]
let tc = ta - dout + dclk
let nedge = 25
let tout = vector(25)
let tclk = vector(25)
let tmid = vector(25)
let j = 0
dowhile j < nedge
  let k = j + 1
  let x = -1
  meas tran x when v(out)=$&vh cross=$&k td=$&ta > /dev/null
  if x < 0
    let bad = bad + 1
  end
  let tout[j] = x
  let x = -1
  meas tran x when v(xdut.clk)=$&vh rise=$&k td=$&tc > /dev/null
  if x < 0
    let bad = bad + 1
  end
  let tclk[j] = x
  let x = -1
  meas tran x when v(comb_out)=$&vh cross=$&k td=$&tc > /dev/null
  if x < 0
    let bad = bad + 1
  end
  let tmid[j] = x
  let j = j + 1
end

* period and duty on both edges
let hp = tout[1,24] - tout[0,23]
let per = hp[1,23] + hp[0,22]
let pp_jitter_ps = (vecmax(per) - vecmin(per))*1e12
let duty = 100*hp[0,22]/per
let dev = abs(duty - 50)
let worst = vecmax(dev)
let duty_pct = 50 + worst
if vecmax(50 - duty) ge worst
  let duty_pct = 50 - worst
end

* rise and fall delays, split by the direction of the output edge
let dir = vector(25)
let j = 0
dowhile j < nedge
  let after = tout[j] + 50e-12
  let y = -1
  meas tran y find v(out) at=$&after > /dev/null
  if y < 0
    let bad = bad + 1
  end
  let dir[j] = y gt vh
  let j = j + 1
end
let nrise = mean(dir)*length(dir)
let nfall = length(dir) - nrise
let dtot = tout - tclk
let dtog = tmid - tclk
let dbuf = tout - tmid
let rise_fall_skew_ps = abs(mean(dtog*dir)*length(dir)/nrise - mean(dtog*(1 - dir))*length(dir)/nfall)*1e12
let buffer_skew_ps = abs(mean(dbuf*dir)*length(dir)/nrise - mean(dbuf*(1 - dir))*length(dir)/nfall)*1e12
let total_skew_ps = abs(mean(dtot*dir)*length(dir)/nrise - mean(dtot*(1 - dir))*length(dir)/nfall)*1e12
let clk_to_toggle_ps = mean(dtog)*1e12

* pulse width at the tree input, one cycle of every tap
let pmin = 1
let pmax = 0
let ideal = t0 + 3*period + 25e-12 - 100e-12
let k = 1
dowhile k le 8
  let tk = ideal + k*stage
  let w = -1
  meas tran w trig v(xdut.pb$&k) val=$&vh fall=1 td=$&tk targ v(xdut.pb$&k) val=$&vh rise=1 td=$&tk > /dev/null
  if w le 0
    let bad = bad + 1
  end
  if w lt pmin
    let pmin = w
  end
  if w gt pmax
    let pmax = w
  end
  let k = k + 1
end
let pulse_min_ps = pmin*1e12
let pulse_max_ps = pmax*1e12

* tap to toggle clock spread over one cycle
let lead = tclk[0,7] - (ta - half - dout + vector(8)*stage + stage)
let path_skew_ps = (vecmax(lead) - vecmin(lead))*1e12

* supply of combiner and buffer over the x4 window
let tb = boundary[5]
let iip = 1
meas tran iip avg i(vip) from=$&ta to=$&tb > /dev/null
if iip ge 0
  let bad = bad + 1
end
let power_mw = -iip*vdd0*1e3

* retime clock to select latch, disable at c1 and enable at c4
let r1 = t0 + 6*period
let r4 = t0 + 21*period
let q1 = -1
let q4 = -1
meas tran q1 trig v(rclk) val=$&vh rise=1 td=$&r1 targ v(xdut.selb1) val=$&vh rise=1 td=$&r1 > /dev/null
meas tran q4 trig v(rclk) val=$&vh rise=1 td=$&r4 targ v(xdut.selb1) val=$&vh fall=1 td=$&r4 > /dev/null
if q1 le 0 or q4 le 0
  let bad = bad + 1
end
let clk_to_out_ps = q1*1e12
if q4 gt q1
  let clk_to_out_ps = q4*1e12
end

if bad > 0
  echo "comb: $&bad measurements failed, no figures printed"
  quit 1
end
echo "tap_edge_ps = $&tap_edge_ps"
echo "pulse_min_ps = $&pulse_min_ps"
echo "pulse_max_ps = $&pulse_max_ps"
echo "path_skew_ps = $&path_skew_ps"
echo "duty_pct = $&duty_pct"
echo "pp_jitter_ps = $&pp_jitter_ps"
echo "rise_fall_skew_ps = $&rise_fall_skew_ps"
echo "buffer_skew_ps = $&buffer_skew_ps"
echo "total_skew_ps = $&total_skew_ps"
echo "clk_to_toggle_ps = $&clk_to_toggle_ps"
echo "edges_x4 = $&edges_x4"
echo "edges_x2 = $&edges_x2"
echo "edges_x1 = $&edges_x1"
echo "edges_x05 = $&edges_x05"
echo "edges_x4_return = $&edges_x4_return"
echo "glitches = $&glitches"
echo "power_mw = $&power_mw"
echo "clk_to_out_ps = $&clk_to_out_ps"
.endc
.end
