set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set corners {slow fast}

# ROUTED LAYOUT
read_db $results/6_final.odb
set block [ord::get_db_block]

# The router's own checker runs again on the final database, so the fillers are checked too.
drt::check_drc -output_file $reports/drc.rpt -marker_name final_drc
set category [$block findMarkerCategory final_drc]
if {$category eq "NULL"} {
  error "the design-rule check left no markers"
}
set drc [$category getMarkerCount]

# ANTENNAS AND OPEN NETS
set antenna [check_antennas -report_file $reports/antenna.rpt]

set unrouted 0
foreach net [$block getNets] {
  set pins [expr {[$net getBTermCount] + [llength [$net getITerms]]}]
  if {![$net isSpecial] && $pins > 1 && [$net getWire] eq "NULL" && ![$net isConnectedByAbutment]} {
    incr unrouted
  }
}
if {[$block designIsRouted 1] != ($unrouted == 0)} {
  error "the unrouted net count ($unrouted) disagrees with the database"
}

# WORST OVER CORNERS
foreach corner $corners {
  source $reports/$corner.tcl
}
set setup [tcl::mathfunc::min {*}[lmap corner $corners {set setup_slack_ns($corner)}]]
set hold [tcl::mathfunc::min {*}[lmap corner $corners {set hold_slack_ns($corner)}]]
set derate [tcl::mathfunc::min {*}[lmap corner $corners {set derate_pct($corner)}]]

set out [open $reports/figures.txt w]
puts $out [format "setup_slack_ns = %.3f" $setup]
puts $out [format "hold_slack_ns = %.3f" $hold]
puts $out "derate_pct = $derate"
puts $out "violations = [expr {$drc + $antenna + $unrouted}]"
close $out
