# LNTA (cells/lnta.spice)

`.subckt lnta rfin rfout fb vbn vcm en pre vdd vss` -- inverter LNTA (PMOS cascoded) with resistive-feedback match, driving the
25 % mixer in current mode; rfout is DC-coupled to the switches and servoed to vcm (0.3 V).

| port | meaning |
|---|---|
| rfin | RF input: MN gate through 10 pF, MP gate through 5 pF cap_cmim; R_f (350 ohm since the settled loop, doc/failures.md 30 and 42; 610 ohm in the first cut below) to rfout |
| rfout | joined drains, to the mixer switches; DC = vcm while enabled |
| fb | servo sense input; joined to rfout in `cells/hinrex.spice` (the stability bench opens the servo loop there) |
| pre | precharge, high during wake-up: fast servo (see third cut) |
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

## Third cut: headroom at 1.08 V, servo margin, wake-up (review RV2, RV4, RV3)

**Headroom (RV2).** rfout sits at V_CM = vdd/4 (0.27 V at 1.08 V), so MP and MC share
vdd - V_CM = 0.81 V. With MC's gate at vss, node xp = VSG(MC): 0.82 V at ss_hot (180u, body at vdd),
which left MP 0.26 V against VDSAT 0.33 V (triode). MP needs xp <= 0.69 V, i.e. VSG(MC) <= 0.69 V at
5.7 mA: MC twice as wide (360u) with its body on its source (own n-well, no body effect) gives
0.68 V (DC sweep of the cascode alone, ss_hot). A replica cannot do it alone: at 1.08 V the gate would
have to go below vss. The gate comes from two PMOS diodes (1u/0.7u) under vdd fed by 14 uA from vbn:
vgc = vdd - 2 VSG, which clamps at vss on both 1.08 V corners and rises to 0.07 V at ff_hot, where
MC would otherwise run out of VSD (2u/0.5u diodes: MP 37 mV at ss_hot; 1u/1u: MC 27 mV at ff_hot).
Cost: +94 fF of MC drain on rfout: V_oc/EMF at 2.4 GHz -1 % at tt, +6 % at ss_hot.

**Servo margin (RV4).** Loop gain T = (1/2) gm_ota (R_z + 1/(s C_c)) 90 gm_t Z_out H_gp H_sen; the
second poles are node M (280 pF against Z_out ~100 ohm, ~6 MHz, lowest when cold) and MP's gate
(9.9 kohm x 5.3 pF, ~3 MHz). Without R_z: 32 deg at ss_cold (Middlebrook, 280 pF / 20 ohm load).
R_z = 27 kohm (rhigh 10u/0.5u) puts the zero at 1.1 MHz; swept 1.4 / 19 / 27 / 35 / 41 / 58 kohm:
27 kohm gave the best least margin (66.8 deg at ss_cold in the LNTA alone, scratch run).

