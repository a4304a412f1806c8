# Power-on clear (cells/por.spice)

`.subckt por en por_n vdd vss` -- clear for the wake-up sequencer's registers when EN is high while
VDD ramps. Transistors (sg13_lv) and two kit resistors (rppd, rhigh); 36 MOSFETs.

| port | meaning |
|---|---|
| en | the macro's EN pin (0/vdd, or held at 1.2 V from another domain while VDD ramps) |
| por_n | 0 = clear. por_n = en AND (VDD has passed V_rel since the last reset); low with en low |
| vdd, vss | the macro's supply |

por_n already contains en, so the top level (hinrex_ctl in `cells/hinrex.spice`) drives the sequencer's en pin, its clear and enable, with por_n itself, and gates the READY pin with it (READY = the sequencer's ready AND por_n).

## How it works

- **Release detector.** MP (PMOS W=2u L=4u, V_SG = VDD) drives its current into R_D (rppd, 82 kOhm).
  The cell releases when I_MP(VDD) R_D reaches the threshold of the inverter on d (0.32-0.42 V,
  about 0.45 VDD): V_rel = V_SG of MP at I_trip = 3.6-5.7 uA, i.e. 7-11 uA/sq. That density is the
  PMOS's zero-temperature-coefficient point (benches/por_dev.sp: V_SG 0.82 V at tt, gm/ID 3.7/V),
  so V_rel moves little with temperature (ss 0.833 cold, 0.868 hot; ff 0.753 cold, 0.781 hot). A
  PMOS at V_SG = VDD lands near 0.8 V with no divider, where an NMOS would need VDD x k (its
  threshold spread divided by k).
- **Latch.** r (d through two inverters) sets a latch l/lb; once set, k = NAND(l, c) and g =
  NAND(en, k) switch MP off. So there is no static current in the detector (I_trip flows only while
  VDD ramps through 0.5-0.9 V), and no hysteresis resistor in the sink.
- **Arm detector.** MC (W=1u L=4u) into R_C (rhigh, 2.4 MOhm): c rises once VDD passes 0.34-0.51 V
  (arm_v), with en high. While c is low, XMR forces the latch to the held state, XDBK holds db high
  (no set request), and cb holds por_n low. Every node that decides por_n is therefore held by a
  static element (R_D, R_C) below the arm level, not by a race of subthreshold currents. en low
  resets the latch through the same path, so each en rise re-measures VDD.
- **Feedback.** XFBB adds about 1 uA into d once db starts to fall (cut with MP by XFBA): a clean
  crossing on the 100 us ramp.
- **Output.** por_n = NOR3(enb, lb, cb). Each input sits high (held) from power-up.

## Sizes and reasons (figures: por_dev at the nine corners)

- MP W/L = 2u/4u: I_trip / (W/L) = 4.6 uA / 0.5 = 9 uA/sq, the zero-TC density; WL = 8 um^2 keeps its
  V_T mismatch at 0.8 mV (2.2 mV um / sqrt(8)).
- R_D rppd 0.5u x 160u, 316 sq = 81 kOhm (73-91 kOhm over the corners): rppd's +-10 % corner and
  170 ppm/K against rhigh's +-25 % and -2300 ppm/K (rhigh would move V_rel by +-60 mV). L sets the
  centre of the release window (one micron of L: about -2.4 mV of V_rel, ss_bcs).
- Inverter on d: NMOS 3u / PMOS 1.5u, L = 0.13u (threshold about 0.45 VDD, MP saturated at release).
  At the minimum size (0.6u/0.3u) its threshold mismatch made sigma(V_rel) 8 mV; 5x the area gives
  4 mV. XM1S (gate en) in series cuts its 11 nA (ff_hot) leakage with en low.
- MC W/L = 1u/4u, R_C = 2.4 MOhm: armed where I_MC = VDD / (2 R_C), 0.9 uA/sq at 1.1 V: V_SG 0.39-0.54 V;
  static current with en high VDD / R_C = 0.3-0.85 uA (i_on_ua).
- XMR (PMOS 1u/0.13u) over the latch's NMOS stack (2 x 0.15u): 7.5-31x at 0.3 V, 4.0-4.5x at 1.2 V.
  XSET + XSEN (2 x 2u) over XMR: 2.0-2.5x, so a set at en rising wins before c is up.

