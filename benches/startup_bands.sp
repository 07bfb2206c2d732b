* startup_bands: release from preset in every band, with the detector and pump closing the loop

vsup vdd 0 {vdd}

* reference 160 mhz and startb, both through kit buffers
* startb rises at 25 ns, late in a low half of the reference, as in the startup bench
vref refsrc 0 pulse(0 {vdd} 1n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
vstart startsrc 0 pwl(0 0 25n 0 25.06n {vdd})
xstartbuf startsrc 0 0 vdd vdd startb sky130_fd_sc_hd__buf_2

* band code, set with alter
vb0 b0src 0 0
vb1 b1src 0 0
vb2 b2src 0 0
xbuf0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_2
xbuf1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_2
xbuf2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_2

* reshaper on
xtie 0 0 vdd vdd tiehi bypass sky130_fd_sc_hd__conb_1

* bias
xiref icp icomp ifloor vdd 0 iref
xdco icomp icomp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop as at the top level
* vctrl needs no .ic because the preset pmos holds it at the supply in the operating point
xstart startb ref ph0 ph8 vctrl refg fbg pfd_rstb line_en vdd 0 startup
xline ref line_en vctrl band0 band1 band2 ifloor ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8
+ cph1 cph2 cph3 cph4 cph5 cph6 cph7 cph8 vdd 0 delay_line
xpfd refg fbg pfd_rstb up upb dn dnb vdd 0 pfd
xreshape up dn bypass rup rupb rdn rdnb vdd 0 reshaper
xpump rup rupb rdn rdnb icp vctrl vrep vdd 0 cp
xcap vctrl vdd 0 loop_cap
xcompin vrep 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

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
xsample_buf ph0 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xretime_buf ph8 0 0 vdd vdd retime sky130_fd_sc_hd__buf_2
xsample_dummy ph8 0 0 vdd vdd sample_dummy sky130_fd_sc_hd__buf_2
xretime_dummy ph0 0 0 vdd vdd retime_dummy sky130_fd_sc_hd__buf_2

* wire loads
cw_ph0 ph0 0 16f
cw_ph8 ph8 0 16f
cw_refg refg 0 6f
cw_fbg fbg 0 6f
cw_up up 0 4f
cw_dn dn 0 4f
cw_rup rup 0 4f
cw_rupb rupb 0 4f
cw_rdn rdn 0 4f
cw_rdnb rdnb 0 4f
cw_vctrl vctrl 0 20f
cw_vrep vrep 0 20f
cw_line_en line_en 0 4f
cw_icp icp 0 10f

.control
let period = 6.25n
let tstop = 120n
let tstop_railed = 320n
let nbands = 8
let all_started = vector(8)
let all_pairing = vector(8)
let all_truncated = vector(8)
let all_direction = vector(8)
let all_delay = vector(8)
let all_start_lag = vector(8)
let all_ref_lag = vector(8)
let all_fb_lag = vector(8)
let all_pulse_ratio = vector(8)
let all_drop = vector(8)
let all_rate = vector(8)

op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot const
destroy all

let band = 0
while band < nbands
  let bit0 = $supply*(band - 2*floor(band/2))
  let bit1 = $supply*(floor(band/2) - 2*floor(band/4))
  let bit2 = $supply*floor(band/4)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2

  * a line longer than a period is run again for longer, until vctrl has settled
  let run_stop = tstop
  let runs = 0
  let rerun = 1
  while rerun
    tran 20p $&run_stop

    let vsup_end = v(vdd)[0]
    let half = vsup_end/2
    let npts = length(time)
    let release = -1
    meas tran release when v(startb)=$&half rise=1

    if runs eq 0
      * edge counts, so that no meas below can miss
      let rises = vector(12)
      let taps = 0
      foreach net ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 refg fbg ref
        let high = v($net) gt half
        let rises[taps] = mean(pos(high[1,npts-1] - high[0,npts-2]))*(npts-1)
        let taps = taps + 1
      end
      let high = v(ph0) gt half
      let falls0 = mean(pos(high[0,npts-2] - high[1,npts-1]))*(npts-1)
      let high = v(ref) gt half
      let fallsref = mean(pos(high[0,npts-2] - high[1,npts-1]))*(npts-1)

      * start and pairing
      let line_started = 0
      let pairing_ok = 0
      let chain_ok = 0
      let start_lag = -1
      let ref_lag = -1
      let fb_lag = -1
      let first_delay = -1
      if release gt 0 & rises[0] gt 1.5 & rises[9] gt 0.5 & rises[10] gt 0.5
        meas tran ph0_first when v(ph0)=$&half rise=1
        meas tran ph0_second when v(ph0)=$&half rise=2
        meas tran refg_first when v(refg)=$&half rise=1
        let start_lag = ph0_first - release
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
          let first_delay = ph8_first - ph0_first
          let ref_lag = refg_first - ph0_second
          let fb_lag = fbg_first - ph8_first
          if ref_lag gt 0 & ref_lag lt 1n & fb_lag gt 0 & fb_lag lt 1n
            let pairing_ok = 1
          end
        end
      end

      * shortest ph0 high pulse against the last whole ref pulse
      let truncated = 1
      let pulse_ratio = 0
      let pulses = rises[0]
      if falls0 lt pulses
        let pulses = falls0
      end
      if pulses gt 0.5 & rises[11] gt 1.5 & fallsref gt 1.5
        let last_ref = floor(fallsref - 0.5)
        meas tran ref_rise when v(ref)=$&half rise=$&last_ref
        meas tran ref_fall when v(ref)=$&half fall=$&last_ref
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
        let pulse_ratio = shortest/(ref_fall - ref_rise)
        let truncated = 0
        if pulse_ratio lt 0.8
          let truncated = 1
        end
      end

      let start_lag_ns = start_lag*1e9
      let first_delay_ns = first_delay*1e9
      let ref_lag_ps = ref_lag*1e12
      let fb_lag_ps = fb_lag*1e12
      set r_started = "$&line_started"
      set r_pairing = "$&pairing_ok"
      set r_truncated = "$&truncated"
      set r_delay = "$&first_delay_ns"
      set r_start_lag = "$&start_lag_ns"
      set r_ref_lag = "$&ref_lag_ps"
      set r_fb_lag = "$&fb_lag_ps"
      set r_pulse_ratio = "$&pulse_ratio"
    end

    * vctrl at the end, its fall over the last four cycles, and its margin over the high comparator threshold
    let vctrl_end = v(vctrl)[npts-1]
    let drop_mv = 1000*(vsup_end - vctrl_end)
    let late = time gt release
    let rise_mv = 1000*(vecmax(v(vctrl)*late) - vsup_end)
    let t_back = time[npts-1] - 4*period
    let vctrl_back = -1
    meas tran vctrl_back find v(vctrl) at=$&t_back
    let rate_mv = 1000*(vctrl_back - vctrl_end)/4
    let high_margin_mv = 1000*(vctrl_end - vsup_end*20/28)
    set r_drop = "$&drop_mv"
    set r_rise = "$&rise_mv"
    set r_rate = "$&rate_mv"
    set r_high_margin = "$&high_margin_mv"
    let stop_ns = time[npts-1]*1e9
    set r_stop = "$&stop_ns"

    setplot const
    destroy all
    * a band slower than a period runs longer to show that vctrl settles, and so does a band
    * just short of one, where the 12.5 uA pump pulls vctrl down by less than 20 mV in 120 ns
    * (16 mV for band 4 at ss, 38 ps short)
    let rerun = 0
    if runs eq 0 & $r_delay gt 6.25
      let run_stop = tstop_railed
      let rerun = 1
    end
    if runs eq 0 & $r_delay lt 6.25 & $r_drop lt 20
      let run_stop = tstop_railed
      let rerun = 1
    end
    let runs = runs + 1
  end

  * a line shorter than a period must pull vctrl down. A longer one must leave it settled
  * above the high comparator threshold, where the band search reads it as high
  let band_direction = 0
  if $r_pairing & $r_delay lt 6.25 & $r_drop gt 20
    let band_direction = 1
  end
  if $r_pairing & $r_delay gt 6.25 & $r_rate lt 0.5 & $r_high_margin gt 0
    let band_direction = 1
  end

  echo "line_started_b$&band = $r_started"
  echo "pairing_ok_b$&band = $r_pairing"
  echo "truncated_b$&band = $r_truncated"
  echo "direction_ok_b$&band = $&band_direction"
  echo "start_lag_ns_b$&band = $r_start_lag"
  echo "first_delay_ns_b$&band = $r_delay"
  echo "ref_lag_ps_b$&band = $r_ref_lag"
  echo "fb_lag_ps_b$&band = $r_fb_lag"
  echo "pulse_ratio_b$&band = $r_pulse_ratio"
  echo "run_ns_b$&band = $r_stop"
  echo "vctrl_drop_mv_b$&band = $r_drop"
  echo "vctrl_rate_mv_b$&band = $r_rate"
  echo "vctrl_rise_mv_b$&band = $r_rise"
  echo "high_margin_mv_b$&band = $r_high_margin"

  let all_started[band] = $r_started
  let all_pairing[band] = $r_pairing
  let all_truncated[band] = $r_truncated
  let all_direction[band] = band_direction
  let all_delay[band] = $r_delay
  let all_start_lag[band] = $r_start_lag
  let all_ref_lag[band] = $r_ref_lag
  let all_fb_lag[band] = $r_fb_lag
  let all_pulse_ratio[band] = $r_pulse_ratio
  let all_drop[band] = $r_drop
  let all_rate[band] = $r_rate
  let band = band + 1
end

* worst case over the bands
let railed = all_delay gt 6.25
let line_started = vecmin(all_started)
let pairing_ok = vecmin(all_pairing)
let truncated = vecmax(all_truncated)
let direction_ok = vecmin(all_direction)
let start_lag_max_ns = vecmax(all_start_lag)
let ref_lag_max_ps = vecmax(all_ref_lag)
let fb_lag_max_ps = vecmax(all_fb_lag)
let pulse_ratio_min = vecmin(all_pulse_ratio)
let railed_bands = mean(railed)*length(railed)
let railed_drop_max_mv = vecmax(all_drop*railed)
let railed_rate_max_mv = vecmax(all_rate*railed)
let period_margin_min_ps = 1000*vecmin(abs(all_delay - 6.25))
echo "line_started = $&line_started"
echo "pairing_ok = $&pairing_ok"
echo "truncated = $&truncated"
echo "direction_ok = $&direction_ok"
echo "start_lag_max_ns = $&start_lag_max_ns"
echo "ref_lag_max_ps = $&ref_lag_max_ps"
echo "fb_lag_max_ps = $&fb_lag_max_ps"
echo "pulse_ratio_min = $&pulse_ratio_min"
echo "railed_bands = $&railed_bands"
echo "railed_drop_max_mv = $&railed_drop_max_mv"
echo "railed_rate_max_mv = $&railed_rate_max_mv"
echo "period_margin_min_ps = $&period_margin_min_ps"
.endc
.end
