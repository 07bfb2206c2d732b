* spacing: tap spacing of the delay line at lock, with the loads that the loop puts on it

vsup vdd 0 {vdd}

* reference, 160 mhz through the loop's kit buffer
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4

* the line runs from the first reference edge; the start-up block, released, is
* kept only as the load that it puts on ph0, ph8 and the reference
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
xstart high ref ph0 ph8 vctrl refg fbg pfd_rstb start_en vdd 0 startup

* band bits, set with alter by the search
vb0 b0src 0 0
vb1 b1src 0 0
vb2 b2src 0 0
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* vctrl, set by the search
vvc vctrl 0 0.9

* floor current from the reference, its other outputs into their receivers' diodes
xiref icp icomp ifloor vdd 0 iref
xicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicomp icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xline ref high vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line

* combiner at x4, with its retime clock
xcomb cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 high high high high high high high retime comb_out vdd 0 edge_combiner
xsample sample ph1 ph3 ph5 ph7 code0 code1 code2 code3 vdd 0 lock_sampler

* clock taps and service dummies, as at the top level
xsample_buf ph0 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xretime_buf ph8 0 0 vdd vdd retime sky130_fd_sc_hd__buf_2
xsample_dummy ph8 0 0 vdd vdd sample_dummy sky130_fd_sc_hd__buf_2
xretime_dummy ph0 0 0 vdd vdd retime_dummy sky130_fd_sc_hd__buf_2
xdummy2 ph2 0 0 vdd vdd dummy2 sky130_fd_sc_hd__inv_1
xdummy4 ph4 0 0 vdd vdd dummy4 sky130_fd_sc_hd__inv_1
xdummy6 ph6 0 0 vdd vdd dummy6 sky130_fd_sc_hd__inv_1

* wire loads of the top level
cw_cph1 cph1 0 12f
cw_cph2 cph2 0 12f
cw_cph3 cph3 0 12f
cw_cph4 cph4 0 12f
cw_cph5 cph5 0 12f
cw_cph6 cph6 0 12f
cw_cph7 cph7 0 12f
cw_cph8 cph8 0 12f
cw_ph0 ph0 0 16f
cw_ph8 ph8 0 16f
cw_ph1 ph1 0 8f
cw_ph3 ph3 0 8f
cw_ph5 ph5 0 8f
cw_ph7 ph7 0 8f
cw_refg refg 0 6f
cw_fbg fbg 0 6f
cw_ifloor ifloor 0 10f
cw_sample sample 0 10f
cw_retime retime 0 10f
cw_comb_out comb_out 0 6f