## Results (benches/tb_por.sp, `signoff sim benches/blocks.toml por --corner C`, schematic)

Ramps 0 -> vdd in 10 us (v_rel_v, en tied to the ramp), 100 us (slow), 1 us (fast), and 10 us with
en held at 1.2 V (hold); V_rel is VDD where por_n crosses VDD/2. early_v: largest por_n while VDD <
V_rel - 50 mV over the four ramps; early_frac: largest por_n / VDD there (VDD > 0.1 V). t_rel_ns:
en rising at VDD steady to por_n at VDD/2. glitch_v: largest por_n with en rising at VDD = 0.65 V.
v_fall_v: VDD where por_n falls below VDD/2 on a 10 us fall (0 = not before VDD reached 0).
arm_v, d_trip_v, i_trip_ua (MP, 10 mV before release), i_peak_ua (largest supply current before
release: the inverter on d near mid-rail) on the 10 us ramp. CPU of one run (one thread).

| corner | v_rel_v | slow | fast | hold | early_v | early_frac | t_rel_ns | i_on_ua | i_off_na | glitch_v | v_fall_v | arm_v | d_trip_v | i_trip_ua | i_peak_ua | cpu_s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.818 | 0.816 | 0.834 | 0.818 | 20.3m | 0.096 | 5.58 | 0.489 | 0.206 | 0.2m | 0.329 | 0.415 | 0.369 | 4.55 | 24.1 | 22.4 |
| ss_cold | 0.833 | 0.826 | 0.859 | 0.833 | 35.5m | 0.078 | 7.09 | 0.304 | 0.0376 | 0.3m | 0.000 | 0.508 | 0.387 | 4.38 | 19.5 | 25.3 |
| ss_hot | 0.868 | 0.866 | 0.884 | 0.868 | 21.7m | 0.104 | 8.48 | 0.401 | 0.165 | 0.2m | 0.319 | 0.428 | 0.388 | 4.29 | 22.5 | 21.5 |
| ff_hot | 0.781 | 0.778 | 0.796 | 0.776 | 13.1m | 0.122 | 5.02 | 0.845 | 8.0 | 0.1m | 0.312 | 0.339 | 0.341 | 4.61 | 37.4 | 21.4 |
| ff_hot_lowv | 0.780 | 0.778 | 0.794 | 0.779 | 13.3m | 0.119 | 6.37 | 0.688 | 6.9 | 0.1m | 0.315 | 0.337 | 0.341 | 4.60 | 37.2 | 23.9 |
| ff_cold_highv | 0.753 | 0.750 | 0.769 | 0.753 | 21.1m | 0.092 | 3.94 | 0.618 | 0.391 | 0.1m | 0.302 | 0.394 | 0.345 | 4.76 | 24.7 | 22.0 |
| ss_cold_highv | 0.834 | 0.826 | 0.863 | 0.834 | 35.8m | 0.078 | 4.68 | 0.373 | 0.0624 | 0.3m | 0.000 | 0.514 | 0.389 | 4.41 | 20.1 | 23.3 |
| ss_bcs | 0.928 | 0.925 | 0.941 | 0.927 | 28.2m | 0.079 | 7.97 | 0.579 | 0.0487 | 0.2m | 0.000 | 0.490 | 0.419 | 5.73 | 28.1 | 23.5 |
| ff_wcs | 0.711 | 0.708 | 0.728 | 0.710 | 14.9m | 0.100 | 4.47 | 0.437 | 1.3 | 0.1m | 0.276 | 0.343 | 0.320 | 3.58 | 21.3 | 22.0 |

- Release window 0.70-0.95 V: every corner and ramp lies in 0.708-0.941 V (margins 8 and 9 mV, at
  ff_wcs on the 100 us ramp and ss_bcs on the 1 us ramp). The four specification corners span
  0.776-0.884 V (margins 76 and 66 mV): the two crossed corners (slow devices with low resistors, and
  the reverse) set the width, rppd's +-10 % adding about +-30 mV to MP's threshold spread. The kit's
  sf and fs corners (27 C, typical resistors, hand runs) give 0.813 and 0.823 V.
