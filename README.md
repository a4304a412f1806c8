# Hinrex: RF front end of a direct delta-sigma receiver on IHP SG13G2

Hinrex is a hard-macro RF front end for a wireless microcontroller: the first, hybrid RF/baseband stage
of a direct delta-sigma receiver, tunable from 0.8 to 2.5 GHz, with 15 dB conversion gain, power-down
and a defined wake-up, on IHP SG13G2 (1.2 V, sg13_lv devices). The microcontroller's modulator
closes its loop through the feedback current DAC inside the macro. It is designed by "A Systematic
Design Method for Direct Delta-Sigma Receivers" (Englund et al., IEEE TCAS-I, 2018).

```
 RFIN --+-- LNTA (inverter, R_f match, --rf--+-- 4 x NMOS 25% switches --> node M (I+ Q+ I- Q-, C_M)
        |   DC servo to V_CM)                |                               |  ^ b1 (DAC, 3 bit)
        |                                    |                               v  |
 LO I+/-, Q+/- --> 25% pulse gating + drivers                          gm2 (pseudo-diff, CMFF)
                                                                              |  ^ b2 (DAC)
 FBI[2:0], FBQ[2:0] --> decoder, unary push-pull arrays b1, b2                v  |
                                                                   integrator 2 C_2 --> OUT I/Q +/-
 CLK40 -> clock gate (en) -> sequencer -> bias_en, lo_en, pre, dac_en, READY <- bias_ok, cm_ok
 bias: constant-gm core, start-up, power-down;  V_CM 0.3 V with switched precharge driver, cm_ok
```

## Status

First cut of the whole circuit in transistors, downconverting at the typical corner with its gain
row met at both LO frequencies; corners, mismatch, layout, the behavioural model, the flow and the
datasheet follow. Every unmet row and every part not built yet is listed in `signoff/pending`,
which the sign-off run prints. The design's numbers, derived on this kit by the method, are in
`doc/design.md`; the review findings and their runs in `doc/review.md`; the failures met in
`doc/failures.md`.

Results of sign-off run 1 (`signoff run signoff/hinrex.toml`, commit 3215801, 2026-12-19; its
`spec/table.md`, schematic netlists, no layout yet). "Worst" is the worst corner; "missed" rows are on
`signoff/pending` with their reasons. The typical corner, where this issue's gain row is judged:

