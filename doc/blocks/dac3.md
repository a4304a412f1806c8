# dac3: 3-bit current-steering feedback DAC (one path)

Changed after this first cut (lead, from the first stage's T0; `doc/design.md`, sections 3 and 6):
the b1 unit is now 5 uA = b2/8 (source 4u/2u, sink 1u/1u; measured 4.72 uA at tt), and the code
inputs are gated by en (NAND2 + inverter per bit) so that a toggling code draws nothing in
power-down (`doc/failures.md`, 7). The tables below are the first cut's (b1 = 10 uA).

`.subckt dac3 d0 d1 d2 m_p m_n i2_p i2_n vref vcm en vdd vss` (cells/dac3.spice)

| port | meaning |
|---|---|
| d2 d1 d0 | code k = 4 d2 + 2 d1 + d0, 0/vdd |
| m_p m_n | b1 array into node M (integrator 1), I_u = 10 uA |
| i2_p i2_n | b2 array into integrator 2, I_u = 40 uA |
| vref | gate of the DAC's own 10 uA NMOS reference diode (W=2u L=1u, bias block) |
| vcm | **not used inside** (kept for the port list; the DAC has no common-mode loop) |
| en | active high; low cuts every source and sink |

## Circuit and sizes
- Decoder: static CMOS, g_j = not t_j: NOR3, NOR2, AOI21, INV(d2), OAI21, NAND2, NAND3 (minimum
  devices, 0.3-0.9u N, 0.6-1.2u P, to keep en-low leakage low). Drivers: u_j = not g_j
  (2.4u/1.2u); tb_j = not u_j; t_j = u_j through an always-on transmission gate, so t and tb each see
  one stage after u_j and cross together.
- Cell j (t_j = 1: source into _p, sink from _n; t_j = 0: the opposite): per side (2k - 7) I_u.
  - b1: PMOS source 8u/2u (1x the internal PMOS diode), NMOS sink 2u/1u (1x the vref diode);
    PMOS switches 2u/0.13u, NMOS switches 1u/0.13u.
  - b2: 4x every device (source 32u/2u, sink 8u/1u, switches 8u and 4u).
  - NMOS switches, gate at vdd, in triode: ~8 mV of the 0.3 V. PMOS switches (gate 0, source ~0.6 V)
    sit in saturation and cascode the sources (source-side output resistance 1-5 MOhm, below).
- Sinks are fixed copies of vref; sources are copies of an internal PMOS diode (8u/2u, L=2u:
  ro*I 15-20 V) fed by Mna (2u/1u, copy of vref). Mna's drain is held near the sinks' 0.29 V by a
  cascode Mcn (4u/0.5u, near threshold) whose gate is VGS of a weak diode Mvc (1u/4u, strong
  inversion) fed by one more PMOS copy: VDS(Mna) = VGS(Mvc) - VGS(Mcn), thresholds cancelling. Without
  it Mna sat at 0.69 V against the sinks' 0.29 V and the NMOS channel-length modulation (ro*I only
  ~2.3 V at VDS 0.3 V, L=1u, measured here) made the sources 17 % stronger than the sinks; with Mcn's gate
  at vref the drain collapsed to 0.06 V (sources 5.1 uA against 9.5 uA). Both seen in an op at tt.
- No common-mode feedback (second review, case 3): node M's common mode is held by the LNTA servo
  through the switches; the source/sink mismatch below goes there, and into bbgm's common-mode load
  (1 kOhm) on integrator 2.
- en: nb = vref through an NMOS pass switch, grounded when en is low; pb pulled to vdd.
- pb and nb decoupled by 1.4 pF cap_cmim each (30u x 30u): switching kicks pb/nb through Cgd and
  they sit behind ~1/gm of a 10 uA diode; this cut the settling at ss_cold from 0.68 to 0.56 ns
  (together with the 2x drivers).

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

Commands (from /work/main): `signoff sim signoff/blocks.toml BENCH --corner tt` (CPU 46-57 s), same for `ss_cold`
(56 s) and `ff_hot` (52 s). One thread.

## Open problems
1. **Sink-side output resistance is low**: 7 NMOS sinks at 0.29 V give 34 kOhm (b1, node M) and
   8.5 kOhm (b2, integrator 2); the NMOS at VDS 0.3 V has ro*I ~ 2.3 V even at L = 1-2u. On
   integrator 2 this dominates bbgm's 61 kOhm. It is also code dependent (node _p carries 7-k sinks).
   Fix to try: drive the NMOS switches with a reduced high level (~0.5 V, from a bias) so that they
   saturate and cascode the sinks (sink at VDS ~0.12 V in weak inversion); or fold the b2 sinks.
2. Settling at ss_cold 0.56 ns against 0.5 ns. Next: size the decoder gates up and balance the t/tb
   crossing (or a latch before the drivers).
3. Source/sink mismatch over corners -4 % (ss_cold) to +5 % (ff_hot): 1-7 uA of common-mode current
   into the LNTA servo and into integrator 2. Mismatch samples not run.
