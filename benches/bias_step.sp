* bias_step: delay of the running line after a small vctrl step at its lock point

vsup vdd 0 {vdd}

* reference, 160 mhz through a kit buffer
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* enable and band bits
xtie 0 0 vdd vdd line_en tielo sky130_fd_sc_hd__conb_1
vb0 b0src 0 0
vb1 b1src 0 0
vb2 b2src 0 0
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* vctrl at the lock point plus the step
* the pump moves vctrl at 12.5 ua into the 1.8 pf loop capacitor, about 7 mv/ns, so a
* 10 mv correction arrives over about 1.4 ns; the step here ramps in 0.6 ns from a stiff source
vvc vlock 0 0.9
vstep vctrl vlock dc 0 ac 1 pwl(0 0 74.6n 0 75.2n 10m 137.1n 10m 137.7n 0)

xline ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line

* floor current from the reference, its other outputs into their receivers' diodes
xiref icp icomp ifloor vdd 0 iref
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* combiner loads
xlc1 cph1 0 0 vdd vdd lc1 sky130_fd_sc_hd__inv_1
xlc2 cph2 0 0 vdd vdd lc2 sky130_fd_sc_hd__inv_1
xlc3 cph3 0 0 vdd vdd lc3 sky130_fd_sc_hd__inv_1
xlc4 cph4 0 0 vdd vdd lc4 sky130_fd_sc_hd__inv_1
xlc5 cph5 0 0 vdd vdd lc5 sky130_fd_sc_hd__inv_1
xlc6 cph6 0 0 vdd vdd lc6 sky130_fd_sc_hd__inv_1
xlc7 cph7 0 0 vdd vdd lc7 sky130_fd_sc_hd__inv_1
xlc8 cph8 0 0 vdd vdd lc8 sky130_fd_sc_hd__inv_1

* service loads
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

* bias holders, open unless a run closes them with alter
* they pin the four bias lines to their running means, so an idle start that still
* shows the first-edge errors has them from the cells and not from the bias
rhbn xline.vbn hbn 1e12
rhbp xline.vbp hbp 1e12
rhbne xline.vbn_end hbne 1e12
rhbpe xline.vbp_end hbpe 1e12
vhbn hbn 0 0.5
vhbp hbp 0 1.0
vhbne hbne 0 0.5
vhbpe hbpe 0 1.0

.control
let period = 6.25e-9
let nup = 13
let ndown = 23
let ncyc = 32
let vbn_idle = 0
let vbp_idle = 0
let dly = vector(ncyc)
let mbn = vector(ncyc)
let mbp = vector(ncyc)
let mbne = vector(ncyc)
let mbpe = vector(ncyc)
let mvc = vector(ncyc)
let st = vector(36)
let held = vector(11)
let gbn0 = 0
let gbp0 = 0
let fbn = -1
let fbp = -1

op
let vsupnow = v(vdd)
let vhalfnow = vsupnow/2
set supply = "$&vsupnow"
set vhalf = "$&vhalfnow"
setplot const
destroy all

* lock point, searched as the loop and line benches do
let vsup = $supply
let vmid = $vhalf
let band = 7
let vnow = vmid
let step = 0
let direction = -0.1
let tries = 0
let band_sel = -1
let va = -1
let da = -1
let vest = -1
let dhin = -1
let vctrl_v = -1
let k_ns_per_v = 0

