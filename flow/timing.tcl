# one Liberty corner a session; the flow's one extraction, at nominal RC, serves both
read_liberty $::env(TRACYC_LIBERTY)
read_db $::env(TRACYC_RESULTS)/6_final.odb
read_spef $::env(TRACYC_RESULTS)/6_final.spef

# the SDC reads the tree's latency, so derates and parasitics come first
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set ::clock_tree_built 1
read_sdc $::env(TRACYC_SDC)

# an unclocked register or an unconstrained endpoint would hide a path
sta::redirect_string_begin
check_setup -verbose
set setup_problems [string trim [sta::redirect_string_end]]
if {$setup_problems ne ""} {
  puts $setup_problems
  error "check_setup is not clean"
}

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
foreach slack [list $setup_slack $hold_slack] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path: worst slack $slack"
  }
}
puts "result setup_slack_ns [format %.4f $setup_slack]"
puts "result hold_slack_ns [format %.4f $hold_slack]"
puts "result electrical_violations [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"

# cell count and area, fill aside
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  incr cells
  set cell_area [expr {$cell_area + [ord::dbu_to_microns [$master getWidth]] \
    * [ord::dbu_to_microns [$master getHeight]]}]
}
set die [$block getDieArea]
puts "result cells $cells"
puts "result cell_area_um2 [format %.1f $cell_area]"
puts "result die_width_um [format %.2f [ord::dbu_to_microns [$die dx]]]"
puts "result die_height_um [format %.2f [ord::dbu_to_microns [$die dy]]]"
