# ------------------------------------------------------------------------------
# figures.tcl      routed trimctl: violations and slack
# ------------------------------------------------------------------------------

# Run as `openroad -exit figures.tcl` with RESULTS set to the flow's results
# folder, and either CHECK=violations, or CHECK=timing with LIBERTY listing
# one corner's cell libraries. Each corner is timed in a session of its own.

set results $::env(RESULTS)

proc figure {name value} {
  puts [format "%s = %s" $name $value]
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

proc count_violations {results} {
  read_db $results/6_final.odb
  set block [ord::get_db_block]

  # Routing DRC, checked afresh on the final layout
  set report $results/6_final_drc.rpt
  file delete $report
  drt::check_drc -output_file $report
  set category [$block findMarkerCategory DRC]
  if {$category eq "NULL" || ![file exists $report]} {
    error "the DRC check left no markers or report"
  }
  set markers [$category getMarkerCount]
  set stream [open $report]
  set listed [regexp -all -line {^violation type:} [read $stream]]
  close $stream
  if {$markers != $listed} {
    error "DRC markers ($markers) and report ($listed) disagree"
  }

  set antennas [check_antennas]

  # Signal nets with two or more pins and no wire
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
      incr unrouted
    }
  }

  figure drc_violations     $markers
  figure antenna_violations $antennas
  figure unrouted_nets      $unrouted
  figure violations         [expr {$markers + $antennas + $unrouted}]
}

# ------------------------------------------------------------------------------
# Timing at one corner
# ------------------------------------------------------------------------------

proc corner_slack {results libraries} {
  foreach library $libraries {
    read_liberty $library
  }
  read_db $results/6_final.odb
  read_sdc $results/6_final.sdc
  set_propagated_clock [all_clocks]

  # Both corners read the flow's one SPEF, which the platform's nominal
  # extraction rules give.
  read_spef $results/6_final.spef
  report_parasitic_annotation

  figure setup_slack_ns [format %.4f [sta::worst_slack -max]]
  figure hold_slack_ns  [format %.4f [sta::worst_slack -min]]
}

switch -- $::env(CHECK) {
  violations { count_violations $results }
  timing     { corner_slack $results $::env(LIBERTY) }
  default    { error "unknown CHECK '$::env(CHECK)'" }
}
