* model_retime: select latch window and the controller's select launch

vsup vdd 0 {vdd}

* reference as on the line bench, into the divider
vref refsrc 0 pulse(0 {vdd} 0.2n 60p 60p 3.065n 6.25n)
xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xdiv ref clk_div4 vdd 0 clock_div
cdiv_load clk_div4 0 5f

* select launch: a kit flop on clk_div4 that toggles, through the controller's output buffer
xlaunch clk_div4 d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
xtoggle q 0 0 vdd vdd d sky130_fd_sc_hd__inv_1
xselbuf q 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* the same launch on the falling edge of clk_div4, for comparison
xclkinv clk_div4 0 0 vdd vdd clk_div4b sky130_fd_sc_hd__inv_1
xlaunchf clk_div4b df 0 0 vdd vdd qf sky130_fd_sc_hd__dfxtp_1
xtogglef qf 0 0 vdd vdd df sky130_fd_sc_hd__inv_1
xselbuff qf 0 0 vdd vdd self sky130_fd_sc_hd__buf_2
cw_self self 0 10f

* ph8 at 3 ns in every reference cycle, far from the select edges, with the taps as on the comb bench
.param stage=781.25p period=6.25n t8=3n
vt1 src1 0 pulse(0 {vdd} {t8+1*stage-period} 50p 50p {period/2-50p} {period})
vt2 src2 0 pulse(0 {vdd} {t8+2*stage-period} 50p 50p {period/2-50p} {period})
vt3 src3 0 pulse(0 {vdd} {t8+3*stage-period} 50p 50p {period/2-50p} {period})
vt4 src4 0 pulse(0 {vdd} {t8+4*stage-period} 50p 50p {period/2-50p} {period})
vt5 src5 0 pulse(0 {vdd} {t8+5*stage-period} 50p 50p {period/2-50p} {period})
vt6 src6 0 pulse(0 {vdd} {t8+6*stage-period} 50p 50p {period/2-50p} {period})
vt7 src7 0 pulse(0 {vdd} {t8+7*stage-period} 50p 50p {period/2-50p} {period})
vt8 src8 0 pulse(0 {vdd} {t8} 50p 50p {period/2-50p} {period})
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
cw_sel sel 0 10f

xdut tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sel sel sel sel sel sel sel rclk comb_out vdd 0 edge_combiner
cw_comb_out comb_out 0 6f

.control
tran 5p 80n 0 10p
let vh = v(vdd)[0]/2
let period = 6.25e-9

* divider: a clk_div4 edge after the divider has started, against the reference edge before it
meas tran tref1 when v(ref)=$&vh rise=1
meas tran tclk when v(clk_div4)=$&vh rise=1 td=30n
let cycles = floor((tclk - tref1)/period)
let clock_div_ns = (tclk - tref1 - cycles*period)*1e9

* launch: clk_div4 to the select at the combiner
meas tran tsel when v(sel)=$&vh cross=1 td=$&tclk
let launch_ns = (tsel - tclk)*1e9

* the falling edge's launch, placed against the reference edge before it
meas tran tclkf when v(clk_div4)=$&vh fall=1 td=30n
meas tran tself when v(self)=$&vh cross=1 td=$&tclkf
let cyclesf = floor((tclkf - tref1)/period)
let clock_div_fall_ns = (tclkf - tref1 - cyclesf*period)*1e9
let launch_fall_ns = (tself - tclkf)*1e9

* window of the ph8 edge after the select edge, and the select it takes
let t8 = 3e-9 + (floor((tsel - 3e-9)/period) + 1)*period
meas tran topen when v(xdut.rp)=$&vh rise=1 td=$&t8
meas tran tclose when v(xdut.rp)=$&vh fall=1 td=$&t8
meas tran tlatch when v(xdut.selb1)=$&vh cross=1 td=$&t8
let window_open_ns = (topen - t8)*1e9
let window_close_ns = (tclose - t8)*1e9
let select_delay_ns = (tlatch - t8)*1e9
echo retime clock_div_ns $&clock_div_ns
echo retime launch_ns $&launch_ns
echo retime window_open_ns $&window_open_ns
echo retime window_close_ns $&window_close_ns
echo retime select_delay_ns $&select_delay_ns
echo retime clock_div_fall_ns $&clock_div_fall_ns
echo retime launch_fall_ns $&launch_fall_ns
.endc
.end
