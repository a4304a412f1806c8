# Sequencer power from the routed database
# openroad -exit flow/power.tcl with HINREX_LIB (one Liberty), HINREX_ODB, HINREX_SDC, HINREX_SPEF and
# HINREX_ACT (idle: inputs static, only CLK40 toggles, as in READY or any waiting state; busy: OpenSTA's
# default 10 % toggle rate on every input, far above the wake-up's few edges); prints report_power (W).
read_liberty $::env(HINREX_LIB)
read_db $::env(HINREX_ODB)
set ::clock_tree_built 1
read_sdc $::env(HINREX_SDC)
read_spef $::env(HINREX_SPEF)
if {$::env(HINREX_ACT) eq "idle"} {
  set_power_activity -input_ports [get_ports {en bias_ok cm_ok lo_ok}] -activity 0 -duty 0.5  ;# duty 1 made OpenSTA toggle nets behind the flops
}
report_power -digits 6
