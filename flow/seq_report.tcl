# ----------------------------------------------------------------------------
# seq_report.tcl : routed sequencer timing and violations at one corner
# ----------------------------------------------------------------------------
set corner $::env(SEQ_CORNER)
set out    $::env(SEQ_OUT)

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Routing and antennas
# Neither depends on the corner, so one session runs them. They come ahead
# of extraction, after which the router's check reports false shorts.
if {$::env(SEQ_LAYOUT)} {
  drt::check_drc -output_file $out/route_drc.rpt
  set antennas [check_antennas -report_file $out/antenna.rpt]
  set routed [design_is_routed]
  puts [format "layout antennas %d routed %d" $antennas $routed]
}

# Parasitics
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(SEQ_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# A driver without parasitics is allowed only where nothing loads it (the
# tree's dummy loads and unused adder outputs).
proc loaded {pin} {
  set block [ord::get_db_block]
  set term [$block findITerm $pin]
  if {$term eq "NULL"} {
    set term [$block findBTerm $pin]
  }
  if {$term eq "NULL"} {
    return 1
  }
  set net [$term getNet]
  if {$net eq "NULL"} {
    return 0
  }
  return [expr {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1}]
}

with_output_to_variable annotation {
  report_parasitic_annotation -report_unannotated
}
set annotation_file [open $out/$corner.annotation.rpt w]
puts $annotation_file $annotation
close $annotation_file
set bare 0
foreach line [split $annotation "\n"] {
  set pin [string trim $line]
  if {$pin ne "" && ![string match "Found *" $pin] && [loaded $pin]} {
    incr bare
  }
}

# Timing
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/$corner.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $out/$corner.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
  > $out/$corner.electrical.rpt
check_setup -verbose > $out/$corner.check_setup.rpt

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
set electrical [expr {[sta::max_slew_violation_count] \
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]
puts [format "corner %s setup %.4f hold %.4f electrical %d bare %d" \
  $corner $setup $hold $electrical $bare]