**Wake-up (RV3).** During pre the precharge driver (Gm ~35 mS) holds node M, so the servo sees only
I_excess / Gm and its time constant becomes Gm_tot Z_out / (2 pi f_c) ~ 0.7 us. While pre is high a
second input pair (8u/1u, 3x tail) is switched onto the integrator (R_z shorted), and switches
bypass the gate-bias resistors (MN's gate settles in ~20 ns instead of 106 ns). The fast pair is
isolated from so when idle (its weak-inversion leakage cost 18 mV of servo error at ss_hot). A 12x
tail gave 38 deg of pre-mode margin at ss_cold, 6x 43 deg; 3x gives 52.7 deg. The wake-up is
still slow: the integrator starts from vss and the trim device conducts only above ~0.3 V.

### Runs (signoff sim benches/blocks.toml lnta --corner C; before = first-cut cell on the same bench, vcm = vdd/4)

| figure | tt before / after | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_ms | 77.7 / 78.9 | 60.9 / 62.0 | 63.2 / 67.1 | 95.5 / 97.0 |
| i_ma | 6.00 / 6.01 | 3.56 / 3.56 | 5.67 / 5.68 | 9.42 / 9.44 |
| voc_per_emf 0.9 / 2.4 GHz | 5.12 / 4.16 -> 5.18 / 4.13 | 5.64 / 4.24 -> 5.70 / 4.18 | 4.27 / 3.44 -> 4.64 / 3.66 | 4.46 / 3.79 -> 4.51 / 3.78 |
| s11_db 0.9 / 2.4 (A = 6) | -11.0 / -9.9 -> -11.1 / -10.2 | -10.1 / -9.9 -> -10.2 / -10.1 | -9.95 / -8.91 -> -9.96 / -9.82 | -12.2 / -9.90 -> -12.3 / -10.3 |
| nf_db 0.9 / 2.4 | 1.99 / 2.13 -> 1.94 / 2.08 | 2.24 / 2.41 -> 2.18 / 2.35 | 2.45 / 2.64 -> 2.22 / 2.40 | 1.86 / 1.98 -> 1.82 / 1.93 |
| servo overshoot % / 1 % settle us | 19.4 / 1.80 -> 0.3 / 0.85 | 48.5 / 3.24 -> 0.01 / 0.71 | 2.1 / 2.00 -> 0.03 / 1.84 | 3.7 / 1.45 -> 0.00 / 1.32 |
| rfout DC - vcm, mV | +4.5 | +4.2 | +0.7 | +7.6 |
| ipd_ua | 0.003 | 0.0001 | 0.004 | 0.235 (0.195 before) |

VDS - VDSAT (mV) after, printed by `benches/tb_lnta.sp` (vds_margin_mv_*), same runs:

| device | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| MN | 61 | 82 | **20** | 36 |
| MC | 144 | 251 | 182 | **45** |
| MP | 227 | 168 | 65 | 284 |
| MPR / MNR / MNT | 436 / 222 / 313 | 531 / 132 / 197 | 470 / 30 / 78 | 345 / 306 / 428 |
| OTA M1 / M2 / M4 / M5 / M7 | 80 / 156 / 136 / 279 / 179 | 97 / 156 / 243 / 139 / 60 | 53 / 62 / 186 / 163 / 21 | 53 / 143 / 37 / 434 / 307 |
| vgc (V) | 0.040 | 0.016 | 0.020 | 0.066 |

MP before: 112 / 74 / **-63** / 149 mV. MN at ss_hot (20 mV) is set by V_CM = 0.27 V and the vbn
replica's current density, not by this cell. XMBS runs in triode by design (the clamp).
CPU 3-4 s a run.

Wake-up bench (`signoff sim benches/blocks.toml lnta_wake --corner C`; LNTA + vcm + bias, node M
280 pF through 20 ohm, sequencer emulated: pre ends on three consecutive cm_ok clocks):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| t_pre_ns (lo_en to the end of pre) | 600 | 775 | 1100 | 575 |
| node M - vcm at the end of pre, mV | +1.8 | -8.5 | -7.9 | -5.5 |
| extremes over the next 1.1 us, mV | -0.6 / +9.3 | -16.1 / +4.2 | -12.1 / -2.4 | -11.5 / +5.1 |
| CPU s | 12.4 | 17.7 | 15.1 | 12.8 |

Node M is inside the window when pre ends, but pre lasts 0.6-1.1 us: the wake-up row (1 us from
en) cannot be met with this servo. Open.

## Open problems (third cut)
1. Wake-up: pre 0.6-1.1 us. The integrator climbs from vss through the trim device's dead zone,
   and the precharge driver's Gm shunts the servo's error. Next: a trim that is not dead at so = 0
   (differential trim), or a replica of the whole current loop for the preset.
2. MN's margin at ss_hot is 20 mV (V_CM = 0.27 V); MC's at ff_hot 45 mV.
3. The R_f shunt loop has no break port; its loop gain is about gm1 r_o R_s/(R_s + R_f) ~ 0.7.

## Fourth cut: wake-up presets in the BIAS state (review RV3, continued)

**Where the time went.** A transient of the third cut (`benches/tb_lnta_wake.sp`, ss_cold, node
voltages written out) showed four slow nodes after lo_en, not one: the servo integrator climbing from
vss at the fast pair's slew (~1 V/us, 0.42 V), MN's gate gn charging 10 pF from vbn through a PMOS
bypass with 0.2 V of overdrive (~250 ns), MP's gate gp through an NMOS bypass that is nearly off at
gp ~ 0.9 V, and the cascode gate gc discharging 2 pF with 14 uA (~150 ns). While gn and gp moved the
LNTA sank more than the precharge driver's 1.6 mA and node M stayed 150-280 mV low.

**Fix.** The bias runs one or more clocks before lo_en (sequencer state BIAS). A bias-up detector
on vbn (vss in power-down) lets the LNTA set every bias node then, while the cascode (gate at vdd
until en) keeps the core current at zero:
- gn held at vbn, gp at gpb (replica branch enabled from bias up; bypasses now transmission gates);
- the servo integrator (sz and so) preset to spre, the VGS of a 2x copy of the trim device MNT fed
  from vdd through 7 kOhm (rppd): 25-50 uA a unit against the trim's 22-42 uA;
- the cascode-gate diodes and their sink 7x (about 100 uA): gc leaves vdd in ~25 ns at lo_en.
No port changed. The sequencer emulation of the bench now follows `rtl/seq.sv` clock for clock
(bias_ok through two flops then PRE; cm_ok through two flops then three samples), one clock later
on each side than the third cut's emulation.

### Runs (signoff sim benches/blocks.toml lnta_wake --corner C --out build/h4/wake_C)

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| t_pre_ns (pre rising to falling) | 350 | 450 | 475 | 350 |
| third cut, faster emulation | 600 | 775 | 1100 | 575 |
| node M - vcm at the end of pre, mV | -5.1 | -4.4 | -7.8 | +2.3 |
| extremes after pre (to 2 us), mV | -11.5 / +4.5 | -9.7 / +7.4 | -13.3 / -1.2 | -1.5 / +5.3 |
| node M - vcm at 2 us, mV | +4.3 | +3.1 | -1.2 | +5.1 |
| so at pre rising - final, mV (preset error) | +32 | -24 | -53 | +66 |
| so at the end of pre - final, mV | -1.0 | +2.4 | -2.2 | +1.3 |
| last time node M is 3 mV off its final level, ns after pre rising | 585 | 739 | 844 | 496 |
| CPU s | 22.2 | 22.2 | 19.4 | 19.5 |

Still open: pre lasts 450-475 ns at the slow corners against the ~350 ns budget, and node M leaves
the +-10 mV window after pre at tt (-11.5 mV) and ss_hot (-13.3 mV). The cause left is the one the
third cut named: the precharge driver (Gm ~35 mS) and the servo regulate node M to two references
(vmid + the driver's 1-8 mV offset, and vcm + the servo's), so the servo integrates to the value
that makes the LNTA supply Gm x offset; when pre ends that current steps node M by up to ~13 mV
until the running servo (0.4-1 MHz) pulls it back. Tried and not kept (scratch copies, ss_cold):
the servo integrating the driver's own net current through 1:640 (and 1:320) copies of its push and
pull devices, the driver made class AB by sinks of 0.475 (0.4) x its tail on d1/d2 so that the copies
err on 0.1 mA, not 2 mA: at ss_cold the driver's tail falls to 50 uA (compliance), the sinks then
exceed half of it and the driver became class B with a dead band; node M drifted to +40-50 mV
inside it and pre lasted 725-1075 ns. A driver whose tail and sinks are ratioed by construction
(the sinks taken from the tail's own current) would make that scheme work.

### Block benches after the change (signoff sim benches/blocks.toml lnta --corner C --out build/h4/lnta_C)

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_ms | 79.0 (78.9) | 62.1 (62.0) | 67.2 (67.1) | 97.1 (97.0) |
| i_ma | 6.03 (6.01) | 3.57 (3.56) | 5.69 (5.68) | 9.48 (9.44) |
| voc_per_emf 0.9 / 2.4 GHz | 5.18 / 4.12 | 5.70 / 4.17 | 4.64 / 3.66 | 4.50 / 3.75 |
| s11_db 0.9 / 2.4 (A = 6) | -11.1 / -10.1 | -10.1 / -10.0 | -9.9 / -9.7 | -12.2 / -10.2 |
| nf_db 0.9 / 2.4 | 1.95 / 2.10 | 2.19 / 2.38 | 2.23 / 2.42 | 1.82 / 1.95 |
| VDS - VDSAT mV, MN / MC / MP | 61 / 133 / 238 | 82 / 246 / 174 | 20 / 175 / 71 | 36 / **30** / 298 |
| vgc (V) | 0.028 | 0.010 | 0.014 | 0.050 |
| ipd_ua | 0.003 | 0.0001 | 0.005 | 0.262 (0.235) |

In brackets the third cut. MC's margin at ff_hot fell from 45 to 30 mV: the 7x diodes sit
16 mV lower at ff_hot (vgc 0.050 V against 0.066 V); a 7u/0.8u pair would restore it (not run).

Stability (signoff sim signoff/hinrex.toml stability --corner C --out build/h4/stab_C), unchanged
loops as before: LNTA servo pre high 75.4 / 55.9 / 83.3 / 90.2 deg (tt / ss_cold / ss_hot / ff_hot;
was 72.8 / 52.7 / 81.7 / 88.3); least measured loop 65.6 / 55.9 / 65.6 / 62.4 deg. The bench
still prints no pm_deg, since bbgm's regulator has no break port. CPU 10.6 / 15.4 / 13.3 / 7.6 s.

## Fifth cut: the servo's offset over mismatch (failures entry 35)

Two image-bench samples (tt, 2.4 GHz) were refused by the settled-state check with node M 17.9 and
22.3 mV off V_CM (limit 10 mV, doc/design.md section 12). Aim: the systematic part plus three sigma
of the random part under about 8 mV at tt, with the servo's phase margin and the wake-up kept.

**Where the offset comes from.** The servo forces sen = ref + V_os, with sen = k_f rfout and
ref = k_c vcm (k = divider ratio), so

    rfout - vcm = vcm (k_c / k_f - 1) + V_os / k_f

and node M follows rfout through the on switches (no DC current in the servo's own bench). The kit's
mismatch (`sg13g2_moslv_mismatch.lib`, `resistors_mod_mismatch.lib`; one draw an instance, whatever
its ng): delvto sigma A_VT / sqrt(W L) with A_VT = 3.9 mV um (NMOS) and 2.2 mV um (PMOS); current
factor 0.5 %um (N), 0.33 %um (P); rhigh sheet resistance 5 %um. With the first cut's sizes (k = 1/2, so
the OTA's offset counts twice at rfout):

| contributor | first-cut size | derived sigma at rfout | measured, 30 samples (mean / sigma) |
|---|---|---|---|
| input pair XM1/XM2 | 2u/2u PMOS | 2 x 2.2 sqrt 2 / 2 = 3.1 mV | -0.32 / 3.05 mV |
| mirror XM3/XM4 | 1u/4u NMOS, gm3/gm1 = 1.0 | 2 x 3.9 sqrt 2 / 2 = 5.5 mV | 0.90 / 5.12 mV |
| dividers XRS/XRC | rhigh 0.5u x 74u (0.86 % each) | 0.3 V x 0.86 % = 2.6 mV | -0.28 / 2.10 mV |
| finite OTA gain (rest) | A = gm/(gds2 + gds4) = 27 | (x1 - so)/A x 2: 5.6 mV systematic | 5.35 / 1.84 mV |
| all | | | **5.65 / 6.06 mV, -7.7 to +18.3 mV** |

(`signoff sim benches/blocks.toml lnta_os --corner tt --samples 30`, first-cut cell; the parts are
printed by the bench, doc/benches.md.) The systematic part is in the servo, not in the dividers
(div_mv 0 at the nominal point) and hardly in the switching between rfout and node M (the rx bench
at tt gave cm_m_err_mv 5.55 mV where this bench gives rfout 5.84 mV off vcm): the OTA's DC gain is
only 27, because the sg13_lv devices' output conductance hardly falls with L (gds 0.41 uS for the
NMOS 1u/4u at 1.6 uA, still 0.25 uS at 4u/20u), and the OTA output so (the trim gate, 0.27-0.45 V over
corners) sits 10-90 mV from the mirror's diode x1. The same finite gain turns the trim replica's
mismatch (so moves 18.5 mV sigma between samples: MNR 1.2u/0.13u alone has 10 mV of sigma_VT) into
1.4 mV at rfout. The fast pair and its switch XMSB are cut from so outside pre and leave nothing in
the settled figure; they only move where pre ends (lnta_wake, node M at the end of pre).

**Changes.**
- Divider tap at 2/3 (six rhigh units of 1.5u x 74u a divider, 207 kohm, 2 above the tap): the OTA's
  offset counts x1.5 at rfout instead of x2, and the ratio's sigma falls to (1 - k) sigma_unit
  sqrt(1/2 + 1/4) = 0.64 mV. The pair's input then sits at 0.18-0.22 V: tl rises 50 mV, which gives
  XM2 room for a higher so; the tail XM5 keeps 110 mV at ss_cold.
- Pair 6u/5u (30 um2), mirror 4u/20u (80 um2, gm3/gm1 0.87).
- Loop kept: T = k gm (R_z + 1/(s C_c)) ..., so R_z 27 -> 20 kohm and C_c 5.4 -> 7.2 pF keep k R_z and
  k/C_c (the zero stays at 1.1 MHz). XCS (0.1 pF) removed: the larger pair's gates (0.23 pF) filter
  RF on sen, and the sen pole stays near 5 MHz.
- Trim MNT 12u -> 10u (preset XMTR 2x: 20u): so moves up by ~20 mV, closer to x1 (less systematic)
  while XM2 (top) and XM4 (bottom) stay saturated at every corner.
- Fast pair's tail 3x -> 4x: the same slew on 7.2 pF (pre 25-50 ns shorter than 3x).

**Runs.** `signoff sim benches/blocks.toml lnta_os --corner tt --samples 30 --out build/hB/os_final`
(0.5-0.9 CPU-s a run):

| | mean | sigma | range | mean + 3 sigma |
|---|---|---|---|---|
| rfout - vcm, first cut | 5.65 | 6.06 | -7.7 .. +18.3 | 23.8 mV |
| rfout - vcm, fifth cut | 1.29 | 1.63 | -1.4 .. +4.8 | **6.2 mV** |
| parts (fifth cut): dividers / pair / mirror / rest | 0.13 / 0.07 / -0.16 / 1.26 | 0.64 / 0.92 / 0.98 / 0.61 | | |

Systematic (no mismatch, `lnta_os --corner C`), rfout - vcm in mV: tt 5.84 -> 1.32, ss_cold 4.23 ->
0.17, ss_hot 0.85 -> -1.36, ff_hot 7.55 -> 2.42. VDS - VDSAT of XM2 / XM4 / XM5: tt 183 / 135 / 245,
ss_cold 179 / 245 / 110, ss_hot 77 / 191 / 135, ff_hot 176 / 33 / 395 mV.

Phase margin of the LNTA servo (`signoff sim signoff/hinrex.toml stability --corner C`, LNTA
extracted), run / pre mode, degrees; before = the fourth cut on the same bench:

| | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| before | 84.0 / 76.4 | 79.2 / 58.7 | 90.1 / 84.2 | 85.5 / 90.7 |
| fifth cut | 72.6 / 67.1 | 62.4 / 53.7 | 81.0 / 77.3 | 76.5 / 83.1 |
| least loop of the macro | 64.4 | 53.7 | 64.6 | 61.8 |

The run-mode margin lost 9-17 degrees to the mirror's pole (x1: 1.2 pF of gate against gm3, about
2.5 MHz); the pre mode at ss_cold lost 5 degrees to the 4x tail (3x gave 62.2). CPU 20-40 s a run.

Wake-up (`signoff sim benches/blocks.toml lnta_wake --corner C`), before / fifth cut:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| t_pre_ns | 350 / 425 | 425 / 475 | 625 / 450 | 325 / 400 |
| so at pre rising - final, mV | +20 / +18 | -34 / -59 | -65 / -92 | +52 / +53 |
| node M - vcm after pre, extremes, mV | -12.4 / +3.6 -> -13.8 / +0.9 | -12.4 / +3.7 -> -10.9 / +1.3 | -14.7 / -2.8 -> -3.7 / +7.5 | -2.2 / +3.9 -> -1.6 / +2.0 |
| node M - vcm at 2 us, mV | +3.4 / +0.3 | +2.4 / -0.6 | -2.9 / -2.0 | +3.8 / +0.7 |
| last 3 mV off final, ns after pre rising | 670 / 760 | 567 / 685 | 1099 / 1209 | 533 / 370 |

CPU 16-20 s a run. Pre is 50-75 ns longer at tt, ss_cold and ff_hot and 175 ns shorter at ss_hot,
the corner with the least wake-up margin in the whole-circuit row (0.854 us).

LNTA bench (`signoff sim benches/blocks.toml lnta --corner C`), before / after: gm1 79.0 / 78.8 mS
(tt), rfout DC 0.3058 / 0.3013 V (tt), 0.2742 / 0.2702 (ss_cold), 0.2709 / 0.2686 (ss_hot), 0.3376 /
0.3324 (ff_hot); the servo's 10 mV step now ends at 9.87 mV (was 9.67: the loop's DC error); its
1 % settling 874 -> 1296 ns (tt), 719 -> 698 (ss_cold), 1931 -> 1633 (ss_hot), 1366 -> 1105 (ff_hot),
overshoot 0.6 -> 2.2 % (tt), 0.06 -> 4.0 % (ss_cold). Drawn: `signoff run signoff/lnta.toml` SIGNOFF
PASS (DRC, LVS, gm 60.2 mS extracted at tt); the cell grew from 498 to 535 um wide (the twelve divider
units and the larger C_c).