* rest state of the line and the combiner's floating nodes as the first guess of every
* operating point, which at ff and -40 c otherwise falls back to gmin stepping. the
* extracted line's node names come first, then the schematic's
.nodeset v(ph0)=0 v(ph1)=0 v(ph2)=0 v(ph3)=0 v(ph4)=0 v(ph5)=0 v(ph6)=0 v(ph7)=0 v(ph8)=0
.nodeset v(cph1)=0 v(cph2)=0 v(cph3)=0 v(cph4)=0 v(cph5)=0 v(cph6)=0 v(cph7)=0 v(cph8)=0
.nodeset v(xline.cdummy)=0
.nodeset v(xline.xcell0_bot0)=0 v(xline.xcell0_bot1)=0 v(xline.xcell0_bot2)=0
.nodeset v(xline.xcell1_bot0)=0 v(xline.xcell1_bot1)=0 v(xline.xcell1_bot2)=0
.nodeset v(xline.xcell2_bot0)=0 v(xline.xcell2_bot1)=0 v(xline.xcell2_bot2)=0
.nodeset v(xline.xcell3_bot0)=0 v(xline.xcell3_bot1)=0 v(xline.xcell3_bot2)=0
.nodeset v(xline.xcell4_bot0)=0 v(xline.xcell4_bot1)=0 v(xline.xcell4_bot2)=0
.nodeset v(xline.xcell5_bot0)=0 v(xline.xcell5_bot1)=0 v(xline.xcell5_bot2)=0
.nodeset v(xline.xcell6_bot0)=0 v(xline.xcell6_bot1)=0 v(xline.xcell6_bot2)=0
.nodeset v(xline.xcell7_bot0)=0 v(xline.xcell7_bot1)=0 v(xline.xcell7_bot2)=0
.nodeset v(xline.xcell8_bot0)=0 v(xline.xcell8_bot1)=0 v(xline.xcell8_bot2)=0
.nodeset v(xline.xdummy_bot0)=0 v(xline.xdummy_bot1)=0 v(xline.xdummy_bot2)=0
.nodeset v(xline.xcell0.bot0)=0 v(xline.xcell0.bot1)=0 v(xline.xcell0.bot2)=0
.nodeset v(xline.xcell1.bot0)=0 v(xline.xcell1.bot1)=0 v(xline.xcell1.bot2)=0
.nodeset v(xline.xcell2.bot0)=0 v(xline.xcell2.bot1)=0 v(xline.xcell2.bot2)=0
.nodeset v(xline.xcell3.bot0)=0 v(xline.xcell3.bot1)=0 v(xline.xcell3.bot2)=0
.nodeset v(xline.xcell4.bot0)=0 v(xline.xcell4.bot1)=0 v(xline.xcell4.bot2)=0
.nodeset v(xline.xcell5.bot0)=0 v(xline.xcell5.bot1)=0 v(xline.xcell5.bot2)=0
.nodeset v(xline.xcell6.bot0)=0 v(xline.xcell6.bot1)=0 v(xline.xcell6.bot2)=0
.nodeset v(xline.xcell7.bot0)=0 v(xline.xcell7.bot1)=0 v(xline.xcell7.bot2)=0
.nodeset v(xline.xcell8.bot0)=0 v(xline.xcell8.bot1)=0 v(xline.xcell8.bot2)=0
.nodeset v(xline.xdummy.bot0)=0 v(xline.xdummy.bot1)=0 v(xline.xdummy.bot2)=0
* selb is held dynamically by the closed select latch, so selb and gs float on leakage
* (0.35 to 1.7 v over the corners), and newton failed on them at ff without a guess
.nodeset v(xcomb.selb1)=1 v(xcomb.selb2)=1 v(xcomb.selb3)=1 v(xcomb.selb4)=1 v(xcomb.selb5)=1 v(xcomb.selb6)=1 v(xcomb.selb7)=1
.nodeset v(xcomb.gs1)=1 v(xcomb.gs2)=1 v(xcomb.gs3)=1 v(xcomb.gs4)=1 v(xcomb.gs5)=1 v(xcomb.gs6)=1 v(xcomb.gs7)=1

.control
let period = 6.25e-9
let tolerance = 20e-12
let vsupnow = @vsup[dc]
let vhalfnow = vsupnow/2
set supply = "$&vsupnow"
set vhalf = "$&vhalfnow"

* one transient a pass. Passes 0 to 2 choose the band as the controller does, bit
* by bit from the top at mid-supply: a bit is kept when the line is faster than one
* period. Later passes time the third edge, since the bias means still move on the
* second, and step vctrl until ph0 to ph8 is within the tolerance of one period;
* that pass is measured. The slots are compared with an eighth of the delay actually
* timed, but the spacing error still moved by 0.01 to 0.02 ps for every ps that the
* measured pass was off the period (ff), so the tolerance stays at 20 ps.
let vsup = $supply
let vmid = $vhalf
let pass = 0
let band = 0
let trial = 4
let dband = -1
let va = -1
let da = -1
let vnow = vmid
* the lock-point slopes lie between 3.6 and 4.8 ns/v over the corners
let slope = -4.3e-9
* from mid-supply up to the lock point in band 0 the curve is flatter, so the first
* secant step there takes the chord, -2.9 to -3.2 ns/v at ss
let slow_slope = -3.05e-9
* the third edge came 45 to 54 ps later than the second at tt, so the first vctrl
* pass aims that much short and mostly lands inside the tolerance
let second_edge_lag = 50e-12
let searches = 0
let found = 0

