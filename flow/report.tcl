# worst slack over the slow and fast corners, and route violations, from the final database
set results $::env(RESULTS_DIR)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the 5 percent derate of flow/constraint.sdc, set again in case the written SDC lost it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [sta::worst_slack -max -corner $corner]
  set corner_hold [sta::worst_slack -min -corner $corner]
  puts "corner $corner: setup slack $corner_setup ns, hold slack $corner_hold ns"
  lappend setup $corner_setup
  lappend hold $corner_hold
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# an unconstrained design reports an infinite slack
foreach slack [concat $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    error "slack $slack is no figure: no timed path"
  }
}

# the router's own check on the final database, fill cells included
set drc_report [file dirname $::env(FIGURES)]/final_drc.rpt
file delete $drc_report
drt::check_drc -output_file $drc_report
if { ![file exists $drc_report] } {
  error "check_drc wrote no $drc_report"
}
set stream [open $drc_report]
set violations [regexp -all -line {^violation type:} [read $stream]]
close $stream
set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
  incr markers [$category getMarkerCount]
}
if { $markers != $violations } {
  error "check_drc: $markers markers but $violations violations in $drc_report"
}

set stream [open $::env(FIGURES) w]
puts $stream [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts $stream [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts $stream "route_violations = $violations"
close $stream
