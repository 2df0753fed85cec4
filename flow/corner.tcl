set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set derate_pct 5

set libraries [dict create \
  slow $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  fast $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

# ROUTED DESIGN
# The platform has one set of extraction rules, so both corners take the flow's own nominal SPEF.
read_liberty [dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc flow/revku_cal.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# DERATE
set early [expr {1.0 - $derate_pct / 100.0}]
set late [expr {1.0 + $derate_pct / 100.0}]
foreach kind {-cell_delay -net_delay} {
  set_timing_derate -early $kind $early
  set_timing_derate -late $kind $late
}

# CHECKS
# The release of the asynchronous reset is timed too, as recovery with setup and removal with hold.
set sta_recovery_removal_checks_enabled 1
if {![check_setup -verbose]} {
  error "the $corner corner has unconstrained or unclocked paths"
}
report_parasitic_annotation -report_unannotated > $reports/$corner.parasitics.rpt
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap input_pins} > $reports/$corner.timing.rpt

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e3} {
    error "the $corner corner gave no finite slack ($setup, $hold)"
  }
}

# FIGURES OF THIS CORNER
set out [open $reports/$corner.tcl w]
puts $out [list set setup_slack_ns($corner) $setup]
puts $out [list set hold_slack_ns($corner) $hold]
puts $out [list set derate_pct($corner) $derate_pct]
close $out