while pass < 12
  let run_band = band
  if pass < 3
    let run_band = band + trial
  end
  let bit0 = vsup*(run_band - 2*floor(run_band/2))
  let bit1 = vsup*(floor(run_band/2) - 2*floor(run_band/4))
  let bit2 = vsup*floor(run_band/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vvc dc = $&vnow

  * the band passes need only the sign of the error, so they time the second edge
  * with coarser steps and stop about 1 ns after a line of one period would give it
  * (ph0 rises the second time near 7.7 ns at tt); a line too slow to give that ph8
  * edge in the run holds -1.
  * 20 ps steps moved the stage delays by at most 0.3 ps against 10 ps (ff, nominal)
  if pass < 3
    tran 5p 15n 0 25p
    set edge = 2
  else
    tran 5p 22n 0 20p
    set edge = 3
  end
  let dl = -1
  let npts = length(time)
  let high = v(ph8) gt $vhalf
  let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)
  if rises > $edge - 0.5
    meas tran dl trig v(ph0) val=$vhalf rise=$edge targ v(ph8) val=$vhalf rise=$edge
  end

  * the measured pass: chain nodes for the stage delays, combiner taps for the spacing
  if (pass > 2) & (dl > 0) & (abs(dl - period) < tolerance)
    let high = v(cph1) gt $vhalf
    let rises = mean(high[1,npts-1]*(1 - high[0,npts-2]))*(npts - 1)
    if rises > 3.5
      meas tran n0 when v(xline.tap0)=$vhalf rise=3
      meas tran n1 when v(xline.tap1)=$vhalf rise=3
      meas tran n2 when v(xline.tap2)=$vhalf rise=3
      meas tran n3 when v(xline.tap3)=$vhalf rise=3
      meas tran n4 when v(xline.tap4)=$vhalf rise=3
      meas tran n5 when v(xline.tap5)=$vhalf rise=3
      meas tran n6 when v(xline.tap6)=$vhalf rise=3
      meas tran n7 when v(xline.tap7)=$vhalf rise=3
      meas tran n8 when v(xline.tap8)=$vhalf rise=3
      meas tran e1 when v(cph1)=$vhalf rise=3
      meas tran e2 when v(cph2)=$vhalf rise=3
      meas tran e3 when v(cph3)=$vhalf rise=3
      meas tran e4 when v(cph4)=$vhalf rise=3
      meas tran e5 when v(cph5)=$vhalf rise=3
      meas tran e6 when v(cph6)=$vhalf rise=3
      meas tran e7 when v(cph7)=$vhalf rise=3
      meas tran e8 when v(cph8)=$vhalf rise=3
      meas tran e9 when v(cph1)=$vhalf rise=4
      let stage1_ps = (n1 - n0)*1e12
      let stage2_ps = (n2 - n1)*1e12
      let stage3_ps = (n3 - n2)*1e12
      let stage4_ps = (n4 - n3)*1e12
      let stage5_ps = (n5 - n4)*1e12
      let stage6_ps = (n6 - n5)*1e12
      let stage7_ps = (n7 - n6)*1e12
      let stage8_ps = (n8 - n7)*1e12

      * slots between the combiner taps; the last one, from cph8 to the next cph1,
      * is taken as it will be at lock by removing the residual of the search
      let slots = vector(8)
      let slots[0] = e2 - e1
      let slots[1] = e3 - e2
      let slots[2] = e4 - e3
      let slots[3] = e5 - e4
      let slots[4] = e6 - e5
      let slots[5] = e7 - e6
      let slots[6] = e8 - e7
      let slots[7] = e9 - e8 - (period - dl)
      let spacing_error_ps = 1e12*vecmax(abs(slots - dl/8))
      let wrap_ps = slots[7]*1e12
      let line_delay_ns = dl*1e9
      let band_sel = run_band
      let vctrl_v = vnow
      print band_sel vctrl_v line_delay_ns
      print stage1_ps stage2_ps stage3_ps stage4_ps stage5_ps stage6_ps stage7_ps stage8_ps wrap_ps
      print spacing_error_ps
      set done = "1"
    end
  end
  set dval = "$&dl"
  setplot const
  destroy all
  let dnow = $dval
  echo pass $&pass band $&run_band vctrl $&vnow delay_s $&dnow
  if $?done
    let found = 1
    let pass = 12
  end

  * vctrl search, by the secant once two passes have been timed
  if pass > 2
    if pass < 12
      let searches = searches + 1
      if dnow > 0
        if (da > 0) & (abs(vnow - va) > 1e-4)
          let slope = (dnow - da)/(vnow - va)
        end
        let va = vnow
        let da = dnow
        let vnow = vnow + (period - dnow)/slope
      else
        let vnow = vnow + 0.1
      end
      if (vnow < 0.2) | (vnow > vsup - 0.1) | (searches > 6)
        let pass = 12
      end
    end
  end

  * band search; the first vctrl pass is guessed from the kept band's delay at
  * mid-supply, but that second-edge figure takes no part in the secant. With no
  * band faster than a period the first vctrl pass runs band 0 at mid-supply.
  if pass < 3
    if (dnow > 0) & (dnow < period)
      let band = band + trial
      let dband = dnow
    end
    let trial = trial/2
    if pass eq 2
      if dband > 0
        let vnow = vmid + (period - dband - second_edge_lag)/slope
      else
        let slope = slow_slope
      end
    end
  end
  let pass = pass + 1
end

if found < 1
  echo error: no vctrl within the tolerance of one period was found
end
.endc

.end
