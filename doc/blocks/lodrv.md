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

LO pin load: about 140 fF each (one 62/29 um line inverter; 60 fF before the h5 resize).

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

## Sizes (L = 0.13 um throughout, minimum for speed; resized for the drawn cell, h5)

The drawn cell keeps the 25 um slice pitch (the output pins sit over the mixer's gate pins), so the
finger counts are fixed by the floorplan and the sizes are set by the finger widths: 7.2 um in the NMOS
row, 8.8 um in the PMOS row, 7.6 um for the NAND PMOS (layout/core.py, fN, fP, fPn).

Device currents used (saturated, |VGS| = |VDS| = vdd): NMOS 424 / 249 / 607 uA/um and PMOS
209 / 126 / 331 uA/um at tt / ss_cold / ff_hot. Gate capacitance about 1.4-1.55 fF/um, drain about
0.6-0.9 fF/um.

| device | size | reason |
|---|---|---|
| final inverter | P 123 um (14 x 8.8), N 50 um (7 x 7.2) | the switch threshold is 78 % of vdd at ss_cold: the rise must cover 0.84 V of 1.08 into about 0.38 pF (switch 0.22 pF, route 34 fF, own wiring 18 fF, own drains about 0.11 pF); 15.5 mA at ss_cold gives about 21 ps, against 40 ps with 56 um |
| pulse NAND NMOS | 43 um x 2 per path (6 x 7.2), shared footer 108 um (15 x 7.2) | the leading edge is the stack of three into 174 um of driver gate (about 0.27 pF with 23 fF of wire): effective about 18 um, fanout about 10 |
| pulse NAND PMOS | 46 um (6 x 7.6), en 2 um | the trailing edge; the PMOS width sets the ff_hot overlap against the ss_cold width (at 1.25 x these sizes: 66 um 18.0 % / +1.1 ps, 57 um 19.3 % / +5.0 ps, 48 um 22.7 % / +10 ps) |
| line inverter | P 62 um (7 x 8.8), N 29 um (4 x 7.2) | drives two NAND inputs (about 0.25 pF); P strong because the stack waits for the rising line near the top of its swing, which costs ss_cold four times what it costs ff_hot |

Why no size meets both the ss_cold width and the ff_hot overlap: every size changes the ss_cold
width about three times as far as the ff_hot width (delays scale about 2.5-3 x from ff_hot to
ss_cold), and the ss_cold threshold (78 % of vdd, against 53 % at ff_hot) costs 5-6 points of width
in edge time alone. Over 16 variants (extracted netlist with its fingers scaled, ss_cold and ff_hot,
2.5 GHz) the pairs lie on width_ss ~ 3 x width_ff - 57...61 %: with no overlap at ff_hot
(width_ff <= 25 %) ss_cold reaches at most 17-18 %. The exits are in the topology (en out of the
stack, fewer stages on the leading edge) or a lower switch threshold (smaller V_CM or switch body).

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

`signoff sim benches/blocks.toml lodrv --corner CORNER --at flo=2.5e9` (and `--corner tt --at flo=2.4e9` for the power figure).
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

## Drawn cell, extracted (h5 cut)

`signoff sim signoff/lodrv.toml width --corner C --at flo=F` (ss_hot through a copy of the configuration
with the ss_hot corner in place of ff_hot); `signoff run signoff/lodrv.toml`: DRC, LVS, PEX pass,
SIGNOFF PASS. Each output loaded by a 96 um switch and 34 fF of route. p_mw: the drivers' supply with
those loads.

| corner | flo (GHz) | width_pct (vdd/2) | width_thr_pct | overlap_ps (threshold) | p_mw | cpu_s |
|---|---|---|---|---|---|---|
| tt | 2.5 | 26.94 | 24.87 | -0.02 | 15.19 | 20.0 |
| tt | 2.4 | 26.94 | 24.95 | +0.30 | 14.62 | 25.4 |
| ss_cold | 2.5 | 24.35 | **18.56** | -24.8 | 11.27 | 26.0 |
| ss_cold | 2.4 | 24.81 | **19.37** | -22.6 | 10.96 | 20.7 |
| ss_hot | 2.5 | 23.89 | **18.46** | -25.1 | 11.11 | 22.0 |
| ss_hot | 2.4 | 24.47 | **19.36** | -22.6 | 10.81 | 23.6 |
| ff_hot | 2.5 | 26.60 | 26.27 | **+5.39** | 19.41 | 20.7 |
| ff_hot | 2.4 | 26.55 | 26.23 | **+5.44** | 18.64 | 31.7 |

Before this cut (56/28 driver): width_thr_pct 9.85 % at ss_cold, overlap +4.8 ps at ff_hot, 9.09 mW at
tt, 2.5 GHz. 1.25 x these sizes (P row 11 um, N row 9 um, NAND PMOS 9.5 um; drawn, extracted): 20.04 /
19.97 % at ss_cold / ss_hot, 2.4 GHz, overlap +5.0 ps, 17.6 mW at tt, 2.4 GHz, power-down 3.26 uA at
ff_hot. Not met in this cut: the width at the threshold at ss (18.5-19.4 % against 20), the ff_hot
overlap (+5.4 ps against 0), the power (14.6 mW at tt, 2.4 GHz, against about 12 mW) and the power-down
current (tb_lodrv, ff_hot: 2.63 uA against 2 uA; 1.27 uA before: the off driver PMOS leak).

Trades measured on the extracted netlist with its fingers scaled (2.5 GHz, from the 1.25 x cut): driver
N x 0.75 gives ss_cold 21.5 %, ff_hot overlap +9.0 ps, 17.8 mW at tt; line inverters x 0.75 give 18.3 %,
+5.5 ps, 18.0 mW.

Whole circuit with the drawn cell (lodrv and lnta extracted; bbgm, bias, vcm, mixer, dac3 schematic):
`signoff sim signoff/hinrex.toml rx --corner ss_cold --at flo=2.4e9`: gain_i_db 15.58, gain_q_db 16.01,
settled 1, rej_db 21.34, s11_db -7.70; cpu_s 585. The 1.25 x cut gave 15.65 / 15.82 dB, s11 -7.96 dB
(cpu_s 542); the 56/28 cut gave -4..+5 dB on one path.
