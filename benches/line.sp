* line: delay of the delay line against vctrl in every band

vsup vdd 0 {vdd}

* reference, 160 mhz through a kit buffer
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* enable, and band bits that the control block sets with alter
xtie 0 0 vdd vdd line_en tielo sky130_fd_sc_hd__conb_1
vb0 b0src 0 0
vb1 b1src 0 0
vb2 b2src 0 0
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* vctrl, swept below
vvc vctrl 0 0.9

* floor current from the reference, its other outputs into their receivers' diodes
xiref icp icomp ifloor vdd 0 iref
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xline ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line

* combiner loads, one pulse-generator input a tap
xlc1 cph1 0 0 vdd vdd lc1 sky130_fd_sc_hd__inv_1
xlc2 cph2 0 0 vdd vdd lc2 sky130_fd_sc_hd__inv_1
xlc3 cph3 0 0 vdd vdd lc3 sky130_fd_sc_hd__inv_1
xlc4 cph4 0 0 vdd vdd lc4 sky130_fd_sc_hd__inv_1
xlc5 cph5 0 0 vdd vdd lc5 sky130_fd_sc_hd__inv_1
xlc6 cph6 0 0 vdd vdd lc6 sky130_fd_sc_hd__inv_1
xlc7 cph7 0 0 vdd vdd lc7 sky130_fd_sc_hd__inv_1
xlc8 cph8 0 0 vdd vdd lc8 sky130_fd_sc_hd__inv_1

* service loads: start-up, pfd and clock gates on ph0 and ph8, one gate elsewhere
xls0a ph0 0 0 vdd vdd ls0a sky130_fd_sc_hd__inv_1
xls0b ph0 0 0 vdd vdd ls0b sky130_fd_sc_hd__inv_1
xls0c ph0 0 0 vdd vdd ls0c sky130_fd_sc_hd__inv_1
xls0d ph0 0 0 vdd vdd ls0d sky130_fd_sc_hd__inv_1
xls1 ph1 0 0 vdd vdd ls1 sky130_fd_sc_hd__inv_1
xls2 ph2 0 0 vdd vdd ls2 sky130_fd_sc_hd__inv_1
xls3 ph3 0 0 vdd vdd ls3 sky130_fd_sc_hd__inv_1
xls4 ph4 0 0 vdd vdd ls4 sky130_fd_sc_hd__inv_1
xls5 ph5 0 0 vdd vdd ls5 sky130_fd_sc_hd__inv_1
xls6 ph6 0 0 vdd vdd ls6 sky130_fd_sc_hd__inv_1
xls7 ph7 0 0 vdd vdd ls7 sky130_fd_sc_hd__inv_1
xls8a ph8 0 0 vdd vdd ls8a sky130_fd_sc_hd__inv_1
xls8b ph8 0 0 vdd vdd ls8b sky130_fd_sc_hd__inv_1
xls8c ph8 0 0 vdd vdd ls8c sky130_fd_sc_hd__inv_1
xls8d ph8 0 0 vdd vdd ls8d sky130_fd_sc_hd__inv_1

.control
let period = 6.25
let nv = 4
let vlist = vector(nv)
let vlist[0] = 1.4
let vlist[1] = 1.05
let vlist[2] = 0.7
let vlist[3] = 0.4
let delay = vector(8*nv)
let lock = vector(8)
let slope = vector(8)
let fast = vector(8)
let dmin = vector(8)
let dmax = vector(8)

op
let vsupnow = v(vdd)
let vhalfnow = vsupnow/2
set supply = "$&vsupnow"
set vhalf = "$&vhalfnow"
setplot const
destroy all

