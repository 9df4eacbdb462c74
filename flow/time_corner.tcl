# ------------------------------------------------------------------------------
# time_corner.tcl      Routed counter timing at one corner
# ------------------------------------------------------------------------------
# One corner is loaded per session, so clock latencies never mix corners.
foreach name {CORNER_NAME CORNER_LIBS ROUTED_ODB ROUTED_SPEF COUNTER_SDC REPORT_FILE} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "time_corner.tcl: $name is not set"
    exit 1
  }
}
set corner $::env(CORNER_NAME)

# ------------------------------------------------------------------------------
# design, constraints and parasitics
# ------------------------------------------------------------------------------
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(ROUTED_ODB)
read_sdc $::env(COUNTER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(ROUTED_SPEF)

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# checks
# ------------------------------------------------------------------------------
# A lost clock would leave its registers untimed and the slack empty.
set clock_count [llength [all_clocks]]
if { $clock_count != 2 } {
  puts stderr "time_corner.tcl: $clock_count clocks defined at $corner, expected 2"
  exit 1
}

set_cmd_units -time ns
set setup_slack [sta::worst_slack -max]
set hold_slack  [sta::worst_slack -min]
foreach {kind slack} [list setup $setup_slack hold $hold_slack] {
  if { ![string is double -strict $slack] || abs($slack) > 1e20 } {
    puts stderr "time_corner.tcl: no $kind path was timed at $corner"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------------
set report $::env(REPORT_FILE)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

puts [format "setup_%s_ns = %.4f" $corner $setup_slack]
puts [format "hold_%s_ns = %.4f" $corner $hold_slack]
