* pdcp: detector, reshaper and charge pump, net charge per cycle against phase error

.param tref=6.25n tstep=5p tstart=1.5n
.param phase0=-405p vc=0.9 bypassv=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks, reset release and bypass through kit buffers
* feedback runs one phase step a cycle slower than the reference, so a single
* transient sweeps the phase error and every cycle gives one point of the curve
Vref refsrc vss PULSE(0 {vdd} {tstart} 50p 50p {tref/2-50p} {tref})
Vfb fbsrc vss PULSE(0 {vdd} {tstart+phase0} 50p 50p {(tref+tstep)/2-50p} {tref+tstep})
Vrst rstsrc vss PWL(0 0 0.4n 0 0.45n {vdd})
Vbyp bypsrc vss {bypassv*vdd}
Xrefbuf refsrc vss vss vdd vdd refg sky130_fd_sc_hd__buf_2
Xfbbuf fbsrc vss vss vdd vdd fbg sky130_fd_sc_hd__buf_2
Xrstbuf rstsrc vss vss vdd vdd pfd_rstb sky130_fd_sc_hd__buf_1
Xbypbuf bypsrc vss vss vdd vdd bypass sky130_fd_sc_hd__buf_1

Xpfd refg fbg pfd_rstb up upb dn dnb vdd vss pfd
Xresh up dn bypass rup rupb rdn rdnb vdd vss reshaper
Xcp rup rupb rdn rdnb ibias vctrl vrep vdd vss cp
Xcap vctrl vdd vss loop_cap

* pump bias from the reference, its other outputs on diode loads
Xiref ibias icomp ifloor vdd vss iref
Xcomp_load icomp icomp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfloor_load ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pump output held through the loop capacitor and a short rc
* hold resistor widened in step with the loop capacitor to keep the rc near 0.8 ns. at w=2 a
* 3.37 times larger capacitor spilled 8 % of each cycle's charge into the next, and icp_dn read 12 % low at ss
Vvc vhold vss {vc}
XRhold vhold vctrl vss sky130_fd_pr__res_high_po w=10 l=1

* comparator input estimated
Xcomp vrep vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* mismatch sample flag, read by the control block
Vmm mm_flag vss {mc_mm_switch}
Rmm mm_flag vss 1k

.control
set noaskquit
setplot const
let tref = 6.25e-9
let tstart = 1.5e-9
let sentinel = 1e30
let nmid = 41
let nnarrow = 25
let q_on = vector(nmid)*0 + sentinel
let q_off = vector(nmid)*0 + sentinel
let q_on_lo = vector(nnarrow)*0 + sentinel
let q_on_hi = vector(nnarrow)*0 + sentinel
let q_on_mid = vector(nnarrow)*0 + sentinel
let q_far = vector(4)*0 + sentinel
let overlap = sentinel
let mask = sentinel

* a mismatch sample runs only the offset sweeps that spe_mismatch reads
let mismatch = @vmm[dc]
if mismatch > 0.5
  set modes = ( )
  set vpoints = ( 0.4 0.9 1.4 )
  set sides = ( )
  set checked = ( q_on_mid q_on_lo q_on_hi )
else
  set modes = ( 0 1 )
  set vpoints = ( 0.4 1.4 )
  set sides = ( 0 1 2 3 )
  set checked = ( q_on q_off q_on_lo q_on_hi q_far )
end

* mid-supply sweeps in both modes, -100 to 100 ps, one phase step a cycle, which is
* the span that the gain reads
foreach mode $modes
  alterparam phase0 = -105p
  alterparam vc = 0.9
  alterparam bypassv = $mode
  reset
  tran 2p 0.2625u 0 20p
  let k = 0
  while k lt const.nmid
    let t1 = const.tstart + (k + 0.5) * const.tref
    let t2 = t1 + const.tref
    meas tran qq integ i(vvc) from=$&t1 to=$&t2
    if $mode eq 0
      let const.q_on[k] = qq * 1e15
    else
      let const.q_off[k] = qq * 1e15
    end
    unlet qq
    let k = k + 1
  end
  if $mode eq 0
    * cycle 21 carries zero phase
    let tz = const.tstart + 20.5 * const.tref
    meas tran tupr when v(up)=0.9 rise=1 td=$&tz
    meas tran tupf when v(up)=0.9 fall=1 td=$&tz
    meas tran tdnr when v(dn)=0.9 rise=1 td=$&tz
    meas tran tdnf when v(dn)=0.9 fall=1 td=$&tz
    meas tran tmask when v(xresh.dn_mask)=0.9 fall=1 td=$&tz
    let const.overlap = (min(tupf, tdnf) - max(tupr, tdnr)) * 1e12
    let const.mask = (tmask - tdnr) * 1e12
  end
end

* bypassed charge at -400, -200, 200 and 400 ps for the pump current. The -400 ps
* point is the first cycle of its run. The others follow three cycles of sweep, which
* put them within 0.001 fC of a sweep from -400 ps (ff); one cycle left 0.05 fC.
foreach side $sides
  setplot const
  let phase = -400
  let lead = 0
  if $side eq 1
    let phase = -200
    let lead = 3
  end
  if $side eq 2
    let phase = 200
    let lead = 3
  end
  if $side eq 3
    let phase = 400
    let lead = 3
  end
  let phase_start = (phase - 5 * (lead + 1)) * 1e-12
  let tstop = const.tstart + (lead + 1.5) * const.tref + 1e-9
  alterparam phase0 = $&phase_start
  alterparam vc = 0.9
  alterparam bypassv = 1
  reset
  tran 2p $&tstop 0 20p
  let t1 = const.tstart + (const.lead + 0.5) * const.tref
  let t2 = t1 + const.tref
  meas tran qq integ i(vvc) from=$&t1 to=$&t2
  let const.q_far[$side] = qq * 1e15
  unlet qq
