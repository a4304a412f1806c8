* mixer: 25% quadrature passive mixer with node-M capacitors
.subckt mixer rf gip gqp gin gqn mip mqp min mqn pd vss ncm=28 wsw=96u ngsw=32
* switches: eq. 29 R_sw < 19.5 ohm; 1.24 kohm um at tt -> 12.9 ohm; minimum L for least C per S;
* shared drains on rf, 3 um fingers
XSIP rf gip mip vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XSQP rf gqp mqp vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XSIN rf gin min vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XSQN rf gqn mqn vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
* C_M = 28 x 0.94 pF = 26.3 pF a phase: node-M pole from the settled loop (doc/design.md, section 12)
XCIP mip vss cap_cmim w=25u l=25u m={ncm}
XCQP mqp vss cap_cmim w=25u l=25u m={ncm}
XCIN min vss cap_cmim w=25u l=25u m={ncm}
XCQN mqn vss cap_cmim w=25u l=25u m={ncm}
* power-down pull-downs: ~0.27 kohm at ss_cold, tau 11 ns with C_M
XPIP mip pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPQP mqp pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPIN min pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPQN mqn pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* rf pull-down: small, ~2 fF of drain on rf
XPRF rf pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends mixer
