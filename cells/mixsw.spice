* mixsw: mixer switch quad and power-down pull-downs
.subckt mixsw rf gip gqp gin gqn mip mqp min mqn pd vss
* switches: eq. 29 R_sw < 19.5 ohm; 1.24 kohm um at tt -> 12.9 ohm; minimum L for least C per S;
* shared drains on rf, 3 um fingers
XSIP rf gip mip vss sg13_lv_nmos w=96u l=0.13u ng=32
XSQP rf gqp mqp vss sg13_lv_nmos w=96u l=0.13u ng=32
XSIN rf gin min vss sg13_lv_nmos w=96u l=0.13u ng=32
XSQN rf gqn mqn vss sg13_lv_nmos w=96u l=0.13u ng=32
* power-down pull-downs: ~0.27 kohm at ss_cold, tau 7 ns with C_M
XPIP mip pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPQP mqp pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPIN min pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPQN mqn pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* rf pull-down: small, ~2 fF of drain on rf
XPRF rf pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends mixsw
