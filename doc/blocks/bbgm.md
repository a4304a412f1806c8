# bbgm: baseband transconductor gm2 (pseudo-differential, PMOS inputs, CMFF)

`.subckt bbgm inp inn outp outn vb pd vdd vss` (cells/bbgm.spice) -- ports unchanged.

| port | meaning |
|---|---|
| inp inn | inputs, node M (DC ~0.3 V) |
| outp outn | differential output current into integrator 2 (DC ~0.3 V) |
| vb | not used since the fourth cut (PTAT/R loop inside); kept for the top level |
| pd | power down, active high: no current, outp/outn pulled to vss |

## Second review, case 1 (VSG = vdd - V_CM): fixed
The input sources are not at vdd but on a regulated node `vs`. A replica pair Mr1/Mr2 (16u/0.5u each,
1/28 of M1/M2, gates on inp and inn, so the replica sits at the actual input common mode) is fed 20 uA
copied from vb; its source is `vsr = V_CM,in + VSG(10 uA)`. An error amplifier (NMOS pair 4u/0.5u,
10 uA tail from vb, PMOS mirror) drives the pass device Mpass (160u/0.13u) so that `vs = vsr`. The
input devices then carry 28x the replica current whatever VDD is: gm2 follows the vb current (the
constant-gm copy) and device ratios only. Measured: vs - vsr = -2 mV (tt).

The replica's gates on inp/inn (no port needed, nothing loads node M) also make vs follow the input
common mode, so the input devices' common-mode current stays constant (a tail-like behaviour at low
frequency, pseudo-differential for the differential signal).

## Common-mode feed-forward and output level
- CMFF (the method, Section IV-B): Mf1/Mf2 (32u/0.5u, 2 units each) sum the input currents into the
  NMOS diode Md (8u/1u, 4 x 2u fingers); the output sinks Ms1/Ms2 (66u/1u, 33 x 2u fingers = 8.25 x Md)
  copy that sum, so a common-mode input current is cancelled at the outputs.
- Output common mode: **local feedback through diode loads, no port needed.** Diode-connected PMOS
  Mld (32u/0.5u, gm_d ~ 0.35 mS) from vs to each output carries its share only when the output sits at
  the same VSG as the inputs, i.e. at the input common mode; the sink (8.25 x Md = M1 + Mld + Mlx)
  balances there. Output common-mode resistance 1.0 kOhm. A vcm port is not needed: the level is node
  M's common mode, itself V_CM by the LNTA servo; a separate V_CM reference would have to match node
  M's within ~5 mV, since gm/ID ~ 17 turns 20 mV into 36 % of current.
- Output resistance: cross-coupled PMOS Mlx (49u/0.5u, gm_x ~ 0.53 mS) cancel the differential
  conductance of sinks, inputs and Mld (Nauta-style): g_diff = g_ds + gm_d - gm_x. Mlx = 48u gave
  34 kOhm at tt; 50u gave 81 kOhm at tt but -105 kOhm at ss_cold; 49u is taken (tt 61 kOhm).

## Sizes and budget (tt)
- M1/M2: gm2 = 4.8 mS at 280 uA planned, gm/ID ~ 17 (0.63 uA/um at L=0.5u, measured on the kit);
  W = 448u (28 units of 16u). Measured 264 uA, gm = 4.55 mS.
- Power: 2 x (M1 280 + Mld 20 + Mlx 30) + CMFF 40 + replica 20 + amplifier 10 + pbias 10 = 0.77 mA
  = 0.92 mW planned; 0.79 mW measured at tt. The plan's 0.5 mW allows only 0.21 mA a side (gm/ID 24,
  weak inversion); note that the b2 full scale asks ±266 uA a side of integrator 2, so each side
  needs about I0 >= 0.27 mA of class-A current anyway.
- Header Mhd (120u/0.13u, gate pd) in series with Mpass: without it the off leakage of Mpass was
  0.54 uA at ff_hot; with it 0.15 uA. It costs ~20 mV of Mpass's 0.26 V at ss_cold.
- pd: ox and the internal PMOS bias pulled to vdd, gb (copy of vb) grounded, outputs to vss (1u).

