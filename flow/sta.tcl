# ==============================================================================
# sta.tcl      routed npf_seq slack at one corner
# ==============================================================================

# Design at one corner
foreach library $::env(NPF_LIB) {
  read_liberty $library
}
read_db      $::env(NPF_ODB)
read_sdc     $::env(NPF_SDC)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NPF_RCX)
write_spef $::env(NPF_OUT).spef
read_spef  $::env(NPF_OUT).spef

# Reports
write_sdc -no_timestamp $::env(NPF_OUT).sdc
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(NPF_OUT).max.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $::env(NPF_OUT).min.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(NPF_OUT).drv.rpt

# Figures
set reg_paths [find_timing_paths -path_delay max \
  -from [all_registers -clock_pins] -to [all_registers -data_pins]]
puts "npf_registers [llength [all_registers -edge_triggered]]"
puts "npf_reg_paths [llength $reg_paths]"
puts "npf_setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "npf_hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