* the second reference edge is timed, since the first leaves a settling bias behind;
* a point where ph8 drops edges at 160 mhz (a slow band at low vctrl) holds -1
* and is left out, because no delay can be paired there
let dropped = 0
let band = 0
while band < 8
  let bit0 = $supply*(band - 2*floor(band/2))
  let bit1 = $supply*(floor(band/2) - 2*floor(band/4))
  let bit2 = $supply*floor(band/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2

  * coarse grid, downward so each run's window follows from the one before
  let tstop = 24e-9
  let i = 0
  while i < nv
    let vnow = vlist[i]
    alter vvc dc = $&vnow
    tran 100p $&tstop
    let dl = -1
    let t0 = 0
    meas tran t0 when v(ph0)=$vhalf rise=2
    let npts = length(time)
    let high = v(ph8) gt $vhalf
    let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)
    if rises > 1.5
      meas tran dl trig v(ph0) val=$vhalf rise=2 targ v(ph8) val=$vhalf rise=2
    end
    set dval = "$&dl"
    set t0val = "$&t0"
    setplot const
    destroy all
    let dnow = $dval*1e9
    let delay[band*nv+i] = dnow
    if dnow < 0
      let dropped = dropped + 1
    end
    echo band $&band vctrl $&vnow delay_ns $&dnow
    let tstop = 26e-9
    if dnow > 0
      let tstop = $t0val + 1.4*$dval + 1e-9
    end
    let i = i + 1
  end

  * range over vctrl 0.4 to 1.4 v, and whether the band is fast even at 0.4 v
  let dmin[band] = delay[band*nv]
  let dmax[band] = -1
  let i = 0
  while i < nv
    if delay[band*nv+i] > dmax[band]
      let dmax[band] = delay[band*nv+i]
    end
    let i = i + 1
  end
  let lock[band] = -1
  let slope[band] = 0
  let fast[band] = 0
  if (dmax[band] > 0) & (dmax[band] < period)
    let fast[band] = 1
  end

  * lock point: bracket on the coarse grid, then time two points 0.1 v apart
  * around the estimate and interpolate between them
  let i = 0
  while i < nv - 1
    let da = delay[band*nv+i]
    let db = delay[band*nv+i+1]
    if (da > 0) & (db > 0) & (da <= period) & (db >= period) & (db > da) & (lock[band] < 0)
      let vest = vlist[i] - (vlist[i] - vlist[i+1])*(period - da)/(db - da)
      let vhi = vest + 0.05
      let vlo = vest - 0.05
      let tstop = 8e-9 + 1.3e-9*db
      alter vvc dc = $&vhi
      tran 100p $&tstop
      let dl = -1
      let npts = length(time)
      let high = v(ph8) gt $vhalf
      let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)
      if rises > 1.5
        meas tran dl trig v(ph0) val=$vhalf rise=2 targ v(ph8) val=$vhalf rise=2
      end
      set dhi = "$&dl"
      setplot const
      destroy all
      alter vvc dc = $&vlo
      tran 100p $&tstop
      let dl = -1
      let npts = length(time)
      let high = v(ph8) gt $vhalf
      let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)
      if rises > 1.5
        meas tran dl trig v(ph0) val=$vhalf rise=2 targ v(ph8) val=$vhalf rise=2
      end
      set dlo = "$&dl"
      setplot const
      destroy all
      let dhin = $dhi*1e9
      let dlon = $dlo*1e9
      if (dhin > 0) & (dlon > dhin)
        let slope[band] = (dlon - dhin)/(vhi - vlo)
        let lock[band] = vhi - (period - dhin)/slope[band]
      end
    end
    let i = i + 1
  end
  let lnow = lock[band]
  let dminnow = dmin[band]
  let dmaxnow = dmax[band]
  echo lock_v_b$&band = $&lnow
  echo delay_min_ns_b$&band = $&dminnow
  echo delay_max_ns_b$&band = $&dmaxnow
  let band = band + 1
end

* band 0 at full vctrl
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vvc dc = $supply
tran 100p 20n
let dl = -1
meas tran dl trig v(ph0) val=$vhalf rise=2 targ v(ph8) val=$vhalf rise=2
set dval = "$&dl"
setplot const
destroy all
let band0_full_ns = $dval*1e9