Whole circuit (`signoff sim signoff/hinrex.toml rx --corner tt --at flo=2.4e9 --out build/hB/rx_tt`,
LNTA extracted, 697 CPU-s): cm_m_err_mv 1.04 (was 5.55), settled 1, gain_db 15.83 (15.90), rej_db
17.10 (16.96), s11_db -13.88 (-14.01). Node M sits 0.3 mV below rfout's servo level in both cuts:
the switching itself adds almost nothing.

Crossed corners of the wake bench (`lnta_wake --corner C`), before / fifth cut: ss_bcs t_pre 375 /
300 ns, node M after pre -14.6 .. -1.8 / -4.4 .. +14.2 mV; ss_cold_highv 550 / 625 ns, +4.7 .. +12.7 /
+0.5 .. +19.0 mV. The step after pre is the precharge driver's Gm times the difference between its
offset and the servo's: with the servo's own systematic part gone it changed sign at ss_bcs. The 3x
fast tail gives the same (ss_bcs +13.7 mV, ss_cold_highv +15.0 mV and 650 ns).

### Design attempts (fifth cut)

| attempt | os at tt (mV) | sigma, 30 samples | PM ss_cold run / pre | kept? |
|---|---|---|---|---|
| PMOS cascodes (gate at ref) and self-cascoded NMOS mirror | +1.2 tt, -6.4 ss_hot | | | no: at ss_hot so (0.47 V) left XM2C 17 mV of VSD |
| self-cascoded NMOS mirror only, mirror 4u/20u | -4.6 tt, -8.7 ss_cold | | | no: XM4 (VDSAT 0.21 V) in triode under the cascode |
| k = 1/2, pair 6u/5u, mirror 4u/20u, dividers 3 x 1.5u units a leg, MNT 8u | +1.7 | 1.84 | 58.8 / 52.2 | no: margin (mirror and sen poles) |
| k = 2/3, XCS removed, C_c 7.2 pF, R_z 20 kohm, mirror 3u/15u | +1.0 | 1.90 | 68.8 / 62.8 | no: sigma |
| same, mirror 4u/20u, MNT 8u | +0.7 | 1.64 | 65.0 / 62.2 | no: pre 75 ns longer at tt and ss_cold, so preset -70 mV at ss_cold |
| same, MNT 10u, fast tail 4x | +1.3 | 1.63 | 62.4 / 53.7 | **yes** |
| same, MNT 10u, fast tail 3x | +1.3 | | (62) | no: pre 25-50 ns longer than 4x |

