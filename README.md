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

## Results

From the clean-clone run of `.ci/run` on commit 98d4761 (2026-12-20, this machine, 8 cores, empty
HOME): the figures of its sign-off run of `signoff/hinrex.toml` (LNTA and LO drivers extracted, the
other blocks schematic with estimated wire loads), as each bench printed them. That run had not
ended its verdict when this was written: its last run, the second review's late-LO case, which the
next commit moved out of the sign-off run for its cost (`make late-lo`), was still going. Rows with
a miss are on `signoff/pending`.

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| conversion gain, 2.4 / 0.9 GHz (>= 15 dB) | 15.90 / 18.11 | 15.58 / 17.92 | 15.64 / 17.22 | 15.33 / 17.52 |
| rejection 5 vs 100 MHz, 2.4 / 0.9 GHz (>= 12 dB) | 16.96 / 16.83 | 21.34 / 19.75 | 21.25 / 19.19 | 14.02 / 15.01 |
| S11, 2.4 / 0.9 GHz (<= -8 dB) | -14.01 / -12.90 | **-7.70** / -9.70 | -8.64 / -12.35 | -18.10 / -15.91 |
| noise figure, 2.4 / 0.9 GHz (<= 5.5 dB) | 3.91 / 4.78 | 3.80 / 4.74 | 4.81 / 5.21 | 4.07 / 4.89 |
| supply power, 2.4 GHz (<= 30 mW) | 25.35 | | | |
| power-down current (<= 5 uA; judged at ff_hot) | 0.25 | 0.18 | 0.27 | 4.03 |
| power-down level error (<= 10 mV) | 0.0015 | 0.0002 | 0.0051 | 0.058 |
| wake-up, en to gain within 1 dB, 0.9 GHz (<= 1 us) | 0.614 | 0.809 | 0.854 | 0.561 |
| ready margin, ready minus settled (>= 0 us) | 0.194 | 0.324 | 0.080 | 0.223 |
| bias start-up (<= 0.3 us) | 0.019 | 0.042 | 0.058 | 0.036 |
| least phase margin of the feedback loops (>= 45 deg) | 65.3 | 58.7 | 65.4 | 62.3 |
| bbgm gm2, project row (4.0-5.0 mS) | 4.66 | 4.90 | **3.81** | 4.46 |
| DAC b2 common-mode residue, project row (<= 3.8 uA) | -0.02 | -2.57 | -1.70 | 1.95 |

Gain and S11 are the weaker of I and Q. The drawn cells: lnta SIGNOFF PASS, lodrv SIGNOFF PASS, mixer
SIGNOFF OPEN (its switch R_on, 27.1 ohm at ss_cold against eq. 29's 19.5 ohm).

Mismatch at tt (10 samples): image rejection 38.7 dB worst of the eight samples that gave a figure
(stretch row, >= 30 dB); samples 7 and 9 were refused by the settled-state check, node M 17.9 and
22.3 mV off V_CM (the LNTA servo's offset over mismatch; pending). DAC INL 0.0168 LSB (b2) and 0.0482
LSB (b1) worst, against the project's 0.0067 and 0.035 (pending); DNL 0.039 LSB (<= 0.5). The
sequencer's testbench: 46 passed, 0 failed. The late-LO case of the second review (`make late-lo`, outside the
sign-off run, 56 CPU-minutes): gain settled 0.907 us after en, ready 0.226 us later (met).

## Tools this project needs

- `signoff` (the machine's sign-off command, `signoff help`): it judges the benches against the
  locked specification rows, and the drawn cells by DRC, LVS and extraction. Only a last line of
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the pending
  list.
- ngspice 45 (with `vlnggen` and XSPICE), Verilator 5, KLayout with the kit's PCells, the IHP SG13G2
  kit under `$PDK_ROOT`, GNU make, Python 3 with numpy and pytest.

## The two commands

```
make rx      # main job: the rx bench at tt, LO 2.4 GHz (draws the core first): gain_db, rej_db, s11_db
make test    # the tests: pytest of the measurement scripts, the sequencer's testbench, then a
             # sign-off run of each configuration (lnta, mixer, lodrv, then the whole macro)
```

`make test` builds what it needs (the sequencer's shared library for d_cosim, its testbench, the
core's GDS under `build/layout/`, their extraction under `build/extracted/` and `build/merged/`) and ends with signoff's verdict line for each configuration. CI
(`.ci/run`) installs what is missing and runs `make test`.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: lnta, lodrv, mixsw, cmarr (placed together by mixer), bbgm, dac3, bias, vcm; `hinrex.spice` is the top level (never a listed cell) |
| `layout/` | `core.py` (klayout.db with the kit's PCells: lnta, mixer with mixsw and cmarr, lodrv), `merge_fingers.py` (the extracted netlists' fingers merged, `make extract`), `png.py` (the pictures in `doc/img/`) |
| `benches/` | plain ngspice decks: the sign-off benches (rx, noise, power, pdown, wakeup, image, startup, stability, gm2, dac, dac_match), the drawn cells' benches, the block benches listed in `benches/blocks.toml` (with the crossed corners); `lib/` the shared bench environment and the settled-state check |
| `rtl/` | `seq.sv` (wake-up sequencer), `seq_cosim.v` (d_cosim wrapper), `tb_seq.sv` (its testbench) |
| `signoff/` | `hinrex.toml` (the macro: cells, drawn core, benches, project rows, planted fault), `lnta.toml`, `mixer.toml`, `lodrv.toml` (the drawn cells), the locked `hinrex.limits.toml`, `pending` |
| `tests/` | pytest cases of the measurement scripts and of the finger merge; `faults/` the planted faults' patches |
| `doc/` | `design.md`, `design_review.rst`, `failures.md`, `crossed_corners.md`, `benches.md`, `blocks/` (per-block notes), `img/` (layout pictures) |

## CPU time of each bench (one ngspice thread)

Each deck prints its own CPU time (`cpu_s`, user + system of its ngspice process, from
`benches/lib/cpu.sh`). The sign-off run named under Results, on this 8-core machine with signoff
running eight at a time; the table is the output of `python3 benches/cpu_table.py` on that run's
folder (generated). The planted fault reruns the stability row (4 runs of under a minute); the drawn
cells' configurations add about 3 CPU-minutes; `make late-lo` (outside the run) about an hour.

| bench | runs with a CPU figure | CPU minutes a run (least - most) | CPU minutes in all |
|---|---|---|---|
| dac | 4 | 1.1 - 1.5 | 5 |
| dac_match | 10 | 0.0 - 0.1 | 0 |
| gm2 | 4 | 0.1 - 0.1 | 1 |
| image | 10 | 10.1 - 11.3 | 106 |
| noise | 8 | 1.2 - 2.4 | 14 |
| pdown | 4 | 2.3 - 2.6 | 10 |
| power | 1 | 7.9 - 7.9 | 8 |
| rx | 8 | 8.4 - 12.5 | 79 |
| stability | 4 | 0.4 - 0.9 | 2 |
| startup | 4 | 2.3 - 2.6 | 10 |
| wakeup | 4 | 37.4 - 38.9 | 152 |
| **all decks** | | | **387** |

A whole sign-off run costs about 390 CPU-minutes, over the 200 planned (pending: sim_budget): the
wake-up runs (1.5 us of transient with the core extracted, 37-39 minutes each) and the ten image
samples. The clean-clone `.ci/run` took about 55 minutes of wall time on 8 cores up to its last
sign-off figure (the run above, which also held the late-LO case that now runs outside it).
