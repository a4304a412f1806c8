# Crossed corners

Each block's shortest bench, outside CI, at the crossings that the specification's ranges allow
(issue "Crossed corners"): slow and cold (ss_cold, the locked corner, for reference), fast and hot
at low supply (ff_hot_lowv: ff, 1.08 V, 85 C, bcs), fast and cold at high supply (ff_cold_highv:
ff, 1.32 V, -40 C, bcs), slow and cold at high supply (ss_cold_highv: ss, 1.32 V, -40 C, wcs), and
passives against transistors (ss_bcs: ss devices, 1.08 V, 27 C, bcs resistors and capacitors;
ff_wcs: ff devices, 1.32 V, 27 C, wcs). The corners are defined in `benches/blocks.toml`; the run is
`make crossed` (signoff sim of each bench at each corner, 3 at a time; schematic cells of this
change; LO at 2.5 GHz for lodrv and lodet); the table below is the output of
`python3 benches/crossed_table.py` on that run's printouts (generated, not edited). The locked
corners are unchanged.

| bench | figure | ss_cold | ff_hot_lowv | ff_cold_highv | ss_cold_highv | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| lnta | gm1 mS | 62.07 | 85.9 | 89.02 | 70.71 | 74.65 | 81.88 |
| lnta | V_oc/EMF 2.4 GHz | 3.375 | 2.567 | 3.364 | 3.686 | 2.826 | 3.58 |
| lnta | S11 dB | -20.8 | -16.11 | -18.88 | -20.31 | -23.59 | -17.54 |
| lnta_wake | pre ns | 425 | 200 | 400 | 550 | 375 | 375 |
| lnta_wake | node M at end of pre, mV | -5.992 | 0.7811 | 5.019 | 10.6 | -8.717 | -5.009 |
| lnta_wake | node M last 3 mV off, ns | 567.3 | 205 | 662.3 | 926.6 | 582.5 | 929.4 |
| lodrv | width at switch threshold % | 17.52 | 23.86 | 25.89 | 25.64 | 17.32 | 26.11 |
| lodrv | width at vdd/2 % | 23.75 | 26.18 | 26.57 | 27.45 | 23.39 | 26.64 |
| lodrv | overlap ps | 0 | 0 | 3.665 | 2.693 | 0 | 4.518 |
| lodet | lo_ok up s | 4.599e-09 | 3.376e-09 | 2.95e-09 | 6.337e-09 | 5.547e-09 | 4.144e-09 |
| lodet | lo_ok down s | 1.763e-07 | 1.689e-07 | 1.355e-07 | 1.527e-07 | 1.825e-07 | 1.543e-07 |
| bias | bias_ok ns | 16.14 | 18.86 | 7.458 | 9.811 | 21.46 | 8.359 |
| bias | core uA | 12.35 | 28.52 | 19.94 | 14.24 | 21.46 | 19.25 |
| bias | power-down uA | 3.438e-05 | 0.1231 | 0.001179 | 8.14e-05 | 0.0006593 | 0.01556 |
| vcm | precharge to cm_ok ns | 505.5 | 92.76 | 71.63 | 105.5 | 506 | 84.47 |
| vcm | node M error mV | -8.841 | -3.678 | -3.998 | -5.167 | -11.86 | -0.7058 |
| bbgm | gm2 mS | 4.896 | 4.23 | 5.796 | 5.379 | 4.229 | 4.995 |
| bbgm | power-down uA | 4.519e-05 | 0.1618 | 0.001381 | 8.686e-05 | 0.0003579 | 0.01772 |
| dac | b2 residue uA | -2.568 | 0.2956 | 1.504 | -0.1346 | -2.104 | 1.631 |
| dac | b1 unit uA | 9.013 | 9.705 | 9.603 | 9.17 | 9.172 | 9.71 |
| dac | settling ns | 0.7725 | 0.5675 | 0.4075 | 0.5125 | 0.7825 | 0.4275 |
| int2_hold | r_diff kohm | 10.41 | no figure | 15.62 | 13.73 | 12.28 | 14.93 |
| int2_hold | output offset mV | 0.0002203 | 4.061 | 0.008879 | 5.8e-05 | 0.02322 | 0.6219 |

What the crossings showed (a row or an open item for each):

- **LNTA at low supply with fast devices or low-resistance passives.** V_oc/EMF at 2.4 GHz falls to
  2.57 (ff_hot_lowv) and 2.83 (ss_bcs), against 3.4-3.7 at the locked corners: with V_CM = vdd/4 =
  0.27 V and the replica's high current density, MN's drain margin collapses when the supply is low
  and the devices fast (or R_f low). That is 3.3 dB of the LNTA's open-circuit voltage under ff_hot's,
  and the whole-circuit conversion gain at 2.4 GHz fails its 15 dB limit at ff_hot_lowv. Not mended;
  listed (pending: crossed_lnta_lowv).
- **Precharge at 1.08 V with slow devices.** The V_CM precharge driver takes 505 ns to cm_ok at
  ss_cold and ss_bcs, and node M ends 11.9 mV low at ss_bcs, outside the 10 mV window (the tail runs
  out of headroom: doc/blocks/vcm.md). The wake-up row is the judge at the locked corners; listed
  (pending: crossed_precharge).
- **LNTA wake-up at high supply and cold** (ss_cold_highv): precharge 550 ns and node M 10.6 mV off at
  its end; ff_wcs: node M settles within 3 mV only after 929 ns. Listed with the wake-up row.
- **LO pulse width at the switch threshold**: 17.3 % at ss_bcs, as at ss_cold (17.5 %), under the
  20 % budget (pending: lo_driver_timing). Widths at vdd/2 hold 23 % or more everywhere; the overlap
  at the fast high-supply crossings is 2.7-4.5 ps (ff_hot 1.32 V in the locked corners).
- **Integrator 2 with the DAC off** (int2_hold): no figure at ff_hot_lowv, as at ff_hot (the reading
  changes sign in its window: a 4 mV offset from the off DAC's leakage, not a latch).
- Bias start-up, LO-activity flag, bbgm and DAC work at every crossing; bbgm's gm2 spans
  4.23-5.80 mS (the project row's 4.0-5.0 mS window is for the locked corners).

Changed after the table (rerun at the crossings by the block benches named, not by `make crossed`):
- The LNTA servo's offset repair (failures 36) moved its wake-up at the crossings (`lnta_wake`): pre
  300 ns at ss_bcs and 625 ns at ss_cold_highv, node M stepping +14.2 and +19.0 mV when pre ends
  (the precharge driver's offset against the servo's); still listed (pending: crossed_precharge).
- bbgm's PTAT/R bias (failures 38): gm2 4.84 / 4.98 / 4.27 / 4.67 / 4.30 mS at ff_hot_lowv /
  ff_cold_highv / ss_cold_highv / ss_bcs / ff_wcs (`bbgm`), inside the 4.0-5.0 mS window at every
  crossing now.
