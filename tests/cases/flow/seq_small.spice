* A three-gate cut of the sequencer's SPICE netlist (the Makefile's spelling: brackets as '_')
.SUBCKT seq cm_ok en lo_ok
+ VDD VSS
X_066_ _000_ cm_run_0_ _014_ VDD VSS sg13g2_nor2b_1
Xhold24 net23 en VDD VSS sg13g2_dlygate4sd3_1
X_130_ net9 state_0_ VDD VSS sg13g2_inv_1
.ENDS seq
