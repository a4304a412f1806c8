# mixer: 25% quadrature NMOS passive mixer, node-M capacitors, power-down pull-downs

Changed with the drawing (section "Drawn as two cells" below): the cell is the switch cell `mixsw`
and the C_M array cell `cmarr`, each drawn and extracted alone, and every whole-circuit row
simulates their extraction.

Changed with the settled closed loop (doc/design.md, section 12): C_M is 28 units a phase, 26.3 pF
(was 43 units, 40.4 pF), which raises the node-M pole and the gain at 5 MHz at the slow corners; the
rejection stays at 14.0 dB or more at ff_hot (rx, 2.4 GHz). The tables below are the first cut's.

Changed after this first cut (lead, for the gain row at 2.4 GHz; `doc/design.md`, sections 4 and 5):
switches 96 um (wsw = 96u, ngsw = 32) and C_M = 43 units = 40.4 pF a phase. The tables below are the
first cut's (144 um, 60 pF).

Cell `cells/mixer.spice`, bench `benches/tb_mixer.sp` (open-loop first stage with an ideal
transconductor and lodrv); R_on at every corner and the power-down level from `benches/tb_lodrv.sp`.

## Ports and parameters

| port | meaning |
|---|---|
| rf | RF node: LNTA output, DC V_CM = 0.3 V held by the LNTA servo |
| gip gqp gin gqn | 25% gate pulses from lodrv (0..vdd) |
| mip mqp min mqn | node M (integrator 1): I+, Q+, I-, Q- |
| pd | power-down, active high: rf and the four node-M nets pulled to vss |
| vss | ground, switch bulk |

The cell has no parameters (it had ncm, wsw and ngsw in the first cut): it places the switch cell
`mixsw` (cells/mixsw.spice: four 96u/0.13u switches of 32 fingers, the pull-downs) and the array cell
`cmarr` (cells/cmarr.spice: four cap_cmim instances of m = 28 units of 25 um x 25 um, 26.3 pF a
phase), each drawn on its own. C_M is changed in cmarr.spice and in `CM_MAP` of layout/core.py
together; the switch width in mixsw.spice and in `mixsw()` of layout/core.py.

## Switch size: R_on from the method's eq. (29)

R_sw < (gm1/G_blocker - 1/Z_RF)^-1. Blocker gain at the RF node from the architecture: 3 dB under
(G1 at 5 MHz - 12 dB) = 16.5 - 15 = 1.5 dB, G_blocker = 1.19. With the measured Z_RF = 134 ohm
(tt, 2.4 GHz, below):

| gm1 | 50 mS | 65 mS | 80 mS |
|---|---|---|---|
| R_sw max (eq. 29) | 28.9 ohm | 21.2 ohm | 16.7 ohm |

Target R_on <= 20 ohm at ss_cold, VGS = 1.08 - 0.3 V, VSB = 0.3 V. Measured R_on x W = 2.6 kohm um
at ss_cold (L = 0.13 um, 3 um fingers), so W = 144 um. L is the minimum: least capacitance per
siemens. The drain, which has fewer shared diffusions with an even finger count, faces rf, where the
four switches meet.

R_on, DC bench with body effect (tb_lodrv, 1 mV across, gate at vdd, node M at V_CM):

| corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| R_on (ohm) | 8.6 | 18.1 | 16.2 | 6.5 |
| switch Vth with VSB = 0.3 V (V) | 0.476 | 0.543 | 0.501 | 0.399 |

R_on is 18.1 ohm at ss_cold: this meets the 20 ohm target but not eq. (29) if gm1 = 80 mS (16.7 ohm).

## The trade: R_on against capacitance on rf and driver power

Measured by AC at 2.4 GHz, tt (scratch bench, four 144 um switches): 85 fF drain capacitance per
switch off, 125 fF on, gate capacitance 224 fF (switch on). The drain figure is about 0.59 fF/um,
three times the junction capacitance the model reports at its operating point, because overlap and
fringe are counted.
Whole-bench figures (tb_mixer, tt, 2.4 GHz, gm1 = 80 mS, 300 ohm || 0.1 pF LNTA model):

