* cp_match: pump up and dn currents and source and sink headroom against vctrl

.param upon=1

* the lowest supply, where the source and sink have the least headroom
.param supply={min(vdd, 1.71)}
Vdd vdd 0 {supply}
Vss vss 0 0

* switches held by kit buffers, up or dn on and the other branch idle
Vupsrc upsrc vss {upon*supply}
Vupbsrc upbsrc vss {(1-upon)*supply}
Vdnsrc dnsrc vss {(1-upon)*supply}
Vdnbsrc dnbsrc vss {upon*supply}
Xupbuf upsrc vss vss vdd vdd rup sky130_fd_sc_hd__buf_1
Xupbbuf upbsrc vss vss vdd vdd rupb sky130_fd_sc_hd__buf_1
Xdnbuf dnsrc vss vss vdd vdd rdn sky130_fd_sc_hd__buf_1
Xdnbbuf dnbsrc vss vss vdd vdd rdnb sky130_fd_sc_hd__buf_1

Xcp rup rupb rdn rdnb ibias vctrl vrep vdd vss cp

* pump bias from the reference, its other outputs on diode loads
Xiref ibias icomp ifloor vdd vss iref
Xcomp_load icomp icomp vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfloor_load ifloor ifloor vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

Vvc vctrl vss 0.9
Xcomp vrep vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set noaskquit
setplot const
let npoints = 21
let iup = vector(npoints) * 0
let idn = vector(npoints) * 0
let up_margin = vector(npoints) * 0
let dn_margin = vector(npoints) * 0

* vctrl from 0.4 to 1.4 v in 50 mv steps, once with up on and once with dn on
foreach mode 1 0
  alterparam upon = $mode
  reset
  save v(vctrl) v(vdd) v(xcp.source) v(xcp.sink) i(vvc)
  save @m.xcp.xpsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcp.xnsink.msky130_fd_pr__nfet_01v8[vdsat]
  dc vvc 0.4 1.4 0.05
  if $mode eq 1
    let const.iup = i(vvc) * 1e6
    let const.up_margin = (v(vdd) - v(xcp.source) - abs(@m.xcp.xpsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
  else
    let const.idn = -i(vvc) * 1e6
    let const.dn_margin = (v(xcp.sink) - abs(@m.xcp.xnsink.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
  end
end

setplot const
let icp = (iup + idn) / 2
let mismatch = abs(iup - idn) / icp * 100
* point 10 is vctrl 0.9 v
let up_mid = iup[10]
let dn_mid = idn[10]
let up_droop = vecmax(abs(iup - up_mid)) / up_mid * 100
let dn_droop = vecmax(abs(idn - dn_mid)) / dn_mid * 100

let up_dn_mismatch_pct = vecmax(mismatch)
let icp_min_ua = vecmin(iup)
if vecmin(idn) lt icp_min_ua
  let icp_min_ua = vecmin(idn)
end
let icp_max_ua = vecmax(iup)
if vecmax(idn) gt icp_max_ua
  let icp_max_ua = vecmax(idn)
end
let up_sat_margin_mv = vecmin(up_margin)
let dn_sat_margin_mv = vecmin(dn_margin)
let sat_margin_mv = up_sat_margin_mv
if dn_sat_margin_mv lt sat_margin_mv
  let sat_margin_mv = dn_sat_margin_mv
end

echo icp_up_mid_ua = $&up_mid
echo icp_dn_mid_ua = $&dn_mid
echo icp_min_ua = $&icp_min_ua
echo icp_max_ua = $&icp_max_ua
echo up_dn_mismatch_pct = $&up_dn_mismatch_pct
echo up_droop_pct = $&up_droop
echo dn_droop_pct = $&dn_droop
echo up_sat_margin_mv = $&up_sat_margin_mv
echo dn_sat_margin_mv = $&dn_sat_margin_mv
echo sat_margin_mv = $&sat_margin_mv
.endc
.end
