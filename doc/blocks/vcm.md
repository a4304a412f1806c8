# vcm: V_CM reference, switched precharge driver, node-M common-mode sense and cm_ok

`.subckt vcm en pre vcm vfb cm_sense cm_ok mip min mqp mqn oip oin oqp oqn pbus psen vdd vss` (cells/vcm.spice)

| port | meaning |
|---|---|
| en | enable, active high; low: everything off, vcm and cm_ok low |
| pre | precharge (from the sequencer); the driver is on only while pre and en |
| vcm | V_CM, buffered, for a light load (a gate, a few uA) |
| vfb | buffer's feedback input, joined to vcm at the level above (stability bench opens it) |
| pbus, psen | precharge driver output and its sense input, joined at the level above |
| cm_sense | mean of mip min mqp mqn through 4 x 250 kOhm rhigh (input of the LNTA servo) |
| cm_ok | 1 when cm_sense is within the ±10 mV window around V_CM; 0 when en is low |
| mip min mqp mqn | node M nets, precharged while pre |
| oip oin oqp oqn | integrator 2 / output nets, precharged while pre |

## V_CM: a divider, vdd/4 (why)
rhigh divider, 240 kOhm (5 uA), w=1u: 126.4u / 1.31u / 1.31u / 41.6u (trimmed in op runs to vdd/4 and
taps ±10 mV at 1.2 V). The ratio of like resistors holds over process and temperature; it moves with
the supply (±30 mV at 1.08/1.32 V), in the direction that keeps the mixer switch overdrive
(vdd - Vth - V_CM) and the PMOS headroom. A copy of the constant-gm current into an rppd would move
as 1/(mu R): mobility alone -23 % to +46 % from 85 to -40 C, i.e. ±70-140 mV. ±20 mV over supply is
**not** met: it needs a supply-independent reference (a bandgap), which the macro does not have.

## Circuit and sizes
- Bias: PMOS diode 4u/1u + rhigh 43u/0.5u (130 kOhm) + en switch: 5 uA at 1.2 V (about 3.5 uA at
  1.08 V, ss). Tails are copies.
- Buffer: two-stage Miller follower. Stage 1 PMOS pair 8u/1u (weak inversion) on a 10 uA tail, NMOS
  mirror 2u/2u; stage 2 NMOS 8u/2u (same current density as the mirror diode, no systematic offset)
  on a 20 uA PMOS load; Cc = 1 pF cap_cmim. A first single-stage 5T follower had ~10 kOhm of output
  resistance (1/gm) and lost 28 mV to a 2 uA load (tt run): replaced.
- Precharge driver (on only while pre and en): PMOS pair 32u/0.5u on a 100 uA tail (20 x pbias)
  compares pbus with vmid into NMOS diodes d1/d2 (4u/1u). Push: d2 -> Mq5 (5x) -> PMOS diode pq
  (40u/0.5u) -> Mpush (320u/0.5u, 8x): 40 x I(d2). Pull: Mpull (160u/1u) = 40 x I(d1). Net = 40 x
  (I(d2) - I(d1)); measured supply peak 2.7 mA (tt), 4.4 mA (ff_hot), 1.6 mA (ss_cold).
  Eight NMOS switches (10u/0.13u for node M, 4u for integrator 2) connect pbus to the nets.
  Two faults met: a PMOS push mirror at L=0.13u (ro*I ~ 1.3 V over a 0.35 V VSD step) settled pbus
  24 mV high -> L=0.5u; a header switch in Mpush's source took 15 mV of its VSG and settled 20 mV low
  -> moved to the drain side.
- Power-down leakage: the 20u/1u NMOS Mq5 leaked 0.3 uA at ff_hot with pq at vdd (long NMOS leak
  more than short ones here) -> foot switch Mq5f (40u/0.13u, gate prei); Mpush stacked by Mhp.
