# Noise bench (noise.nf_db): a frozen equivalent checked against the running mixer

Row: double-sideband noise figure at the differential mixer output, .noise on the frozen mixer's
linear equivalent plus 0.91 dB (10 log10 pi^2/8), 5.5 dB or less at every corner, LO 0.9 and
2.4 GHz (the specification, How each figure is measured, nf). Review RV11 found the old equivalent
6-18 dB off the circuit's gain at most LOs; this bench now measures the running mixer itself and
prints nf_db only where its frozen equivalent reproduces it.

Files: `benches/noise.py` (the command bench: three ngspice runs, the check, the figures),
`benches/noise.sp` (the frozen equivalent, two stages), `benches/noise_sw.sp` (the switching run),
`tests/test_noise.py` (the driver's parsing, stand-in and check). Run:
`signoff sim signoff/hinrex.toml noise --corner C --at flo=F` (a command bench of
`signoff/hinrex.toml` with the eight cells; the RF core from its extraction, fingers merged).

## The three runs

| run | circuit | what it gives |
|---|---|---|
| 1. `noise.sp`, stage 1 | the frozen deck (below): RF copy at f_rf = flo + 5 MHz, BB copy at 5 MHz, and a passive copy of the mixer's cells | Z_s = R_sw + Z_RF at the on switch's node-M side (f_rf, flo - 5 MHz, and i flo for i = 3 ... 15, odd): the harmonic shunt Y_sh (eq. 26) and G_up; node M's differential half-circuit admittance Y_BB at 5 MHz with the loop closed and no RF side; the stand-in Y_x = Y_BB - Y_pass for run 2 |
| 2. `noise_sw.sp` | the RF side in transistors as the top level wires it (source, pad, bias, V_CM block, LNTA, LO drivers with the specification's LO, mixsw and cmarr, wire loads), node M's baseband side replaced by Y_x: a conductance and a capacitance a half circuit (either sign), a floating VCCS and capacitor on each pair; a -35 dBm tone at flo + 5 MHz; a differential test current of 10 uA at 10 MHz into the I pair | **measured**: node M's tone, \|V(M+) - V(M-)\| / E at 5 MHz (I and Q); the mixer's input admittance Y_mix = I_mix / V(rfm) at f_rf, I_mix through a 0 V source between the LNTA output and the mixer's rf pin; S11 at f_rf from V and I at RFIN (the rx bench's definition); node M's half-circuit impedance Z_n at 10 MHz with the mixer running (the load that a baseband noise current on one path sees); node M's settled level |
| 3. `noise.sp`, stage 2 | the frozen deck again, its RF termination fitted to run 2's Y_mix, node M's RF-side load set to run 2's Z_n | **predicted**: the frozen gain and S11; then the two .noise runs |

Each run is short: run 2 is 260 ns of transient (the LO held low for 1 ns so that all four switches
are on while the operating point settles node M on the RF node, then 60 ns to settle as the rx
bench, then one 5 MHz period, coherent for 5 MHz, 10 MHz and flo + 5 MHz), the rx bench's tolerances
(gear, reltol 1e-2, KLU). No run reads another bench's results; the three runs of one bench pass
their figures on as .param lines (benches/noise.py).

Tolerance, checked against reltol 1e-3 (kit notes) on the switching run of the sign-off runs at tt
and ss_hot, 2.4 GHz (their `sw.sp` run by hand with reltol 1e-3, then their stage 2 by hand with the
new Y_mix and Z_n): the switching gain moves by +0.10 dB (tt) and +0.30 dB (ss_hot), Y_mix by
1.5 % and 3.0 %, S11 by under 0.06 dB; the check's gain difference falls from +0.24 to +0.07 dB
(tt) and from +0.15 to +0.02 dB (ss_hot), and nf_db moves from 3.79 to 3.76 dB and from 4.68 to
4.66 dB. At 1e-3 the switching run costs 6-9 minutes of wall time against 1-2 (two runs at once), so
the bench keeps 1e-2: its gain differences carry up to 0.3 dB of the solver's error, and nf_db
about 0.03 dB.

The stand-in is exact at 5 MHz, where run 2's gain is read. At 10 MHz, where Z_n is read, its flat
G and C leave out how b1's loop conductance turns with frequency: integrator 2 with b2 has its pole
near 45 MHz (at tt about 2.7 mS of b2 on 9.7 pF), so the loop's -1.09 mS falls to about -1.04 mS and
its susceptance doubles, about 0.04 mS against node M's 3.1 mS at 10 MHz (1 %; estimated, not
corrected: F_BB_added moves by about as much). It is the BB copy's own node-M
admittance with the loop closed by its noiseless linear equivalent (the same loop that the noise run
uses), less the cells that run 2 keeps in transistors (mixsw with its switches off, cmarr, node M's
wire loads: Y_pass, 27.6 pF at tt). At tt it is -1.08 mS and 4.0 pF a half circuit: the negative
conductance is b1 adding in band (the BB copy's Y_BB is -1.08 + j0.99 mS; node M's total stays
positive through the switches).

