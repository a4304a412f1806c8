# Noise bench (noise.nf_db): frozen-switch .noise with an N-path translation

Deck: `benches/noise.sp`. Row: double-sideband noise figure, .noise with the switches frozen in one
phase plus the 0.91 dB folding term, 5.5 dB or less at every corner, LO 0.9 and 2.4 GHz.

## What the bench simulates

The mixer is frozen in phase I+: the LO inputs are held at DC (loip = loqn = vdd, loin = loqp = 0),
so the macro's own LO gating (lodrv) gives gip high and gqp, gin, gqn low. ngspice's .noise runs at
one frequency on one linear circuit and cannot translate frequency. So the netlist holds two
separate copies of the macro's blocks, each wired as the top level (hinrex_core) wires them, and
each run at its own frequency:

| copy | frequency | contents |
|---|---|---|
| RF | f_rf = flo + 5 MHz | 50 ohm source (the reference contributor), ideal DC block, 200 fF pad, bias, V_CM block, LNTA, lodrv (DC inputs), mixer with switch I+ on. C_M is removed (`ncm` -> 0) because at RF it is a short; the three off switches' node-M sides go to V_CM. The on switch's node-M side is terminated in Z_t (below). |
| BB | 5 MHz | bias, V_CM block (its node-M sense resistors included), mixer with its C_M and all switches off, two bbgm, integrator 2's C_2, two DACs at static code 4 (d2 d1 d0 = 1 0 0, transistors and bias real and noisy), output loads as in the rx bench, the loop's linear equivalent, and the RF side as seen from node M (G_up, below). |

Every bench element that is not the macro is noiseless: the terminations and G_up are VCCS
conductances or ideal L and C, the loop is VCCS, the residue cancellation is ideal current sources.

## The translation (4-phase, 25 % N-path; the method, Section III-D, eqs. 21-26)

Switch window of 25 %: its fundamental is (2/pi) sin(pi/4) = sqrt2/pi. Let gamma = 2/pi^2.

- RF current I_rf at flo + df into the switches gives each path a baseband current I_rf/(pi sqrt2),
  with phases 0, 90, 180, 270 degrees: I+ and I- carry it in opposite signs (differential mode),
  Q alike, 90 degrees later.
- The four path voltages, upconverted through the same windows, give V = gamma Z_BB I_rf at RF:
  Z_in = R_sw + (gamma Z_BB(df) || Z_sh), Z_BB = the node-M half-circuit impedance in differential
  mode with the loop closed and the RF side removed, Z_sh the harmonic shunt of eq. 26 (read as the
  parallel of the branches i^2 Z_s(i flo), conjugated at i = 3, 7, 11, ...: for a resistive Z_s
  it gives the known 4.3 (R_s + R_sw)).
- Hence at the termination (voltage V_t across gamma Z_BB || Z_sh):
  **V(M+) - V(M-) at 5 MHz = (pi/sqrt2) V_t at flo + 5 MHz**, and the model's conversion gain is
  G = (pi/sqrt2) |V_t/E| (printed as `gain_lin_db`).
- The other way, a real baseband voltage on one path drives the RF side in both sidebands; folding
  back, its own path sees only the real part of the RF admittance (the imaginary part couples I
  into Q): each node-M net sees G_up = gamma Re(Y_s(flo) + Y_sh) to V_CM, Y_s = 1/(R_sw + Z_RF),
  averaged over flo +- 5 MHz.

Order in the control section: (1) operating point, DAC unit currents measured, loop and residue
currents set; (2) Z_s = R_sw + Z_RF measured by AC at the on switch's node-M side (termination open,
EMF shorted) at flo +- 5 MHz and at i flo, i = 3 ... 15 odd, giving Z_sh; (3) G_up set, operating
point and its errors; AC at 5 MHz with +1 into M+ and -1 from M- gives the loaded half-circuit
impedance, G_up is taken out to get Z_BB; (4) Y_t = 1/(gamma Z_BB) + 1/Z_sh set as a conductance and
an ideal C (or L with a DC block) at f_rf; AC for V_t/E and the frozen S11; (5) .noise at f_rf on V_t;
(6) .noise at 5 MHz on V(M+) - V(M-).