* the search keeps the highest band whose lock point lies below mid-supply,
* or that is too fast even at the bottom of the range
let vmid = $supply/2
let band_sel = 0
let b = 0
while b < 8
  if ((lock[b] >= 0) & (lock[b] < vmid)) | (fast[b] > 0)
    let band_sel = b
  end
  let b = b + 1
end
let vctrl_v = lock[band_sel]
let k_ns_per_v = slope[band_sel]

* overlap of adjacent bands: the common part of their delay ranges over
* vctrl 0.4 to 1.4 v divided by the narrower range, in percent; a pair whose
* upper band is not the slower at every vctrl timed in both scores 0, because
* the search relies on that order
let overlap_pct = 100
let band_step_v = 0
let b = 0
while b < 7
  let overlap = 0
  let ordered = 1
  let i = 0
  while i < nv
    let dlow = delay[b*nv+i]
    let dhigh = delay[(b+1)*nv+i]
    if (dlow > 0) & (dhigh > 0) & (dhigh <= dlow)
      let ordered = 0
    end
    let i = i + 1
  end
  if (ordered > 0) & (dmin[b] > 0) & (dmin[b+1] > 0)
    let top = dmax[b]
    if dmax[b+1] < top
      let top = dmax[b+1]
    end
    let narrow = dmax[b] - dmin[b]
    if (dmax[b+1] - dmin[b+1]) < narrow
      let narrow = dmax[b+1] - dmin[b+1]
    end
    let overlap = 100*(top - dmin[b+1])/narrow
  end
  if overlap < overlap_pct
    let overlap_pct = overlap
  end
  if (lock[b] >= 0) & (lock[b+1] >= 0)
    if abs(lock[b+1] - lock[b]) > band_step_v
      let band_step_v = abs(lock[b+1] - lock[b])
    end
  end
  let b = b + 1
end

print band_sel vctrl_v k_ns_per_v overlap_pct band_step_v band0_full_ns dropped

* stage delays at the lock point of the selected band
* timed on the chain nodes, since ph0 and ph8 carry heavier service loads than the
* other taps; the third edge is used because the bias means still move on the second
if vctrl_v > 0
  let bit0 = $supply*(band_sel - 2*floor(band_sel/2))
  let bit1 = $supply*(floor(band_sel/2) - 2*floor(band_sel/4))
  let bit2 = $supply*floor(band_sel/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vvc dc = $&vctrl_v
  tran 5p 23n 0 10p
  meas tran c0 when v(xline.tap0)=$vhalf rise=3
  meas tran c1 when v(xline.tap1)=$vhalf rise=3
  meas tran c2 when v(xline.tap2)=$vhalf rise=3
  meas tran c3 when v(xline.tap3)=$vhalf rise=3
  meas tran c4 when v(xline.tap4)=$vhalf rise=3
  meas tran c5 when v(xline.tap5)=$vhalf rise=3
  meas tran c6 when v(xline.tap6)=$vhalf rise=3
  meas tran c7 when v(xline.tap7)=$vhalf rise=3
  meas tran c8 when v(xline.tap8)=$vhalf rise=3
  meas tran c9 when v(xline.tap1)=$vhalf rise=4
  let stage1_ps = (c1 - c0)*1e12
  let stage2_ps = (c2 - c1)*1e12
  let stage3_ps = (c3 - c2)*1e12
  let stage4_ps = (c4 - c3)*1e12
  let stage5_ps = (c5 - c4)*1e12
  let stage6_ps = (c6 - c5)*1e12
  let stage7_ps = (c7 - c6)*1e12
  let stage8_ps = (c8 - c7)*1e12
  let wrap_ps = (c9 - c8)*1e12
  print stage1_ps stage2_ps stage3_ps stage4_ps stage5_ps stage6_ps stage7_ps stage8_ps wrap_ps
end
.endc

.end
