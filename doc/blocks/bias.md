# Bias (cells/bias.spice)

`.subckt bias en vbn vb vbp vref bias_ok vdd vss` -- constant-gm (beta-multiplier) core with start-up,
power-down and a ready flag.

| port | meaning |
|---|---|
| en | high = on (0/vdd) |
| vbn | LNTA NMOS gate bias: diode W=4u L=0.13u (the LNTA NMOS's L and ~its current density), 140 uA |
| vb | NMOS diode W=2u L=1u, 10 uA: mirror it with L = 1u NMOS sinks |
| vref | NMOS diode W=2u L=1u, 10 uA, the DAC's own reference branch |
| vbp | PMOS diode W=4u L=1u, 10 uA from vdd |
| bias_ok | 0/vdd; high once the core current exceeds ~70 % of its corner value; low in power-down |

## Sizes and reasons

- Core M1 (W=2u L=1u) / M2 (W=8u, K = 4) with R = 6.1 kOhm rppd (w=1u l=23.5u), PMOS mirror W=8u L=1u.
  I = 2 (1 - 1/sqrt K)^2/(uCox (W/L)_1 R^2), gm(M1) = 2 (1 - 1/sqrt K)/R = 1/R. Measured 20.4 uA at tt
  (M1 at 10 uA/um, gm/ID ~7.5 from the gm/ID bench). L = 1u: gm/gds 20 keeps the supply sensitivity down.
- Every output is a current copy of the core, so a device of fixed W/L fed by it has gm ~ 1/R: the LNTA gm
  and the DAC full scale (V/R on the same rppd) rest on ratios (design review R4).
- vbn: PMOS copy 7 x 20 uA (W=56u) into an NMOS diode W=4u L=0.13u: 35 uA/um at VDS = VGS, which puts the
  LNTA NMOS (VDS = 0.3 V) at 29.0 uA/um, its gm/ID = 9 point.
- vb, vref: PMOS copies W=4u (10 uA) into NMOS diodes W=2u L=1u; vbp: NMOS copy W=1u (10 uA) out of a PMOS
  diode W=4u L=1u.
- Start-up: weak PMOS pull-up (W=0.15u L=10u, ~1 uA, only when en is high) on node s; s high turns on MS1,
  which pulls the PMOS gates down; once M1 carries current, MSN (copy of M1, 20 uA capacity) pulls s low.
- bias_ok: PMOS copy (10 uA) into 79 kOhm rhigh (0.92 V at tt), two inverters (the first L = 0.5u). Zero
  core current gives 0 V on the resistor, so the flag cannot rise if the core is dead (checked: with the
  start-up device removed the core stays at 0.16 nA and bias_ok stays low, tt).
- Power-down: PMOS gates to vdd, M1 gate, s, vb, vref, vbn to vss, vbp to vdd; the start-up pull-up is off.

## Results (benches/tb_bias.sp, en 0 -> 1 at 50 ns, figures at 1 us)

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| core current, uA | 20.4 | 12.4 | 20.1 | 31.5 |
| vb / vref branch, uA | 10.2 | 6.2 | 10.1 | 15.8 |
| vbp branch, uA | 10.0 | 5.5 | 9.3 | 16.2 |
| vbn replica, uA (V) | 141 (0.653) | 85 (0.684) | 139 (0.683) | 220 (0.629) |
| t_ok_ns (en to bias_ok) | 11.9 | 16.1 | 20.9 | 10.5 |
| p_mw | 0.267 | 0.144 | 0.236 | 0.459 |
| ipd_ua (en low) | 0.003 | 0.00003 | 0.010 | 0.135 |

CPU time: 0.9 s a run.

The core current is constant-gm, not constant-current: it moves with 1/(mu Cox R^2), 0.6x at ss_cold and
1.55x at ff_hot. Blocks that mirror vb/vbp see that spread; their gm stays put.

## Start-up (locked row startup)

`benches/startup.sp`: the bias cell with the loads that cells/hinrex.spice hangs on it: the LNTA on
vbn (gate resistor to MN with its 10 pF coupling, replica and servo bias), two bbgm on vb, two dac3
on vref (nb decoupling and sink gates); vbp carries nothing. Time to M1's current within 5 % of its
final value, (a) from en rising on a settled supply and (b) from the end of a 10 us supply ramp from 0
with en held high (following the supply); each with the loads in the sequencer's BIAS state (LNTA,
bbgm, DACs off) and with every load enabled with the bias; t_us is the worst of the four. Guards:
no figure if the core ends below 1 uA, moves more than 0.5 % in its last microsecond, or is still
outside 5 % then.

Why it is fast: the start-up node s needs only its few fF from the 1 uA pull-up to open MS1, and
the core's own nodes (vp, vn, a few gates and the output mirrors) settle with gm/C of the 20 uA
branches; nothing the loads hang on the outputs reaches the core (every output is a diode fed by a
copy). In the ramp the core is running and within 5 % before the supply reaches its end value
(constant-gm: its current does not follow the supply), so (b) gives 0.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| t_en_us, loads off / on | 0.0137 / 0.0135 | 0.0391 / 0.0385 | 0.0562 / 0.0571 | 0.0349 / 0.0344 |
| t_ramp_us | 0 | 0 | 0 | 0 |
| t_us (row: at most 0.3) | 0.0137 | 0.0391 | 0.0571 | 0.0349 |
| core current at the end, uA | 20.38 | 12.35 | 20.13 | 31.54 |
| cpu_s | 119 | 117 | 100 | 107 |

Runs: `signoff sim signoff/hinrex.toml startup --corner C --out build/h3/startup_C`. No change to the
cell was needed.

## Open problems

1. Power at ff_hot 0.46 mW (tt 0.27 mW against the 0.4 mW budget); the 140 uA vbn replica is most of it.
   It could run at 1:2 current with half the width, at the cost of its matching to the LNTA.
2. bias_ok checks only a lower bound on the current (~70 % of the corner's own value, set by R_ok vs the
   inverter threshold); there is no upper window yet. Its threshold over corners has not been swept.
3. No cascodes: the core's supply sensitivity has not been measured.

## Ports and header notes (moved from the cell file)

Ports: en      enable, high = on (0/vdd)
vbn     LNTA NMOS gate bias: diode replica of the LNTA NMOS (L = 0.13u, its current density at VDS = 0.3 V)
vb      NMOS diode W=2u L=1u, 10 uA (constant-gm current copy for NMOS sinks)
vbp     PMOS diode W=4u L=1u, 10 uA from vdd (PMOS sources)
vref    NMOS diode W=2u L=1u, 10 uA, the DAC's own reference branch
bias_ok high once the core current is above ~70 % of nominal; low in power-down or if the core is dead
Core: I = 2/(uCox (W/L)_1 R^2) (1 - 1/sqrt(K))^2 with K = 4, so gm(M1) = 2 (1 - 1/sqrt K)/R = 1/R in
square law; every output is a current copy, so a device of fixed W/L fed by it has gm ~ 1/R.
Power (tt): core 2 x 20 uA + 3 x 10 uA outputs + 120 uA replica + 10 uA flag = 200 uA, 0.24 mW.
