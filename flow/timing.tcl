# one corner's liberty, the final database and its extracted parasitics
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef

set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
source $::env(TIMING_SDC)

# the constraints set port loads, which are timed wrongly until the parasitics are read again
read_spef $::env(TIMING_RESULTS)/6_final.spef

set corner $::env(TIMING_CORNER)
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $::env(TIMING_REPORTS)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 > $::env(TIMING_REPORTS)/hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(TIMING_REPORTS)/electrical_$corner.rpt
check_setup -verbose > $::env(TIMING_REPORTS)/check_setup_$corner.rpt

foreach {name side} {setup -max hold -min} {
  set slack [worst_slack $side]
  # an unconstrained design reports an infinite slack, which must never pass
  if {abs($slack) > 1e6} {
    error "no constrained $name path at $corner"
  }
  puts [format "%s_slack_%s_ns = %.4f" $name $corner $slack]
}