while step < 4
  let bit0 = vsup*(band - 2*floor(band/2))
  let bit1 = vsup*(floor(band/2) - 2*floor(band/4))
  let bit2 = vsup*floor(band/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vvc dc = $&vnow
  tran 100p 20n
  let dl = -1
  let npts = length(time)
  let high = v(ph8) gt $vhalf
  let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)
  if rises > 1.5
    meas tran dl trig v(ph0) val=$vhalf rise=2 targ v(ph8) val=$vhalf rise=2
  end
  set dval = "$&dl"
  setplot const
  destroy all
  let dnow = $dval*1e9
  echo band $&band vctrl $&vnow delay_ns $&dnow

  if step eq 3
    if (dhin > 0) & (dnow > dhin)
      let k_ns_per_v = (dnow - dhin)/0.1
      let vctrl_v = vest + 0.05 - (period*1e9 - dhin)/k_ns_per_v
    end
    let step = 4
  end
  if step eq 2
    let dhin = dnow
    let vnow = vest - 0.05
    let step = 3
  end
  if step eq 1
    if (dnow > 0) & (da > 0) & ((dnow - period*1e9)*(da - period*1e9) <= 0)
      let vest = va + (vnow - va)*(period*1e9 - da)/(dnow - da)
      let vnow = vest + 0.05
      let step = 2
    else
      let va = vnow
      let da = dnow
      let vnow = vnow + direction
      let tries = tries + 1
      if (tries > 10) | (vnow < 0.2) | (vnow > vsup - 0.1)
        let step = 4
      end
    end
  end
  if step eq 0
    if ((dnow > 0) & (dnow < period*1e9)) | (band eq 0)
      let band_sel = band
      let va = vnow
      let da = dnow
      if (dnow < 0) | (dnow > period*1e9)
        let direction = 0.1
      end
      let vnow = vnow + direction
      let step = 1
    else
      let band = band - 1
    end
  end
end
print band_sel vctrl_v k_ns_per_v