- The 1 us ramp releases 14-29 mV above the 10 us ramp (the inverter on d crosses slowly near its
  threshold at ss); the 100 us ramp 1-7 mV below.
- Mismatch (benches/tb_por_mc.sp, 16 instances a sample, 6 samples, 10 us ramp): sigma(V_rel) 3-6 mV
  (96 draws a corner); least and greatest 0.807-0.830 (tt), 0.916-0.939 (ss_bcs), 0.699-0.723
  (ff_wcs). At the crossed corners three sigma reaches about 5 mV past each edge of the window
  (pending below). CPU 25-38 s a sample.
- early_frac <= 0.12 (por_n below 0.2 VDD for VDD > 0.1 V); early_v <= 36 mV.
- en low: i_off <= 8.0 nA (ff_hot, 1.32 V, 85 C; target 10 nA). en high, steady: i_on <= 0.85 uA
  (the arm detector's R_C). t_rel <= 8.5 ns (20 ns allowed).

## What did not work (failures, for doc/failures.md)

1. **The NMOS-at-a-divider detector against a long PMOS pull-up** (the brief's start): the ratio of
   the PMOS current at VDD to the NMOS current at k VDD (both W=1u L=4u, k = 0.5-0.7) changes by less
   than e^0.3 between 0.5 and 1.3 V at tt, ss, ff, -40 and 85 C (hand DC sweep): at their
   zero-TC densities the NMOS's gm/ID (7.5/V) times k equals the PMOS's (4.5/V), so the crossing is
   undefined, and any error moves it by hundreds of mV. Fix: a PMOS at V_SG = VDD against a resistor
   (net slope gm/ID - 1/VDD, about 2.5/V).
2. **Hysteresis by a switched sink** (rhigh in series with R_D, shorted by an NMOS while held, for a
   low static current): released at 0.52-0.54 V at ss_cold with en held at 1.2 V. Below the NMOS
   switch's threshold the sink is 7x weaker while MP already conducts. Fix: no switch in the sink;
   the latch switches MP off instead.
3. **A latch skewed by PMOS widths alone**: started released (0.37-0.66 V at ss_cold, ff_cold_highv,
   ff_wcs). In deep subthreshold the start is decided by leakage; the "weak" long-L PMOS had the
   lower threshold; and the set request r sits at VDD/3 while db lags. Fix: the arm detector (R_C
   holds c at 0) resets the latch through a PMOS and holds db high below about 0.5 V.
4. **MP switched off from lb**: the NAND on lb turned MP off while lb was only half-way down, and the
   cell settled at l = 0.01 V, lb = 0.47 V. Fix: MP's control from l through k = NAND(l, c).
5. **A MOS triode element in the sink** (to cancel the crossed corners): 160 mV spread at 27 C but a
   1.25/V net slope (mismatch x 3.5), -70 mV from cold to hot, and no cancellation at sf/fs. Not kept.
6. **Solver**: "timestep too small" at the release (reltol 1e-4, abstol 1e-13/1e-14) in some runs,
   and the 1 us ramp's V_rel moved by 9 mV between reltol 1e-4 and 1e-5 (one 1e-4 run released at
   0.73 V instead of 0.80 V). Fix: gear, reltol 1e-5, default abstol, rshunt 1e12, step at most 20 ns;
   six option sets then agree within 0.5 mV (ff_wcs, ff_hot_lowv).

## Pending and limits

- `por_mismatch`: 3 sigma of mismatch crosses the 0.70 and 0.95 V edges by about 5 mV at ss_bcs and
  ff_wcs (nominal margins 8-9 mV). A trim or a reference-based comparator would be needed for more.
- Fast power cycling: VDD falling in 10 us, 1 us at 0 V and rising again releases at 0.54 V at
  ss_cold (latch nodes stranded in subthreshold; hand run); 5 us at 0 V gives 0.833 V.
- No brown-out detection: once released, por_n stays high until VDD falls to about 0.3 V (tt, ff) or
  to 0 (ss corners on a 10 us fall). The cell clears at power-up and on en, not on a dip.
- Schematic only: not drawn, no extraction.
