set period 25.0

# clk_div4, the 160 MHz reference divided by four
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# sign-off derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# port groups
set register_inputs [get_ports {reg_wr reg_addr[*] reg_wdata[*]}]
set register_outputs [get_ports {reg_rdata[*]}]
set analog_inputs [get_ports {vc_low vc_mid vc_high code[*]}]
set analog_outputs [get_ports {startb band[*] sel[*] bypass comp_en lock cal_fail}]
set reset_input [get_ports rst_n]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 $register_outputs
set_load 0.05 $analog_outputs

# port delays count from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the register bus is driven and read on clk by logic outside the block. Its clock-to-output
# time and wiring get 30% of the period on each side, which leaves 40% for the read mux
# from reg_addr to reg_rdata and for the write decode.
set_input_delay {*}$outside -max [expr {0.3 * $period}] $register_inputs
set_input_delay {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max [expr {0.3 * $period}] $register_outputs
set_output_delay {*}$outside -min 0.0 $register_outputs

# the line, combiner, start-up block and comparators act on these levels with no clock of
# their own, while the sequencer counts its preset and settle times in whole cycles. Each
# output must therefore settle within half a period of the edge that launched it.
set_output_delay {*}$outside -max [expr {0.5 * $period}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# the comparators and the lock sampler switch at no fixed time against clk, and every bit
# passes two synchroniser stages, which are the ports' only loads. Only the wire to the first
# stage is bounded, to 2 ns, so the code bits reach it within a third of the 6.25 ns that the
# sampler holds each code. The zero input delay only gives the bound its start, and the hold
# check against an unrelated edge is removed.
set_input_delay 0.0 -clock clk $analog_inputs
set_max_delay -ignore_clock_latency 2.0 -from $analog_inputs
set_false_path -hold -from $analog_inputs

# rst_n clears both reset synchroniser stages at once, and its release is retimed there.
# Its wire is bounded in the same way, and the removal check is removed for the same reason.
set_input_delay 0.0 -clock clk $reset_input
set_max_delay -ignore_clock_latency 2.0 -from $reset_input
set_false_path -hold -from $reset_input
