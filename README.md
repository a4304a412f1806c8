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

The whole circuit in transistors, with its RF core drawn: the LNTA, the mixer (switch quad and
node-M capacitor arrays in common centroid) and the LO drivers are drawn by `layout/core.py`, clean
in the kit's KLayout DRC and in LVS, and extracted; the LNTA and the LO drivers are simulated from
their extraction in every whole-circuit row (the mixer still from its schematic there: see
`signoff/pending`). Every closed-loop bench starts from a settled operating point and withholds its
figures unless node M sits at V_CM (`doc/design.md`, section 12). Every unmet row and every part not
built yet is on `signoff/pending`, which each sign-off run prints. The design's numbers, derived on
this kit by the method, are in `doc/design.md`; the review findings and their runs in
`doc/design_review.rst`; the failures met in `doc/failures.md`; the crossed corners in
`doc/crossed_corners.md`; the drawn core in `doc/blocks/layout.md`.

RESULTS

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
core's GDS under `build/layout/`) and ends with signoff's verdict line for each configuration. CI
(`.ci/run`) installs what is missing and runs `make test`.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: lnta, lodrv, mixer, bbgm, dac3, bias, vcm; `hinrex.spice` is the top level (never a listed cell) |
| `layout/` | `core.py` (klayout.db with the kit's PCells: lnta, mixer, lodrv), `png.py` (the pictures in `doc/img/`) |
| `benches/` | plain ngspice decks: the sign-off benches (rx, noise, power, pdown, wakeup, image, startup, stability, gm2, dac, dac_match), the drawn cells' benches, the block benches listed in `benches/blocks.toml` (with the crossed corners); `lib/` the shared bench environment and the settled-state check |
| `rtl/` | `seq.sv` (wake-up sequencer), `seq_cosim.v` (d_cosim wrapper), `tb_seq.sv` (its testbench) |
| `signoff/` | `hinrex.toml` (the macro: cells, drawn core, benches, project rows, planted fault), `lnta.toml`, `mixer.toml`, `lodrv.toml` (the drawn cells), the locked `hinrex.limits.toml`, `pending` |
| `tests/` | pytest cases of the measurement scripts; `faults/` the planted faults' patches |
| `doc/` | `design.md`, `design_review.rst`, `failures.md`, `crossed_corners.md`, `benches.md`, `blocks/` (per-block notes), `img/` (layout pictures) |

CPUTABLE
