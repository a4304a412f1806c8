# model: behavioural model of the first stage and its 3-bit loop

`model/hinrex.py` (numpy, scipy) holds the method's equations, one function an equation ("A
Systematic Design Method for Direct Delta-Sigma Receivers", Englund et al., 2018: "the method"), and
the macro's first stage and loop in discrete time. `model/bench.py` is the sign-off's command bench
`model`: it measures the model's parameters on the blocks at the run's corner and LO
(`benches/model_params.sp`), runs the model, then runs the rx deck on the transistors at the same
corner and LO, and prints `gain_db`, `sndr_db` and `gain_err_db` (locked rows model_gain, sndr).
`make model-check` runs the model on the blocks' schematics at tt without a transistor run.
Known-answer tests: `tests/test_model.py`.

## Parameters, measured on the blocks (never on the whole circuit)

`benches/model_params.sp`, after the corner's header and `$SIGNOFF_NETLIST` (the drawn LNTA, mixsw
and cmarr from their merged extraction, the others schematic), bias from the macro's own bias cell
(vb, vref, vbn), V_CM ideal at vdd/4:

| figure | how | tt, 2.4 GHz |
|---|---|---|
| gm1 | op, gm of the LNTA's MN + MP (found by their gates gn, gp in the netlist) | 78.8 mS |
| Z_RF(n flo), n = 1, 3 ... 39 | AC current into the RF node: source, pad, LNTA, the switch quad with every gate low, 15 fF of wire | 54.3 - j22.0 ohm at flo |
| g_RF = V_oc / (Z_RF EMF) | AC open-circuit RF voltage per EMF, same network: the Norton current per EMF | |
| R_sw | op, 1 mV across each switch, gate at vdd, node M at V_CM; mean of the four | 12.85 ohm |
| C_M, G_M a net | AC at 5 MHz, node M driven differentially: C_M array, switches (off), bbgm's inputs, DAC b1 at code 4, 20 fF of wire | 29.4 pF, 11 uS |
| gm2 a side | same run, bbgm's outputs held | 4.49 mS |
| C_2, G_2 a side | AC at 5 MHz, integrator 2 driven differentially: 3 cap_cmim, bbgm's outputs, DAC b2, the bench's bbgm load, 30 fF | 9.70 pF, 90 uS |
| I_u1, I_u2 | op, DAC at codes 0 and 7, outputs at V_CM: (I(7) - I(0)) / 14 a side | 9.69, 38.76 uA |

Run: `signoff sim signoff/hinrex.toml model --corner tt --at flo=2.4e9` (34 CPU-s for this deck). C_2
is 9.7 pF, not the 14 pF of doc/design.md section 7: a 39.5 um square cap_cmim is 2.34 pF (1.5 fF/um2),
so the three units give 7.0 pF, and the loads add 2.7 pF.

## The method's N-path equations on this kit (eqs. 21-29)

**Reading of C_BB and R_BB.** Each node-M net meets the RF node through its switch for a quarter of
the LO period, so with a resistive source R_s (R_sw = 0) and a large capacitor C_net the charge balance
gives a time constant of exactly 4 R_s C_net and a held voltage equal to the window's average of the
RF voltage, sinc(pi/4) = 0.900 of its amplitude. Eq. 24 with R_BB large gives
1/omega_p = C_BB (pi^2/4)(Z_s || Z_sh) = 2 R_s C_BB for a flat source, so the method's C_BB is the two
nets of a path together, C_BB = 2 C_net; eq. 24's conductance term 1/(C_BB R_BB) then makes R_BB the
two nets' leak in parallel, R_BB = R_net / 2. The model passes C_BB = 2 C_M and R_BB = 1/(2 G_M).
(test_ideal_npath_pole.)

**Eq. 26.** The text has the harmonic sums inside the reciprocals, which diverges for any R_sw > 0
(i^2 R_sw grows without bound). The model uses the convergent form
Z_sh = 1 / (sum_{3,7,..} 1/(i^2 Z_s*(i flo)) + sum_{5,9,..} 1/(i^2 Z_s(i flo))), i up to 4000, Z_RF above
39 flo taken as the RF node's capacitance (Z_RF(39 flo) 39/i). For a flat Z_s it gives
Z_s / (pi^2/8 - 1) = 4.28 Z_s, the 4-path harmonic shunt, and eq. 22 then gives exactly the window's
average: (pi/(2 sqrt 2)) Z_sh/(Z_s + Z_sh) = 1.111 x 8/pi^2 = sinc(pi/4), with
Z_sh/(Z_s + Z_sh) = sinc^2(pi/4) (test_zsh_flat_source, test_ideal_npath_gain_and_sinc2).

