# lodrv: 25% LO pulse gating and switch-gate drivers

Cell `cells/lodrv.spice`, bench `benches/tb_lodrv.sp` (the drivers loaded by the mixer cell).

## Ports

| port | meaning |
|---|---|
| loip loin loqp loqn | 50% LO clocks, 0..vdd, 30 ps edges: I+ 0, Q+ 90, I- 180, Q- 270 degrees |
| en | enable, active high; low forces all four pulses low |
| gip gqp gin gqn | 25% gate pulses, one mixer switch each: 0-90, 90-180, 180-270, 270-360 degrees |
| lo_ok | LO-activity flag, 0/vdd: high while gip pulses; added for the second review's case 2 (port change: the sequencer's settling count waits for it) |
| vdd vss | supply |

LO pin load: about 60 fF each (one 28/14 um line inverter).

## Logic and why it is not the planned NOR3 chain

The plan asked for gip = NOR(loin, loqp) and alike, each a NOR3 with en_b, then an even inverter
chain. With complementary LO inputs NOR(loin, loqp) = AND(loip, loqn); the cell builds the same
functions as:

    line inverters   l_ip = NOT loin, l_qp = NOT loqn, l_in = NOT loip, l_qn = NOT loqp   (50% clocks)
    pulse NAND3      x = NAND(l_start, l_end, en)    en on one footer shared by the four stacks
    final inverter   g = NOT x                       one switch gate (0.22 pF) each

| path | start (top of the NMOS stack) | end |
|---|---|---|
| gip | l_ip rising (0 deg) | l_qn falling (90 deg) |
| gqp | l_qp rising (90) | l_ip falling (180) |
| gin | l_in rising (180) | l_qp falling (270) |
| gqn | l_qn rising (270) | l_in falling (360) |

Failures met on the way (tb_lodrv at 2.5 GHz):
1. NOR3 (three PMOS in series, 6 then 12 um each) + 2 or 4 inverters: at ss_cold no pulse reached
   the switch gate at all. Cause: the PMOS stack's rise takes 60 ps of the 100 ps pulse (PMOS
   126 uA/um against NMOS 249 uA/um saturated at ss_cold, measured on a diode-connected device),
   and each further stage with fanout 2.5-3 has 40-60 ps edges, so the pulse is eaten stage by stage.
2. NAND3 (en in the stack) + 3 inverters: pulses 33-36% wide (trailing edge slow); skewing the
   chain swung ss_cold from 28% to no pulse. Cause: a 100 ps pulse through four stages of 40-60 ps
   edges at ss_cold; any skew moves ss_cold three times as far as ff_hot.
3. Fix: the narrow pulse now crosses only two stages. The stages that see only 50% clocks (the LO
   lines) are cheap to make fast, and the pulse is formed one stage before the switch gate.

## Sizes (L = 0.13 um throughout, minimum for speed)

Device currents used (saturated, |VGS| = |VDS| = vdd): NMOS 424 / 249 / 607 uA/um and PMOS
209 / 126 / 331 uA/um at tt / ss_cold / ff_hot. Gate capacitance about 1.4-1.55 fF/um (AC,
switch on), drain about 0.6-0.9 fF/um.

| device | size | reason |
|---|---|---|
| final inverter | P 56 um, N 28 um | 7 mA at ss_cold into 0.22 pF + about 50 fF of its own drains: 38 ps 10-90 at tt, 50 ps at ss_cold; N slightly above half of P so the trailing edge leads (no overlap at tt) |
| pulse NAND NMOS | 24 um x 2 per path, plus shared footer 60 um | stack of two plus a wide footer (static gate) is about 11 um equivalent: fanout about 1.3 into the 84 um final inverter |
| pulse NAND PMOS | 24 um (start, end), 2 um (en) | same current as the NMOS stack; the en PMOS only holds x high in power-down |
| line inverter | P 28 um, N 14 um | drives two NAND inputs, 2 x 48 um (about 140 fF) at fanout about 2.3 |

## Results (tb_lodrv; flo = 2.5 GHz unless said; widths and overlap at the switch threshold V_CM + Vth unless said)