## Measured, first cut (benches/tb_bbgm.sp; vb from an ideal 10 uA into the kit diode)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm2_ms (per side, 1 MHz) | 4.51 | 4.72 | 4.33 |
| gm2 at 100 MHz, mS | 4.52 | | |
| rout_kohm (differential, per side) | 61 | -216 (over-cancelled) | 25 |
| rout_cm_kohm | 1.0 | 0.98 | 1.0 |
| vout_cm_mv (outputs open, 12 pF) | 324 | 335 | 315 |
| cm_step_out_mv (+20 mV CM input step: output CM moves, does not integrate) | 14.9 | 14.0 | 15.2 |
| cm_step_diff_mv / gm_cd_us (CM to differential, nominal) | 0 / 0 | 0 / 0 | 0 / 0 |
| p_mw | 0.79 | 0.58 | 1.00 |
| i_pd_ua (pd high, inputs at vss) | 0.002 | 0.00003 | 0.15 |

gm2 spread tt to corners: +5 % (ss_cold), -4 % (ff_hot) with an ideal 10 uA; with the real bias block
it follows the constant-gm current. Commands: `signoff sim benches/blocks.toml bbgm --corner tt` (CPU 5.8 s),
`ss_cold` (8.1 s), `ff_hot` (7.1 s).

## Source regulator headroom and the gm2_tracking row (third cut)

Row gm2_tracking (gm2.gm2_ms, 4.0-5.0 mS, `benches/tb_bbgm.sp`, vb from an ideal 10 uA) missed at
ss_hot (3.66 mS). Operating points of the bench's circuit (hand op runs), first cut:

| corner | I(M1), uA | replica, uA | I(M1)/replica (28 designed) | vs - vsr, mV | Mo2 VDS - VDSAT, mV | gm/ID of M1 |
|---|---|---|---|---|---|---|
| tt | 261 | 10.23 | 25.5 | -3.1 | 182 | 17.3 |
| ss_cold | 216 | 9.15 | 23.6 | -5.8 | 4 | 21.9 |
| ss_hot | 233 | 9.47 | 24.7 | -6.0 | 13 | 15.7 |
| ff_hot | 293 | 11.03 | 26.5 | -0.9 | 378 | 14.8 |

- The regulator does lose headroom at 1.08 V: ox, the pass gate, must sit VSG(pass) under vdd (0.52 V
  at ss_hot), while the amplifier's tail sits VGS(Mo) under vsr (0.36 V), so Mo2 had 4-13 mV over
  VDSAT at the slow corners and the loop settled 6 mV off (about 9 % of M1's current, 28 x 3.7 mS
  x 6 mV). Mended: the pair is 16u/0.5u (weak inversion, ot about 50 mV lower) and the pass device
  320u/0.13u (VSG lower). Offset now -0.3 / -3.3 / -2.3 / +1.9 mV (tt, ss_cold, ss_hot, ff_hot), ratio
  26.7 / 24.9 / 26.1 / 27.7; Mo2 keeps only 7-9 mV over VDSAT at ss_cold and ss_hot.
- That is not the main loss. With a fixed reference current, gm = I x gm/ID, and M1 runs in weak to
  moderate inversion, where gm/ID goes as 1/(n kT/q): 21.9 at -40 C against 14.8-15.7 at 85 C, a
  1.4x spread over temperature alone. The window 4.0-5.0 mS is 1.25x wide. The first cut met ss_cold
  only because its current fell 17 % there (mirror and regulator headroom); with every current exact,
  ss_cold would give about 5.5 mS and ss_hot about 4.3 mS. No fixed-current sizing meets both.
- What would: a current with a positive temperature coefficient. A local constant-gm loop on rppd
  (gm = c/R) is flat with temperature but spreads with rppd's corners (286 / 234 ohm/sq at wcs / bcs:
  -9 %, +11 %), which leaves 4.45-4.55 mS at tt as the only feasible centre. Mixing about one third
  of the fixed copy with two thirds of an R-set PTAT current leaves about -10 % / +2 % over the four
  corners (ss_hot is low in both parts), which fits with a centre near 4.7 mS. Not built in this cut.
- In the macro vb is not fixed: it is the constant-gm core's copy, 0.61x (ss_cold) to 1.55x (ff_hot)
  of tt (`doc/blocks/bias.md`). With M1 in weak inversion that moves gm2 about 0.78x to 1.3x of tt:
  the row's bench, with its ideal 10 uA, does not show what the macro does.

Measured after the change (`signoff sim signoff/hinrex.toml gm2 --corner C --out build/h3/gm2_C`):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm2_ms (row: 4.0-5.0) | 4.66 | 4.90 | **3.81** | 4.46 |
| rout_kohm (outputs held at 0.3 V) | 21.0 | 36.2 | 23.0 | 14.0 |
| rout_cm_kohm | 1.00 | 0.97 | 1.21 | 1.01 |
| vout_cm_mv | 324 | 335 | 330 | 314 |
| p_mw | 0.83 | 0.60 | 0.67 | 1.03 |
| i_pd_ua | 0.003 | 0.00005 | 0.007 | 0.17 |
| cpu_s | 6.9 | 7.8 | 6.8 | 8.0 |

