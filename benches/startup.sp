* startup: preset, release and edge pairing of the start-up block on the delay line

.param bandcode=0
.param bit0={bandcode-2*floor(bandcode/2)}
.param bit1={floor(bandcode/2)-2*floor(bandcode/4)}
.param bit2={floor(bandcode/4)}

vsup vdd 0 {vdd}

* reference 160 mhz and startb, both through kit buffers
vref refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vstart startsrc 0 pwl(0 0 150n 0 150.06n {vdd})
xstartbuf startsrc 0 0 vdd vdd startb sky130_fd_sc_hd__buf_2

* band code
vb0 b0src 0 {vdd*bit0}
vb1 b1src 0 {vdd*bit1}
vb2 b2src 0 {vdd*bit2}
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* bias
xiref icp icomp ifloor vdd 0 iref
xdcp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdco icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* device under test
xstart startb ref ph0 ph8 vctrl refg fbg pfd_rstb line_en vdd 0 startup
xline ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line
xcap vctrl vdd 0 loop_cap

* pfd inputs
xlr refg pfd_rstb 0 0 vdd vdd lr sky130_fd_sc_hd__nand2_1
xlf fbg pfd_rstb 0 0 vdd vdd lf sky130_fd_sc_hd__nand2_1

* tap loads
xlc1 cph1 0 0 vdd vdd lc1 sky130_fd_sc_hd__inv_1
xlc2 cph2 0 0 vdd vdd lc2 sky130_fd_sc_hd__inv_1
xlc3 cph3 0 0 vdd vdd lc3 sky130_fd_sc_hd__inv_1
xlc4 cph4 0 0 vdd vdd lc4 sky130_fd_sc_hd__inv_1
xlc5 cph5 0 0 vdd vdd lc5 sky130_fd_sc_hd__inv_1
xlc6 cph6 0 0 vdd vdd lc6 sky130_fd_sc_hd__inv_1
xlc7 cph7 0 0 vdd vdd lc7 sky130_fd_sc_hd__inv_1
xlc8 cph8 0 0 vdd vdd lc8 sky130_fd_sc_hd__inv_1
xls1 ph1 0 0 vdd vdd ls1 sky130_fd_sc_hd__inv_1
xls2 ph2 0 0 vdd vdd ls2 sky130_fd_sc_hd__inv_1
xls3 ph3 0 0 vdd vdd ls3 sky130_fd_sc_hd__inv_1
xls4 ph4 0 0 vdd vdd ls4 sky130_fd_sc_hd__inv_1
xls5 ph5 0 0 vdd vdd ls5 sky130_fd_sc_hd__inv_1
xls6 ph6 0 0 vdd vdd ls6 sky130_fd_sc_hd__inv_1
xls7 ph7 0 0 vdd vdd ls7 sky130_fd_sc_hd__inv_1

* the preset must charge the loop capacitor from ground
.ic v(vctrl)=0

.control
tran 20p 200n
meas tran vdd_end find v(vdd) at=149.9n
meas tran vctrl_end find v(vctrl) at=149.9n
let half = vdd_end/2
let period = 6.25n

* preset, as a distance from the supply, because coupling in the drawn line leaves
* vctrl some microvolts either side of it
let preset_mv = abs(vdd_end - vctrl_end)*1000
print preset_mv

* edge counts, so that no meas below can miss.
* counts come from a mean and are compared with half-integer margins.
let n = length(time)
let rises = vector(12)
let taps = 0
foreach net ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 refg fbg ref
  let high = v($net) gt half
  let rises[taps] = mean(pos(high[1,n-1] - high[0,n-2]))*(n-1)
  let taps = taps + 1
end
let high = v(ph0) gt half
let falls0 = mean(pos(high[0,n-2] - high[1,n-1]))*(n-1)
let high = v(ref) gt half
let fallsref = mean(pos(high[0,n-2] - high[1,n-1]))*(n-1)
meas tran release when v(startb)=$&half rise=1

* start and pairing
let line_started = 0
let pairing_ok = 0
if rises[0] gt 1.5 & rises[9] gt 0.5 & rises[10] gt 0.5
  meas tran ph0_first when v(ph0)=$&half rise=1
  meas tran ph0_second when v(ph0)=$&half rise=2
  meas tran refg_first when v(refg)=$&half rise=1
  if ph0_first gt release & ph0_first lt release + 2*period
    let line_started = 1
  end

  * the first edge must walk down the line, each tap ahead of the next edge
  let chain_ok = 1
  let k = 0
  while k lt 8
    let next = k + 1
    if rises[k] gt 0.5 & rises[next] gt 0.5
      meas tran tap_first when v(ph$&k)=$&half rise=1
      meas tran next_first when v(ph$&next)=$&half rise=1
      let tap_second = 1
      if rises[k] gt 1.5
        meas tran tap_second when v(ph$&k)=$&half rise=2
      end
      if next_first le tap_first | next_first ge tap_second
        let chain_ok = 0
      end
    else
      let chain_ok = 0
    end
    let k = k + 1
  end

  if chain_ok
    meas tran ph8_first when v(ph8)=$&half rise=1
    meas tran fbg_first when v(fbg)=$&half rise=1
    let ref_lag = refg_first - ph0_second
    let fb_lag = fbg_first - ph8_first
    if ref_lag gt 0 & ref_lag lt 1n & fb_lag gt 0 & fb_lag lt 1n
      let pairing_ok = 1
    end
  end
end
print line_started pairing_ok

* shortest ph0 high pulse against a settled ref pulse
let truncated = 1
let pulses = rises[0]
if falls0 lt pulses
  let pulses = falls0
end
if pulses gt 0.5 & rises[11] gt 19.5 & fallsref gt 19.5
  meas tran ref_rise when v(ref)=$&half rise=20
  meas tran ref_fall when v(ref)=$&half fall=20
  let shortest = 1
  let k = 1
  while k lt pulses + 0.5
    meas tran pulse_rise when v(ph0)=$&half rise=$&k
    meas tran pulse_fall when v(ph0)=$&half fall=$&k
    if pulse_fall - pulse_rise lt shortest
      let shortest = pulse_fall - pulse_rise
    end
    let k = k + 1
  end
  let truncated = 0
  if shortest lt 0.8*(ref_fall - ref_rise)
    let truncated = 1
  end
end
print truncated
.endc
.end
