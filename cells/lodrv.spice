* lodrv: 25% LO pulse gating and gate drivers for the quadrature passive mixer.
* Ports: loip loin loqp loqn  50% LO clocks, 0..vdd: I+ 0, Q+ 90, I- 180, Q- 270 degrees
*        en                   enable, active high; low forces all four pulses low
*        gip gqp gin gqn      25% gate pulses: gip 0-90, gqp 90-180, gin 180-270, gqn 270-360 deg
*        vdd vss
* Logic: gip = NOR(loin, loqp) = AND(loip, loqn), and alike for the others. Built as
*   line inverters      l_ip = NOT loin, l_qp = NOT loqn, l_in = NOT loip, l_qn = NOT loqp
*                       (each line has the timing of its own phase and drives two pulse gates)
*   pulse NAND3         x = NAND(l_start, l_end, en), en on a shared footer below the stacks
*   final inverter      g = NOT x, one switch gate each.
* Why not the NOR3 + even inverter chain: measured here, a three-PMOS stack (126 uA/um at
* ss_cold against 249 uA/um NMOS) cannot pass a 100 ps pulse at 2.5 GHz, ss_cold; the narrow pulse
* now crosses only two stages (NAND, final inverter), the LO lines are 50% clocks.
* Load: one mixer switch gate, 0.22 pF (AC at tt, 144 um NMOS on).
* Sizes (tt, 2.4 GHz; PMOS 209 uA/um, NMOS 424 uA/um saturated at tt; 126/249 at ss_cold):
*   final inverter 56/28 um: 7 mA at ss_cold into 0.22 pF + 50 fF of its own drains, about 50 ps
*     10-90 at ss_cold, 38 ps at tt; the NMOS a bit over half the PMOS for an early trailing edge
*     (no overlap at tt at the switch threshold).
*   pulse NAND 24 um NMOS (x2) + 60 um shared footer, 24 um PMOS: drives the 84 um final inverter
*     (about 120 fF) at fanout about 1.3 per side; en PMOS 2 um holds x high in power-down only.
*   line inverter 28/14 um: drives two NAND inputs (2 x 48 um, about 140 fF); LO pin load about
*     60 fF (42 um of gate on each LO input).
* Power-down (en low): footer off, x high, gates low; leakage is the final PMOS (56 um) and the line
*   devices held off by the held LO: 1.27 uA at ff_hot (tb_lodrv).
.subckt lodrv loip loin loqp loqn en gip gqp gin gqn lo_ok vdd vss

* ---- LO lines: l_x = NOT lo_(x+180 deg), so l_x has the timing of lo_x; each drives two pulse NANDs
XLipP lip loin vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLipN lip loin vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XLqpP lqp loqn vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLqpN lqp loqn vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XLinP lin loip vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLinN lin loip vss vss sg13_lv_nmos w=14u l=0.13u ng=4
XLqnP lqn loqp vdd vdd sg13_lv_pmos w=28u l=0.13u ng=7
XLqnN lqn loqp vss vss sg13_lv_nmos w=14u l=0.13u ng=4

* ---- enable footer, shared by the four pulse NANDs (one conducts at a time); static gate
XFOOT foot en vss vss sg13_lv_nmos w=60u l=0.13u ng=15

* ---- gip = AND(lip, lqn, en), high 0-90 deg: starts on lip rising (top of the stack), ends on lqn falling
XPipN1 xip lip stip vss sg13_lv_nmos w=24u l=0.13u ng=6
XPipN2 stip lqn foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPipP1 xip lip vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPipP2 xip lqn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPipP3 xip en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDipP gip xip vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDipN gip xip vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* ---- gqp = AND(lqp, lip, en), high 90-180 deg: starts on lqp rising (top of the stack), ends on lip falling
XPqpN1 xqp lqp stqp vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqpN2 stqp lip foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqpP1 xqp lqp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqpP2 xqp lip vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqpP3 xqp en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDqpP gqp xqp vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDqpN gqp xqp vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* ---- gin = AND(lin, lqp, en), high 180-270 deg: starts on lin rising (top of the stack), ends on lqp falling
XPinN1 xin lin stin vss sg13_lv_nmos w=24u l=0.13u ng=6
XPinN2 stin lqp foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPinP1 xin lin vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPinP2 xin lqp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPinP3 xin en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDinP gin xin vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDinN gin xin vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* ---- gqn = AND(lqn, lin, en), high 270-360 deg: starts on lqn rising (top of the stack), ends on lin falling
XPqnN1 xqn lqn stqn vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqnN2 stqn lin foot vss sg13_lv_nmos w=24u l=0.13u ng=6
XPqnP1 xqn lqn vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqnP2 xqn lin vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
XPqnP3 xqn en vdd vdd sg13_lv_pmos w=2u l=0.13u
XDqnP gqn xqn vdd vdd sg13_lv_pmos w=56u l=0.13u ng=14
XDqnN gqn xqn vss vss sg13_lv_nmos w=28u l=0.13u ng=7

* ---- LO activity flag (second review, case 2): lo_ok high only while gip pulses. -------------
* gip's edges kick node ka through Cc = 54 fF (6u x 6u cap_cmim); ka rests at vss through Rk
* (rhigh, 20 kohm: tau = 1.1 ns, longer than a 2.5 GHz pulse, shorter than the LO period at
* 0.8 GHz x 2). With tau >> pulse, ka swings 0.75 x vdd x Cc/(Cc + 7 fF) ~ 0.8 V above its mean for
* the 25 % pulse: MK (1u) discharges x by ~0.4 mA x 0.1 ns = 40 fC a cycle against the 1 uA pull-up
* (MPU, 0.15u/10u, gate at vss), so x stays low while the LO runs. A held LO (gip stuck high or
* low, or en low) gives no kicks: ka decays to vss, MPU charges x (55 fF) to vdd/2 in about 30 ns,
* and lo_ok falls. In power-down x sits at vdd and nothing conducts. At GHz ka is nearly floating
* (Rk >> 1/wC), so gip sees Cc in series with ka's ~6 fF: about 5 fF, 4 % of its 0.15 pF switch gate
* (a buffer of two inverters here ate the pulse at ss_cold, 2.5 GHz: tb_lodet).
XCK gip ka cap_cmim w=6u l=6u
XRK ka vss vss rhigh w=0.5u l=7.2u
XMK x ka vss vss sg13_lv_nmos w=1u l=0.13u
XMPU x vss vdd vdd sg13_lv_pmos w=0.15u l=10u
XCX x vss cap_cmim w=6u l=6u
XMOP lo_ok x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMON lo_ok x vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends lodrv
