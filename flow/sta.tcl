set results $::env(HEALTH_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(HEALTH_SLOW_LIB)
read_liberty -corner fast $::env(HEALTH_FAST_LIB)
read_db $results/6_final.odb

set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
source $::env(HEALTH_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $results/6_final.spef

# signal nets with more than one pin and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets = $unrouted"

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -sort_by_slack]
    if {![llength $paths]} { error "no $check path at the $corner corner" }
    set path [lindex $paths 0]
    set from [get_full_name [get_property $path startpoint]]
    set to [get_full_name [get_property $path endpoint]]
    puts [format "slack %s %s = %.4f from %s to %s" $check $corner [get_property $path slack] $from $to]
  }
}
