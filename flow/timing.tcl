set work $::env(WORK)
set results $work/results/ihp-sg13g2/pll_ctrl/base
set corner $::env(CORNER)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

read_db $results/6_final.odb
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libraries $corner]
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# checks
with_output_to_variable setup_text {
  check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
}
puts "check_setup begin"
puts -nonewline $setup_text
puts "check_setup end"

# paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
puts "timing.$corner.setup_ns = [format %.4f [sta::worst_slack -max]]"
puts "timing.$corner.hold_ns = [format %.4f [sta::worst_slack -min]]"

# layout
puts "antenna.nets = [check_antennas -report_file $work/antenna_$corner.log]"
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {![$master isFiller]} {
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
  }
}
puts "design.cells = $cells"
puts "design.area_um2 = [format %.1f $area]"