| W (um) | R_on tt / ss_cold (ohm) | C on rf, switches off + 0.1 pF (fF) | Z_RF at 2.4 GHz (ohm) | G_BB open loop at 5 MHz (dB, from EMF) | lodrv power (mW) |
|---|---|---|---|---|---|
| 144 (cell) | 8.6 / 18.1 | 442 | 134 | 14.0 | 8.57 |
| 96 | 12.9 / 27.1 | 329 | 167 | 15.1 (driver not resized, 8.0 mW) | about 6 if resized (scales with gate C) |
| 85 (meets C_RF 0.3 pF) | 14.6 / 30.6 (R x W) | 300 | about 180 | - | about 5.5 |

- C_RF budget (<= 0.3 pF including about 0.1 pF of LNTA drains) allows at most about 85 um of
  switch: R_on 31 ohm at ss_cold, over eq. (29) for any gm1 of 50 mS or more.
- The 144 um switches put 0.34-0.38 pF on rf (0.44 pF with the LNTA): Z_RF falls to 134 ohm and the
  open-loop G_BB at 2.4 GHz to 14.0 dB from the EMF. That is under the 15 dB row and under the
  planned G1 (16.5 dB at 5 MHz), so the loop cannot set the gain at 2.4 GHz with these switches and
  80 mS. At 0.9 GHz G_BB is 16.5 dB (Z_RF 240 ohm).
- Going from 144 to 96 um gains 1.1 dB of G_BB, costs 1.5x R_on, and saves about 2.5 mW of driver
  power.

Both limits cannot be met at once on this kit. The decision is the lead's: the 144 um cut meets the
R_on target and leaves G_BB short; about 96 um gives G_BB 15 dB open loop and needs gm1 <= 55 mS for
eq. (29) at ss_cold.

## C_M (eq. 27)

C_BB = gm1/(G1 w_bw) * sqrt(2)/pi * Z_RF/(Z_RF + R_sw). With gm1 = 80 mS, G1 = 17.5 dB (7.5),
f_bw = 10 MHz, Z_RF = 134 ohm, R_sw = 8.6 ohm (tt) this gives 72 pF (ncm = 77); with 60 mS, 54 pF.
The cell keeps 60 pF (ncm = 64) until the lead fixes gm1 and G1. The units of one phase are one
instance with m = ncm, so they share one mismatch draw. Mismatch between phases is kept (four
instances).

## Power-down pull-downs

4 um NMOS on each node M, 2 um on rf, gate pd. R_on about 0.27 kohm at ss_cold (R_on x W scaled by
the overdrive, 0.55 V against 0.23 V), so tau = 16 ns with 60 pF and node M is within 1 mV of vss
0.2 us after pd rises (derived, not simulated). Measured level in power-down (tb_lodrv, en low, pd
high): 0.1 uV at ff_hot. No leakage path: in power-down the switches have 0 V across them.

## Bench results (tb_mixer, tt)

| flo | gbb_db (I / Q) | gbb_vin_db | zin_ohm (rf total, mixer running) | zrf_ohm (standalone) | crf_ff | p_lo_mw | ron_ohm | CPU |
|---|---|---|---|---|---|---|---|---|
| 2.4 GHz | 14.01 / 14.01 | 20.03 | 58.9 | 134 | 442 | 8.57 | 8.57 | 220 s |
| 0.9 GHz | 16.47 / 16.71 | 22.49 | 78.0 | 240 | 442 | 3.25 | 8.57 | 126 s |

