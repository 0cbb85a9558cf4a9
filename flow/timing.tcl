# ROUTED DESIGN AT ONE CORNER
read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIBERTY)
read_spef $::env(TIMING_SPEF)

set ::budget_corner $::env(TIMING_CORNER)
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# CHECKS
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_clock_latency -include_internal_latency

# PATHS
report_checks -path_delay max -group_path_count 4 -fields {slew cap input_pin}
report_checks -path_delay min -group_path_count 4 -fields {slew cap input_pin}
report_checks -path_delay max -group_path_count 40 -format end
report_checks -path_delay min -group_path_count 40 -format end

# FIGURES
puts "figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"

# ONE REGISTER FOR EACH ASYNCHRONOUS INPUT
# scan, rst_n and ack may reach other gates, which only ask for a tick, but the data input of
# exactly one register each.
foreach port {scan rst_n ack} {
  set registers 0
  foreach pin [get_fanout -from [get_ports $port] -endpoints_only -flat] {
    set instance [get_cells -quiet -of_objects $pin]
    if {$instance ne "" && [regexp {^sg13g2_(df|dl|sdf)} [get_property $instance ref_name]]} {
      incr registers
    }
  }
  puts "figure ${port}_registers $registers"
}

# INSTANCES
foreach instance [[ord::get_db_block] getInsts] {
  puts "instance [$instance getName] [[$instance getMaster] getName] [[$instance getMaster] getType]"
}
