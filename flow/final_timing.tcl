# ==========================================================================
# final_timing.tcl : routed controller's slack at one Liberty corner
# ==========================================================================

set corner $::env(LS_CORNER)
set scale  $::env(LS_RC_SCALE)

read_liberty $::env(LS_LIB)
read_db $::env(LS_RESULTS)/6_final.odb

# --------------------------------------------------------------------------
# Parasitics
# --------------------------------------------------------------------------
# The kit has one set of extraction rules, so the slow corner's wires are
# scaled up and the fast corner's down from it.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(LS_RCX_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
set spef $::env(LS_OUT)/$corner.spef
write_spef $spef
read_spef $spef

# --------------------------------------------------------------------------
# Constraints
# --------------------------------------------------------------------------
# The SPEF is read again after the SDC, because a load set after the first
# read is otherwise timed wrongly.
set ::clock_tree_built 1
source $::env(LS_SDC)
read_spef $spef

# --------------------------------------------------------------------------
# Reports
# --------------------------------------------------------------------------
set report [open $::env(LS_OUT)/$corner.rpt w]
puts $report "corner = $corner"
puts $report "liberty = $::env(LS_LIB)"
puts $report "rc_scale = $scale"
close $report

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
    -digits 3 > $::env(LS_OUT)/${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
    -digits 3 > $::env(LS_OUT)/${corner}_hold.rpt
check_setup -verbose > $::env(LS_OUT)/${corner}_check_setup.rpt

set report [open $::env(LS_OUT)/$corner.rpt a]
puts $report "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts $report "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts $report "setup_endpoints = [llength [sta::endpoints]]"
close $report
