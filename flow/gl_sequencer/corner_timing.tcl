# Sequencer timing at one corner
# Load one corner's Liberty alone: with both corners in one session, clock latencies mix them.

foreach name {RESULTS CORNER LIBERTY} {
  if { ![info exists ::env(TIMING_$name)] } {
    puts stderr "corner_timing.tcl: TIMING_$name is not set"
    exit 1
  }
}
set results $::env(TIMING_RESULTS)

# Load the routed design
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
puts "corner $::env(TIMING_CORNER)"
report_parasitic_annotation

# Report the worst paths
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