end

* offset sweeps at the ends of the control range, -60 to 60 ps, and at mid-supply
* in a mismatch sample. An offset beyond the span leaves its curve with no zero
* crossing, so the run prints no offset and the row fails.
foreach vpoint $vpoints
  alterparam phase0 = -65p
  alterparam vc = $vpoint
  alterparam bypassv = 0
  reset
  tran 2p 0.1625u 0 20p
  let k = 0
  while k lt const.nnarrow
    let t1 = const.tstart + (k + 0.5) * const.tref
    let t2 = t1 + const.tref
    meas tran qq integ i(vvc) from=$&t1 to=$&t2
    if $vpoint eq 0.4
      let const.q_on_lo[k] = qq * 1e15
    end
    if $vpoint eq 0.9
      let const.q_on_mid[k] = qq * 1e15
    end
    if $vpoint eq 1.4
      let const.q_on_hi[k] = qq * 1e15
    end
    unlet qq
    let k = k + 1
  end
end

setplot const
let failed = 0
foreach curve $checked
  let failed = failed + length($curve) * mean($curve gt 1e29)
end
if mismatch < 0.5
  let failed = failed + (overlap gt 1e29) + (mask gt 1e29)
end
echo failed_points = $&failed

if (failed eq 0) & (mismatch < 0.5)
  * charge tables
  let k = 0
  while k lt nmid
    let ph = -100 + 5 * k
    let a = q_on[k]
    let b = q_off[k]
    if ph lt 0
      let pm = -ph
      echo q_on_m$&pm = $&a
      echo q_off_m$&pm = $&b
    else
      echo q_on_p$&ph = $&a
      echo q_off_p$&ph = $&b
    end
    let k = k + 1
  end
  let a = q_far[0]
  echo q_off_m400 = $&a
  let a = q_far[1]
  echo q_off_m200 = $&a
  let a = q_far[2]
  echo q_off_p200 = $&a
  let a = q_far[3]
  echo q_off_p400 = $&a

  * least-squares slopes within 100 ps of zero
  let x = vector(41) * 5 - 100
  let sxx = mean(x * x)
  let slope_on = mean(x * (q_on - mean(q_on))) / sxx
  let slope_off = mean(x * (q_off - mean(q_off))) / sxx
  let gain_ratio = slope_on / slope_off
  echo slope_on_fc_per_ps = $&slope_on
  echo slope_off_fc_per_ps = $&slope_off
  echo gain_ratio = $&gain_ratio

  * pump current from the bypassed ends
  let iup = (q_far[3] - q_far[2]) / 200 * 1000
  let idn = (q_far[1] - q_far[0]) / 200 * 1000
  let icp = (iup + idn) / 2
  echo icp_ua = $&icp
  echo icp_up_ua = $&iup
  echo icp_dn_ua = $&idn
  echo overlap_ps = $&overlap
  echo mask_ps = $&mask
end

* zero crossing nearest to zero phase, interpolated; the first three curves are
* reshaper on at mid-supply and at both ends of the control range
if mismatch > 0.5
  set zeroed = ( q_on_mid q_on_lo q_on_hi )
else
  set zeroed = ( q_on q_on_lo q_on_hi q_off )
end
if failed eq 0
  let zc = vector(4) * 0 + 1e30
  let j = 0
  foreach curve $zeroed
    let y = $curve
    let n = length(y)
    let p0 = -5 * (n - 1) / 2
    let k = 0
    while k lt n - 1
      if y[k] * y[k + 1] le 0
        if y[k] ne y[k + 1]
          let xc = p0 + 5 * k + 5 * y[k] / (y[k] - y[k + 1])
          if abs(xc) lt abs(zc[j])
            let zc[j] = xc
          end
        end
      end
      let k = k + 1
    end
    let z = zc[j]
    if z lt 1e29
      echo zero_$curve = $&z
    end
    let j = j + 1
  end
  if vecmax(abs(zc[0,2])) lt 1e29
    let worst_on = zc[0]
    if abs(zc[1]) gt abs(worst_on)
      let worst_on = zc[1]
    end
    if abs(zc[2]) gt abs(worst_on)
      let worst_on = zc[2]
    end
    let offset = abs(worst_on)
    echo offset_ps = $&offset
    echo offset_signed_ps = $&worst_on
  else
    echo pdcp: a reshaper-on charge curve has no zero crossing, offset not printed
  end

  * the bypassed curve spans only 100 ps either side of zero
  if mismatch < 0.5
    if zc[3] lt 1e29
      let offset_bypass = abs(zc[3])
      echo offset_bypass_ps = $&offset_bypass
    else
      echo pdcp: the bypassed curve has no zero crossing within 100 ps, offset_bypass_ps not printed
    end
  end
else
  echo pdcp: failed measurements, figures not printed
end
.endc
.end