The loop: quantizer + DAC as noiseless VCCS from V(outip) - V(outin), per side
d i/d v = (I_src + I_sink)/delta, delta = 200 mV/7, I_src and I_sink the unit currents of the DAC's
first cell measured at the operating point (b1 9.74 uA, b2 39.2 uA a unit at tt; the cell's nominal
10 and 40 uA), b1 into M+/M-, b2 into integrator 2, with the top level's polarities (b1 _p into M+,
b2 _p into outin). The static residue of code 4, (2k - 7) I_u = +I_u into _p and -I_u from _n
(4 x for b2), is cancelled by ideal bench currents; what is left (source/sink imbalance and the
bbgm offset) sets the operating-point errors printed.

Noise factors (T0 = 290 K for the source; the circuit is at the corner's temperature):

- F_RF = 1 + (N_t - N_t,src)/(4 k T0 R_s |V_t/E|^2). Every RF-side contributor (source, LNTA, R_f,
  bias, lodrv, the on switch) reaches node M only through the termination, so the ratio at V_t is
  the ratio at node M. `rf_src_at_tckt` is the source's own share at the circuit temperature
  (1.035 at 27 C = 300/290, a check of the reference).
- F_BB_added = N_M,BB / (2 4 k T0 R_s G^2): the source's noise reaches the I output from both
  sidebands (double sideband), hence the 2.
- nf_db = 10 log10(F_RF + F_BB_added) + 10 log10(pi^2/8).

The contributor lines are noise-factor parts (referred to 4 k T0 R_s): `rf_*` of F_RF - 1, `bb_*`
of F_BB_added. Poly resistors do make noise in this kit: R_f (rppd) is `rf_lnta_rf`, 0.14 at tt.

## Check of the translation against a transient

The same translation on the mixer bench's open-loop circuit (ideal 80 mS LNTA model, 300 ohm,
0.1 pF, lodrv and mixer cells, C_M only on node M; a scratch deck, not kept) against that bench's
transient (mixer block notes, tt):

| flo | frozen model G (dB) | transient G (dB) | frozen Z_in at rf (ohm) | transient (ohm) |
|---|---|---|---|---|
| 2.4 GHz | 13.16 | 14.01 | 53.5 | 58.9 |
| 0.9 GHz | 16.32 | 16.47 / 16.71 (I / Q) | 75.1 | 78.0 |

The frozen model reads 0.2 dB low at 0.9 GHz and 0.85 dB low at 2.4 GHz (the real pulses are not
ideal 25 % windows; their finite edges also cut the high harmonics that eq. 26 counts). A low G
makes F_BB_added pessimistic; F_RF is a ratio at one node and does not depend on it. Z_sh moved G
by only 0.07 dB there (eq. 26 summed to i = 31 against 15), although its series converges slowly
(terms fall as about 1/i once Z_RF(i flo) is capacitive).

## Results (runs of `signoff sim signoff/hinrex.toml noise --corner CORNER --at flo=F`, cells as of this run)

| corner | flo | nf_db | f_rf | f_bb_added | gain_lin_db | s11_frozen_db | vm_op_err_mv | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 GHz | 3.44 | 1.673 | 0.115 | 12.1 | -5.4 | 6.7 | 64 |
| tt | 0.9 GHz | 3.22 | 1.609 | 0.093 | 14.8 | -6.6 | 7.7 | 67 |
| ss_cold | 2.4 GHz | 3.38 | 1.625 | 0.140 | 10.9 | -4.4 | 5.3 | 41 |
| ss_cold | 0.9 GHz | 3.13 | 1.551 | 0.114 | 14.1 | -5.3 | 6.5 | 37 |
| ss_hot | 2.4 GHz | 4.51 | 2.083 | 0.205 | 10.1 | -4.1 | 6.8 | 38 |
| ss_hot | 0.9 GHz | 4.18 | 1.957 | 0.165 | 12.9 | -4.9 | 8.2 | 38 |
| ff_hot | 2.4 GHz | 3.55 | 1.730 | 0.108 | 12.4 | -6.1 | 8.0 | 32 |
| ff_hot | 0.9 GHz | 3.36 | 1.671 | 0.088 | 14.6 | -7.8 | 8.8 | 31 |

