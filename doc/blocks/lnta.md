# LNTA (cells/lnta.spice)

`.subckt lnta rfin rfout vbn vcm en vdd vss` -- inverter LNTA (PMOS cascoded) with resistive-feedback match, driving the
25 % mixer in current mode; rfout is DC-coupled to the switches and servoed to vcm (0.3 V).

| port | meaning |
|---|---|
| rfin | RF input: MN gate through 10 pF, MP gate through 5 pF cap_cmim; R_f (610 ohm) to rfout |
| rfout | joined drains, to the mixer switches; DC = vcm while enabled |
| vbn | NMOS gate bias from `bias` (replica of MN, same L and current density) |
| vcm | common-mode reference, 0.3 V |
| en | high = on. Low: MN gate to vss, MP and cascode gates to vdd, servo off and its output to vss |
| vdd, vss | supply |

## gm/ID figures (benches/gmid.sp, tt, 0.2 s CPU)

NMOS at VDS = 0.3 V, PMOS at VSD = 0.9 V, W = 20u in 2u fingers (L = 1u: W = 2u / 4u). eta = S_id/(4kT gm)
from the model's channel-noise output (`sid`).

| device | gm/ID | VGS | ID/W uA/um | gm/gds | fT GHz | eta |
|---|---|---|---|---|---|---|
| N L=0.13u | 8 / 10 | 0.69 / 0.625 | 39.4 / 22.2 | 10.1 / 11.8 | 36 / 27 | 0.84 / 0.80 |
| N L=0.2u | 8 / 10 | 0.605 / 0.545 | 30.5 / 17.9 | 10.5 / 12.6 | 20 / 15.5 | 0.87 / 0.82 |
| N L=0.3u | 10 | 0.50 | 14.5 | 14.6 | 8.9 | 0.80 |
| N L=1u | 8 / 10 | 0.49 / 0.43 | 9.0 / 5.3 | 19.6 / 22.2 | 1.3 / 1.0 | 0.79 / 0.77 |
| P L=0.13u | 6 / 8 | 0.715 / 0.625 | 34.9 / 18.8 | 17.0 / 18.4 | 27 / 20 | 1.48 / 1.43 |
| P L=0.2u | 6 / 8 | 0.71 / 0.615 | 20.9 / 10.9 | 36 / 41 | 10.5 / 7.6 | 1.49 / 1.44 |
| P L=1u | 8 / 10 | 0.58 / 0.525 | 2.3 / 1.4 | 190 / 218 | 0.34 / 0.27 | 1.47 / 1.44 |

Drain capacitance (junction + overlap) is 0.64 fF/um (N) and 0.52 fF/um (P) at every L.

Printed: `eta_n = 0.816` (N, L=0.13u, gm/ID 9), `eta_p = 1.470` (P, L=0.13u, gm/ID 6.5). Both devices carry
the same current, so the inverter's input-referred noise is 4kT (eta_n gmn + eta_p gmp)/gm1^2: the
gm-weighted eta_inv = 1.09. Eq. 20 of the method with R_s = 50 ohm and F_LNTA - 1 = 0.5:
`gm1_min_ms = 43.6`. (Gate resistance and the load are not in eq. 20; the .noise run below has them.)

## Second cut: what limits V_oc/EMF at 2.4 GHz (derivation)