## Open problems (fifth cut)
1. The run-mode margin fell 9-17 degrees (mirror pole at x1); the least loop of the macro is now
   the LNTA servo's pre mode at ss_cold, 53.7 degrees.
2. Pre lasts 50-75 ns longer at tt, ss_cold and ff_hot (175 ns shorter at ss_hot); the preset of so
   misses by -59 mV at ss_cold and -92 mV at ss_hot, since the preset current (7 kohm from vdd)
   does not track the trim current (22-52 uA).
3. The systematic part left (1.3 mV tt, 2.4 mV ff_hot) is the OTA's finite gain (~45) times x1 - so;
   a cascode needs headroom the 0.27-0.33 V V_CM does not give (attempts above).

## Sixth cut: MN's bias shaped over corners (review RV12; doc/design.md, section 14)

S11 at ss_cold (2.4 GHz) is set by the macro's input conductance, 7.9 mS where -8 dB needs 8.7 mS
(`lnta_zin` bench, doc/design.md section 14), and the gain at ff_hot falls with any input
conductance added there. gm1 at ss_cold adds conductance there and raises the ss_cold gain; at
ff_hot less gm1 raises the gain. The constant-gm core holds the gm of its own L = 1u devices, so the
LNTA's current falls to 59 % of tt at ss_cold and rises to 157 % at ff_hot. The cell itself is not
changed: its bias input vbn (the bias cell's diode replica of MN) now takes a fifth of its current
from the core as before and the rest from a core copy through a PMOS mirror degenerated by rhigh
(input, 10 kOhm) and rppd (output, 1.8 kOhm), I_x = I_c R_h/R_p (`cells/bias.spice`). No redraw.

Block bench (`signoff sim benches/blocks.toml lnta --corner C`, schematic), before / after:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| i_ma | 6.01 / 6.68 | 3.56 / 4.54 | 5.67 / 5.67 | 9.44 / 8.99 |
| gm1_ms | 78.8 / 83.1 | 61.9 / 70.4 | 67.1 / 67.0 | 96.7 / 94.5 |
| p_mw (the LNTA) | 7.21 / 8.01 | | | |
| VDS - VDSAT, mV: MN | 57 / 48 | 78 / 62 | 18 / 18 | 31 / 36 |
| MC | 137 / 140 | 249 / 257 | 177 / 177 | 35 / 33 |
| MNR (PMOS replica's NMOS) | 223 / 195 | 133 / 81 | 31 / 32 | 308 / 324 |

The mirror's operating point (op of the same bench): input 11.4 / 19.8 / 18.2 / 31.5 uA and output
89.6 / 126.6 / 108.0 / 160.8 uA at ss_cold / tt / ss_hot / ff_hot; the output device XMXB has V_SD
0.15 / 0.25 / 0.12 / 0.37 V over vbn against PSP's vdss 0.15 / 0.19 / 0.22 / 0.23 V: at the edge of
saturation at 1.08 V. The shape still comes out as designed at those corners (the figures above),
but there it depends on vbn and the supply more than a saturated mirror would. Open: a smaller drop
on R_p (0.15 V) would give XMXB about 50 mV more, against the devices' V_SG spread in the ratio (not
tried).

First cut (57 % of vbn's current through the mirror, its devices at 5 uA/um): +9 % at ss_cold, -13 % at
ss_hot, XMXB in triode at ss_hot (failures 58).