Before (same bench): gm2_ms 4.51 / 4.72 / 3.66 / 4.33, rout_kohm 61 / -216 / 58 / 25, p_mw 0.79 / 0.58 /
0.64 / 1.00.

Loop-break point: `vbrk` (0 V, between vs and the amplifier's sense gate). A stability bench injects
there (`alter @v.X.vbrk[acmag] = 1`, loop gain -v(vs)/v(vsn)); no port and no instance change.

## Integrator 2 with the DAC off (over-cancelled load)

The first cut's -216 kOhm at ss_cold is a reading with the outputs held at 0.3 V. Free, the outputs
settle 35-45 mV above the input common mode (the diode loads), where the differential conductance is
positive. `benches/int2_hold.sp`: bbgm on integrator 2 (14 pF a side), the b2 DAC attached and off,
the next stage's bbgm on the outputs, inputs at V_CM = vdd/4; a 1 uA differential current for 100 ns
(about 9 mV), figures 20 us later, r_diff from the decay over 0.25-0.45 us. Hand run at ss_cold,
first cut (Mlx 49u): r_diff 12.2 kOhm, vod 0.26 uV after 20 us: it did not latch either. Mlx is
still reduced to 46u so that the held reading is positive at every corner too (14-36 kOhm above):
the precharge holds the outputs at V_CM, and the DAC's common-mode residue moves them.

`signoff sim benches/blocks.toml int2_hold --corner C --out build/h3/int2_C` (Mlx 46u):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| r_diff_kohm | 13.9 | 10.4 | 11.9 | (sign change in the window: none) |
| vod_kick_mv | 9.4 | 8.8 | 9.0 | 3.9 |
| vod_end_mv (20 us later) | 0.13 | 0.0002 | 0.39 | 5.8 |
| cm_dev_mv (output CM - input CM) | 24 | 45 | 39 | 7 |
| cpu_s | 10.9 | 11.4 | 12.8 | 11.0 |

The 5.8 mV at ff_hot is a steady offset, not a latch: the same at 5, 10 and 20 us, and 0.16 uV with
the DAC removed (hand run); the off DAC, all cells steered one way at code 0, leaks into one output
(about 3.3 nA/um of PMOS source at 85 C, 1.32 V) against r_diff.

## gm2 over temperature and process: a PTAT/R bias inside bbgm (fourth cut)

The row gm2_tracking (4.0-5.0 mS a side at the four corners) asks for a window 1.25x wide. With M1
in moderate inversion, gm2 = I1 (gm/ID)1, and the third cut fed I1 from vb. Two facts ruled vb out:
(a) a fixed current leaves gm/ID's spread, 1.39x from ss_cold to ss_hot (table below); (b) in the
macro vb is the constant-gm core's copy, 0.61x (ss_cold) to 1.55x (ff_hot) of tt (`doc/blocks/bias.md`),
which would move gm2 about 0.8x to 1.3x: the row's bench, with its ideal 10 uA, hid that.

Derivation. gm/ID of M1 (hand op runs of the bench's circuit, `build/hC/hand/op2.sh`, M1 at 0.6-0.8
uA/um, L = 0.5u), relative to tt: ss_cold 1.35, ss_hot 0.87, ff_hot 0.80. The current that holds gm2 is
I1 ~ 1/(gm/ID): 0.74, 1.15, 1.25. Candidates, relative to tt:

| current | law | ss_cold | ss_hot | ff_hot | gm2 spread |
|---|---|---|---|---|---|
| fixed (the row's bench) | 1 | 1 | 1 | 1 | 1.39x (gm/ID) |
| constant-gm core (the macro's vb) | 1/(mu R^2) | 0.61 | 0.99 | 1.55 | 1.5x |
| constant-gm loop at M1's density (built, first attempt) | gm = f/R | | | | 1.38x measured |
| PTAT over rppd | n Ut ln K / R | 0.71 | 1.08 | 1.31 | 1.22x measured |

T ratios 233/300 and 358/300 make PTAT fit gm/ID's temperature law (needed 0.74 and 1.15; PTAT
0.78 and 1.19); what is left is rppd's corner spread, 286/234 = 1.22x (wcs at ss, bcs at ff), inside the
1.25x window with about 1.4 % each side. A loop at M1's own density (gm = f(IC)/R) is worse: f moves
with the inversion level and the current does not follow T.

Circuit (cells/bbgm.spice): Ma (40u/0.5u) against Mb (K = 8, 320u/0.5u, own well) over Rg (rppd
1u x 122u, about 32 kOhm), both at a tenth of M1's density (gm/ID of Ma 27 at tt, near weak
inversion): I = n Ut ln 8 / Rg = 2.3 uA at tt. A cascoded NMOS mirror (bottoms L = 4u, cascode gate vcn
from a long diode) closes the loop and copies 4x into the PMOS diode pbi and 4x into the error
amplifier's tail; Mrs gives the replica 20 uA; vb is no longer used (port kept for the top level).
Start-up: st, held up by a 0.15u/10u PMOS, pulls pa low until a copy of the loop current through a
cascode on vcn pulls st down (a plain copy on nl failed: with vcn low the dead loop left nl floating at
0.36 V and the start-up saw a live loop; bench op at ss_cold, gm2 0.001 mS). Power-down: pa and pbi
to vdd, nl to vss, Mbsw stacks Mb off.

Systematic errors found and mended on the way (hand op runs, I1/I_loop; all vdd-correlated, so they
widened the ss-to-ff ratio):
- NMOS mirror drains at 0.4 V (diode) against 0.6-1.0 V (outputs): I_a/I_b 1.10 at tt, 1.12 at ff_hot.
  Self-cascode left 1.02-1.04; a cascode on vcn (diode 0.4u/10u) leaves 1.003-1.019.
- Replica drains at vss (VSD 0.73 V) against M1's 0.43 V: the replica now drains into a 16u/1u NMOS
  diode (0.28-0.39 V). Mrs and the pbi diode at L = 4u took 1 % off the ss-to-tt error but put 3 pF
  on pbi (150 ns to charge from 10 uA at start-up): back to L = 2u.
- Regulator offset vs - vsr: -5.6 mV at ss_hot (gain about 9, Mo2 at 0.1 V of VDS): 8 % of M1's
  current. Pass device 480u (was 320u) and amplifier loads Mo3/Mo4 as copies of the pass device (3u/0.13u,
  its density, with the header drop through Mh3/Mh4), tail from the loop: offset +0.65 / -0.47 / +0.11 /
  +1.62 mV at tt / ss_cold / ss_hot / ff_hot. A longer load (6u/0.26u or 4u/0.2u) gave 2-3 mV at the slow
  corners.

Hand op runs (`build/hC/hand/C/op2.sp`, the bench's Xa alone, final cell): vs - vsr +0.66 / -0.45 /
+0.16 / +1.61 mV; PMOS copy into the replica (k2) 0.999 / 0.979 / 0.988 / 1.009 of tt's ratio; gm2
4.490 / 4.102 / 4.049 / 4.940 mS (tt / ss_cold / ss_hot / ff_hot). Loop current 2.33 uA at tt, 1.61 at
ss_cold, 2.47 at ss_hot, 3.14 at ff_hot (before the last start-up change; the loop is the same).

Row bench, `signoff sim signoff/hinrex.toml gm2 --corner C --out build/hC/gm2_C`:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm2_ms (row: 4.0-5.0) | 4.490 | 4.102 | 4.049 | 4.940 |
| gm2_100m_ms | 4.502 | 4.115 | 4.061 | 4.953 |
| rout_kohm (outputs held at 0.3 V) | 22.2 | 49.8 | 21.0 | 11.8 |
| rout_cm_kohm | 1.04 | 1.16 | 1.14 | 0.91 |
| vout_cm_mv | 323 | 330 | 332 | 319 |
| cm_step_out_mv | 14.9 | 14.3 | 14.3 | 14.7 |
| p_mw | 0.792 | 0.469 | 0.737 | 1.205 |
| i_pd_ua | 0.004 | 0.0001 | 0.013 | 0.217 |
| cpu_s (two runs at once) | 20 | 21 | 20 | 18 |

Before (third cut): gm2_ms 4.66 / 4.90 / 3.81 / 4.46, p_mw 0.83 / 0.60 / 0.67 / 1.03, i_pd_ua at ff_hot 0.17.
Crossed corners, `signoff sim benches/blocks.toml bbgm --corner C --out build/hC/bbgm_C`: gm2_ms 4.84
(ff_hot_lowv), 4.98 (ff_cold_highv), 4.27 (ss_cold_highv), 4.67 (ss_bcs), 4.30 (ff_wcs); p_mw 0.96 /
0.79 / 0.61 / 0.75 / 0.83; i_pd_ua 0.209 at ff_hot_lowv; CPU 17-23 s. ff_cold_highv is 0.5 % under the top.
The macro now gets the same gm2 as the bench: nothing of vb reaches the transconductor.

Start-up from power-down (hand transient `build/hC/hand/bbsu/C.sp`: the bench's Xa alone, inputs and
outputs held at 0.3 V, pd falling at 20 ns; the last time M1's current is more than 1 % off its value
at 1 us): 99 / 127 / 439 / 380 ns at tt / ss_cold / ss_hot / ff_hot. The third cut, with vb present,
took 19-26 ns (same deck): the loop settles slowly from the low current that the start-up hands over
at the hot corners (vcn, fed by a copy of Ma, trails the loop). Tried without gain: a stronger
pull-up on st (0.3u/2u) with an 8x sensor (ss_hot 475 ns), 2x the vcn branch (363 ns), a
self-cascoded loop mirror without vcn (461 ns, and gm2 off by 10 %), vcn from a vb copy (ss_hot 278 ns, ff_hot
385 ns: not kept, it brings vb back). Before the start-up change (pull-up
0.15u/10u, pbi at L = 4u): 239 ns (tt) and 360 ns (ss_cold). bbgm's pd falls with lo_en (PRE); whether
this reaches the macro's wake-up time (0.854 us at ss_hot, ready margin 0.080 us) needs the wakeup
bench.

Power-down row with this cut's bbgm and DAC, `signoff sim signoff/hinrex.toml pdown --corner ff_hot --out
build/hC/pdown2_ff_hot`: i_ua 4.133 (limit 5; 4.03 before), bb_dev_mv 0.061; CPU 166 s.
Regulator loop (`signoff sim signoff/hinrex.toml stability --corner C --out build/hC/stab_C`):
pm_bbgm_reg_deg 89.9 at ss_hot (fc 25.7 MHz, loop gain 17.9 dB at 100 Hz) and 88.7 at ss_cold (fc 24.6
MHz, 20.4 dB); the bench's minimum over all loops 65.4 deg (ss_hot) and 57.2 deg (ss_cold, servo with
the precharge), CPU 187 s and 295 s. (Run before the start-up and pbi changes, which leave the
regulator as it was.)

Gain in the loop, `signoff sim signoff/hinrex.toml rx --corner ss_hot --at flo=2.4e9 --out
build/hC/rx_ss_hot` (with this cut's DAC; bbgm before the start-up and pbi changes, same operating
point): settled, gain_db 15.79 (I; Q 16.06), rej_db 21.62, s11_db -8.45; before (README, commit 98d4761)
15.64 / 21.25 / -8.64. CPU 656 s.

## Open problems
1. gm2_tracking is met with about 1.2 % each side (4.05 mS at ss_hot, 4.94 at ff_hot): rppd's corner
   spread (1.22x) uses most of the 1.25x window; mismatch of the loop (Ma, Mb, Rg) and of the
   replica-to-M1 ratio is not yet run over samples.
2. ff_hot power 1.2 mW (the limit is at tt); the PTAT current rises 1.37x at ff_hot.
3. Start-up from pd: 380-440 ns at the hot corners against 19-26 ns before (above): the wake-up bench
   must be rerun; a start-up that hands over near the final current (a vb-referenced release level)
   is the next thing to try.
4. CM-to-differential rejection needs mismatch samples (not run). Large-signal: ±266 uA a side (b2
   full scale) against a 264 uA bias: near cut-off at full scale, to check in the loop.

## Ports and header notes (moved from the cell file)

Ports: inp inn   inputs (node M, DC 0.3 V)
outp outn differential output current into integrator 2 (DC 0.3 V)
vb        not used (fourth cut: the PTAT/R loop inside sets every current)
pd        power down, active high: no current, outp/outn pulled to vss
vdd vss
gm2 = I x gm/ID with I PTAT over rppd (fourth cut): the PMOS input sources sit on the regulated node
vs, held by an amplifier and a pass device at the source of a replica pair (Mr1/Mr2, 1/28 of M1/M2,
gates on inp/inn, so at the input common mode) that carries 20 uA from the PTAT/R loop. The input devices then carry 28x the
replica current whatever VDD is (second review, case 1).
Common-mode feed-forward: Mf1/Mf2 (1/14 of M1) sum the input currents into Md; the output sinks
Ms1/Ms2 copy that sum, so the common-mode input current is cancelled at the outputs.
Output level and resistance: diode loads Mld (gm_d) hold the output common mode at the input common
mode (same VSG as the input devices at equal current density); cross-coupled loads Mlx (gm_x) cancel
the differential conductance: g_out,diff = g_ds + gm_d - gm_x ~ 0, g_out,cm = g_ds + gm_d + gm_x.
