# Timing and power of the routed ctrl

# Skip the kit's arc warnings
# The FF Liberty gives XOR, XNOR and half-adder cells a non-unate arc that the
# SS Liberty lacks. Their unate arcs carry the timing at both corners.
source $::env(PLATFORM_TCL)
suppress_message STA 1111

# Read the three corners
define_corners slow fast typical
foreach {corner files} [list \
    slow $::env(WC_NLDM_LIB_FILES) \
    fast $::env(BC_NLDM_LIB_FILES) \
    typical $::env(TC_NLDM_LIB_FILES)] {
  foreach file $files {
    read_liberty -corner $corner $file
  }
}

# Load the routed design
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RIDAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_cmd_units -time ns -power mW

# Report the worst slack of each corner
# Recovery counts with setup and removal with hold.
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at $corner"
    }
    set worst [get_property [lindex $paths 0] slack]
    puts "ridal_flow: $corner ${check}_slack_ns = $worst"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 > $::env(REPORTS_DIR)/ridal_${corner}_${check}.rpt
  }
}

# Estimate power at the typical corner
# OpenSTA's default activity drives the estimate: every clock toggles at its
# constrained rate (clk_div8 at 800 MHz) and each input has a toggle density
# of 0.1 a clock period, propagated through the logic.
report_power -scene typical > $::env(REPORTS_DIR)/ridal_power.rpt
set power [sta::design_power [sta::find_scene typical]]
puts "ridal_flow: typical power_mw = [expr {[lindex $power 3] * 1e3}]"

# Count logic cells and measure the die
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  set type [[$instance getMaster] getType]
  if { [string match CORE* $type] && $type ni {CORE_SPACER CORE_WELLTAP} } {
    incr cells
  }
}
set die [$block getDieArea]
set unit [$block getDbUnitsPerMicron]
puts "ridal_flow: design cells = $cells"
puts "ridal_flow: design die_width_um = [expr {double([$die dx]) / $unit}]"
puts "ridal_flow: design die_height_um = [expr {double([$die dy]) / $unit}]"
