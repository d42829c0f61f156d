set results $::env(FLOW_RESULTS)
set corner $::env(TIMING_CORNER)

# Load one Liberty corner in each session, so that no delay of the other
# corner leaks into the clock latencies.
read_liberty $::env(TIMING_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# 5% on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(FLOW_REPORTS)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report
# an unclocked or unconstrained endpoint would leave the slack incomplete
set problems $::env(FLOW_REPORTS)/timing_${corner}_setup.rpt
check_setup -verbose > $problems
if { [file size $problems] > 0 } {
  puts "check_setup at $corner"
  puts [read [open $problems]]
  exit 1
}

set setup [worst_slack -max]
set hold [worst_slack -min]
# no constrained path leaves the slack infinite
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts "no constrained path at $corner"
    exit 1
  }
}
puts [format "%s setup %.4f" $corner $setup]
puts [format "%s hold %.4f" $corner $hold]
