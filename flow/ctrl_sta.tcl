# Sign-off timing of the routed rail_ctrl at one corner

set corner $::env(RAIL_CORNER)
set results $::env(RAIL_RESULTS)
set liberty_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $corner]

# Load the design with this corner alone
read_db $results/6_final.odb
read_liberty $liberty_dir/$liberty
read_sdc $::env(RAIL_ROOT)/flow/rail_ctrl.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules

# Report
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
if {$corner eq "slow"} {
  puts "worst setup slack [format %.3f [sta::worst_slack -max]]"
} else {
  puts "worst hold slack [format %.3f [sta::worst_slack -min]]"
}
