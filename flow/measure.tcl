# Routed SAR FSM timing and violations

foreach name {RESULTS SDC SLOW_LIB FAST_LIB DRC_REPORT ANTENNA_REPORT} {
  if { ![info exists ::env(MEASURE_$name)] } {
    error "MEASURE_$name is not set"
  }
}

# Load both corners and the routed block
define_corners slow fast
read_liberty -corner slow $::env(MEASURE_SLOW_LIB)
read_liberty -corner fast $::env(MEASURE_FAST_LIB)
read_db $::env(MEASURE_RESULTS)/6_final.odb
read_sdc $::env(MEASURE_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(MEASURE_RESULTS)/6_final.spef

# Time recovery and removal too
sta::set_recovery_removal_checks_enabled 1

# Count loaded drivers the SPEF missed
set unannotated 0
foreach net [get_nets *] {
  set db_net [sta::sta_to_db_net $net]
  set terminals [expr {[llength [$db_net getITerms]] + [llength [$db_net getBTerms]]}]
  if { [$db_net getSigType] in {POWER GROUND} || $terminals < 2 } {
    continue
  }

  set drivers {}
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] in {output bidirect} } {
      lappend drivers $pin
    }
  }
  foreach bterm [$db_net getBTerms] {
    if { [$bterm getIoType] in {INPUT INOUT} } {
      lappend drivers [sta::get_port_pin [get_ports [$bterm getName]]]
    }
  }

  foreach driver $drivers {
    foreach corner {slow fast} {
      if { ![sta::parasitics_annotated $driver $corner] } {
        incr unannotated
      }
    }
  }
}

# Find the worst slack of each corner
foreach corner {slow fast} {
  puts "figure setup $corner [sta::worst_slack -max -scene $corner]"
  puts "figure hold $corner [sta::worst_slack -min -scene $corner]"
}
puts "figure unannotated $unannotated"

# Count signal nets left without wires
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if { $terminals >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "figure unrouted $unrouted"

# Check antennas and design rules on the final database
set antennas [check_antennas -report_file $::env(MEASURE_ANTENNA_REPORT)]
puts "figure antenna $antennas"
drt::check_drc -output_file $::env(MEASURE_DRC_REPORT)
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" } {
  puts "figure drc 0"
} else {
  puts "figure drc [$category getMarkerCount]"
}
