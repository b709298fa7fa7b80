# The routed sinc3 timed at one corner (openroad -no_init -exit flow/sinc3_sta.tcl), as sign-off times a
# block: one corner loaded a session, parasitics extracted afresh from the final layout with the flow's
# OpenRCX rules, the committed SDC read with the clock tree built, clocks propagated.
# Environment: SINC3_ROOT, SINC3_RESULTS (ORFS results dir), SINC3_CORNER (slow or fast),
# SINC3_LIB (that corner's Liberty), SINC3_RC (scale of R and C: max RC at slow, min RC at fast),
# RCX_RULES. Prints `corner <c> setup_ns <slack> hold_ns <slack>` and the worst paths.

foreach name {SINC3_ROOT SINC3_RESULTS SINC3_CORNER SINC3_LIB SINC3_RC RCX_RULES} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "sinc3_sta: $name is not set" }
}
set corner $::env(SINC3_CORNER)
set scale $::env(SINC3_RC)

read_db $::env(SINC3_RESULTS)/6_final.odb
read_liberty $::env(SINC3_LIB)

define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(SINC3_RESULTS)/sinc3_$corner.spef
write_spef $spef
read_spef $spef

set ::clock_tree_built 1
source $::env(SINC3_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "corner %s setup_ns %.4f hold_ns %.4f" $corner [sta::time_sta_ui $setup] [sta::time_sta_ui $hold]]
