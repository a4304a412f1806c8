* lodrv: 25% LO pulse gating and switch-gate drivers
.subckt lodrv loip loin loqp loqn en gip gqp gin gqn lo_ok vdd vss

* LO lines: l_x = NOT lo_(x+180 deg); 28/14 um drives two NAND inputs (~140 fF)
XLipP lip loin vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLipN lip loin vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XLqpP lqp loqn vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLqpN lqp loqn vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XLinP lin loip vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLinN lin loip vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XLqnP lqn loqp vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLqnN lqn loqp vss vss sg13_lv_nmos w=14u l=0.13u ng=4

* enable footer shared by the four pulse NANDs (one conducts at a time)
XFOOT foot en vss vss sg13_lv_nmos w=60u l=0.13u ng=15

* gip = AND(lip, lqn, en), 0-90 deg; NAND 24 um, driver 56/28 um into one switch gate (0.22 pF)
XPipN1 xip lip stip vss sg13_lv_nmos w=24u l=0.13u ng=6
XPipN2 stip lqn foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPipP1 xip lip vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPipP2 xip lqn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPipP3 xip en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDipP gip xip vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDipN gip xip vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* gqp = AND(lqp, lip, en), 90-180 deg; NAND 24 um, driver 56/28 um into one switch gate (0.22 pF)
XPqpN1 xqp lqp stqp vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqpN2 stqp lip foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqpP1 xqp lqp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqpP2 xqp lip vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqpP3 xqp en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDqpP gqp xqp vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDqpN gqp xqp vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* gin = AND(lin, lqp, en), 180-270 deg; NAND 24 um, driver 56/28 um into one switch gate (0.22 pF)
XPinN1 xin lin stin vss sg13_lv_nmos w=24u l=0.13u ng=6
XPinN2 stin lqp foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPinP1 xin lin vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPinP2 xin lqp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPinP3 xin en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDinP gin xin vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDinN gin xin vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* gqn = AND(lqn, lin, en), 270-360 deg; NAND 24 um, driver 56/28 um into one switch gate (0.22 pF)
XPqnN1 xqn lqn stqn vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqnN2 stqn lin foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqnP1 xqn lqn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqnP2 xqn lin vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqnP3 xqn en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDqnP gqn xqn vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDqnN gqn xqn vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* LO-activity flag lo_ok: gip's edges kick ka through Cc; a held LO lets x charge (doc/blocks/lodrv.md)
XCK gip ka cap_cmim w=6u l=6u
XRK ka vss vss rhigh w=0.5u l=7.2u
XMK x ka vss vss sg13_lv_nmos w=1u l=0.13u
XMPU x vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XCX x vss cap_cmim w=6u l=6u
XMOP lo_ok x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMON lo_ok x vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends lodrv
