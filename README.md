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
 EN -> power-on clear (EN AND VDD past its release level) -> the sequencer's clear, READY gate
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
transistors and with each net's routing capacitance from the flow's SPEF, runs in the power-down,
power and power-up benches. A power-on clear (`cells/por.spice`) holds the sequencer in OFF, and
READY low, while VDD ramps with EN high (project row powerup_ready). The datasheet is `doc/datasheet.md`, with its curves (`doc/curves.md`, `make
curves`).

The noise bench (`benches/noise.py`) makes its own short switching run of the RF side and fits its
frozen equivalent's RF termination to the running mixer's measured input admittance; it prints the
noise figure only when the frozen gain (0.5 dB) and S11 (1 dB) agree with that run
(`doc/blocks/noise.md`). The LNTA's bias current is shaped over corners so that S11 at ss_cold and
the gain at ff_hot are both met (`doc/design.md`, section 14). The image bench runs with a 12 ps step:
at 25 ps the integration's error, not the circuit, made the image (`doc/failures.md` 60).

## Results

From the clean-clone run of `.ci/run` on commit 16ffa94 (2026-12-21, this machine, 8 cores, empty
HOME; 46.1 minutes of wall time; "ci: 155 passed, 0 failed"): lnta and lodrv SIGNOFF PASS, mixer
SIGNOFF OPEN (its switch R_on, pending), hinrex SIGNOFF PASS. The figures of its sign-off run of
`signoff/hinrex.toml` as each bench printed them, made into this table by `python3 doc/results_table.py signoff/hinrex.toml
build/signoff/hinrex/spec/values.csv` (generated; the datasheet's table is the same). Two LOs are
given as 2.4 / 0.9 GHz; gain and S11 are the weaker of I and Q; samples rows give the worst of their
samples. "whole circuit, core extracted": the RF core (LNTA, LO drivers, the mixer's mixsw and cmarr)
from its extraction, fingers merged, the other blocks schematic with estimated wire loads; "control
in transistors": the clock gate, the power-on clear and the READY gate with the sequencer's routed
netlist.

| row (limit) | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|
| gain, 2.4 / 0.9 GHz (>= 15 dB) | 16.23 / 18.10 | 16.57 / 18.43 | 15.58 / 17.47 | 15.49 / 17.16 | whole circuit, core extracted |
| reject, 2.4 / 0.9 GHz (>= 12 dB) | 16.72 / 17.20 | 19.30 / 19.66 | 18.89 / 19.34 | 13.97 / 14.49 | whole circuit, core extracted |
| s11, 2.4 / 0.9 GHz (<= -8 dB) | -14.04 / -12.50 | -8.64 / -9.53 | -8.71 / -10.94 | -19.57 / -16.10 | whole circuit, core extracted |
| nf, 2.4 / 0.9 GHz (<= 5.5 dB) | 3.69 / 3.49 | 3.47 / 3.21 | 4.68 / 4.34 | 3.96 / 3.78 | whole circuit, core extracted |
| power, 2.4 GHz (<= 30 mW) | 23.16 |  |  |  | whole circuit, core extracted |
| pdown_current (<= 5 uA) |  |  |  | 4.81 | whole circuit, core extracted |
| pdown_levels (<= 10 mV) | 0.00578 | 0.00194 | 0.00572 | 0.0607 | whole circuit, core extracted |
| wakeup, 0.9 GHz (<= 1 us) | 0.662 | 0.716 | 0.685 | 0.653 | whole circuit, core extracted |
| ready_late, 0.9 GHz (>= 0 us) | 0.396 | 0.368 | 0.248 | 0.23 | whole circuit, core extracted |
| image (stretch), 2.4 GHz, worst of 10 samples (>= 30 dB) | 36.32 |  |  |  | whole circuit, core extracted |
| sndr (stretch), 2.4 / 0.9 GHz (>= 60 dB) | 54.68 / 54.27 | 48.00 / 47.57 | 52.85 / 52.99 | 54.99 / 54.21 | model (blocks measured at the corner) |
| model_gain, 2.4 / 0.9 GHz (<= 1 dB) | 0.407 / 0.176 | 0.697 / 0.265 | 0.87 / 0.362 | 0.0742 / 0.0028 | model (blocks measured at the corner) |
| gain_typical, 2.4 / 0.9 GHz (>= 15 dB) | 16.23 / 18.10 |  |  |  | whole circuit, core extracted |
| startup (<= 0.3 us) | 0.0109 | 0.0267 | 0.0391 | 0.0218 | schematic block |
| stability (>= 45 deg) | 64.42 | 57.52 | 64.63 | 61.78 | whole circuit, core extracted |
| seq_bench (<= 0) | 0 |  |  |  | RTL (Verilator) |
| seq_reset (<= 0) | 0 |  |  |  | RTL (Icarus) |
| flow_setup (>= 0 ns) | 18.22 |  |  |  | OpenROAD flow |
| flow_hold (>= 0 ns) | 0.112 |  |  |  | OpenROAD flow |
| flow_route (<= 0) | 0 |  |  |  | OpenROAD flow |
| powerup_ready (<= 0 ns) | 0 | 0 | 0 | 0 | control in transistors (schematic) |
| gm2_tracking (4.0-5.0 mS) | 4.49 | 4.10 | 4.05 | 4.94 | schematic block |
| dac_cm_residue (<= 3.8 uA) | -0.361 | -0.211 | -0.31 | -0.939 | schematic block |
| dac_inl_b2, worst of 10 samples (<= 0.0067 LSB) | 0.00547 |  |  |  | schematic block |
| dac_inl_b1, worst of 10 samples (<= 0.035 LSB) | 0.0142 |  |  |  | schematic block |
| dac_dnl, worst of 10 samples (<= 0.5 LSB) | 0.00914 |  |  |  | schematic block |
| quantizer_offset, 2.4 GHz, worst of 10 samples (<= 14.3 mV) | 2.93 |  |  |  | whole circuit, core extracted |
| gain_samples, 2.4 GHz, worst of 10 samples (>= 15 dB) | 16.25 |  |  |  | whole circuit, core extracted |

Every binding row is met at the four judged corners and both LOs; with fast devices at 1.08 V, 85 C
the conversion gain at 2.4 GHz fails its 15 dB limit (pending crossed_lnta_lowv). S11 at ss_cold,
2.4 GHz is -8.64 dB and the gain at ff_hot, 2.4 GHz 15.49 dB: the LNTA's bias current is shaped over
corners (doc/design.md, section 14; doc/failures.md 54-58), with less margin than aimed (pending
lnta_bias_shape). Every noise figure stands on the noise bench's check against its own switching run
(all eight passed; doc/blocks/noise.md); the first stage's noise factor at ss_hot is over the
method's split (pending noise_split). The gain over the image bench's ten mismatch samples is 16.25
dB at worst (row gain_samples). The image row (stretch) is met, 36.32 dB at worst, with the bench's
12 ps step (at 25 ps the integration's error made the image; doc/failures.md 60; pending
image_converge); the model's SNDR (stretch) is 47.6-55.0 dB against 60. The wake-up at ss_hot
(0.685 us) passed the bench's settled check with about 0.04 dB to spare (doc/failures.md 62). READY
stays low at power-up with EN high at every corner (powerup_ready; doc/failures.md 63). The
power-down and power figures include the sequencer's routed netlist in the kit's standard-cell
transistors with its SPEF capacitance, and the clock gate's wires: 4.81 uA at ff_hot. The drawn
cells: lnta SIGNOFF PASS, lodrv SIGNOFF PASS, mixer SIGNOFF OPEN (its switch R_on, 27.08 ohm at
ss_cold against eq. 29's 19.5 ohm). The three planted faults (the V_CM buffer's Miller capacitor, the
sequencer's state register out of its reset, the DAC's b1 cells sized as b2's) are each caught. The
late-LO case of the second review (`make late-lo`, outside the sign-off run, on commit b0e362d's
cells, 22.5 CPU-minutes): gain settled 0.914 us after en, ready 0.219 us later (met); not rerun on
these cells.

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
| `cells/` | one hand-written SPICE subcircuit a block: lnta, lodrv, mixsw, cmarr (placed together by mixer), bbgm, dac3, bias, vcm, por (the power-on clear); `hinrex.spice` is the top level (never a listed cell), with the sequencer's clock gate and power-on clear in its subcircuit hinrex_ctl |
| `layout/` | `core.py` (klayout.db with the kit's PCells: lnta, mixer with mixsw and cmarr, lodrv), `merge_fingers.py` (the extracted netlists' fingers merged, `make extract`), `png.py` (the pictures in `doc/img/`) |
| `benches/` | plain ngspice decks: the sign-off benches (rx, power, pdown, wakeup, powerup, image, startup, stability, gm2, dac, dac_match, the model's `model_params.sp`; the noise bench's `noise.py` with its decks `noise.sp` and `noise_sw.sp`), the drawn cells' benches, the block benches listed in `benches/blocks.toml` (with the crossed corners and the sequencer's gates) and `benches/drawn.toml` (block benches on the drawn core's extraction: the LNTA's input impedance, `tb_lnta_zin.sp`), the offset curve's deck (`curves_offset.sp`, `curves.toml`), `image_iq.py` (the image from the I and Q paths' complex gains); `lib/` the shared bench environment, the settled-state check, the power-up check (`powerup.ctl`), the input-impedance measurement and the command benches' plumbing (`cmdbench.py`); `cpu_table.py` (the CPU table below) |
| `model/` | `hinrex.py` (the behavioural model), `bench.py` (the sign-off command bench `model` and `make model-check`) |
| `rtl/` | `seq.sv` (wake-up sequencer), `seq_cosim.v` (d_cosim wrapper), `tb_seq.sv` (its Verilator testbench), `tb_seq_reset.sv` (the Icarus reset test) |
| `flow/` | the sequencer through the stock ORFS flow (`flow.sh`, `config.mk`, `seq.sdc` and the flow's Tcl hooks), its timing per library corner (`sta.tcl`), power (`power.tcl`), SPICE netlist (`cdl.tcl`) with its routing capacitance from the SPEF (`spef_caps.py`) and figures (`figures.py`) |
| `signoff/` | `hinrex.toml` (the macro: cells, drawn core, benches, project rows, planted faults), `lnta.toml`, `mixer.toml`, `lodrv.toml` (the drawn cells), the locked `hinrex.limits.toml`, `pending` |
| `tests/` | pytest cases of the measurement scripts (the noise bench's check, the image and input-impedance measurements, the settled check, the wake-up post), the model, the flow's figures and routing capacitance, the results table and the finger merge (inputs in `cases/`); `faults/` the planted faults' patches |
| `doc/` | `datasheet.md`, `design.md`, `design_review.rst`, `failures.md`, `crossed_corners.md`, `benches.md`, `curves.md` with `curves.py` (the datasheet's curves), `results_table.py` (the results table from a sign-off run), `blocks/` (per-block notes), `img/` (layout pictures and curves) |

## CPU time of each bench (one ngspice thread)

Each deck prints its own CPU time (`cpu_s`, user + system of its ngspice process, from
`benches/lib/cpu.sh`); the command benches print theirs (the model: its parameter deck, the model
and its transistor run; the flow: the flow's build and both timing runs). The sign-off run named
under Results, on this 8-core machine with signoff running eight at a time; the table is the output
of `python3 benches/cpu_table.py build/signoff/hinrex` on that run's folder (generated), planted
faults' reruns included. Not in it: the model fault's two `make model-check` runs (clean and
patched copy, about half a CPU-minute each), the drawn cells' configurations (about 3 CPU-minutes)
and the builds before the runs (extraction, the flow: about 2 CPU-minutes); `make late-lo` (outside
the run) about 23 CPU-minutes.

| bench | runs with a CPU figure | CPU minutes a run (least - most) | CPU minutes in all |
|---|---|---|---|
| dac | 4 | 1.0 - 1.4 | 5.0 |
| dac_match | 10 | 0.0 - 0.1 | 0.5 |
| flow | 1 | 0.8 - 0.8 | 0.8 |
| gm2 | 4 | 0.2 - 0.2 | 0.8 |
| image | 10 | 7.4 - 9.2 | 83.1 |
| model | 8 | 4.7 - 8.6 | 48.0 |
| noise | 8 | 1.6 - 2.3 | 16.7 |
| pdown | 4 | 1.7 - 4.4 | 9.5 |
| power | 1 | 4.8 - 4.8 | 4.8 |
| powerup | 4 | 3.0 - 8.7 | 18.0 |
| rx | 8 | 4.0 - 7.2 | 39.5 |
| seq | 1 | 0.0 - 0.0 | 0.0 |
| seq_reset | 1 | 0.0 - 0.0 | 0.0 |
| stability | 4 | 0.2 - 0.4 | 1.0 |
| startup | 4 | 1.6 - 1.7 | 6.7 |
| wakeup | 4 | 15.0 - 18.0 | 66.6 |
| fault seq_state_reset_slip: seq_reset | 1 | 0.0 - 0.0 | 0.0 |
| fault vcm_miller_cap_slip: stability | 4 | 0.3 - 0.5 | 1.4 |
| **all runs** | | | **303** |

A whole sign-off run costs about 303 CPU-minutes, over the 200 planned (pending: sim_budget): the
four wake-up runs (67), the ten image samples (83, with the 12 ps step the image needs: 1.2 times
the 25 ps run's CPU), and the eight rx runs with the model's own eight transistor runs
(88) are 78 % of it; the noise bench with its switching check 17, the power-up
bench 18 and the power-down bench 10 (its ss_cold run 4.4 CPU-minutes with the Sparse solver). Cuts
taken: the extracted fingers merged (30 % off each closed-loop run), KLU (11 %), breakpoint-free
bench clocks (17 %), the wake-up run's end 0.4 us after ready, the DAC bench's step limit; cuts
measured and not taken are in doc/failures.md 47. The clean-clone `.ci/run` took 46.1 minutes of
wall time on 8 cores; on 2 cores the sign-off run alone would take about 152.
