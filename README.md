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
 CLK40 -> clock gate (en) -> sequencer -> bias_en, lo_en, pre, dac_en, READY <- bias_ok, cm_ok, lo_ok
 bias: constant-gm core, start-up, power-down;  V_CM = vdd/4 with switched precharge driver, cm_ok
```

## Status

The whole circuit in transistors, with its RF core drawn: the LNTA, the mixer (its switch quad
`mixsw` and its node-M capacitor arrays `cmarr` in common centroid) and the LO drivers are drawn by
`layout/core.py`, clean in the kit's KLayout DRC and in LVS, and extracted; every whole-circuit row
simulates that extraction, each device's fingers merged into one multi-finger device as the kit's
model expects (`make extract`; `doc/blocks/layout.md`). Every closed-loop bench starts from a settled operating point and withholds its
figures unless node M sits at V_CM (`doc/design.md`, section 12). Every unmet row and every part not
built yet is on `signoff/pending`, which each sign-off run prints. The design's numbers, derived on
this kit by the method, are in `doc/design.md`; the review findings and their runs in
`doc/design_review.rst`; the failures met in `doc/failures.md`; the crossed corners in
`doc/crossed_corners.md`; the drawn core in `doc/blocks/layout.md`.

The behavioural model (`model/hinrex.py`: the method's eqs. 19-29, the N-path first stage and the
second-order 3-bit loop in discrete time) is a sign-off bench of its own (`model`): it measures its
parameters on the blocks at each corner and compares its gain with its own transistor run. The
wake-up sequencer (`rtl/seq.sv`) has a Verilator testbench, an Icarus reset test and a pass through
the stock OpenROAD flow on sg13g2_stdcell (`flow/`); its routed netlist, in the kit's standard-cell
transistors, runs in the power-down and power benches. The datasheet is `doc/datasheet.md`, with
its curves (`doc/curves.md`, `make curves`).

## Results

From the clean-clone run of `.ci/run` on commit b0e362d (2026-12-20, this machine, 8 cores, empty
HOME; 47 minutes of wall time, "ci: 85 passed, 0 failed", SIGNOFF OPEN for the macro): the figures
of its sign-off run of `signoff/hinrex.toml`, with the whole RF core (LNTA, LO drivers, the mixer's
mixsw and cmarr) simulated from its extraction, fingers merged, and the other blocks schematic with
estimated wire loads, as each bench printed them. Rows with a miss are on `signoff/pending`.

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion gain, 2.4 / 0.9 GHz (>= 15 dB) | 16.23 / 18.18 | 16.03 / 18.32 | 15.56 / 17.43 | 15.48 / 17.05 |
| rejection 5 vs 100 MHz, 2.4 / 0.9 GHz (>= 12 dB) | 17.15 / 17.75 | 19.45 / 20.29 | 19.15 / 19.37 | 13.80 / 14.53 |
| S11, 2.4 / 0.9 GHz (<= -8 dB) | -12.97 / -11.60 | **-7.21** / -8.13 | -8.74 / -11.00 | -19.56 / -16.80 |
| noise figure, 2.4 / 0.9 GHz (<= 5.5 dB) | 3.79 / 4.73 | 4.35 / 5.07 | 4.66 / 5.36 | 3.95 / 4.56 |
| supply power, 2.4 GHz (<= 30 mW) | 22.27 | | | |
| power-down current (<= 5 uA; judged at ff_hot) | 0.26 | 0.19 | 0.29 | 4.12 |
| power-down level error (<= 10 mV) | 0.0027 | 0.0026 | 0.0057 | 0.061 |
| wake-up, en to gain within 1 dB, 0.9 GHz (<= 1 us) | 0.628 | 0.688 | 0.611 | 0.653 |
| ready margin, ready minus settled (>= 0 us) | 0.405 | 0.421 | 0.672 | 0.230 |
| bias start-up (<= 0.3 us) | 0.019 | 0.042 | 0.058 | 0.036 |
| least phase margin of the feedback loops (>= 45 deg) | 64.4 | 53.8 | 64.6 | 61.8 |
| bbgm gm2, project row (4.0-5.0 mS) | 4.49 | 4.10 | 4.05 | 4.94 |
| DAC b2 common-mode residue, project row (<= 3.8 uA) | -0.36 | -0.21 | -0.31 | -0.94 |

Gain and S11 are the weaker of I and Q. The one binding miss, S11 at ss_cold and 2.4 GHz, has four
recorded attempts (doc/failures.md 30, 42): R_f at 300 ohm meets it but takes the ff_hot gain under
15 dB. The noise figures at 0.9 GHz come from a frozen-switch model that the pending list marks as
unverified there (its linear gain disagrees with the rx bench's). The drawn cells: lnta SIGNOFF
PASS, lodrv SIGNOFF PASS, mixer SIGNOFF OPEN (its switch R_on, 27.08 ohm at ss_cold against eq. 29's
19.5 ohm).

Mismatch at tt (10 samples, every one settled: node M within 4.3 mV of V_CM): image rejection 28.75
dB in sample 6 and 32.7-48.0 dB in the others (stretch row, >= 30 dB, missed); offset at the quantizer
input 3.45 mV worst (project row, <= 14.3 mV); DAC INL 0.0055 LSB (b2) and 0.0142 LSB (b1) worst
(<= 0.0067 and 0.035), DNL 0.0091 LSB (<= 0.5). The sequencer's testbench: 46 passed, 0 failed. The
planted circuit fault (V_CM buffer's Miller capacitor) fails the stability row, as it must. The
late-LO case of the second review (`make late-lo`, outside the sign-off run, on the same commit's
cells, 22.5 CPU-minutes): gain settled 0.914 us after en, ready 0.219 us later (met).

## Tools this project needs

- `signoff` (the machine's sign-off command, `signoff help`): it judges the benches against the
  locked specification rows, and the drawn cells by DRC, LVS and extraction. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
  list.
- ngspice 45 (with `vlnggen` and XSPICE), Verilator 5, Icarus Verilog (`iverilog`, `vvp`), OpenROAD
  and Yosys with the stock OpenROAD flow scripts at `$FLOW_HOME` (platform ihp-sg13g2), KLayout with
  the kit's PCells, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, GNU time (`/usr/bin/time`),
  Python 3 with numpy, scipy and pytest; matplotlib for `make curves` only.

## The two commands

```
make rx      # main job: the rx bench at tt, LO 2.4 GHz (draws the core first): gain_db, rej_db, s11_db
make test    # the tests: pytest of the measurement scripts, the sequencer's testbench, then a
             # sign-off run of each configuration (lnta, mixer, lodrv, then the whole macro)