**Per EMF.** The method's g_m,RF Z_RF is the RF node's open-circuit voltage per input; the model
uses the measured Norton current per EMF (g_RF = V_oc/(Z_RF EMF)), so G_BB is per net per EMF and the
differential node-M gain is 2 G_BB. All quantities are complex at flo: a reactive Z_RF couples I and
Q in baseband, and the model keeps I + jQ as one complex envelope.

tt, 2.4 GHz (same run): Z_s = 67.2 - j22.0 ohm, Z_sh = 144.9 + j23.8 ohm, 2 |G_BB| = 14.10 dB,
omega_p / 2 pi = 22.2 + j3.6 MHz (the N-path alone, b1 off), and eq. 27 for G_1 = 15 dB and a 10 MHz
pole, in the same per-EMF frame (G_1/2 a net, |g_RF| = 56.4 mS), gives C_BB = 119 pF, 60 pF a net: the
design's 29.4 pF a net sets the pole higher and leaves the in-band gain to b1 (doc/design.md section 12).

**Eq. 29** with the measured figures (tt, 2.4 GHz, G_blocker 1.19): R_sw < 1/(78.8 mS/1.19 -
1/|Z_RF|) = 20.3 ohm (R_sw 12.85 ohm; 21.0 ohm at ss_hot, 22.3 ohm at ss_cold: not met there). **Eqs. 19-20**: g_m,min = eta/(R_s (F - 1)) (eta 1.09, F_LNTA
1.5: 43.6 mS); F_k limits by eq. 19 (the method's F_2 < 13.65 is a test). The SNDR's thermal noise
is the specification's budget F_DEV = 2.5 with the 0.91 dB folding term (10 log10 pi^2/8), as
EMF-referred white noise of 4 k T R_s F per quadrature component (fixed seed).

## The loop

Per net of node M and per side of integrator 2, complex envelope (I + jQ), SI units:

    C_M dv/dt  = -Y v + Y G_BB e(t) - i_b1(k)          Y = omega_p C_M + G_M (eq. 24, a net)
    C_2 do/dt  = -G_2 o - gm2 v - i_b2(k)              bbgm inverting, b2 negative
    k          = 3-bit code of 2 o (thresholds (j - 4) delta, delta = 200 mV / 7), sampled every 2.5 ns,
                 valid 0.5 ns later (quant3 in benches/lib/env.inc), held (zero-order hold)
    i_b1, i_b2 = (2k - 7) I_u1, (2k - 7) I_u2 a side

The DAC's code raises the current into its _p pins, which cells/hinrex.spice wires to min and outin:
b2 is negative feedback around integrator 2, and b1, through the inverting gm2, adds in band. In band
integrator 2 forces i_b2 = -gm2 v, so i_b1 = g_FB v with g_FB = gm2 I_u1/I_u2 and the first stage's
loop gain is T0 = -g_FB / Re Y (-0.274 at tt, 2.4 GHz; doc/design.md section 3 had -0.13 with b1 =
b2/8; b1 = b2/4 since section 12). The continuous states are integrated exactly (matrix exponential,
20 steps a period, the code edge on a step). The linear form (quantizer gain 1, eq. 12's hold and
delay) gives the same gain within 0.01 dB (`gain_lin_db`).

**Gain** (the gain row's definition): -35 dBm tones at flo + 5 and flo + 100 MHz, 2000 periods to
settle, then a single-bin DFT of node M over 2 us, 2 |v| / EMF, weaker of I and Q.

**SNDR**: one tone near 2.5 MHz, 2^14 codes after 1024, Blackman window, I code, 10 MHz band; levels
from -30 to +1.5 dB of the in-band full scale (b2's 7 units) in 1.5 dB steps; the peak.

**Stability** (model-check): T0 > -1 (node M's net conductance positive), and at a 0.1 mV tone the
loop's codes sit on neither rail for more than half of the second half of 4000 periods.

The cost of b1 adding in band (doc/design.md section 3, "the model must quantify"): on the tt, 2.4 GHz
parameters, peak SNDR 53.6 dB with b1 adding (gain 15.78 dB), 56.3 dB with b1 off (13.61 dB) and 56.4
dB with b1 subtracting (11.78 dB): b1 costs 2.7 dB of SNDR and buys 2.2 dB of gain
(`python3` on the parameters of the tt run above; build/hM/b1cost.py, not kept).

## Results against the transistors

`signoff sim signoff/hinrex.toml model --corner C --at flo=F` (branch hM on commit d0bbc47's cells,
extracted core, fingers merged); gain_tr_db is the bench's own rx run:

| corner, LO | gm1 mS | R_sw ohm | C_M pF | gm2 mS | C_2 pF | I_u1 / I_u2 uA | T0 | model gain dB | transistor gain dB | gain_err_db | sndr_db | CPU s (params / model / rx) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.4 GHz | 78.8 | 12.85 | 29.4 | 4.49 | 9.70 | 9.69 / 38.76 | -0.274 | 15.78 | 16.23 | 0.45 | 53.6 | 34 / 21 / 442 |
| tt, 0.9 GHz | 78.8 | 12.85 | 29.4 | 4.49 | 9.70 | 9.69 / 38.76 | -0.304 | 18.02 | 18.18 | 0.16 | 53.9 | 16 / 10 / 341 |
| ss_cold, 2.4 GHz | 61.9 | 22.33 | 31.9 | 4.14 | 10.30 | 5.51 / 22.07 | -0.342 | 15.41 | 16.03 | 0.61 | 47.9 | 33 / 16 / 434 |
| ss_cold, 0.9 GHz | 61.9 | 22.33 | 31.9 | 4.14 | 10.30 | 5.51 / 22.07 | -0.394 | 18.03 | 18.32 | 0.28 | 47.5 | 34 / 14 / 348 |
| ss_hot, 2.4 GHz | 67.1 | 21.01 | 32.0 | 4.07 | 10.41 | 9.23 / 36.95 | -0.291 | 14.71 | 15.56 | 0.85 | 52.2 | 19 / 13 / 370 |
| ss_hot, 0.9 GHz | 67.1 | 21.01 | 32.0 | 4.07 | 10.41 | 9.23 / 36.95 | -0.326 | 17.11 | 17.43 | 0.32 | 52.7 | 19 / 13 / 320 |
| ff_hot, 2.4 GHz | 96.7 | 10.29 | 26.9 | 4.92 | 9.16 | 15.45 / 61.80 | -0.235 | 15.36 | 15.47 | 0.11 | 54.6 | 12 / 11 / 602 |
| ff_hot, 0.9 GHz | 96.7 | 10.29 | 26.9 | 4.92 | 9.16 | 15.45 / 61.80 | -0.252 | 17.05 | 17.05 | 0.01 | 54.5 | 24 / 15 / 281 |

model_gain (at most 1 dB) is met at every corner and both LOs, worst 0.85 dB at ss_hot, 2.4 GHz; the
model reads low everywhere (next section). The stretch row sndr (at least 60 dB) is missed: 47.5-54.6
dB. The in-band shaping is first order (integrator 2; node M's pole is a filter, not an integrator),
weakened further by b1 adding in band: T0 = -0.34 at ss_cold gives its 47.5-47.9 dB. The peak sits
at 0 dB of the in-band full scale at every corner (+1.5 dB overloads the loop).

## What the model leaves out (the residual)

The model reads low by 0.01 to 0.85 dB, most at the slow corners and at 2.4 GHz. Two terms were
examined with an exact periodic-steady-state computation of the same first stage with ideal
switches (state-transition matrices over one LO period; the RF node as the R-C that fits the measured
Z_RF at flo; parameters of the runs in the table; a scratch script, not in the project), DC gain
with the b1 loop closed:

| parameters of | eqs. 22/24 | ideal switches, 25 % | ideal switches, pulse width at the switch threshold |
|---|---|---|---|
| tt, 2.4 GHz | 16.78 dB (Y 4.10 mS) | 16.44 dB (Y 4.10 mS) | 22 %: 17.54 dB |
| ss_hot, 2.4 GHz | 16.15 (3.50) | 15.52 (3.55) | 19 %: 17.60 |
| ss_cold, 2.4 GHz | 17.55 (3.02) | 16.54 (3.10) | 19 %: 18.87 |
| ff_hot, 2.4 GHz | 15.86 (5.24) | 15.84 (5.17) | 26.3 % (5.4 ps overlap): 14.15 |
| tt, 0.9 GHz | 18.93 (3.69) | 18.97 (3.67) | |

(Widths: doc/failures.md 5 and 33, lodrv's block bench; 22 % at tt is a guess.) Node M's
conductance of eq. 24 agrees with the exact computation within 2 %. Eq. 22 with eq. 26 gives up to
1.0 dB more than the exact computation at 2.4 GHz, where the RF node is capacitive (a brute-force
integration of the same circuit agrees with the exact figure), and none at 0.9 GHz. The pulse moves
the gain by 1-2 dB either way, so the width at the threshold is too coarse a measure: the term needs
the switch conductance over the measured gate waveform of lodrv at each corner and LO. Neither term
is in the model; the next attempt is that pulse measured in the parameter deck (a lodrv transient of
a few LO periods) and G_BB computed for it.

## CPU

A model run (table above): parameter deck 12-34 CPU-s, the model itself 10-21 CPU-s (mostly the SNDR
sweep), the rx transistor run 281-602 CPU-s; the eight runs of a sign-off (four corners, two LOs)
about 60 CPU-minutes, of which the transistor runs are 55. `make model-check`: about 55 CPU-s (two
parameter decks at tt).
