# Sequencer timing at one library corner
# openroad -exit flow/sta.tcl with HINREX_CORNER (slow or fast) and HINREX_ODB: the final database
# with one Liberty corner loaded, parasitics extracted afresh (RC 11 % up at slow, down at fast), the
# SDC with its 5 % derate and the built tree; prints "sta CORNER setup|hold SLACK" (ns).
set corner $::env(HINREX_CORNER)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set lib [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $corner]
set rc [dict get {slow 1.11 fast 0.89} $corner]

read_liberty $kit/$lib
read_db $::env(HINREX_ODB)
set ::clock_tree_built 1
read_sdc $::env(HINREX_SDC)
set sta_recovery_removal_checks_enabled 1          ;# en's release is timed too

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor $rc -cc_factor $rc -gndc_factor $rc
set spef $::env(HINREX_OUT)/6_final_$corner.spef
write_spef $spef
read_spef $spef

report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(HINREX_OUT)/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 > $::env(HINREX_OUT)/hold_$corner.rpt
report_check_types -violators > $::env(HINREX_OUT)/violators_$corner.rpt
puts [format "sta %s setup %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "sta %s hold %.4f" $corner [sta::time_sta_ui [sta::worst_slack_cmd min]]]