```

Other targets: `make model-check` (the model on the blocks at tt, no transistor run: gain and a
stable loop), `make curves` (the datasheet's curves: tt runs, about 130 CPU-minutes, then
`doc/img/curve_*.png`), `make flow-power` (the sequencer's power from OpenSTA), `make crossed`,
`make late-lo`.

`make test` builds what it needs (the sequencer's shared library for d_cosim, its testbench, the
core's GDS under `build/layout/`, their extraction under `build/extracted/` and `build/merged/`, the
sequencer through the flow under `build/flow/`) and ends with signoff's verdict line for each configuration. CI
(`.ci/run`) installs what is missing and runs `make test`.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: lnta, lodrv, mixsw, cmarr (placed together by mixer), bbgm, dac3, bias, vcm; `hinrex.spice` is the top level (never a listed cell) |
| `layout/` | `core.py` (klayout.db with the kit's PCells: lnta, mixer with mixsw and cmarr, lodrv), `merge_fingers.py` (the extracted netlists' fingers merged, `make extract`), `png.py` (the pictures in `doc/img/`) |
| `benches/` | plain ngspice decks: the sign-off benches (rx, noise, power, pdown, wakeup, image, startup, stability, gm2, dac, dac_match, the model's `model_params.sp`), the drawn cells' benches, the block benches listed in `benches/blocks.toml` (with the crossed corners and the sequencer's gates), the offset curve's deck (`curves_offset.sp`, `curves.toml`); `lib/` the shared bench environment and the settled-state check; `cpu_table.py` (the CPU table below) |
| `model/` | `hinrex.py` (the behavioural model), `bench.py` (the sign-off command bench `model` and `make model-check`) |
| `rtl/` | `seq.sv` (wake-up sequencer), `seq_cosim.v` (d_cosim wrapper), `tb_seq.sv` (its Verilator testbench), `tb_seq_reset.sv` (the Icarus reset test) |
| `flow/` | the sequencer through the stock ORFS flow (`flow.sh`, `config.mk`, `seq.sdc` and the flow's Tcl hooks), its timing per library corner (`sta.tcl`), power (`power.tcl`), SPICE netlist (`cdl.tcl`) and figures (`figures.py`) |
| `signoff/` | `hinrex.toml` (the macro: cells, drawn core, benches, project rows, planted faults), `lnta.toml`, `mixer.toml`, `lodrv.toml` (the drawn cells), the locked `hinrex.limits.toml`, `pending` |
| `tests/` | pytest cases of the measurement scripts, the model, the flow's figures, the results table and the finger merge (inputs in `cases/`); `faults/` the planted faults' patches |
| `doc/` | `datasheet.md`, `design.md`, `design_review.rst`, `failures.md`, `crossed_corners.md`, `benches.md`, `curves.md` with `curves.py` (the datasheet's curves), `results_table.py` (the results table from a sign-off run), `blocks/` (per-block notes), `img/` (layout pictures and curves) |

## CPU time of each bench (one ngspice thread)

Each deck prints its own CPU time (`cpu_s`, user + system of its ngspice process, from
`benches/lib/cpu.sh`). The sign-off run named under Results, on this 8-core machine with signoff
running eight at a time; the table is the output of `python3 benches/cpu_table.py` on that run's
folder (generated). The planted fault reruns the stability row (4 runs of under a minute); the drawn
cells' configurations add about 3 CPU-minutes; `make late-lo` (outside the run) about 23 CPU-minutes.

| bench | runs with a CPU figure | CPU minutes a run (least - most) | CPU minutes in all |
|---|---|---|---|
| dac | 4 | 3.4 - 3.8 | 15 |
| dac_match | 10 | 0.1 - 0.1 | 1 |
| gm2 | 4 | 0.2 - 0.3 | 1 |
| image | 10 | 8.0 - 9.0 | 83 |
| noise | 8 | 1.1 - 3.4 | 15 |
| pdown | 4 | 1.5 - 1.6 | 6 |
| power | 1 | 2.9 - 2.9 | 3 |
| rx | 8 | 6.0 - 10.1 | 59 |
| stability | 4 | 0.2 - 0.3 | 1 |
| startup | 4 | 2.1 - 2.3 | 9 |
| wakeup | 4 | 23.8 - 28.1 | 106 |
| **all decks** | | | **298** |

A whole sign-off run costs about 300 CPU-minutes, still over the 200 planned (pending: sim_budget),
after the extracted fingers' merge (30 % off each closed-loop run), KLU (11 %), the wake-up run's end
0.4 us after ready and a 40 ns power window (doc/design.md, section 11): the four wake-up runs (24-28
minutes each) and the ten image samples (8-9 each) are two thirds of it. The clean-clone `.ci/run`
took 47 minutes of wall time on 8 cores; on 2 cores the sign-off run alone would take about 150.