| corner | vthr (V) | gap (ps, < 0 = overlap) | width at threshold (%) | width at vdd/2 (%) | gate rise 10-90 (ps) | p_lo (mW) | ipd (uA, LO held high / low) | R_on (ohm) |
|---|---|---|---|---|---|---|---|---|
| tt, 2.4 GHz | 0.776 | +2.2 | - | - | - | 8.57 | - | 8.6 |
| tt | 0.776 | +2.8 | 24.3 | 26.8 | 38 | 8.90 | 0.022 / 0.019 | 8.6 |
| ss_cold | 0.843 | +38 | **15.5** | 23.2 | 50 | 6.15 | 0.001 / 0.001 | 18.1 |
| ss_hot | 0.801 | +37 | **15.7** | 22.8 | 58 | 6.04 | 0.020 / 0.018 | 16.2 |
| ff_hot | 0.699 | **-6.3** | 26.6 | 27.0 | 32 | 11.6 | 1.27 / 1.11 | 6.5 |

Against the plan:
- power <= 10 mW at tt, 2.4 GHz: **8.57 mW, met** (tb_mixer at 2.4 GHz gives the same figure within 2%).
- power-down < 2 uA at ff_hot, LO held high or low: **1.27 uA, met**. Node M in power-down: 0.1 uV from vss.
- no overlap at ff_hot at the switch threshold: **not met, 6.3 ps of overlap** at 0.70 V.
- width >= 20% at ss_cold: **met at vdd/2 (23.2%), not met at the switch threshold (15.5%)**.

The two unmet checks pull against each other: every skew tried that closes the ff_hot overlap
narrows ss_cold three times as much (variants, all at 2.5 GHz):

| final N / NAND P (um) | tt gap | ff_hot gap | ss_cold width at threshold / vdd/2 | p_lo tt 2.4 GHz |
|---|---|---|---|---|
| 24 / 24 | -1.0 | -9.1 | 17.2 / 25.0 | 8.45 |
| **28 / 24 (cell)** | +2.2 | -6.3 | 15.5 / 23.2 | 8.57 |
| 34 / 24 | +6.0 | -3.0 | 12.9 / 21.0 | 8.74 |
| 26 / 32, final P 64 | +11.2 | -0.5 | 7.0 / 17.2 | 9.12 |

Cause: at ss_cold the pulse NAND's leading edge waits until the rising line is near the top of its
swing (stack of two plus footer, Vth about 0.5 V out of 1.08 V), so the leading edge lags by a
larger share of the pulse there than at ff_hot.

Next steps (not done in this cut): take en out of the pulse stack (gate the LO lines instead, or a
separate pull-down on x) so the NAND is a plain two-stack with a lower trip point; smaller switches
(see the mixer's trade) lower the load and speed every edge; the width check's level should be fixed
by the lead (vdd/2 or the switch threshold).

## Bench and CPU times

`signoff sim signoff/blocks.toml BENCH --corner CORNER flo=2.5e9` (and `tt flo=2.4e9` for the power figure).
flo has no default in the deck (a deck `.param` would override the command line). Three copies
of lodrv + mixer on separate supply sources: running (overlap, width, power), en low with the LO
held high, en low with the LO held low. 5 ns transient, 1 ps step. CPU time 11-15 s a corner (one
thread). The switch threshold is V_CM + the Vth of a 144 um switch with VSB = 0.3 V, read from the
operating point at the corner.

## LO-activity flag lo_ok (added after the first cut; second review, case 2)

gip's edges kick node ka through 54 fF (cap_cmim 6u x 6u); ka rests at vss through 20 kohm of rhigh
(tau 1.1 ns). While the LO runs, ka sits about 0.8 V above its mean during each 25 % pulse and MK
(1u/0.13u) discharges x by about 40 fC a cycle, against a 1 uA pull-up (MPU 0.15u/10u, gate at vss)
and 54 fF on x; an inverter makes lo_ok. A held LO, stuck high or low, gives no kicks: x charges and
lo_ok falls. `benches/tb_lodet.sp` (LO running 100 ns, then held with gqp stuck high):

| corner | flo | lo_ok up after LO start | lo_ok down after LO stop |
|---|---|---|---|
| tt | 0.8 / 2.5 GHz | 4.1 / 4.6 ns | 63.5 / 64.0 ns |
| ss_cold | 0.8 / 2.5 GHz | 0.5 / 4.6 ns | 77.6 / 76.3 ns |
| ff_hot | 0.8 / 2.5 GHz | 2.6 / 2.5 ns | 53.4 / 54.1 ns |

(Times from the bench's t_up and t_dn, less the 100 ns stop time for t_dn.) The detector's coupling
capacitor is switched at the LO rate: about 0.2 mW at 2.4 GHz.