## The frozen equivalent (`noise.sp`)

The mixer is frozen in phase I+: the LO inputs at DC (loip = loqn = vdd, loin = loqp = 0), so the
macro's own lodrv gives gip high and the others low. .noise runs at one frequency on one linear
circuit, so the deck holds two disjoint copies, each wired as the top level wires it:

- **RF copy at f_rf**: 50 ohm source (the reference contributor), ideal DC block, 200 fF pad, bias,
  V_CM block, LNTA, lodrv (DC), mixsw alone (C_M is a short at RF; the off switches' node-M sides at
  V_CM), a 0 V source for I_mix, and on the on switch's node-M side the termination Y_t: a noiseless
  VCCS conductance (negative allowed) and an ideal C (or L), behind an ideal DC block (1 F) so that no
  operating point sees it.
- **BB copy at 5 MHz**: bias, V_CM block (its node-M sense resistors), mixsw (off) and cmarr, two
  bbgm, integrator 2's C_2 (3 x 2.34 pF = 7.0 pF a side), two DACs at the static code 4 (transistors
  and bias real and noisy), the output loads as the rx bench has them; the quantizer and DAC as
  noiseless VCCS, d i / d v = (I_src + I_sink) / delta a side (delta = 200 mV / 7, the unit currents
  measured in the DAC at the operating point), b1 into node M and b2 into integrator 2 with the top
  level's polarities; code 4's static residue cancelled by ideal currents; the RF side as node M's
  baseband noise sees it: for the operating point (node M's common mode at DC) the ideal-window
  prediction G_up = gamma Re((Y_s(flo + 5 MHz) + Y_s(flo - 5 MHz))/2 + Y_sh) to V_CM on each net
  (gamma = 2/pi^2, Y_s = 1/Z_s); for the noise run, an AC-only admittance on each net (a noiseless
  VCCS and an ideal C, either sign, behind an ideal DC block) added so that the I pair's half-circuit
  impedance at 10 MHz is run 2's measured Z_n. The prediction's own impedance is printed beside it
  (`zn_model_ohm` against `zn_sw_ohm`; `zn_set_ohm` is the copy's after the setting, equal to
  `zn_sw_ohm`).

### The RF termination, fitted to the switching run

With everything else fixed, the frozen mixer's input admittance at its rf pin is a bilinear function
of the termination, Y_in(Y_t) = (Y_0 + b Y_t) / (1 + d Y_t). Three AC runs at f_rf with Y_t = 0,
g1 = 10 mS and 1 kS (a short against the switch's 0.08 S) give Y_0, d and b/d = Y_inf:

    d = (Y_0 - Y_1) / (g1 (Y_1 - Y_inf)),   Y_t = (Y_0 - Y_mix) / (d (Y_mix - Y_inf))

Y_t is set as found (its conductance -2.63 to +0.68 mS in the runs below: mostly negative, node M's
in-band conductance being negative with b1 adding in band) and the frozen Y_in is printed beside
Y_mix (within 0.04 % in every run below). The frozen S11 then differs from the switching S11 only
by what the LNTA does differently under a running mixer.

### The translation RF to baseband

For four 25 % windows w_k(t) that never overlap and always cover the period, the path currents are
w_k(t) i_sw(t), i_sw the switches' channel current, and the path voltages come back to the RF side
as v_src(t) = sum w_k(t) v_k(t). The window's fundamental is c_1 = sin(pi/4)/pi = 1/(pi sqrt 2), so
with the four node-M voltages in quadrature (the differential, single-sideband tone):

    V(M+) - V(M-) at 5 MHz = V_src(f_rf) / (2 c_1) = (pi / sqrt 2) V_src(f_rf)

(the method's eq. 22 carries the same factor). In the frozen equivalent V_src is the termination's
voltage V_t, so its conversion gain is **G_frozen = (pi/sqrt 2) |V_t / E|**, with V_t the AC voltage
of the fitted termination node per volt of EMF (`gain_frozen_db`). What is measured (Y_mix, from
run 2) sets the termination; what is predicted is the LNTA's response to it (the frozen RF copy's AC)
and the window's voltage translation (pi / sqrt 2); node M's 5 MHz tone (run 2) is measured apart,
so the check is no identity.

Printed beside it and not checked (`gain_bb_model_db`): the baseband copy's own prediction
|I_t| |Z_dd| / (pi sqrt 2), with I_t = Y_t V_t the on switch's channel current and Z_dd =
2 / (Y_BB + gamma Y_sh) node M's differential impedance with the ideal-window harmonic shunt
(eqs. 21-26 read for the I path). It is ill-conditioned (the negative Y_BB nearly cancels the
shunt) and reads -3.4 to +0.8 dB off the switching run (table below): the real gate pulses (about
30 ps edges that cross near 0.75 V, where both switches conduct a little: one LO period of run 2's
gates at tt, 2.4 GHz) are not the ideal windows that the current translation assumes. It enters no
figure.

Only the channel current translates: I_mix also charges the switch cell's own capacitance at its rf
pin (about 80 fF of wiring plus the four switches' drain junctions), so I_t is 0.26-0.47 of |I_mix|
at 2.4 GHz and 0.64-0.74 at 0.9 GHz (from the runs below: |Y_t| V_t / |I_mix|). This is why the
first form of the check, |I_mix| |Z_dd| / (pi sqrt 2), read 8.0 dB high at tt, 2.4 GHz and 2.4 dB
at 0.9 GHz (doc/failures.md 52).

### The consistency check (benches/noise.py)

Printed side by side: `gain_sw_db` (run 2, the I pair, the pair whose noise the BB copy computes;
`gain_sw_q_db` the Q pair, within 0.17 dB of it in every run below),
`gain_frozen_db`, `s11_sw_db`, `s11_frozen_db`, their differences and `check_passed`. nf_db is
printed only when |gain_frozen_db - gain_sw_db| <= 0.5 dB, |s11_frozen_db - s11_sw_db| <= 1 dB,
every figure is a number and run 2 is settled (node M's common mode within 10 mV of V_CM and 5 mV
of drift over its window, as the rx bench); otherwise the check's figures and a line saying why, and
no nf_db, so that the row fails. A run that fails to simulate, or a missing figure, ends the bench
with an error (no figure).

### Noise

- F_RF = 1 + (N_t - N_t,src) / (4 k T0 R_s |V_t / E|^2) from .noise on V_t at f_rf: every RF-side
  contributor (source, pad, LNTA with R_f, bias, V_CM block, LO drivers, the on switch) reaches node
  M only through the on switch's channel current, the current into Y_t, so the ratio at V_t is the
  ratio at node M. `rf_src_at_tckt` is the source's own share at the circuit's temperature (1.035 at
  27 C = 300/290: a check of the reference).
- F_BB_added = N_M,BB / (2 x 4 k T0 R_s G_frozen^2) from .noise on V(M+) - V(M-) at 5 MHz in the BB
  copy: the source's noise reaches the I output from both sidebands, hence the 2.
- nf_db = 10 log10(F_RF + F_BB_added) + 10 log10(pi^2 / 8); T0 = 290 K for the source, the circuit
  at the corner's temperature.

Contributors are printed as noise-factor parts: `rf_switch` (the extracted switch cell's nine
merged devices), `rf_lnta_and_drivers` (the rest of F_RF - 1: the drawn LNTA and drivers are
extracted, their devices renumbered), and on the baseband side `bb_dac_cells`, `bb_dac_b1_sources`,
`bb_dac_b1_sinks`, `bb_dac_bias`, `bb_bbgm`, `bb_vcm_sense`, `bb_bias`, `bb_rest`.

## Results

Runs of `signoff sim signoff/hinrex.toml noise --corner C --at flo=F --out build/curves/NAME` on
commit aa32380's bench and cells (2026-12-21, this machine, two of these runs at a time beside the
other helpers' runs, one ngspice thread each). CPU: the three ngspice runs' user + system time as
benches/noise.py measures them (stage 1 / switching run / stage 2, seconds; the bench's cpu_s in
minutes). Gains in dB, EMF to node M's I pair (Q beside it) with the loop closed by its linear
equivalent; the rx bench's gain (README, its 3-bit quantizer, the weaker of I and Q) for comparison.
Z_n: node M's half-circuit impedance at 10 MHz, switching run against the BB copy's ideal-window
prediction.

The eight sign-off cases: **every check passed, nf_db 3.40-4.68 dB against 5.5 dB**, worst at
ss_hot, 2.4 GHz (F_RF 2.218, F_BB_added 0.163). 22.6 CPU-minutes for the eight (2.3-3.3 a run; the
old single-deck bench took 17.0 in the last sign-off run).

| corner, LO | nf_db | gain_sw_db I / Q | gain_frozen_db (diff) | s11_sw_db | s11_frozen_db (diff) | check | f_rf | f_bb_added | rf_switch | Y_mix (mS) | Y_t (mS) | I_t / I_mix | Z_n switching / predicted (ohm) | gain_bb_model_db | rx gain_db (README) | CPU s: 1 / 2 / 3 (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.4 GHz | **3.79** | 16.36 / 16.41 | 16.61 (+0.24) | -12.85 | -12.85 (+0.00) | passed | 1.851 | 0.088 | 0.025 | -0.58 + j8.41 | -0.85 + j2.73 | 0.34 | 309 / 305 | 15.02 | 16.19 | 25 / 89 / 49 (2.7) |
| tt, 0.9 GHz | **3.56** | 18.49 / 18.52 | 18.59 (+0.10) | -10.74 | -10.63 (+0.10) | passed | 1.778 | 0.061 | 0.020 | -1.75 + j6.39 | -2.00 + j4.06 | 0.70 | 323 / 329 | 17.78 | 18.21 | 28 / 61 / 65 (2.6) |
| ss_cold, 2.4 GHz | **3.69** | 16.29 / 16.43 | 16.46 (+0.17) | -6.83 | -6.69 (+0.14) | passed | 1.777 | 0.121 | 0.033 | -2.06 + j9.80 | -2.63 + j3.62 | 0.47 | 372 / 348 | 17.11 | 16.05 | 33 / 70 / 96 (3.3) |
| ss_cold, 0.9 GHz | **3.40** | 18.84 / 19.01 | 18.94 (+0.09) | -6.96 | -6.90 (+0.06) | passed | 1.696 | 0.077 | 0.023 | -2.07 + j7.26 | -2.61 + j4.58 | 0.74 | 372 / 377 | 18.49 | 18.32 | 33 / 54 / 105 (3.2) |
| ss_hot, 2.4 GHz | **4.68** | 15.69 / 15.72 | 15.84 (+0.15) | -8.64 | -8.60 (+0.04) | passed | 2.218 | 0.163 | 0.061 | -1.62 + j9.52 | -2.15 + j3.48 | 0.44 | 347 / 320 | 16.08 | 15.58 | 40 / 67 / 72 (3.0) |
| ss_hot, 0.9 GHz | **4.33** | 17.67 / 17.72 | 17.76 (+0.09) | -10.60 | -10.55 (+0.04) | passed | 2.093 | 0.106 | 0.046 | -1.64 + j6.97 | -2.13 + j4.44 | 0.72 | 344 / 347 | 17.24 | 17.46 | 32 / 66 / 57 (2.6) |
| ff_hot, 2.4 GHz | **3.92** | 15.59 / 15.58 | 15.77 (+0.18) | -20.03 | -20.79 (-0.76) | passed | 1.938 | 0.059 | 0.029 | 0.83 + j7.38 | 0.68 + j1.84 | 0.26 | 221 / 252 | 12.17 | 15.48 | 22 / 110 / 42 (2.9) |
| ff_hot, 0.9 GHz | **3.75** | 17.25 / 17.22 | 17.31 (+0.06) | -16.21 | -16.03 (+0.18) | passed | 1.869 | 0.053 | 0.025 | -0.82 + j5.61 | -0.99 + j3.43 | 0.64 | 245 / 265 | 15.48 | 17.04 | 22 / 59 / 57 (2.3) |

The datasheet's curve (tt, 0.8-2.5 GHz; 0.9 and 2.4 GHz are the sign-off runs above): every check
passed, nf_db 3.55-3.81 dB. 19.5 CPU-minutes for the six added LOs.

| corner, LO | nf_db | gain_sw_db I / Q | gain_frozen_db (diff) | s11_sw_db | s11_frozen_db (diff) | check | f_rf | f_bb_added | rf_switch | Y_mix (mS) | Y_t (mS) | I_t / I_mix | Z_n switching / predicted (ohm) | gain_bb_model_db | rx gain_db (README) | CPU s: 1 / 2 / 3 (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 0.8 GHz | **3.55** | 18.54 / 18.55 | 18.66 (+0.12) | -10.59 | -10.50 (+0.10) | passed | 1.778 | 0.058 | 0.020 | -1.72 + j6.19 | -1.97 + j4.09 | 0.72 | 320 / 330 | 17.74 |  | 26 / 73 / 66 (2.7) |
| tt, 0.9 GHz | **3.56** | 18.49 / 18.52 | 18.59 (+0.10) | -10.74 | -10.63 (+0.10) | passed | 1.778 | 0.061 | 0.020 | -1.75 + j6.39 | -2.00 + j4.06 | 0.70 | 323 / 329 | 17.78 |  | 28 / 61 / 65 (2.6) |
| tt, 1.2 GHz | **3.57** | 18.31 / 18.31 | 18.39 (+0.09) | -11.35 | -11.22 (+0.13) | passed | 1.783 | 0.063 | 0.021 | -1.79 + j6.83 | -2.03 + j3.79 | 0.62 | 322 / 326 | 17.65 |  | 31 / 58 / 73 (2.7) |
| tt, 1.5 GHz | **3.61** | 17.61 / 17.62 | 17.71 (+0.10) | -13.24 | -13.06 (+0.17) | passed | 1.794 | 0.068 | 0.022 | -0.95 + j7.15 | -1.22 + j3.52 | 0.52 | 313 / 321 | 16.31 |  | 37 / 92 / 68 (3.3) |
| tt, 1.8 GHz | **3.65** | 17.16 / 17.16 | 17.29 (+0.12) | -13.88 | -13.75 (+0.12) | passed | 1.809 | 0.068 | 0.023 | -0.65 + j7.51 | -0.91 + j3.22 | 0.45 | 294 / 316 | 15.64 |  | 39 / 120 / 70 (3.8) |
| tt, 2.1 GHz | **3.71** | 16.71 / 16.60 | 16.80 (+0.09) | -13.99 | -13.95 (+0.04) | passed | 1.829 | 0.074 | 0.024 | -0.23 + j7.84 | -0.49 + j2.90 | 0.38 | 306 / 311 | 14.73 |  | 28 / 115 / 75 (3.6) |
| tt, 2.4 GHz | **3.79** | 16.36 / 16.41 | 16.61 (+0.24) | -12.85 | -12.85 (+0.00) | passed | 1.851 | 0.088 | 0.025 | -0.58 + j8.41 | -0.85 + j2.73 | 0.34 | 309 / 305 | 15.02 |  | 25 / 89 / 49 (2.7) |
| tt, 2.5 GHz | **3.81** | 16.31 / 16.31 | 16.57 (+0.25) | -12.58 | -12.61 (-0.03) | passed | 1.860 | 0.089 | 0.026 | -0.69 + j8.48 | -0.96 + j2.56 | 0.32 | 327 / 304 | 14.82 |  | 30 / 88 / 79 (3.3) |

Where the noise factor goes (tt): F_RF - 1 = 0.78-0.86, of which the on switch 0.020-0.026 and the
rest the LNTA with R_f, its bias and the LO drivers (`rf_lnta_and_drivers`); F_BB_added 0.06-0.09
(the DAC's b1 cells and bbgm the largest). At ss_hot (ss devices, 85 C) F_RF rises to 2.09-2.22 and
F_BB_added to 0.11-0.16. Against the method's first-stage budget F = 2 (the specification):
F_RF + F_BB_added is 1.84-1.95 at tt, within it, and 2.20-2.38 at ss_hot, over it (the row's
5.5 dB still holds: 4.33 and 4.68 dB).

## Neglected (stated)

- The ideal window's voltage translation pi / sqrt 2 is not measured apart: the gain check covers it
  (+0.06 to +0.25 dB in every run above).
- Node M's RF-side load under the baseband noise is measured at 10 MHz and taken as flat to 5 MHz
  (a conductance and a capacitance); the ideal-window prediction is within -0.7 to +1.2 dB of it.
- Noise folded from the LO's harmonics other than through the 0.91 dB term; the I-Q coupling of the
  baseband noise through the reactive part of the RF node; the switch's noise as a frozen
  on-resistance (`rf_switch`, 0.01-0.03 of F).
- The quantizer and DAC as a linear, noiseless, delay-free gain (the quantizer's 0.5 ns and half its
  2.5 ns hold: about 3 degrees at 5 MHz); DAC switching noise (static code). The switching run uses
  the same linear loop, so the check does not cover it; the rx bench's gain with its 3-bit quantizer
  is in the table for comparison.
- Harmonics of eq. 26 above the 15th (they enter the operating point's G_up and `gain_bb_model_db`
  only).