| row | tt, LO 0.9 GHz | tt, LO 2.4 GHz | limit |
|---|---|---|---|
| conversion gain (rx.gain_db) | 19.16 dB | 16.83 dB | >= 15 dB |
| rejection 5 vs 100 MHz (rx.rej_db) | 20.44 dB | 19.51 dB | >= 12 dB |
| S11 (rx.s11_db) | -9.12 dB | -8.34 dB | <= -8 dB |
| noise figure (noise.nf_db) | 3.05 dB | 3.24 dB | <= 5.5 dB |
| supply power (power.p_mw) | | 18.36 mW | <= 30 mW |
| image rejection, worst of 10 mismatch samples (image.irr_db, stretch) | | 35.2 dB | >= 30 dB |
| wake-up (wakeup.t_us; the tt run's post-processing, no value at ss_cold and ss_hot) | 1.33 us | | <= 1 us (missed) |
| ready margin (wakeup.ready_margin_us) | -0.74 us | | >= 0 (missed) |

Power-down current at ff_hot (pdown.i_ua): 2.55 uA (limit 5 uA). Power-down levels (pdown.bb_dev_mv):
ff_hot 0.0523 mV, ss_cold 0.000146 mV, ss_hot 0.00453 mV, tt 0.00135 mV (limit 10 mV; run 1 refused the figure's unit
check, fixed since by `as_printed`).

All rows over all corners, as the run printed them:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, tone 5 MHz from the LO, source EMF to differential mixer output | at least 15 | 9.696 | dB | ss_hot flo=2400000000.0 | 9.696 | 19.29 | missed on the schematic |
| Gain at 100 MHz offset below gain at 5 MHz | at least 12 | 17.215 | dB | ss_hot flo=900000000.0 | 17.215 | 22.387 | met on the schematic |
| S11 from the transient reflected wave | at most -8 | -3.8467 | dB | ss_hot flo=2400000000.0 | -13.868 | -3.8467 | missed on the schematic |
| DSB noise figure, .noise with frozen switches plus 0.91 dB folding | at most 5.5 | 4.2329 | dB | ss_hot flo=2400000000.0 | 2.8931 | 4.2329 | met on the schematic |
| Supply power, LO 2.4 GHz | at most 30 | 18.359 | mW | tt flo=2400000000.0 | 18.359 | 18.359 | met on the schematic |
| Power-down current, LO held | at most 5 | 2.5475 | uA | ff_hot | 2.5475 | 2.5475 | met on the schematic |
| Power-down: largest distance of a baseband node from its defined level | at most 10 |  | mV |  |  |  | not measured |
| Wake-up, enable to gain within 1 dB of final, sequencer acting | at most 1 |  | us |  |  |  | not measured |
| Ready rises no earlier than the gain has settled | at least 0 |  | us |  |  |  | not measured |
| Image rejection over mismatch, untrimmed | at least 30 | 35.19 | dB | tt flo=2400000000.0 sample 6 | 35.19 | 47.282 | met on the schematic (stretch) |
| Peak SNDR in 10 MHz, model | at least 60 |  | dB |  |  |  | not measured (stretch) |
| Model against transistors on conversion gain | at most 1 |  | dB |  |  |  | not measured |
| Wake-up sequencer testbench: failed checks (normal wake, en toggling, en dropped mid-sequence, bias_ok never rising) | at most 0 | 0 |  | tt | 0 | 0 | met |
| bbgm transconductance per side, regulated source node (second review, case 1) | at least 4, at most 5 | 3.658 | mS | ss_hot | 3.658 | 4.7201 | missed on the schematic |
| DAC b2 array's source-sink common-mode residue, no common-mode loop of its own (second review, case 3) | at most 3.8 | 7.175 | uA | ff_hot | -5.2738 | 7.175 | missed on the schematic |
| Ready no earlier than settled gain when the LO starts 0.8 us after en (second review, case 2) | at least 0 | -0.7387 | us | tt flo=900000000.0 tlos=8e-07 | -0.7387 | -0.7387 | missed on the schematic |

## Tools this project needs

- `signoff` (the machine's sign-off command, `signoff help`): it judges the benches against the
  locked specification rows. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
  that everything that failed is on the pending list.
- ngspice 45 (with `vlnggen` and XSPICE), Verilator 5, the IHP SG13G2 kit under `$PDK_ROOT`,
  GNU make, Python 3 with numpy (the wake-up bench's post-processing).

## The two commands

```
make rx      # main job: the rx bench at tt, LO 2.4 GHz: prints gain_db, rej_db and s11_db
make test    # the tests: the sequencer's testbench, then the whole sign-off run
```

`make test` builds what it needs (the sequencer's shared library for d_cosim, the testbench) and
ends with signoff's verdict line. CI (`.ci/run`) installs what is missing and runs `make test`.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: lnta, lodrv, mixer, bbgm, dac3, bias, vcm; `hinrex.spice` is the top level (never a listed cell) |
| `benches/` | plain ngspice decks: rx, noise, power, pdown, wakeup, image (sign-off), the block benches `tb_*.sp`, `gmid.sp`, `stage1.sp`; `benches/run` runs one deck by hand at one corner |
| `rtl/` | `seq.sv` (wake-up sequencer), `seq_cosim.v` (d_cosim wrapper), `tb_seq.sv` (its testbench) |
| `signoff/` | `hinrex.toml` (cells, benches), the locked `hinrex.limits.toml`, `pending` |
| `doc/` | `design.md` (the method's numbers on this kit), `review.md`, `failures.md`, `blocks/` (per-block notes) |

## CPU time of each bench (one ngspice thread)

Each deck prints its own CPU time (`cpu_s`, user + system of its ngspice process, from
`benches/lib/cpu.sh`). Figures of the sign-off run named above, on this 8-core machine with
signoff running eight at a time:

| bench | runs in a sign-off run | CPU minutes a run (least - most) | CPU minutes in all |
|---|---|---|---|
| rx | 8 | 7.7 - 8.8 | 65 |
| noise | 8 | 0.4 - 0.8 | 5 |
| power | 1 | 6.1 - 6.1 | 6 |
| pdown | 4 | 7.5 - 7.7 | 30 |
| wakeup | 5 | 23.7 - 35.8 | 134 |
| image | 10 | 7.7 - 8.1 | 79 |
| gm2 | 4 | 0.1 - 0.1 | 0 |
| dac | 4 | 0.9 - 1.0 | 4 |
| seq (Verilator testbench) | 1 | under 0.1 (build about 0.3) | 0 |
| **whole sign-off run** | | | **323** |

The wakeup runs include the second review's case 2 run (LO starting 0.8 us after en, 2.3 us of
transient: 36 CPU minutes). A whole run costs about 323 CPU-minutes, over the
plan's 200: the closed-loop decks (rx, image) need the 2.4 GHz LO edges over 260 ns with about 600
PSP transistors, and each wake-up run needs 1.5-2.3 us of transient. On 8 cores the spec check took 70 minutes
of wall time (4204 s in the clean-clone CI run of commit e357d17); a 2-core machine would need about 162 minutes, over CI's 120 (listed on
`signoff/pending` as sim_budget).