Wall time on a shared machine, one ngspice thread, two runs at once. CPU time measured with
`/usr/bin/time`: tt 2.4 GHz 53 s, tt 0.9 GHz 60 s, ss_hot 2.4 GHz 38 s (wall within 1 s of CPU:
the run is compute-bound). All under the 2 CPU-minute budget. Worst: ss_hot, 2.4 GHz, 4.51 dB against 5.5 dB.

Largest contributors (noise-factor parts):

| corner, flo | LNTA MN | LNTA MP | R_f | bbgm (I) | DAC cells (I) | switch | bias (BB) |
|---|---|---|---|---|---|---|---|
| tt, 2.4 GHz | 0.232 | 0.253 | 0.144 | 0.059 | 0.043 | 0.014 | 0.012 |
| tt, 0.9 GHz | 0.201 | 0.238 | 0.144 | 0.050 | 0.031 | 0.007 | 0.012 |
| ss_hot, 2.4 GHz | 0.419 | 0.383 | 0.176 | 0.099 | 0.079 | 0.039 | 0.023 |
| ss_hot, 0.9 GHz | 0.363 | 0.358 | 0.176 | 0.083 | 0.056 | 0.020 | 0.023 |

In bbgm the error amplifier of the source regulator (xmo1-xmo4) is as large as the input pair:
its noise moves the common source node vs, and the cross-coupled loads turn part of it
differential. Against the architecture's budget (LNTA 0.5, R_f 0.25, switches 0.1, DAC 0.15, rest
0.5): the LNTA takes 0.49 at tt and 0.84 at ss_hot, R_f 0.14-0.18, the DAC 0.03-0.08.

## Operating point

Node M's worst distance from the V_CM block's output (`vm_op_err_mv`) is 5-9 mV; the I pair's
differential error 12-13 mV and integrator 2's differential output 27-33 mV (`vout_dm_mv`, about
one quantizer step: the static code 4 does not match the bbgm offset, and the linear loop holds the
rest). The RF node sits within 5 mV of V_CM (the LNTA servo). Node M's common mode is held at DC by
G_up (about 0.3 kohm to V_CM), which stands for the RF side's DC path through the switches.

## Neglected (stated in the deck)

- Noise folded from LO harmonics other than through the 0.91 dB term; the I-Q coupling through the
  reactive part of the RF node (it would load one path with the other's response).
- The real LO pulse: the switch is frozen fully on; edges, overlap and gaps are not seen (see the
  transient check: 0.2-0.85 dB of gain).
- Quantizer and DAC delay (0.5 ns plus half of the 2.5 ns hold, about 3 degrees at 5 MHz) and its
  signal-dependent gain (unity taken); DAC switching noise (static code).
- Harmonics of eq. 26 above the 15th.
- The flicker noise of the LNTA at RF offsets is in .noise as the model gives it at f_rf (none);
  baseband flicker at 5 MHz is included.

## Open problems

1. `gain_lin_db` (the frozen model's gain) is 10-15 dB, below the 15 dB gain row at 2.4 GHz; the
   rx transient on the current cells reads lower still. F_BB_added is referred through this model
   gain: when the gain is raised, F_BB_added falls. The NF figures are those of the cells as they
   stand now.
2. The frozen model's S11 is -4.1 to -7.8 dB (the transient's, in the current rx runs, about -6 dB
   at tt, 2.4 GHz): the match row fails on the current cells; the NF computed here includes
   that mismatch.
3. The contributor names are fixed lists of device names in the cells: a renamed device drops out
   of its group (the group sum stays as it was and `rf_rest`/`bb_rest` grows); nf_db does not
   depend on these lists.
4. The model is checked against a transient only on the open-loop mixer bench; once rx runs clean,
   compare `gain_lin_db` with `rx.gain_db` at each corner.