V_oc/EMF = K/(G R_s + K R_s Y_f), G = 1/R_s + 1/R_f + jwC_in, K = (gm1 - Y_f)/(g_ds + Y_f + jwC_out),
Y_f = 1/R_f + jwC_gd(MN) (+ C_gd(MP) without cascode). First cut at tt, from its operating point
(C_gd = C_gdol + C_gd,intr: MN 81 fF, MP 66 fF): wC_gd = 2.2 mS at 2.4 GHz, as large as 1/R_f = 2.27 mS, so
the feedback admittance is |2.27 + j2.2| mS and even K -> infinity gives only 1/(R_s |Y_f|) = 6.2. At the
output, C_out = 0.2 pF (switches) + ~0.13 pF (drains, MP's C_gd) gives wC_out = 5 mS against
g_ds + 1/R_f = 8.5 mS: K falls from 9.4 (DC) to |8.5| at -42 deg. Hence, in order of effect:
(1) cascode MP (its C_gd leaves Y_f, g_ds(MP) 2 mS -> ~0.1 mS); (2) raise R_f to the S11 limit;
(3) MN at higher current density (less C_gd per mS); (4) 10 pF on MN's gate (C_gs + C_gd (1+A) ~ 0.6 pF).
More current does not help: widths, C_gd and C_out scale with it (run a3 below).
PMOS L = 0.2u was not pursued: with the cascode, MP's g_ds is already negligible beside MN's.
The NMOS cannot be cascoded (VDS = 0.3 V) and L > 0.13u adds gate and drain capacitance faster than
gm/gds (11.8 -> 14.6 at L = 0.3u), and MN's g_ds is not the limit at 2.4 GHz.

Design sweep (scratch copy of the cell with the same bench measurements, tt, 0.2 pF on rfout; S11 with a
noiseless resistive load solved for |A| = 6; voc = V_oc/EMF):

| run | change from first cut | I mA | gm1 mS | voc 0.9 / 2.4 | S11 dB 0.9 / 2.4 (A=6) | NF dB 0.9 / 2.4 |
|---|---|---|---|---|---|---|
| s0 | first cut (R_f 440, no cascode) | 5.39 | 82.1 | 3.78 / 3.00 | -- | 2.08 / 2.20 |
| s1 | + PMOS cascode (gate at vss) | 5.38 | 79.9 | 4.21 / 3.51 | -16.7 / -13.3 | 2.15 / 2.30 |
| a1 | s1 + R_f 610 (l = 4.5u) | 5.38 | 79.9 | 5.10 / 3.95 | -10.9 / -9.6 | 1.92 / 2.08 |
| a2 | s1 + R_f 740 (l = 5.5u) | 5.38 | 79.9 | 5.63 / 4.16 | -8.8 / -8.1 | 1.81 / 1.97 |
| a3 | s1 x 1.4 widths (more current) | 7.57 | 112.6 | 4.23 / 3.35 | -14.3 / -9.2 | 1.75 / 1.95 |
| b1 | a1 + 10 pF on MN's gate | 5.38 | 79.9 | 5.28 / 4.04 | -10.9 / -9.5 | 1.88 / 2.04 |
| b3 | b1 + MN 130u at ~43 uA/um | 5.64 | 75.3 | 5.24 / 4.24 | -11.1 / -10.0 | 2.01 / 2.15 |
| b6 | b3 at 7 mA (vbn up) | 6.99 | 83.2 | 5.00 / 4.13 | -11.0 / -9.6 | 1.94 / 2.08 |

S11 depends on the load's phase: an ideal real A = -6 (E source) gives -13.2 / -6.7 dB for s1 and
-9.9 / -6.1 dB for b3, because the Miller current through C_gd(MN) (1 + A) is then purely capacitive. A
physical load (switch resistance with the RF node's capacitance) lags and adds a real part; the bench uses
the resistive load. The chosen design is b3 (with the bias replica made to match it).

## Sizes and reasons (second cut)

- MN W = 130u (65 x 2u), L = 0.13u, at ~43 uA/um (VGS 0.71 V at tt): gmn 43.8 mS at 6.0 mA. Least C_gd and
  drain capacitance per mS (sweep b1 -> b3: +5 % V_oc/EMF, +0.5 dB S11 at 2.4 GHz).
- MP W = 180u (90 x 2u) at the same current, cascoded by MC W = 180u L = 0.13u with its gate at vss:
  node xp sits at VSG(MC) ~ 0.78 V, leaving MP ~0.4 V (0.3 V at 1.08 V). MC's gate is driven by an
  inverter-like pair (XMG1/XMG2: vss when on, vdd in power-down) and held at AC ground by 2 pF (XCG).
- R_f = 610 ohm (rppd w=2u l=4.5u): the largest that keeps S11 ~ -10 dB at 2.4 GHz for A = 6 (a2 fails).
- MN coupling 10 pF (82u x 82u), MP coupling 5 pF (no Miller on MP any more).
- vbn replica in `bias`: XMNN W = 2.7u (was 4u) at 140 uA, 52 uA/um at VDS = VGS, which gives MN 43 uA/um
  at VDS = 0.3 V (vgn 0.709 V tt).
- MNR 1.2u (1:108 of MN) and MNT W = 12u L = 1u: the trim carries 28 uA (tt), 52 uA (ss_hot), 27 uA
  (ff_hot) with the OTA output at 0.28-0.45 V. (1.5u / 6u left the servo railed: rfout 0.288 V at ss_hot,
  0.316 V at ff_hot.)
- Power-down: the cascode gate goes to vdd, so MP's leakage path is two stacked off devices.
- Unchanged from the first cut: gate bias resistors, servo dividers, OTA, power-down switches.

## Results (benches/tb_lnta.sp, vbn from cells/bias.spice, 0.2 pF on rfout)

S11 with a noiseless resistive load solved at each frequency for |A| = 5.5 / 6 / 7 (A = 7 not reachable at
ss_hot 2.4 GHz: open-load A = 5.9, value at open load). NF (LNTA + R_f) with the A = 6 load of 0.9 GHz.

| figure | tt | ss_hot | ff_hot |
|---|---|---|---|
| i_ma / p_mw | 6.00 / 7.21 | 5.81 / 6.28 | 9.20 / 12.14 |
| gm1_ms (gmn + gmp) | 77.7 | 64.2 | 93.6 |
| rfout DC (V) | 0.304 | 0.296 | 0.307 |
| voc_per_emf 0.9 / 2.4 GHz | 5.12 / **4.16** | 4.53 / 3.62 | 4.19 / 3.57 |
| open-load A 0.9 / 2.4 | 9.69 / 7.57 | 7.47 / 5.93 | 7.49 / 6.62 |
| s11_db 0.9 GHz, A = 5.5 / 6 / 7 | -10.0 / -11.0 / -13.2 | -9.1 / -9.9 / -11.9 | -11.1 / -12.2 / -14.7 |
| s11_db 2.4 GHz, A = 5.5 / 6 / 7 | -8.9 / -9.9 / -12.2 | -8.7 / -9.5 / -9.5 | -9.1 / -10.0 / -11.2 |
| nf_db 0.9 / 2.4 GHz | 1.99 / 2.13 | 2.42 / 2.60 | 1.90 / 2.02 |
| zrf_ohm 0.9 / 2.4 (real part 2.4) | 80.3 / 70.8 (62.8) | 88.8 / 76.8 | 55.0 / 51.0 |
| Norton gm per EMF, mS, 0.9 / 2.4 | 63.8 / 58.7 | 51.1 / 47.1 | 76.2 / 70.1 |
| servo BW kHz / overshoot % / 1 % settling us | 1005 / 19.4 / 1.8 | 492 / 3.6 / 2.0 | 510 / 1.3 / 1.4 |
| ipd_ua (en low, rfout at 0 V) | 0.002 | 0.004 | **0.195** |

CPU time: 2.7 s (tt), 3.2 s (ss_hot), 3.4 s (ff_hot). F at tt: 1.58 (0.9 GHz), 1.63 (2.4 GHz), within 1.75;
ss_hot 2.4 GHz: 1.82 (over).

First cut for comparison (same bench before this change, 150 fF, rl = 1500 ohm): V_oc/EMF 3.8 / 3.05,
ipd 0.68 uA at ff_hot.

Z_RF definition: |V(rfout)/I| for a current into rfout, with rfin terminated by the 50 ohm + 200 fF source,
200 fF on rfout and no mixer resistance. For the mixer/model use the Norton pair (gm_norton, zrf).

## Open problems

1. V_oc/EMF at 2.4 GHz is 4.16 at tt (target >= 4.5, ideally 5), 3.6 at ss_hot and ff_hot. The derivation
   above shows the ceiling: C_gd(MN) Miller in Y_f and the 0.2 pF + drains on rfout; R_f beyond ~610 ohm
   costs S11 (a2: 4.16 -> needs R_f 740 with S11 -8 dB). With the mixer, 2 x 1.11 x 0.8 x 4.16 = 7.4
   (17.4 dB) before the baseband pole and the feedback; the gain row must be checked on the whole receiver.
   Not tried for lack of time: MN split into a core plus a neutralising (cross-coupled C_gd) device driven
   from MP's side; less switch capacitance (mixer's choice).
2. S11 at 2.4 GHz for A = 5.5 is -8.7 to -9.1 dB over the three corners (-10 dB for A = 6 at tt and ff_hot,
   -9.5 at ss_hot); the binding -8 dB holds, the -10 dB aim does not at A <= 6. With an ideal real A
   (no load phase) S11 at 2.4 GHz is -6.1 dB: the receiver's transient S11 decides.
3. NF at ss_hot 2.4 GHz is 2.6 dB (F = 1.82 > 1.75): gm1 falls to 64 mS there.
4. Power at ff_hot 12.1 mW (tt 7.2 mW within 10 mW): the vbn replica at high current density tracks the
   process, so MN's current rises 53 % from tt to ff_hot.
5. Servo: 19 % overshoot at tt after the trim device was widened (more loop gain); ss_cold not rerun.
   Compensation (XCC) should be retuned and ss_cold run.
6. The NMOS replica in `bias` sits at VDS = VGS, MN at 0.3 V (DIBL ratio fixed in the sizes, as before).
