* lodrv: 25% LO pulse gating and switch-gate drivers
.subckt lodrv loip loin loqp loqn en gip gqp gin gqn lo_ok vdd vss

* LO lines: l_x = NOT lo_(x+180 deg); 62/29 um drives two NAND inputs (~250 fF); P strong: the stack waits for the line near its top
XLipP lip loin vdd vdd sg13_lv_pmos w=61.6u l=0.13u ng=7
XLipN lip loin vss vss sg13_lv_nmos w=28.8u l=0.13u ng=4
XLqpP lqp loqn vdd vdd sg13_lv_pmos w=61.6u l=0.13u ng=7
XLqpN lqp loqn vss vss sg13_lv_nmos w=28.8u l=0.13u ng=4
XLinP lin loip vdd vdd sg13_lv_pmos w=61.6u l=0.13u ng=7
XLinN lin loip vss vss sg13_lv_nmos w=28.8u l=0.13u ng=4
XLqnP lqn loqp vdd vdd sg13_lv_pmos w=61.6u l=0.13u ng=7
XLqnN lqn loqp vss vss sg13_lv_nmos w=28.8u l=0.13u ng=4

* enable footer shared by the four pulse NANDs (one conducts at a time); 108 um: a third of the stack's drop
XFOOT foot en vss vss sg13_lv_nmos w=108u l=0.13u ng=15

* gip = AND(lip, lqn, en), 0-90 deg; NAND 43/46 um into 174 um of driver gate; driver 123/50 um into 0.26 pF, P strong: threshold at 78 % of vdd at ss
XPipN1 xip lip stip vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPipN2 stip lqn foot vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPipP1 xip lip vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPipP2 xip lqn vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPipP3 xip en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDipP gip xip vdd vdd sg13_lv_pmos w=123.2u l=0.13u ng=14
XDipN gip xip vss vss sg13_lv_nmos w=50.4u l=0.13u ng=7

* gqp = AND(lqp, lip, en), 90-180 deg; NAND 43/46 um into 174 um of driver gate; driver 123/50 um into 0.26 pF, P strong: threshold at 78 % of vdd at ss
XPqpN1 xqp lqp stqp vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPqpN2 stqp lip foot vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPqpP1 xqp lqp vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPqpP2 xqp lip vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPqpP3 xqp en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDqpP gqp xqp vdd vdd sg13_lv_pmos w=123.2u l=0.13u ng=14
XDqpN gqp xqp vss vss sg13_lv_nmos w=50.4u l=0.13u ng=7

* gin = AND(lin, lqp, en), 180-270 deg; NAND 43/46 um into 174 um of driver gate; driver 123/50 um into 0.26 pF, P strong: threshold at 78 % of vdd at ss
XPinN1 xin lin stin vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPinN2 stin lqp foot vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPinP1 xin lin vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPinP2 xin lqp vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPinP3 xin en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDinP gin xin vdd vdd sg13_lv_pmos w=123.2u l=0.13u ng=14
XDinN gin xin vss vss sg13_lv_nmos w=50.4u l=0.13u ng=7

* gqn = AND(lqn, lin, en), 270-360 deg; NAND 43/46 um into 174 um of driver gate; driver 123/50 um into 0.26 pF, P strong: threshold at 78 % of vdd at ss
XPqnN1 xqn lqn stqn vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPqnN2 stqn lin foot vss sg13_lv_nmos w=43.2u l=0.13u ng=6
XPqnP1 xqn lqn vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPqnP2 xqn lin vdd vdd sg13_lv_pmos w=45.6u l=0.13u ng=6
XPqnP3 xqn en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDqnP gqn xqn vdd vdd sg13_lv_pmos w=123.2u l=0.13u ng=14
XDqnN gqn xqn vss vss sg13_lv_nmos w=50.4u l=0.13u ng=7

* LO-activity flag lo_ok: gip's edges kick ka through Cc; a held LO lets x charge (doc/blocks/lodrv.md)
XCK gip ka cap_cmim w=6u l=6u
XRK ka vss vss rhigh w=0.5u l=7.2u
XMK x ka vss vss sg13_lv_nmos w=1u l=0.13u
XMPU x vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XCX x vss cap_cmim w=6u l=6u
XMOP lo_ok x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMON lo_ok x vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends lodrv