if vctrl_v > 0
  let bit0 = vsup*(band_sel - 2*floor(band_sel/2))
  let bit1 = vsup*(floor(band_sel/2) - 2*floor(band_sel/4))
  let bit2 = vsup*floor(band_sel/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vvc dc = $&vctrl_v
  op
  let const.vbn_idle = v(xline.vbn)
  let const.vbp_idle = v(xline.vbp)
  setplot const
  destroy all

  * small-signal bias response at the idle lock point
  ac dec 20 1meg 10g
  let gbn = abs(v(xline.vbn))
  let gbp = abs(v(xline.vbp))
  let const.gbn0 = gbn[0]
  let const.gbp0 = gbp[0]
  let rbn = gbn/gbn[0]
  let rbp = gbp/gbp[0]
  meas ac fbn when rbn=0.7071 fall=1
  meas ac fbp when rbp=0.7071 fall=1
  let const.fbn = fbn
  let const.fbp = fbp
  setplot const
  destroy all
  let bias_gain_vbn = gbn0
  let bias_gain_vbp = gbp0
  let bias_f3db_vbn_mhz = fbn/1e6
  let bias_f3db_vbp_mhz = fbp/1e6
  print bias_gain_vbn bias_gain_vbp bias_f3db_vbn_mhz bias_f3db_vbp_mhz

  * step run from idle, +10 mv at ref edge 12 and back at ref edge 22
  tran 5p 210n 0 10p
  let k = 0
  while k < const.ncyc
    let e = k + 1
    meas tran dk trig v(ph0) val=$vhalf rise=$&e targ v(ph8) val=$vhalf rise=$&e
    meas tran tk when v(ph0)=$vhalf rise=$&e
    let t1 = tk + const.period
    meas tran ak avg v(xline.vbn) from=$&tk to=$&t1
    meas tran bk avg v(xline.vbp) from=$&tk to=$&t1
    meas tran ck avg v(xline.vbn_end) from=$&tk to=$&t1
    meas tran ek avg v(xline.vbp_end) from=$&tk to=$&t1
    meas tran vk avg v(vctrl) from=$&tk to=$&t1
    let const.dly[k] = dk
    let const.mbn[k] = ak
    let const.mbp[k] = bk
    let const.mbne[k] = ck
    let const.mbpe[k] = ek
    let const.mvc[k] = vk
    let k = k + 1
  end

  * stage delays on edges 1, 2, 3 and 12, on the chain nodes
  let j = 0
  while j < 4
    let e = j + 1
    if j eq 3
      let e = 12
    end
    meas tran s0 when v(xline.tap0)=$vhalf rise=$&e
    meas tran s1 when v(xline.tap1)=$vhalf rise=$&e
    meas tran s2 when v(xline.tap2)=$vhalf rise=$&e
    meas tran s3 when v(xline.tap3)=$vhalf rise=$&e
    meas tran s4 when v(xline.tap4)=$vhalf rise=$&e
    meas tran s5 when v(xline.tap5)=$vhalf rise=$&e
    meas tran s6 when v(xline.tap6)=$vhalf rise=$&e
    meas tran s7 when v(xline.tap7)=$vhalf rise=$&e
    meas tran s8 when v(xline.tap8)=$vhalf rise=$&e
    let const.st[9*j] = s1 - s0
    let const.st[9*j+1] = s2 - s1
    let const.st[9*j+2] = s3 - s2
    let const.st[9*j+3] = s4 - s3
    let const.st[9*j+4] = s5 - s4
    let const.st[9*j+5] = s6 - s5
    let const.st[9*j+6] = s7 - s6
    let const.st[9*j+7] = s8 - s7
    let const.st[9*j+8] = s8 - s0
    let j = j + 1
  end
  setplot const
  destroy all

  * every edge, then the stage delays of edges 1, 2, 3 and 12
  let k = 0
  while k < ncyc
    let e = k + 1
    let dps = dly[k]*1e12
    let vbn_mv = mbn[k]*1e3
    let vbp_mv = mbp[k]*1e3
    let vbne_mv = mbne[k]*1e3
    let vbpe_mv = mbpe[k]*1e3
    let vc_mv = mvc[k]*1e3
    echo edge $&e delay_ps $&dps vbn_mv $&vbn_mv vbp_mv $&vbp_mv vbn_end_mv $&vbne_mv vbp_end_mv $&vbpe_mv vctrl_mv $&vc_mv
    let k = k + 1
  end
  let j = 0
  while j < 4
    let a1 = st[9*j]*1e12
    let a2 = st[9*j+1]*1e12
    let a3 = st[9*j+2]*1e12
    let a4 = st[9*j+3]*1e12
    let a5 = st[9*j+4]*1e12
    let a6 = st[9*j+5]*1e12
    let a7 = st[9*j+6]*1e12
    let a8 = st[9*j+7]*1e12
    let aa = st[9*j+8]*1e12
    echo stages_ps row $&j $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 chain $&aa
    let j = j + 1
  end

  * settled values on the three edges before each step and the last three
  * edge nup-1 (12) is in flight during the up step and ndown-1 (22) during the down step
  let d_lock = mean(dly[nup-5,nup-3])
  let d_high = mean(dly[ndown-5,ndown-3])
  let d_back = mean(dly[ncyc-3,ncyc-1])
  let bn_lock = mean(mbn[nup-5,nup-3])
  let bn_high = mean(mbn[ndown-5,ndown-3])
  let bn_back = mean(mbn[ncyc-3,ncyc-1])
  let bp_lock = mean(mbp[nup-5,nup-3])
  let bp_high = mean(mbp[ndown-5,ndown-3])
  let bp_back = mean(mbp[ncyc-3,ncyc-1])
  let delay_lock_ns = d_lock*1e9
  let step_up_ps = (d_high - d_lock)*1e12
  let step_down_ps = (d_back - d_high)*1e12
  let step_vbn_mv = (bn_high - bn_lock)*1e3
  let step_vbp_mv = (bp_high - bp_lock)*1e3
  let step_vctrl_mv = (mean(mvc[ndown-5,ndown-3]) - mean(mvc[nup-5,nup-3]))*1e3
  let settle_spread_ps = (vecmax(dly[nup-5,nup-3]) - vecmin(dly[nup-5,nup-3]))*1e12
  print delay_lock_ns step_up_ps step_down_ps step_vbn_mv step_vbp_mv step_vctrl_mv settle_spread_ps

  * fraction of each step left on edge n, where edge 0 is in flight as the step
  * starts and edge 1 is the first launched after it
  let n = 0
  while n < 5
    let lud = (d_high - dly[nup-2+n])/(d_high - d_lock)
    let ldd = (d_back - dly[ndown-2+n])/(d_back - d_high)
    let lun = (bn_high - mbn[nup-2+n])/(bn_high - bn_lock)
    let ldn = (bn_back - mbn[ndown-2+n])/(bn_back - bn_high)
    let lup = (bp_high - mbp[nup-2+n])/(bp_high - bp_lock)
    let ldp = (bp_back - mbp[ndown-2+n])/(bp_back - bp_high)
    echo left edge $&n delay_up $&lud delay_down $&ldd vbn_up $&lun vbn_down $&ldn vbp_up $&lup vbp_down $&ldp
    let n = n + 1
  end
  let left_up_edge0 = (d_high - dly[nup-2])/(d_high - d_lock)
  let left_up_edge1 = (d_high - dly[nup-1])/(d_high - d_lock)
  let left_up_edge2 = (d_high - dly[nup])/(d_high - d_lock)
  let left_up_edge3 = (d_high - dly[nup+1])/(d_high - d_lock)
  let left_down_edge0 = (d_back - dly[ndown-2])/(d_back - d_high)
  let left_down_edge1 = (d_back - dly[ndown-1])/(d_back - d_high)
  let left_down_edge2 = (d_back - dly[ndown])/(d_back - d_high)
  let left_down_edge3 = (d_back - dly[ndown+1])/(d_back - d_high)
  let left_up_d4 = (d_high - dly[nup+2])/(d_high - d_lock)
  let left_down_d4 = (d_back - dly[ndown+2])/(d_back - d_high)
  print left_up_edge0 left_up_edge1 left_up_edge2 left_up_edge3
  print left_down_edge0 left_down_edge1 left_down_edge2 left_down_edge3

  * equivalent pole from the tail, edges 2 to 4, up and down steps averaged
  let ratio = (left_up_edge3 + left_down_edge3)/(left_up_edge2 + left_down_edge2)
  let ratio_late = (left_up_d4 + left_down_d4)/(left_up_edge3 + left_down_edge3)
  let tau_ns = period*1e9/ln(1/ratio)
  let tau_late_ns = period*1e9/ln(1/ratio_late)
  let pole_mhz = 1e3/(2*pi*tau_ns)
  let pole_late_mhz = 1e3/(2*pi*tau_late_ns)
  print tau_ns pole_mhz tau_late_ns pole_late_mhz

  * first-edge errors after the idle start against the settled delay, and the part that the
  * bias lines' own error on those edges accounts for through the step's gain
  let gain_ps_per_mv = step_up_ps/step_vbn_mv
  let first_edge1_ps = (dly[0] - d_lock)*1e12
  let first_edge2_ps = (dly[1] - d_lock)*1e12
  let first_edge3_ps = (dly[2] - d_lock)*1e12
  let first_edge4_ps = (dly[3] - d_lock)*1e12
  let bias_edge1_mv = (mbn[0] - bn_lock)*1e3
  let bias_edge2_mv = (mbn[1] - bn_lock)*1e3
  let bias_edge3_mv = (mbn[2] - bn_lock)*1e3
  let from_bias_edge1_ps = bias_edge1_mv*gain_ps_per_mv
  let from_bias_edge2_ps = bias_edge2_mv*gain_ps_per_mv
  let from_bias_edge3_ps = bias_edge3_mv*gain_ps_per_mv
  let vbn_idle_mv = (vbn_idle - bn_lock)*1e3
  let vbp_idle_mv = (vbp_idle - bp_lock)*1e3
  print first_edge1_ps first_edge2_ps first_edge3_ps first_edge4_ps
  print bias_edge1_mv bias_edge2_mv bias_edge3_mv vbn_idle_mv vbp_idle_mv
  print from_bias_edge1_ps from_bias_edge2_ps from_bias_edge3_ps

  * idle start again with the bias lines pinned to their running means
  let hn = bn_lock
  let hp = bp_lock
  let hne = mean(mbne[nup-5,nup-3])
  let hpe = mean(mbpe[nup-5,nup-3])
  alter vhbn dc = $&hn
  alter vhbp dc = $&hp
  alter vhbne dc = $&hne
  alter vhbpe dc = $&hpe
  alter rhbn = 1
  alter rhbp = 1
  alter rhbne = 1
  alter rhbpe = 1
  tran 5p 75n 0 10p
  let k = 0
  while k < 11
    let e = k + 1
    meas tran dk trig v(ph0) val=$vhalf rise=$&e targ v(ph8) val=$vhalf rise=$&e
    let const.held[k] = dk
    let k = k + 1
  end
  setplot const
  destroy all
  let held_settled = mean(held[8,10])
  let held_settled_ns = held_settled*1e9
  let held_edge1_ps = (held[0] - held_settled)*1e12
  let held_edge2_ps = (held[1] - held_settled)*1e12
  let held_edge3_ps = (held[2] - held_settled)*1e12
  let held_edge4_ps = (held[3] - held_settled)*1e12
  print held_settled_ns held_edge1_ps held_edge2_ps held_edge3_ps held_edge4_ps
end
.endc

.end
