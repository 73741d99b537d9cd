# ------------------------------------------------------------------------------
# timing.tcl    Routed sequencer timed at one corner
# ------------------------------------------------------------------------------
# openroad -exit flow/timing.tcl, with SEQFLOW_CORNER, SEQFLOW_ODB,
# SEQFLOW_LIBERTY, SEQFLOW_RC_SCALE and SEQFLOW_REPORTS set by flow/seqflow.tcl.

set corner  $env(SEQFLOW_CORNER)
set reports $env(SEQFLOW_REPORTS)
set scale   $env(SEQFLOW_RC_SCALE)

# ------------------------------------------------------------------------------
# Design and the corner's Liberty alone
# ------------------------------------------------------------------------------

read_db      $env(SEQFLOW_ODB)
read_liberty $env(SEQFLOW_LIBERTY)
read_sdc     $env(SEQFLOW_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
# The platform's RCX rules are nominal. Every R and C is scaled 11% up at the
# slow corner and 11% down at the fast one, about the spread of sign-off's
# max and min RC.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(SEQFLOW_RCX)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $reports/sequencer_$corner.spef
read_spef  $reports/sequencer_$corner.spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

check_setup -verbose > $reports/check_setup_$corner.rpt

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} \
    -format full_clock_expanded -digits 4 > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} \
    -format full_clock_expanded -digits 4 > $reports/hold_$corner.rpt
report_checks -from [get_ports rst_n] -path_delay max -digits 4 > $reports/reset_$corner.rpt

report_worst_slack -max -digits 4 > $reports/setup_slack_$corner.rpt
report_worst_slack -min -digits 4 > $reports/hold_slack_$corner.rpt
