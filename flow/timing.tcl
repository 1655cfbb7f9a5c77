# ---------------------------------------------------------------- timing.tcl
# Final design timed at one corner
# ---------------------------------------------------------------------------

set corner $::env(SEQFLOW_CORNER)
set factor $::env(SEQFLOW_RC_FACTOR)

read_db      $::env(SEQFLOW_ODB)
read_liberty $::env(SEQFLOW_LIBERTY)
read_sdc     $::env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- parasitics
# The platform has one set of extraction rules, so R and C are scaled for
# the slow and fast corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQFLOW_RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
set spef $::env(SEQFLOW_WORK)/final_$corner.spef
write_spef $spef
read_spef  $spef

# ------------------------------------------------------------------- reports
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_power -digits 6

# ------------------------------------------------------------------- figures
# check_setup returns 1 when every endpoint is constrained and clocked.
puts "seqflow: $corner constrained [check_setup -verbose]"
puts "seqflow: $corner setup [sta::worst_slack -max]"
puts "seqflow: $corner hold [sta::worst_slack -min]"
puts "seqflow: $corner antennas [check_antennas]"

# Power from the switching of the routed netlist in the activity testbench
if {[info exists ::env(SEQFLOW_VCD)]} {
    read_vcd -scope activity/dut $::env(SEQFLOW_VCD)
    report_power -digits 6
    puts "seqflow: $corner power [lindex [sta::design_power [sta::cmd_scene]] 3]"
}
