# dac3: 3-bit current-steering feedback DAC (one path)

The b1 unit is 10 uA = b2/4 (fourth cut: source 8u/2u, sink 6u/4u; measured 9.48 uA at tt, section
"Sink area for the INL rows"). The code inputs are gated by en (NAND2 + inverter per bit) so that a
toggling code draws nothing in power-down (`doc/failures.md`, 7). The first cut had b1 = 10 uA (its
tables below); a later cut had 5 uA = b2/8 (source 4u/2u, sink 1u/1u), which the table of section
"Source-sink balance at V_CM" measures.

`.subckt dac3 d0 d1 d2 m_p m_n i2_p i2_n vref vcm en vdd vss` (cells/dac3.spice)

| port | meaning |
|---|---|
| d2 d1 d0 | code k = 4 d2 + 2 d1 + d0, 0/vdd |
| m_p m_n | b1 array into node M (integrator 1), I_u = 10 uA |
| i2_p i2_n | b2 array into integrator 2, I_u = 40 uA |
| vref | gate of the DAC's own 10 uA NMOS reference diode (W=2u L=1u, bias block) |
| vcm | V_CM: sets the drain level of the reference branch (Mcn's gate shift Mvc sits on it: a gate and 1.25 uA into it) |
| en | active high; low cuts every source and sink |

## Circuit and sizes
- Decoder: static CMOS, g_j = not t_j: NOR3, NOR2, AOI21, INV(d2), OAI21, NAND2, NAND3 (minimum
  devices, 0.3-0.9u N, 0.6-1.2u P, to keep en-low leakage low). Drivers: u_j = not g_j
  (2.4u/1.2u); tb_j = not u_j; t_j = u_j through an always-on transmission gate, so t and tb each see
  one stage after u_j and cross together.
- Cell j (t_j = 1: source into _p, sink from _n; t_j = 0: the opposite): per side (2k - 7) I_u.
  - b1: PMOS source 8u/2u (1x the internal PMOS diode), NMOS sink 6u/4u (1/4 of the local diode
    Mnl; 2u/1u on vref until the third cut); PMOS switches 2u/0.13u, NMOS switches 1u/0.13u.
  - b2: 4x every device (source 32u/2u, sink 24u/4u = Mnl, switches 8u and 4u; sink 8u/1u until the
    third cut).
  - NMOS switches, gate at vdd, in triode: ~8 mV of the 0.3 V. PMOS switches (gate 0, source ~0.6 V)
    sit in saturation and cascode the sources (source-side output resistance 1-5 MOhm, below).
- Sinks are fixed copies of vref (fourth cut: of the local diode Mnl, below); sources are copies of an internal PMOS diode (8u/2u, L=2u:
  ro*I 15-20 V) fed by Mna (2u/1u, copy of vref). Mna's drain sits at the sinks' drain level: a
  replica sink switch Mnsw under a cascode Mcn (8u/1u) whose source is held at V_CM by Mvc on the vcm
  port (third cut, section "Source-sink balance" below). Earlier cuts: Mna at 0.69 V made the
  sources 17 % stronger than the sinks; Mcn's gate at vref collapsed the drain to 0.06 V; a gate of
  VGS(Mvc) - VGS(Mcn) left 0.23-0.40 V over corners (ro*I of the NMOS only ~2.3 V at VDS 0.3 V, L=1u).
- Start-up of the reference branch (su, sd, Mus): below.
- No common-mode feedback (second review, case 3): node M's common mode is held by the LNTA servo
  through the switches; the source/sink mismatch below goes there, and into bbgm's common-mode load
  (1 kOhm) on integrator 2.
- en: nb = vref through an NMOS pass switch, grounded when en is low; pb pulled to vdd.
- pb and nb decoupled by 1.4 pF cap_cmim each (30u x 30u): switching kicks pb/nb through Cgd and
  they sit behind ~1/gm of a 10 uA diode; this cut the settling at ss_cold from 0.68 to 0.56 ns
  (together with the 2x drivers). Fourth cut: the sinks sit on nbl (7.2 pF of their own gates, on a
  40 uA diode) and Cnb is removed; Cpb stays.

## Measured (benches/tb_dac3.sp; vref from an ideal 10 uA into the kit diode)

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| i_unit_b1_ua | 9.52 | 8.92 | 9.98 |
| i_unit_b2_ua | 38.09 | 35.72 | 39.92 |
| fs per side b1 / b2, uA (code 7) | 66.6 / 266.6 | 62.4 / 250.1 | 69.8 / 279.4 |
| inl_lsb (nominal, no mismatch) | < 1e-7 | < 1e-7 | < 1e-7 |
| source-sink common-mode current b1 / b2, uA (icm, code 0) | 0.42 / 1.54 | -1.22 / -5.27 | 1.81 / 7.17 |
| t_settle_ns (to 1/4 LSB, 0->7 and 7->0) | 0.42 | **0.56** | 0.35 |
| p_mw (code pattern at 400 MHz) | 0.50 | 0.41 | 0.59 |
| i_off_ua (en low, 90 ns after) | 0.08 | 0.09 | 0.13 |
| r_out at code 7, kOhm: b1 source side / sink side | 4716 / 34 | | |
| r_out b2 source side / sink side, kOhm | 1088 / 8.5 | | |

I_u is 5 % under 10 uA at tt: the sinks run at VDS 0.29 V against the vref diode's 0.42 V. b1/b2 is
exactly 1:4 by geometry, which is what the loop gain uses (gm2 I_b1/I_b2).
INL is zero without mismatch (identical unary cells into held nodes); mismatch samples not run.

Commands (from /work/main): `signoff sim benches/blocks.toml dac --corner tt` (CPU 46-57 s), same for `ss_cold`
(56 s) and `ff_hot` (52 s). One thread.

## Source-sink balance at V_CM (project row dac_cm_residue; third cut)

The row failed at ff_hot (+7.2 uA) and ss_cold (-5.3 uA). Operating points (hand op runs of
`tb_dac3.sp`'s circuit) showed the cause: Mna, whose current the PMOS diode copies to every source,
had its drain at VGS(Mvc) - VGS(Mcn) = 0.23 V (ss_cold) to 0.40 V (ff_hot), while the sinks' drains sit
at V_CM less one switch drop, 0.28-0.29 V. With the NMOS's ro*I of about 2.3 V at these VDS, 0.11 V
is 4-5 % of a unit, 3.5 units a side at code 0.

Fix (matching drain voltages, no loop): Mna's drain now sits where the sinks' drains sit.
- Mnsw (1u/0.13u, gate en) is a b2 sink switch at the b2 current density (4u at 40 uA), between Mna
  and the cascode Mcn: the same drop as the sinks' switches.
- Mcn (8u/1u, 1u fingers) holds its source nc at V_CM: its gate vc = V_CM + VGS(Mvc), with Mvc
  (1u/1u, one finger of Mcn) at Mcn's density (1.25 uA from Mvcp, 4u/8u, 1/8 of the diode) and its
  source on the vcm port. Same finger width and the same source level (body effect) as Mcn.
- Residue left: nc is 8 mV under V_CM at ss_cold (Mcn's VDS is only 0.16 V there) and 11 mV over at
  ff_hot; and the sources' VSD (vdd - 0.55 V) differs from the PMOS diode's VSG by -0.2 to +0.25 V
  over corners, which the L = 2u sources turn into about -1.3 to +0.9 %.

Start-up (found on the way, and in the first cut too): the reference branch has a zero-current state.
With en rising (op at en low, then a step), pb is held at vdd by its 1.4 pF, Mvcp carries nothing,
vc stays low and Mcn off: the first cut's Mna carried 1.6 nA at tt and 8 pA at ss_cold 2 us after en
(hand transient of the `tb_dac3.sp` circuit with en stepped; no DAC current at all). The benches never
saw it, because their operating point starts with en high. In the macro dac_en rises in SETTLE, so
the DAC stayed off in the wake-up run. Fix: su falls through Mun (0.5u/2.5u, a 1 uA copy of nb)
while the diode carries nothing; the inverter sd turns on Mus (1u/0.5u), which pulls pb down; Mup
(2u/2u, 1/4 of the diode) lifts su once the diode carries about half its current. su is held high
while en is low (Mus off, nothing drawn in power-down). After the fix the DAC's differential
output reaches 1 % of its final value 350 ns (tt) and 514 ns (ss_cold) after en; what is left is nb
charging 1.4 pF plus the sinks' gates from the 10 uA reference (nb at 0.30 V 50 ns after en, 0.418 V
of 0.419 V at 150 ns, tt). Same hand run.

Measured after the fix (`signoff sim signoff/hinrex.toml dac --corner C --out build/h3/dac_C`):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| icm_b2_ua (row: at most 3.8) | -0.02 | -2.57 | -1.70 | 1.96 |
| icm_b1_ua | 1.36 | 1.94 | 1.32 | 0.94 |
| i_unit_b1_ua | 4.69 | 4.33 | 4.56 | 4.97 |
| i_unit_b2_ua | 37.87 | 36.11 | 37.17 | 39.17 |
| t_settle_ns | 0.56 | 0.79 | 0.81 | 0.46 |
| p_mw | 0.463 | 0.387 | 0.397 | 0.541 |
| i_off_ua | 0.070 | 0.082 | 0.098 | 0.159 |
| cpu_s | 66 | 69 | 95 | 86 |

Before (same bench, first cell of this cut): icm_b2_ua 1.54 / -5.27 / 3.27 / 7.18, i_unit_b2_ua 38.09 at
tt, p_mw 0.475 at tt, t_settle_ns 0.56 at tt and 0.79 at ss_cold (the settling was not changed; the
0.42 / 0.56 ns in the first-cut table above predate the 5 uA b1 and the code gating). Unit currents
within 0.6 %, power 2.5 % lower (Mvcp at 1.25 uA in place of 10 uA).

## Mismatch: INL and DNL against the quantizer's step

`benches/dac_match.sp`: one DAC path at one mismatch sample, the static transfer at the 8 codes,
outputs at V_CM = vdd/4; per array the per-side output (i_p - i_n)/2, LSB = one code step of the
end-point line (2 I_u a side); inl and dnl in LSB.

Limit. The DAC's level error e(k) adds to the feedback unshaped, so it is an error at the
quantizer's input in units of its step Delta = 200 mV / 7 = 28.6 mV. Referred to node M, one b2 step
(2 I_u2 = 76 uA a side) is 76 uA / gm2 = 17 mV and one b1 step (9.4 uA) is 9.4 uA x 4 (Z_RF + R_sw) =
3.2 mV: b1's error weighs w = 0.19 of b2's (the design's |G_FB|, `doc/design.md` section 6).
- Monotonic levels and no loop confusion: |DNL| < 0.5 LSB. Met by 10x (below).
- Resolution (the SNDR stretch row, 60 dB in 10 MHz at f_s = 400 MHz, OSR = 20): a busy code turns
  an INL of eps LSB into noise of about (eps Delta)^2 / 3 spread over f_s/2, 1/OSR of it in band.
  Give it a quarter of the noise of a 60 dB SNDR at a peak signal of 70 mV (0.7 of full scale, power
  2450 mV^2, noise 2.45e-3 mV^2): (eps Delta)^2 / (3 OSR) <= 6.1e-4 mV^2, so
  **eps <= sqrt(6.1e-4 x 3 x 20) / 28.6 = 0.0067 LSB** for b2, and 0.0067 / w = **0.035 LSB** for b1.
  If the error falls into a few harmonics in band instead of noise, the bound is sqrt(OSR) tighter.

Measured, worst of 10 samples (`signoff sim signoff/hinrex.toml dac_match --corner tt --samples 10 -j 2
--out build/h3/dac_match`, CPU 3-4 s a sample):

| figure | worst of 10 | sigma | limit (resolution) |
|---|---|---|---|
| inl_b2_lsb | 0.0168 | 0.0039 | 0.0067 |
| dnl_b2_lsb | 0.0154 | 0.0028 | |
| inl_b1_lsb | 0.0659 | 0.0180 | 0.035 |
| dnl_b1_lsb | 0.0537 | 0.0161 | |
| lsb_b2_ua (2 I_u2) | 71.8-77.4 | 1.9 | |

The resolution bound is missed 2.5x (b2) and 1.9x (b1): with these unit sizes the DAC alone would cap
the SNDR near 58 dB (b2, noise-like). Means: element rotation (data-weighted averaging) in the
decoder, or about 6x the gate area of the b2 sinks (the NMOS sinks at 8 um2 dominate) and 4x for b1.
The monotonic bound holds with margin.

## Sink area for the INL rows (fourth cut)

Kit mismatch (`sg13g2_moslv_mismatch.lib`, sigma per instance): NMOS A_VT = 3.9 mV um, mobility
0.5 % um, dW 4 nm, dL 2 nm; PMOS A_VT = 2.2 mV um, 0.33 % um. One code step flips one cell, so a step
is S_j + K_j (source plus sink) and its relative error has sigma_e = sqrt(sigma_S^2 + sigma_K^2) / 2.
The end-point INL at code k has sigma_e sqrt(k (7 - k) / 7), 1.31 sigma_e at k = 3, 4; the worst of 6 codes
and 10 fixed seeds came out at 2.3 sigma_e (calibrated on the third cut's b2, 0.0168 LSB).

| device | size | gm/ID (40 or 10 uA, tt) | sigma_VT | sigma_I |
|---|---|---|---|---|
| b2 sink, third cut | 8u/1u | 10.2 | 1.38 mV | 1.43 % (dL 0.2 %) |
| b2 source | 32u/2u | ~11 | 0.28 mV | ~0.32 % |
| b2 sink, this cut | 24u/4u | 9.35 | 0.40 mV | 0.38 % |
| b1 sink, third cut | 2u/1u | ~10 | 2.76 mV | 2.85 % |
| b1 source | 8u/2u | ~11 | 0.55 mV | ~0.62 % |
| b1 sink, this cut | 6u/4u | ~9.4 | 0.80 mV | 0.75 % |

The sink's density is held by headroom (VDS 0.29 V at V_CM 0.3 V, Vdsat 0.20 V at 24u/4u), so its
gm/ID stays near 9 and sigma_I goes as 1/L at fixed W/L: area goes as L^2.
- b2: INL <= 0.0067 LSB asks sigma_e <= 0.0067 / 2.3 = 0.29 %, so sqrt(sigma_S^2 + sigma_K^2) <= 0.58 %
  and with the source's 0.32 %, sigma_K <= 0.49 %: sigma_VT <= 0.52 mV, area >= (3.9 / 0.52)^2 = 56 um2,
  L >= 3.1u at W/L = 6. Taken: 24u/4u (96 um2, 12x the third cut; the "6x" of the earlier note left the
  source's share out). Expected worst 2.3 x 0.25 % = 0.0057 LSB.
- b1 (same L, for the b1/b2 ratio): 6u/4u, sigma_e = 0.49 %, expected worst 0.011 LSB against 0.035.
- Element rotation would shape the error but not the static INL the row measures.

A sink at L = 4u cannot copy the vref diode (L = 1u): the sinks now copy a local diode Mnl (24u/4u,
the b2 unit, 40 uA). Mpl, a copy of the PMOS diode (= a b2 source), feeds it; Mnl's drain is held at
the sinks' drain level as Mna's is (a b2 switch Mnlsw under a cascode Mcl, 4x Mcn, gate vc), so the
source-sink balance keeps its third-cut form. Mplsw stacks Mpl off with en low.

Charge for the bigger node: the sink gates are 7.2 pF (cgg 0.74 pF for 24u/4u at tt, op run) against
0.5 pF of gates plus the 1.4 pF Cnb before. The node now sits on a 40 uA diode (4x the current and gm of
the vref diode, tau = C/gm ~ 19 ns), Cnb is removed (the gates decouple nbl), and while the start-up
holds pb low, Mpl charges nbl with far more than 40 uA. nb keeps only Mna and Mun.

Start-up time, new figure of `tb_dac3.sp` (t_start_ns: a second DAC Xsu with its own reference and
supply, en rising at 100 ns, code 7, the last time either array's differential current is more than
1 % off its value at 1.19 us; the same bench on the third cut's cell gave 377 ns at tt and 536 ns at
ss_cold, `build/hC/dacold_C`).

`signoff sim signoff/hinrex.toml dac --corner C --out build/hC/dac_C` (two runs at once):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| icm_b2_ua (row: at most 3.8) | -0.36 | -0.21 | -0.31 | -0.94 |
| icm_b1_ua | -0.07 | 0.01 | -0.03 | -0.22 |
| i_unit_b1_ua | 9.48 | 8.93 | 9.24 | 9.90 |
| i_unit_b2_ua | 37.91 | 35.77 | 36.97 | 39.59 |
| rout b1 / b2 sink side, kOhm | 54 / 13.4 | 57 / 13.5 | 57 / 14.2 | 52 / 13.1 |
| t_settle_ns | 0.55 | 0.78 | 0.80 | 0.45 |
| t_start_ns (en to 1 %) | 179 | 251 | 0.80T | 0.45T |
| p_mw | 0.547 | 0.459 | 0.471 | 0.638 |
| i_off_ua | 0.090 | 0.096 | 0.127 | 0.175 |
| cpu_s | 232 | 256 | 213 | 210 |

Before (third cut, same bench with t_start, `build/hC/dacold_C`, ff_hot from a scratch worktree): icm_b2_ua -0.02 / -2.57 / -1.70 (tt /
ss_cold / ss_hot) and 1.95 at ff_hot, t_start_ns 377 / 536 / 499 / 378, p_mw 0.501 / 0.420 / 0.431 / 0.586,
i_off_ua 0.080 / 0.093 / 0.115 / 0.162, sink-side r_out 34 / 8.5 kOhm at tt. Power +0.046 mW
(the 40 uA diode).

Matching, `signoff sim signoff/hinrex.toml dac_match --samples 10 --out build/hC/dm` (tt, CPU 5.5-8.2 s a
sample):

| figure | worst of 10 | sigma | limit | third cut |
|---|---|---|---|---|
| inl_b2_lsb | 0.00547 | 0.0013 | 0.0067 | 0.0168 |
| inl_b1_lsb | 0.0142 | 0.0029 | 0.035 | 0.0482 |
| dnl_lsb | 0.0091 | 0.0022 | 0.5 | 0.039 |
| lsb_b2_ua | 71.2-78.5 | 2.6 | | 71.8-77.4 |

## Open problems
1. **Sink-side output resistance is low**: 7 NMOS sinks at 0.29 V give 34 kOhm (b1, node M) and
   8.5 kOhm (b2, integrator 2); the NMOS at VDS 0.3 V has ro*I ~ 2.3 V even at L = 1-2u. On
   integrator 2 this dominates bbgm's 61 kOhm. It is also code dependent (node _p carries 7-k sinks).
   Fix to try: drive the NMOS switches with a reduced high level (~0.5 V, from a bias) so that they
   saturate and cascode the sinks (sink at VDS ~0.12 V in weak inversion); or fold the b2 sinks.
2. Settling at ss_cold 0.56 ns against 0.5 ns. Next: size the decoder gates up and balance the t/tb
   crossing (or a latch before the drivers).
3. Source/sink balance: -2.6 to +2.0 uA at code 0 over the four corners (row met); the PMOS part
   (sources' VSD against the diode's VSG) is what is left.
4. INL met (fourth cut) with 18 % margin on b2 (0.00547 against 0.0067) over the ten fixed seeds.
5. (third cut, mended in the fourth) nb charged from the 10 uA reference through the 1.4 pF decoupling: the DAC was within 1 % of its
   currents 350-514 ns after dac_en (tt, ss_cold), longer than the 250 ns settling count.

## Ports and header notes (moved from the cell file)

Ports: d0 d1 d2  binary code (0/vdd, d2 = MSB), k = 4*d2 + 2*d1 + d0
m_p m_n   b1 array into node M (integrator 1), 10 uA a unit
i2_p i2_n b2 array into integrator 2, 40 uA a unit
vref      gate of the DAC's own 10 uA NMOS reference diode (W=2u L=1u, in the bias block)
vcm       V_CM: level of the reference branch's drain (a gate and 2.5 uA into it)
en        enable, active high; en low cuts every source and sink
vdd vss
Each of the 7 unary cells (thermometer bit t_j, j = 1..7) sources I_u into the _p node and sinks
I_u from the _n node when t_j = 1, the opposite when t_j = 0: per side (2k - 7) I_u.
Sources are PMOS copies of one internal PMOS diode, sinks NMOS copies of vref: fixed copies of one
reference, no common-mode feedback (node M's common mode is held by the LNTA servo).
