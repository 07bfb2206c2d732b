* powerup: the whole macro from a 0 v supply, reference running and comparators clocked

.include "$ROOT/blocks/edge_comb.sp"

* supply ramps from 0 v in 20 ns; the bench's buffers share it
vsup vdd 0 pwl(0 0 20n {vdd})

* reference 160 mhz through a kit clock buffer, 100 ps edges, running from time zero
vref ref_src 0 pulse(0 {vdd} 0 100p 100p 3.025n 6.25n)
xref_buf ref_src 0 0 vdd vdd ref_in sky130_fd_sc_hd__clkbuf_4

* controller outputs held at their reset values (preset, band 4, x4, reshaper on),
* except comp_en, which the controller raises at its first edge after reset
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1

xip ref_in low low low high high high high high high high high low high
+ clk_out clk_div4 vc_low vc_mid vc_high code0 code1 code2 code3 vdd 0 edge_comb
cload clk_out 0 100f
cdiv_load clk_div4 0 5f

.control
* 200 ps steps gave the 50 ps steps' figures within 0.2 ns at tt, ss and ff
tran 50p 1.6u 0 200p

* start-up time of vrep from vdd reaching 1.71 v: the last sample at which vrep lies more
* than 50 mv from vctrl. With vctrl preset at the supply the buffer's output tops out
* 40 to 50 mv under it, so the final error is printed beside it. A vrep that never comes
* within 50 mv reads the run's end, over the row.
let supply_s = vecmin(time + (v(vdd) lt (1.71 - 1u)))
let error = abs(v(xip.vrep) - v(xip.vctrl))
let vrep_last_s = vecmax((error gt 0.05)*time)
let vrep_start_ns = (vrep_last_s - supply_s)*1e9
let vrep_error_end_mv = error[length(error) - 1]*1000
print vrep_start_ns vrep_error_end_mv

* when the mid comparator reads vctrl above mid-supply for good
let mid_low = v(vc_mid) lt v(vdd)/2
let vc_mid_ns = (vecmax(mid_low*time) - supply_s)*1e9
print vc_mid_ns
.endc
.end