Method: EMF 10 mV at flo + 5 MHz, 50 ohm into a 50 ohm match (vin = EMF/2); VCCS 80 mS into rf;
300 ohm from rf to an ideal 0.3 V source (LNTA output resistance, and the stand-in for its CM
servo); 0.1 pF on rf. Node M started at 0.3 V by .ic; 100 ns settling, then a coherent 200 ns
window (one 5 MHz period, 481 / 181 RF periods); amplitudes by projection on sine and cosine after
`linearize` at 10 ps. Z_RF (standalone) is the AC impedance at flo of the LNTA model plus the mixer
with all four switches off (drain capacitance on rf); zin_ohm is |V(rf)|/|gm1 vin| at the tone with
the mixer running (Z_RF in parallel with the mixer's input). Node M's mean sits at 300-301 mV.

Commands: `signoff sim benches/blocks.toml mixer --corner tt --at flo=2.4e9` and `... --at flo=0.9e9` (flo has no
default in the deck). Transient 300 ns, 10 ps maximum step.

## Drawn as two cells: mixsw and cmarr

`cells/mixer.spice` places `mixsw` (cells/mixsw.spice: the four 96 um switches, the five pull-downs)
and `cmarr` (cells/cmarr.spice: C_M, 28 units of 25 um cap_cmim a phase); layout/core.py draws each
as its own cell and the mixer cell places both (doc/blocks/layout.md). The split lets the noise
bench's RF copy hold the switches without C_M (its node-M side carries the translated termination)
while its BB copy holds both cells, all extracted: the mixer's `ncm` parameter is gone. In
`signoff/hinrex.toml` and `benches/blocks.toml` mixsw and cmarr are the listed cells and the mixer is
a level above, included by `cells/hinrex.spice` (and by the decks that place it alone). The top level
no longer adds 34 fF on each LO gate: that estimate was the mixer's own drawn LO route, now in mixsw.

`signoff run signoff/mixer.toml`: DRC 0 errors and LVS match on mixer, mixsw and cmarr; the planted
fault (a via left out in mixsw) caught by the mixer's LVS; SIGNOFF OPEN on row ron alone (below).
Rows, each on one drawn cell:

| row (limit) | cell | tt | ss_cold | ff_hot | cpu_s |
|---|---|---|---|---|---|
| ron, ohm (<= 19.5, eq. 29) | mixsw | 12.85 | **27.08** | 9.75 | 2 |
| cm_iq, % (<= 1) | cmarr | 0.120 | 0.110 | 0.133 | 0.3 |

(`signoff sim signoff/mixer.toml ron|cm --corner CORNER`.) R_on is the same as on the whole mixer.
cm_iq is the difference of the I and Q pairs' differential node-M capacitance at 5 MHz over their
mean (13.73 / 13.75 pF at tt), with the array's wiring. Its limit: 30 dB of image rejection allows
sqrt(e^2 + phi^2) <= 2 / 10^(30/20) = 6.3 % of I/Q gain and phase error in all (IRR = 4/(e^2 + phi^2)
for small errors); a C_M difference moves the node-M pole and so I against Q by at most as much, and
the drawn array is given 1 % of the 6.3 %. A phase's total node-M capacitance is 27.18-27.22 pF at
tt (C_M 26.3 pF and 0.81-0.86 pF of wiring), 29.80-29.84 at ss_cold (cap_wcs), 24.56-24.60 at ff_hot.

**Whole-circuit runs with the drawn mixer** (LNTA, LO drivers, mixsw, cmarr extracted):

Noise bench, tt (`signoff sim signoff/hinrex.toml noise --corner tt --at flo=F --out build/hA/noise_tt_..`),
before (mixer schematic, commit 6f47dc0) and after:

| flo | nf_db | gain_lin_db | s11_frozen_db | rf_switch | cpu_s |
|---|---|---|---|---|---|
| 2.4 GHz | 3.908 -> 3.923 | 15.457 -> 14.959 | -13.03 -> -11.60 | 0.0305 -> 0.0324 | 107 -> 148 |
| 0.9 GHz | 4.777 -> 3.515 | 36.12 -> 24.18 | -9.07 -> -7.93 | 0.686 -> 0.046 | 100 -> 263 |

(CPU seconds on a machine loaded by other runs.) At 2.4 GHz the drawn mixer costs the frozen model
0.50 dB of gain and 1.4 dB of S11, and 0.015 dB of noise figure. Where it goes, from hand runs of the
extracted run's netlist with one group of mixsw's wiring capacitors left out: all of mixsw's wiring
out 15.356 dB (S11 -12.68), rf's wiring alone out 15.280 dB (S11 -12.41). So the rf node's 80.5 fF
takes 0.32 dB (64 fF of it to the four node-M nets: the switches' drain and source finger metal, which
grows with W, not with the number of fingers; node M is an AC ground at RF for the off switches), the
node-M and gate wiring 0.08 dB, and the devices extracted finger by finger (their own junction
areas) 0.10 dB.

At 0.9 GHz the frozen model is not a good measure: the translated termination's conductance is
negative there (gt_s = -2.3 mS: b1 adds in band, so Re Z_BB < 0), and the termination and Z_s sit near
a pole of the linear model (V_t / V_rf = 17 before, 5 after; gain_lin 36 and 24 dB against rx's 18 dB).
A 5 % change of the RF node moved the noise figure by 1.3 dB. See doc/failures.md.

rx, 2.4 GHz (`signoff sim signoff/hinrex.toml rx --corner C --at flo=2.4e9 --out build/hA/rx_C`), against
the sign-off run of commit 98d4761 (mixer schematic, README):

| corner | gain_db | rej_db | s11_db | cpu_s |
|---|---|---|---|---|
| tt | 15.208 (15.90) | 16.334 (16.96) | -12.045 (-14.01) | 731.6 |
| ff_hot | **15.008** (15.33): met by 0.008 dB | 14.593 (14.02) | -16.873 (-18.10) | 836.3 |
| ss_cold | **14.673** (15.58); Q 15.150 | 20.977 (21.34) | **-6.854** (-7.70) | 670.8 |
| ss_hot | **14.860** (15.64); Q 15.147 | 21.443 (21.25) | **-7.694** (-8.64) | 634.9 |

With the mixer drawn, the gain row misses at ss_cold and ss_hot (the I path; Q keeps 15.15 dB) and
S11 misses at ss_hot as well as at ss_cold. At tt and ff_hot I and Q are within 0.03 dB; at the slow
corners I is 0.3-0.5 dB under Q, where the LO pulses are narrowest at the switch threshold (pending
lo_driver_timing) and gip carries the LO-activity flag's jumper (21.4 against 18.0 fF in lodrv).
The imbalance is not the drawing's: the same ss_cold netlist with the mixer's schematic and the top
level's four 34 fF gate loads put back (hand run of build/hA/rx_ss_cold's run.sp, as at commit 6f47dc0;
build/hA/exp_rx_ss_cold_sch, 531.6 s) gave I 15.578 / Q 16.012 dB, rejection 21.341 dB, S11 -7.696 dB:
the drawn mixer takes 0.9 dB from both paths at ss_cold. With the drawn mixer and the gate loads put
back (build/hA/exp_rx_ss_cold_gw, 683.5 s): I 14.637 / Q 15.258 dB, S11 -6.809 dB, so dropping the
gate loads is worth +0.04 dB on I.

A first tt run that still had the top level's 34 fF on each LO gate (counted twice with mixsw's
33.7 fF) gave 15.306 dB, rejection 16.923 dB, S11 -12.027 dB (796.5 s).

## Open problems

1. G_BB at 2.4 GHz (14.0 dB open loop) is below the gain row with the 144 um switches: switch
   width, gm1 and the LNTA's own drain capacitance must be traded together (table above).
2. C_RF 0.44 pF against the 0.3 pF budget.
3. eq. (29) at gm1 = 80 mS wants 16.7 ohm at ss_cold; the cell has 18.1 ohm.
4. The pull-down discharge time is derived, not simulated (wake-up and power-down benches will show it).
5. Drawn, the rf node carries 80.5 fF of the switches' own wiring (64 fF of it to node M): 0.32 dB of
   gain and about 1 dB of S11 at 2.4 GHz (noise bench, tt). With the whole core extracted the gain at
   ff_hot is 15.008 dB against 15 (section "Drawn as two cells").
