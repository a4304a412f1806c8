# bbgm: baseband transconductor gm2 (pseudo-differential, PMOS inputs, CMFF)

`.subckt bbgm inp inn outp outn vb pd vdd vss` (cells/bbgm.spice) -- ports unchanged.

| port | meaning |
|---|---|
| inp inn | inputs, node M (DC ~0.3 V) |
| outp outn | differential output current into integrator 2 (DC ~0.3 V) |
| vb | gate of the constant-gm NMOS diode (W=2u L=1u, 10 uA) |
| pd | power down, active high: no current, outp/outn pulled to vss |

## Second review, case 1 (VSG = vdd - V_CM): fixed
The input sources are not at vdd but on a regulated node `vs`. A replica pair Mr1/Mr2 (16u/0.5u each,
1/28 of M1/M2, gates on inp and inn, so the replica sits at the actual input common mode) is fed 20 uA
copied from vb; its source is `vsr = V_CM,in + VSG(10 uA)`. An error amplifier (NMOS pair 4u/0.5u,
10 uA tail from vb, PMOS mirror) drives the pass device Mpass (160u/0.13u) so that `vs = vsr`. The
input devices then carry 28x the replica current whatever VDD is: gm2 follows the vb current (the
constant-gm copy) and device ratios only. Measured: vs - vsr = -2 mV (tt).

The replica's gates on inp/inn (no port needed, nothing loads node M) also make vs follow the input
common mode, so the input devices' common-mode current stays constant (a tail-like behaviour at low
frequency, pseudo-differential for the differential signal).

## Common-mode feed-forward and output level
- CMFF (the method, Section IV-B): Mf1/Mf2 (32u/0.5u, 2 units each) sum the input currents into the
  NMOS diode Md (8u/1u, 4 x 2u fingers); the output sinks Ms1/Ms2 (66u/1u, 33 x 2u fingers = 8.25 x Md)
  copy that sum, so a common-mode input current is cancelled at the outputs.
- Output common mode: **local feedback through diode loads, no port needed.** Diode-connected PMOS
  Mld (32u/0.5u, gm_d ~ 0.35 mS) from vs to each output carries its share only when the output sits at
  the same VSG as the inputs, i.e. at the input common mode; the sink (8.25 x Md = M1 + Mld + Mlx)
  balances there. Output common-mode resistance 1.0 kOhm. A vcm port is not needed: the level is node
  M's common mode, itself V_CM by the LNTA servo; a separate V_CM reference would have to match node
  M's within ~5 mV, since gm/ID ~ 17 turns 20 mV into 36 % of current.
- Output resistance: cross-coupled PMOS Mlx (49u/0.5u, gm_x ~ 0.53 mS) cancel the differential
  conductance of sinks, inputs and Mld (Nauta-style): g_diff = g_ds + gm_d - gm_x. Mlx = 48u gave
  34 kOhm at tt; 50u gave 81 kOhm at tt but -105 kOhm at ss_cold; 49u is taken (tt 61 kOhm).

## Sizes and budget (tt)
- M1/M2: gm2 = 4.8 mS at 280 uA planned, gm/ID ~ 17 (0.63 uA/um at L=0.5u, measured on the kit);
  W = 448u (28 units of 16u). Measured 264 uA, gm = 4.55 mS.
- Power: 2 x (M1 280 + Mld 20 + Mlx 30) + CMFF 40 + replica 20 + amplifier 10 + pbias 10 = 0.77 mA
  = 0.92 mW planned; 0.79 mW measured at tt. The plan's 0.5 mW allows only 0.21 mA a side (gm/ID 24,
  weak inversion); note that the b2 full scale asks ±266 uA a side of integrator 2, so each side
  needs about I0 >= 0.27 mA of class-A current anyway.
- Header Mhd (120u/0.13u, gate pd) in series with Mpass: without it the off leakage of Mpass was
  0.54 uA at ff_hot; with it 0.15 uA. It costs ~20 mV of Mpass's 0.26 V at ss_cold.
- pd: ox and the internal PMOS bias pulled to vdd, gb (copy of vb) grounded, outputs to vss (1u).

## Measured (benches/tb_bbgm.sp; vb from an ideal 10 uA into the kit diode)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm2_ms (per side, 1 MHz) | 4.51 | 4.72 | 4.33 |
| gm2 at 100 MHz, mS | 4.52 | | |
| rout_kohm (differential, per side) | 61 | -216 (over-cancelled) | 25 |
| rout_cm_kohm | 1.0 | 0.98 | 1.0 |
| vout_cm_mv (outputs open, 12 pF) | 324 | 335 | 315 |
| cm_step_out_mv (+20 mV CM input step: output CM moves, does not integrate) | 14.9 | 14.0 | 15.2 |
| cm_step_diff_mv / gm_cd_us (CM to differential, nominal) | 0 / 0 | 0 / 0 | 0 / 0 |
| p_mw | 0.79 | 0.58 | 1.00 |
| i_pd_ua (pd high, inputs at vss) | 0.002 | 0.00003 | 0.15 |

gm2 spread tt to corners: +5 % (ss_cold), -4 % (ff_hot) with an ideal 10 uA; with the real bias block
it follows the constant-gm current. Commands: `signoff sim signoff/blocks.toml BENCH --corner tt` (CPU 5.8 s),
`ss_cold` (8.1 s), `ff_hot` (7.1 s).

## Open problems
1. The conductance cancellation spreads over corners: +61 k (tt), 25 k (ff_hot), -216 k (ss_cold:
   slightly negative, a slow right-half-plane pole ~0.1 MHz on 12 pF, inside the loop, and masked by
   the DAC's 8.5 kOhm b2 sink resistance on the same node). To do: tune Mlx with the DAC on the node,
   or make g_ds smaller (longer sinks) so less cancellation is needed.
2. ff_hot power 1.0 mW (the limit is at tt).
3. CM-to-differential rejection needs mismatch samples (not run). Large-signal: ±266 uA a side (b2
   full scale) against a 264 uA bias: near cut-off at full scale, to check in the loop.
