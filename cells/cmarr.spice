* cmarr: mixer node-M capacitor arrays
.subckt cmarr mip mqp min mqn vss
* C_M = 28 x 0.94 pF = 26.3 pF a phase: node-M pole from the settled loop (doc/design.md, section 12);
* one instance a phase: its units share one mismatch draw, the phases draw apart
XCIP mip vss cap_cmim w=25u l=25u m=28
XCQP mqp vss cap_cmim w=25u l=25u m=28
XCIN min vss cap_cmim w=25u l=25u m=28
XCQN mqn vss cap_cmim w=25u l=25u m=28
.ends cmarr