- cm_sense: 4 x rhigh w=0.5u l=85u (~250 kOhm each; node-M differential load 500 kOhm).
- Window comparator: two PMOS-input 5T stages (5 uA) against the ±10 mV taps, an NMOS gain stage
  (2u/1u on a 1.25 uA load, same density as the mirror diode so it switches where the first stage
  balances), an inverter, NAND3 with en, inverter. A first version with two inverters after the 5T
  stage sat at the inverter threshold (0.58-0.65 V outputs, op at tt): the gain stage was added.

## Measured (benches/tb_vcm.sp: 4 x 60 pF + 4 x 17 pF from 0 V, pre from 300 ns, 2 uA load on vcm)

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vcm_v (buffer output) | 0.3003 | 0.2702 | 0.2695 | 0.3306 |
| vmid_v (divider) | 0.3013 | 0.2712 | 0.2706 | 0.3315 |
| t_pre_ns (pre rising to cm_ok) | 101 | **189** | **160** | 68 |
| settled net - vcm, mV (pre held 500 ns) | -4.9 | -8.2 | -7.0 | -1.1 |
| i_pre_peak_ma | 2.7 | 1.6 | 1.9 | 4.4 |
| i_pre_low_ua (running, pre low) | 51 | 28 | 39 | 92 |
| i_en_low_ua | 0.03 | 0.003 | 0.03 | 0.15 |

Commands: `signoff sim benches/blocks.toml vcm --corner CORNER` for tt, ss_cold, ss_hot, ff_hot (CPU 8-11 s each).

## Open problems
1. t_pre at ss_cold 189 ns and ss_hot 160 ns against 150 ns: the tail current comes from
   (vdd - VSG)/R and falls ~35 % at 1.08 V, ss. Fix: take the tails from the constant-gm bias (needs
   a vb port: the reason to widen the ports again) or raise the mirror ratio (more quiescent current
   during pre at ff_hot).
2. V_CM moves ±30 mV with the supply (no supply-independent reference in the macro).
3. The settled precharge level is 1-8 mV under V_CM (push/pull mirror imbalance over Gm): inside the
   ±10 mV window at all four corners, but little margin at ss_cold; comparator offsets over mismatch
   not run.

## Stability (benches/stability.sp, locked row stability)

Each loop opened at the port pair that `cells/hinrex.spice` joins, Middlebrook's double injection
(.ac, 100 Hz - 1 GHz), cells as in the top level: bias, LNTA, vcm, mixer frozen with its switches on
(node M's common mode on rf), both bbgm with integrator 2's 14 pF, RF port terminated.
`signoff sim signoff/hinrex.toml stability --corner C --out build/h2/stab_C`:

| loop (figure) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| LNTA servo, running (pm_servo_deg) | 86.4 | 71.9 | 92.4 | 87.0 |
| LNTA servo, pre high (pm_servo_pre_deg) | 72.8 | 52.7 | 81.7 | 88.3 |
| V_CM buffer (pm_vbuf_deg / pre high) | 65.6 / 65.6 | 69.1 / 69.5 | 65.6 / 65.8 | 62.4 / 62.6 |
| precharge driver (pm_pre_drv_deg) | 111.6 | 114.2 | 123.6 | 117.3 |
| least measured | 65.6 | 52.7 | 65.6 | 62.4 |
| CPU s | 9.8 | 10.9 | 8.1 | 9.0 |

bbgm's source regulator has no break port yet: the bench prints no pm_deg (the row stays unmeasured)
until bbgm brings its regulator's sense out as a port.

## Changes (third cut)
- Ports vfb (buffer input) and pbus/psen (driver output and sense) for the stability bench.
- The driver's tail switch moved to the drain side: on the source side each pre edge kicked pbias
  through the 80u tail's C_gs, and the buffer's output (vcm) jumped by 40-110 mV (wake-up bench, tt).
  tb_vcm at tt after the change: t_pre 102 ns, settled -5.6 mV, peak 5.3 mA (was 2.7 mA: the tail
  now starts at full current).
