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

First cut of the whole circuit in transistors, downconverting at the typical corner; corners,
mismatch, layout, the behavioural model, the flow and the datasheet follow. Every unmet row and every
part not built yet is listed in `signoff/pending`, which the sign-off run prints.

RESULTS_TABLE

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
| `docs/` | `design.md` (the method's numbers on this kit), `review.md`, `failures.md`, `blocks/` (per-block notes) |

## CPU time of each bench (one ngspice thread)

BENCH_TIMES
