# ==============================================================================
# report.tcl  -  slack and violations of the routed register
# ==============================================================================
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb

# both corners, extracted wiring
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
# A corner with no constrained path prints no slack, so the reader fails on it.
foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set paths [find_timing_paths -scenes $corner -path_delay $min_max -group_path_count 1000]
    if {[llength $paths] == 0} {
      puts "no $check path at $corner"
      continue
    }
    # path slacks are in seconds
    set slack [expr {1e9 * [tcl::mathfunc::min {*}[lmap path $paths {$path slack}]]}]
    puts [format "slack %s %s = %.4f (%d paths)" $check $corner $slack [llength $paths]]
  }
}

# ------------------------------------------------------------------------------
# Antenna and routing
# ------------------------------------------------------------------------------
set antenna_nets [check_antennas]
puts "antenna_nets = $antenna_nets"
report_worst_slack -max
report_worst_slack -min

# A signal net with two or more pins and no wire is unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
