# Sequencer gate-level netlist for SPICE
# openroad -exit flow/cdl.tcl with HINREX_ODB and HINREX_CDL: the routed database as CDL on the kit's
# standard-cell masters (fill cells carry no devices and are left out by write_cdl).
read_db $::env(HINREX_ODB)
write_cdl -masters $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl $::env(HINREX_CDL)
