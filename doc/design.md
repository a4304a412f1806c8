# Hinrex design: the method's numbers on this kit

The design follows "A Systematic Design Method for Direct Delta-Sigma Receivers" (Englund et al.,
IEEE TCAS-I, 2018; "the method", equation numbers as there), with the specification's rows and the
design review's findings R1-R9. Each number below names the run that made it: a deck of `benches/`
and a corner, run with `signoff sim` (block benches: `benches/blocks.toml`; one ngspice thread), unless a
sign-off run is named. Per-block detail (every device size and its reason, the block benches, the
failures met) is in `doc/blocks/*.md`.

## 1. Targets from the specification

| quantity | value | from |
|---|---|---|
| G1, conversion gain at 5 MHz | >= 15 dB (5.62) from the source EMF to V(M+) - V(M-) | gain row; equal to the method's node-voltage-over-matched-input gain |
| rejection 5 MHz vs 100 MHz | >= 12 dB | reject row: a single pole at or below 24 MHz |
| F_DEV | 2.5 (4.0 dB), F1 = 2 of it | the specification; NF row 5.5 dB = 10 log 2.5 + 0.91 dB + 0.6 dB margin |
| f_s | 400 MHz, 3-bit quantizer, delta = 200 mV / 7 = 28.6 mV differential | bench quantizer |

## 2. LNTA transconductance from gm/ID and eq. 20 (R1)

`benches/gmid.sp`, tt: sg13_lv at L = 0.13 um, NMOS at VDS = 0.3 V (the LNTA output sits at V_CM),
PMOS at VSD = 0.9 V; eta from the model's channel noise, S_id / (4 k T gm):

| device | gm/ID | eta |
|---|---|---|
| NMOS, L = 0.13 um | 9 | 0.816 |
| PMOS, L = 0.13 um | 6.5 | 1.470 |

An inverter's input-referred noise is 4kT (eta_n gm_n + eta_p gm_p) / gm1^2: eta_inv = 1.09 (gm
weighted). The LNTA's share of F1 is F_LNTA - 1 = 0.5 (architecture's split: LNTA 0.5, R_f 0.25,
switches 0.1, DAC 0.15), so eq. 20 gives **gm1 > eta / (R_s (F - 1)) = 1.09 / (50 x 0.5) = 43.6 mS**.
No factor 2 for a load device: both inverter devices are input devices.

Chosen: **gm1 = 77.7 mS at 6.0 mA (7.2 mW)** at tt (`benches/tb_lnta.sp`, tt): 1.8 x the minimum,
because the conversion gain, not the noise, sets it (section 3).

## 3. Z_RF, G_BB and T0 on this kit (R1): T0 >= 1 at 2.4 GHz is out of reach

Measured (tt):

| quantity | 0.9 GHz | 2.4 GHz | run |
|---|---|---|---|
| Z_RF, LNTA stand-alone (50 ohm + 200 fF source, 0.2 pF of switch capacitance) | 80.3 ohm | 70.8 ohm | `tb_lnta.sp`, tt |
| V_oc / EMF, open-circuit RF voltage per source EMF | 5.12 | 4.16 | `tb_lnta.sp`, tt |
| G_BB at 5 MHz, open loop (DAC off, switches running) | 17.86 dB | 15.62 dB | `stage1.sp`, tt |
| RF node with the switches running, per EMF at flo + 5 MHz | 3.77 | 2.96 | `stage1.sp`, tt |
| \|Z\| of the RF node with the switches running, flo + 15 MHz | 37.6 ohm | 32.4 ohm | `stage1.sp`, tt |

Why Z_RF is small: the matched shunt-feedback inverter's output impedance is about
(R_f + R_s) / (1 + gm1 R_s) || r_o, about 100 ohm || 160 ohm at DC, whatever L is, and at 2.4 GHz
the RF node carries 0.4-0.45 pF (LNTA drains and cascode, four 96 um switches, Miller of C_gd).
The product that sets the first stage's gain is the open-circuit voltage per EMF,
V_oc/EMF ~ K / (G R_s + K R_s Y_f) with K = (gm1 - Y_f)/(g_ds + Y_f + jwC_out),
Y_f = 1/R_f + jwC_gd: at 2.4 GHz wC_gd(MN) is as large as 1/R_f, so even K -> infinity gives
1/(R_s |Y_f|) = 6.2. The LNTA's second cut raised V_oc/EMF at 2.4 GHz from 3.05 to 4.16 (PMOS
cascode, R_f 440 -> 610 ohm, denser MN, 10 pF gate coupling; sweep in `doc/blocks/lnta.md`).
More current does not help (capacitance scales with it: 7.6 mA gave 3.35).

With G_BB = 1.11 gm1 Z_RF Z_sh/(Z_RF + R_sw + Z_sh) (eq. 22, R_BB large) the method's T0 = G_BB/G1 - 1
needs G_BB >= 2 G1 = 11.2 (21 dB) at 2.4 GHz for T0 >= 1 with the minimum G1. With R_f fixed by the
match at R_f ~ R_s (1 + A) and A ~ G1/1.11, the bound V_oc/EMF < 1/(R_s |Y_f|) limits G_BB to about
2 x 1.11 x 0.8 x 6.2 = 11 with an ideal inverter, and to 15.62 dB measured. **T0 >= 1 at 2.4 GHz is out
of reach within 30 mW on this kit**, as the review's R1 expected; spending the power margin on gm1
lowers V_oc/EMF.

Design for the best T0 that still meets the gain row: with T0 >= 0 the gain at 2.4 GHz, tt, is at
most G_BB = 15.62 dB, which leaves no margin for the corners. The b1 array is therefore wired to add
to node M's signal in band (`cells/hinrex.spice`), a mild positive first-stage feedback:

| quantity | 2.4 GHz | 0.9 GHz | run |
|---|---|---|---|
| G1 at 5 MHz (rx.gain_db) | 16.83 dB | 19.16 dB | sign-off run 1 (commit 3215801), tt |
| T0 = G_BB/G1 - 1 | -0.13 | -0.14 | from the two rows above |

|T0| < 1 keeps node M's net conductance positive at every frequency (the b1 current is at most
|T0| times the N-path's own in band, and vanishes above the loop's bandwidth), so the first stage
stays stable; the gain's sensitivity to the loop is 1/(1 + T0), 1.15 at 2.4 GHz. The b2 loop around
integrator 2 stays negative. The cost is in-band noise shaping: the quantization noise in band is
shaped by (b2 - b1 gm2 R_M) instead of (b2 + b1 gm2 R_M). The behavioural model puts the cost at
2.7 dB of peak SNDR at tt, 2.4 GHz (53.6 dB with b1 adding, 56.3 dB with b1 off; doc/blocks/model.md).

## 4. Mixer switch resistance from the blocker attenuation (eq. 29; R5)

RF-node blocker gain (architecture) 3 dB under (G1 at 5 MHz - 12 dB): 16.5 - 15 = 1.5 dB, G_blocker = 1.19.
R_sw < (gm1/G_blocker - 1/Z_RF)^-1 = (77.7 mS/1.19 - 1/70.8 ohm)^-1 = **19.5 ohm** (tt numbers).
Switch R_on x W (DC with body effect, V_CM = 0.3 V, gate at vdd; `tb_lodrv.sp`): 1.24 kohm um at tt,
2.6 kohm um at ss_cold. The switch is 96 um: 12.9 ohm at tt, 27 ohm at ss_cold (eq. 29 not met at
ss_cold: pending). 144 um (18 ohm at ss_cold) put 0.11 pF more on the RF node and cost 1.1 dB of G_BB
at 2.4 GHz (`tb_mixer.sp`, tt, ideal 80 mS transconductor: 14.0 against 15.1 dB), which the gain row
cannot spare. The LO drivers (`lodrv`) are sized for these switches.

## 5. Node-M capacitance (eq. 27)

C_BB = gm1/(G1 w_bw) x sqrt(2)/pi x Z_RF/(Z_RF + R_sw) = 77.7 mS / (6.9 x 2 pi 10 MHz) x 0.450 x
70.8/83.7 = 179 pF x 0.450 x 0.846 = **68 pF** for a 10 MHz pole (the first cut's text gave 45 pF: an
arithmetic slip; the same formula gives 55.7 pF for the method's Table III numbers, against its
55.9 pF). The first cut chose 40.4 pF (43 units of 0.94 pF a phase), for which eq. 27 puts the pole at
10 MHz x 68/40.4 = 16.9 MHz. Where the pole really sits: the measured rejection of the settled
closed loop (rx bench, tt, 2.4 GHz, node M settled; run named in section 12) fits one pole at about
10 MHz, not 17 MHz: with the switches running the RF node's impedance is 32 ohm, not the stand-alone
70.8 ohm (`stage1.sp`, tt), and the b1 array adding in band (section 3) raises node M's resistance.
At ss_hot the fit gives about 4 MHz (rejection 24 dB), and the 5 MHz tone sits above the pole there:
C_M is revisited in section 12.

## 6. Feedback DAC: b1 and b2 (eqs. 16, 23, 28)

- Quantizer: delta = 28.6 mV differential; one code step moves each DAC side by 2 I_u.
- b2 (into integrator 2): I_u2 = 38.1 uA measured (`tb_dac3.sp`, tt; 40 uA designed from the bias's
  10 uA reference), full scale +-7 I_u2 = 267 uA a side. It sets the noise-shaping loop (section 7) and
  the in-band code: code amplitude = gm2 V_M / (2 I_u2) per unit of (2k - 7)/2.
- b1 (into node M): I_u1 = I_u2 / 8 = 4.8 uA. In band integrator 2 forces gm2 V_M + (2k-7) I_u2 = 0,
  so the b1 current is g_FB V_M with g_FB = gm2 I_u1 / I_u2 = 4.51 mS / 8 = 0.56 mS a side, and
  eq. 23 (R_BB large) gives |G_FB| = 4 g_FB (Z_RF + R_sw) = 4 x 0.56 mS x 84 ohm = 0.19 (measured
  T0 = -0.13, the sign chosen in section 3). gm2 and the DAC currents both follow the constant-gm
  core, so G_FB rests on ratios (R4, second review case 1).
- Changed with the settled loop (section 12): I_u1 = I_u2 / 4 (9.0-9.7 uA over the crossed corners,
  `dac` bench): g_FB doubles, to about 1.1 mS a side at tt, |G_FB| about 0.38 by the same eq. 23.
  Its cost: the first stage's sensitivity 1/(1 + T0) grows, and at the slow corners T0 comes near
  -1, where node M's net conductance vanishes: the settled-loop check then refuses the run (node M
  drifts), as sections 12 and the pending list record.

## 7. Integrator 2, f_ns and zeta (eq. 17; R9)

gm2 = 4.51 mS a side (`tb_bbgm.sp`, tt). C_2 is 3 cap_cmim of 39.5 um x 39.5 um a side in the top
level, 7.0 pF (1.5 fF/um2), and 9.70 pF with bbgm's outputs, the b2 array, the bench's load and the
wire (measured by the model's parameter deck, `model`, tt). The first cut's notes took a unit as
4.7 pF and C_2 as 14 pF, and gave f_ns = 60.6 MHz and zeta = 0.70 from them (corrected here; the
circuit is unchanged). The b2 loop around integrator 2 has unity gain at
f_ns = 4 I_u2 / (2 pi delta C_2) = 4 x 38.8 uA / (2 pi x 28.6 mV x 9.70 pF) = **89 MHz** at tt
(< f_s/4 = 100 MHz), and the method's pre-distortion is zeta = 1 - 2 f_ns / f_s = **0.55**. I_u2
follows the macro's own bias, so f_ns moves with the corner: 48 MHz at ss_cold, 79 MHz at ss_hot and
150 MHz at ff_hot, above f_s/4 (the model's parameter runs, `model` at each corner, doc/blocks/model.md).
The loop is closed in every rx run and its settled-state check holds at all four corners; the
model's in-band shaping and SNDR at each corner are in doc/blocks/model.md (47.5-54.6 dB against the
stretch row's 60 dB: first-order in-band shaping, b1 adding in band costs 2.7 dB).

## 8. Noise split (eqs. 19-20; R3)

Noise bench (`benches/noise.py`: the frozen-switch .noise with its RF termination fitted to the
running mixer's measured input admittance and its figure withheld unless the frozen gain and S11
agree with a switching run; method and translation in `doc/blocks/noise.md`), tt, the runs of that
note (`signoff sim signoff/hinrex.toml noise --corner tt --at flo=F`):

| contributor | 2.4 GHz | 0.9 GHz |
|---|---|---|
| F_RF (source, LNTA, R_f, switch, drivers, bias) | 1.851 | 1.778 |
| F_BB added (node M, bbgm, DAC, integrator 2) | 0.088 | 0.061 |
| F = F_RF + F_BB | 1.939 | 1.839 |
| nf_db = 10 log F + 0.91 | 3.79 dB | 3.56 dB |

F1 (the first stage: LNTA, R_f, switches, DAC) against its budget of 2: F_RF is 1.85 at tt, 2.4 GHz,
within it, but 2.22 at ss_hot, 2.4 GHz (2.09 at 0.9 GHz), over it: the LNTA with its drivers is the
largest part (1.16 of F_RF - 1 at ss_hot, 2.4 GHz). The row (5.5 dB) still holds there at 4.68 dB;
the method's split is not met at ss_hot. (The figures before this bench, 3.24 and 3.05 dB at tt, came
from a translated termination that did not describe the running mixer: doc/failures.md 50-52.)

## 9. Common modes, power-down and wake-up (R2, R5, R6, R7; second review cases 1 and 3)

- V_CM = vdd/4 (0.300 V at 1.2 V) from an rhigh divider, buffered (`cells/vcm.spice`); node M, the RF
  node, integrator 2 and the outputs sit there when running.
- One DC loop holds node M's common mode: the LNTA's servo on its PMOS gate, through the switches,
  which join the RF node and node M at DC (second review case 3). The DAC has no common-mode feedback;
  its sinks are fixed copies of the reference that also sets its sources (`doc/blocks/dac3.md`).
- Integrator 2's output level: diode-connected PMOS loads in bbgm set the outputs to the input common
  mode (1 kohm common-mode resistance), cross-coupled loads restore the differential resistance.
- bbgm's input sources are fed from a regulated node set by a replica at the input common mode, so
  gm2 follows the constant-gm current, not VDD - V_CM (second review case 1; `doc/blocks/bbgm.md`).
- Power-down: en low clears the sequencer at once; bias, LNTA, drivers, gm stages and DACs are cut;
  node M, the RF node, integrator 2 and the outputs are pulled to VSS, their documented level.
  The DAC's code inputs are gated by its enable, so a toggling code draws nothing in power-down.
- Wake-up: en -> 2-flop synchroniser -> bias_en (the LNTA presets every bias node and its servo
  integrator from replicas while the bias starts, RV3); bias_ok -> lo_en, pre (switched precharge
  driver; the LNTA servo in its fast mode); cm_ok high on three consecutive CLK40 samples (a glitch
  of up to 43 ns meets at most two edges, RV5) -> release, dac_en; SETTLE_CYCLES = 10 of CLK40
  (250 ns), counted only while lo_ok and cm_ok are high (either dropping restarts the count, and in
  READY drops ready) -> ready. Block benches: `lnta_wake` (doc/blocks/lnta.md), `seq` testbench
  (46 checks); the whole-circuit row is `wakeup` (its figures in the README's sign-off run).
- Power-up: a power-on clear (`cells/por.spice`, `doc/blocks/por.md`) holds the sequencer's
  registers in OFF while VDD ramps, whatever EN does: its output por_n = EN AND (VDD has passed its
  release level: 0.78-0.87 V on a 10 us ramp at the four corners, block bench `por`) drives the sequencer's en pin, its clear and
  enable, in every view (d_cosim and the flow's netlist), and the READY pin is the sequencer's ready
  AND por_n (hinrex_ctl): at low supply the clear reaches the registers late through the
  sequencer's input buffers (at ss_cold on a 1 us ramp they pass por_n's low on only from VDD =
  0.56-0.58 V, while a register started in READY holds from 0.49 V and drives the sequencer's ready
  up from 0.57 V: `powerup`, ss_cold, hand run, doc/failures.md 63), and the gate holds READY low
  from por_n directly. Project row `powerup_ready` (`benches/powerup.sp`).

The sequencer (`rtl/seq.sv`):  Clocked by CLK40 after the macro's clock gate (the gate stops the clock while en is low, so no flop toggles in power-down). en low clears every register at once (asynchronous clear); the release is synchronised by two flops. In the macro, en is the power-on clear's output por_n (EN qualified by VDD past the release level). bias_ok and cm_ok come from analog comparators and are synchronised by two flops each before use.  OFF --en--> BIAS (bias_en) --bias_ok--> PRE (lo_en, pre) --cm_ok on CM_QUAL_CYCLES consecutive clocks--> SETTLE (lo_en, dac_en, pre released, SETTLE_CYCLES counted while lo_ok and cm_ok) --> READY (ready)  ready waits on bias_ok and cm_ok and then counts, so a slow corner delays it instead of letting it rise early; a bias core that never starts leaves ready low. cm_ok is read only in PRE, and only a run of CM_QUAL_CYCLES high samples taken there ends PRE (a glitch before or during PRE does not). The count runs only while the LO activity flag lo_ok (from the LO drivers) and cm_ok are high, and restarts when either drops; in READY a drop of either returns to SETTLE (ready falls) for a whole new count (second review case 2, review RV5). Losing bias_ok after start sends the sequence back to BIAS (ready falls).

Its d_cosim wrapper (`rtl/seq_cosim.v`): Vector wrapper of seq for ngspice d_cosim through Verilator: one input vector and one output vector (vlnggen reorders scalar ports). Bit order: the first node of a bracket in the deck is the highest bit. in  = {clk, en, bias_ok, cm_ok, lo_ok} out = {bias_en, lo_en, pre, dac_en, ready} Its testbench (`rtl/tb_seq.sv`):
Self-checking testbench of the wake-up sequencer (Verilator --binary --timing). Cases: a normal wake; en toggling; en dropping mid-sequence; bias_ok never rising; bias_ok lost; the LO starting after en; the LO stopping while ready (lo_ok, second review case 2); cm_ok glitches before and during precharge, cm_ok dropping while counting and while ready (RV5). Prints one line per check and a closing line "seq: N passed, M failed"; exits non-zero on a miss.

## 10. Logic power (R2)

The sequencer runs as RTL (d_cosim) in the wake-up bench, where its supply current does not matter.
The power-down and power benches run it as the flow's routed netlist (`flow/`, 17 flops and 106
cells) on the kit's standard-cell SPICE views (`hinrex_gl` in `cells/hinrex.spice`; an instance on
the macro's supply in the power bench), so its current is part of the measured VDD current; no
estimate is added. Figures: the macro's power-down current at ff_hot 4.84 uA with the netlist
against 4.12 uA with the former Liberty bound of 0.1 uA (`pdown`, ff_hot); power 22.29 mW at tt over
two CLK40 periods (`power`, tt, 2.4 GHz). The netlist alone (block bench seq_gates, doc/blocks/seq.md)
leaks 0.83 uA at ff_hot and 17 nA at tt; OpenSTA on the routed database (`make flow-power`) gives
46 uW idle and 54 uW busy at typical, 40 MHz, and 36 nA (fast, -40 C) to 109 nA (1.35 V, 125 C)
of leakage: the slow-process Liberty leaks far less than the ff models at 85 C (doc/failures.md 44).
The clock gate for CLK40 is in transistors in the top level and is simulated.

**Capacitance in the power-down figure (RV15).** With CLK40 running in power-down, 1 fF that toggles
from VDD costs 1.32 V x 40 MHz x 1 fF = 0.053 uA at ff_hot, so the row's margin is worth a few fF.
Every net that toggles carries its wire now: the sequencer's routed netlist has each net's total
capacitance from the flow's SPEF (wire and coupling taken to VSS, 276 fF over 108 nets,
`flow/spef_caps.py` in `make build/flow/seq_gates.spice`; static in power-down behind the gate), and
the top level estimates the clock gate's nets at 0.12 fF/um: CLK40 from the pin, 100 um, 12 fF
(charged by the driving clock, not VDD), ckb 20 um, 2.4 fF, clk_g 20 um, 2.4 fF. ckb was the one net
charged from VDD: with its wire the figure read 4.960 uA (doc/failures.md 61). Its inverter now has a
header cut by en low, so ckb rests low, the latch's hold state, and only CLK40 toggles: 4.764 uA at
ff_hot with the LO held high, 4.587 uA held low (`signoff sim signoff/hinrex.toml pdown --corner
ff_hot`, 151 CPU-s; the sign-off run in the README has the row's figure). On wake, en rising enables
ckb's inverter: with CLK40 high ckb stays low (the latch opaque, as it would be), with CLK40 low it
rises and the latch opens, so no clock edge is cut short.

## 11. Simulation budget (R8)

Measured CPU minutes of each run are in the README's table (the sign-off run named there). The
closed-loop decks start settled (section 12) and use gear with reltol = 1e-2, trtol kept at 7 with
the XSPICE quantizer in the circuit, and the KLU solver. Their step limit is 25 ps at both LOs: against
10 ps the rx figures at tt moved by 0.11 dB of gain and CPU fell from 633 to 393 s (`rx`, tt, 2.4 GHz,
first cut's cells with the settled start); 67 ps at 0.9 GHz cost 0.29 dB of gain (18.47 against
18.18 dB, `rx`, tt, 0.9 GHz, --at tmx=67e-12) and was not taken. The wake-up deck's limit is 40 ps at
0.9 GHz, and its run stops 0.4 us after ready rises (at most at 1.5 us). Where the time goes (the rx
deck at tt, 2.4 GHz, 30 ns with `rusage`): 1538 accepted steps of 25 ps, 5.5 Newton iterations a step,
and 92 % of the time in loading the devices' equations (about 750 MOSFETs of the PSP model after
the fingers' merge, of which the two DACs hold 400); the quantizers' XSPICE elements cost about 8 %,
a looser charge tolerance (chgtol 1e-13) about 10 % (steps then fixed at the limit: not taken).
Merging the extracted fingers (doc/blocks/layout.md) took 30 % off each closed-loop run and KLU
another 11 %. The bench's two clocks (CLK40 and the quantizer's) are breakpoint-free tanh-of-sine
sources as the LO is (the sampling instants unchanged): a pulse source's corners are breakpoints, each
cutting the next steps to a tenth, and the change took 17 % off the rx run (428 against 517 CPU-s,
tt, 2.4 GHz: gain 16.19 / 16.23 dB against 16.28 / 16.23 dB for I / Q, rejection 16.95 against 17.15 dB,
S11 -13.00 against -12.99 dB, a spread like that of the 200 ns window's placement in failures 47) and
30 % off the power-down run (147 against 211 CPU-s, ff_hot, 4.83 against 4.84 uA). The DAC's code
edges (XSPICE dac_bridge ramps) still set breakpoints: 1329 accepted and 213 rejected points in 30 ns
against 1200 at the step limit (`rx`, tt, with `rusage`). The power-down bench stops the idle quantizer's clock (its code is static with the
outputs at VSS and the DAC's code is gated by en): 7.5 to 1.8 CPU-minutes a run (`pdown`, ff_hot).

## 12. The settled closed loop: node-M check, wire loads, C_M, b1 and R_f (review of the first cut)

**Settled start (RV1).** The closed-loop decks (rx, image, power) take their operating point with the
LO inputs held low for the first nanosecond: all four pulses are then high, every node-M net sits on
the RF node, and the LNTA servo settles node M's common mode with the DAC on and its common-mode
residue in. Integrator 2 is held at V_CM by `.ic` (under a static 3-bit code it has no DC point of its
own: the b2 loop is sampled). Each run prints node M's common mode against the macro's own V_CM and
its drift over the window (`benches/lib/settled.ctl`) and withholds every figure unless the offset is
within 10 mV and the drift within 5 mV. The limits come from the gain's sensitivity: node M's common
mode moves the switches' overdrive, 0.23 V at ss_cold, so 10 mV changes R_on by 4 % (about 1 ohm of
27) and Z_RF/(Z_RF + R_sw) by about 1 %, 0.1 dB of gain; 5 mV of drift over the window is 0.05 dB.
Before the fix, the first cut's figures came from a drifting node M: at tt, 2.4 GHz, the settled
loop gave 15.9 dB where sign-off run 1 had 16.8 dB, and 13.4 dB at ss_hot where it had 9.7 dB
(`signoff sim ... rx`, commit b4674c9's benches on the first cut's cells).

**Wire loads (RV6).** The routes between blocks carry estimated capacitance in the top level
(`cells/hinrex.spice`), from about 0.12 fF/um (Metal3, 2 um wide, area plus fringe): RF node 15 fF,
node M 20 fF a net, integrator 2 30 fF a net. The LO gate routes carried 34 fF each while the mixer
was a schematic there (the figure its drawn LO routes extract to); they are drawn inside lodrv and the
mixer's switch cell, which abut, so the top level no longer adds them. The drawn LNTA, LO drivers and
mixer (its two cells, mixsw and cmarr: doc/blocks/layout.md) are simulated from their extraction in
every whole-circuit row, the noise bench's two copies included (their own wiring included).

**C_M, b1 and R_f from the settled loop.** With node M settled, the slow corners lost gain (13.4 dB
at ss_hot, 2.4 GHz) and S11 missed at every corner but ff_hot (-7.9 dB at tt, -5.7 at ss_hot). The
rejection had 5 dB to spare (18.9 dB at tt, 24 dB at ss_hot, where the node-M pole fits about 4 MHz:
the 5 MHz tone sat above it). Three levers, each measured with `signoff sim signoff/hinrex.toml rx
--corner C --at flo=2.4e9` in scratch copies (schematic cells of commit b4674c9, whose LNTA has the RV2-RV4 repairs, with the change named; the first row is the first cut's cells):

| change | ss_hot gain / S11 | ss_cold gain / S11 | tt gain / S11 | ff_hot gain / rejection |
|---|---|---|---|---|
| first cut's sizes and LNTA (C_M 40.4 pF, b1 = b2/8, R_f 610 ohm) | 13.4 / -5.7 dB | | 15.9 / -7.9 dB | |
| C_M 30 pF | 15.2 / -6.5 | | | 16.1 / 14.2 dB |
| C_M 30 pF, b1 = b2/4 | 16.3 / -5.7 | | 17.5 / -8.9 | |
| C_M 30 pF, b1 = b2/4, R_f 454 ohm | 16.1 / -7.0 | 15.3 / -6.9 | 17.0 / -11.1 | 16.6 / 15.5 |
| C_M 30 pF, b1 = b2/4, R_f 350 ohm | 15.7 / -8.6 | 15.0 / -8.4 | 16.3 / -14.0 | |
| C_M 30 pF, b1 = b2/4, R_f 290 ohm | 15.0 / -10.4 | | | |
| C_M 30 pF, b1 = 3 b2/8, R_f 350 ohm | 16.4 / -6.8 | 14.9 / -7.0 | | 17.1 / 17.3 |
| **C_M 26.3 pF, b1 = b2/4, R_f 350 ohm (chosen)** | 16.3 / -8.8 | 15.9 / -8.4 | | 15.8 / 14.4 |

A smaller C_M raises the node-M pole (gain at 5 MHz, the rejection falls: 12.9 dB at ff_hot with
24.4 pF, so 26.3 pF keeps 2.4 dB of margin there). A stronger b1 (positive in band, section 3) raises
node M's resistance and gain, but costs S11 at the slow corners and makes the gain more sensitive
(1/(1 + T0)); b1 = b2/4 is the stronger of the two kept. A lower R_f buys S11 with gain: the matched
inverter's input resistance is (R_f + Z_L)/(1 + gm1 Z_L), and the RF node's load Z_L with the
switches running is only 30-70 ohm, so R_f sets the match far more than the in-band gain. The chosen
sizes meet gain and S11 at every corner on the schematic, with less than the aimed margins (1 dB of
gain, 2 dB of S11) at ss_cold; the extracted LNTA then costs about 0.6 dB of V_oc/EMF (doc/blocks/
layout.md). The noise figure rises with the lower R_f: 5.27 dB at ss_hot, 0.9 GHz (noise bench,
limit 5.5 dB).

With the LNTA and the resized LO drivers extracted (the sign-off run of commit 98d4761), the chosen
sizes gave 15.33-15.90 dB at 2.4 GHz and 17.2-18.1 dB at 0.9 GHz over the four corners, and S11
-7.70 dB at ss_cold, 2.4 GHz. Two later findings moved those figures: the extracted cells had been
simulated finger by finger, which the kit's model charges with each finger's fringe capacitance (0.7
dB of gain at tt, 2.4 GHz; failures 37), and the drawn mixer's rf wiring costs about 0.9 dB at the
slow corners and S11 (failures 42). With both in (fingers merged, the whole core drawn), R_f at 300
ohm met S11 at ss_cold (-8.29 dB) but cost the gain at ff_hot (14.78 dB); at 350 ohm ff_hot gives
15.48 dB and ss_cold's S11 is -7.21 dB (`signoff sim signoff/hinrex.toml rx --corner C --at
flo=2.4e9`). R_f stays 350 ohm: the gain is the main function, and the S11 miss is listed with its
four attempts. The sign-off run in the README has the four corners and both LOs. Section 14 measures
the input impedance and meets the row with MN's bias shaped over corners.

## 13. Over mismatch: node M, the quantizer input and the gain (review of the first cut, item 4; review of the built brief, RV13)

**Quantizer input.** The bench's quantizer has seven thresholds at (j - 4) delta, delta = 28.6 mV,
symmetric about zero, and a full scale of +-3.5 delta. A differential DC at its input (integrator 2's
outputs) shifts every threshold alike: under delta/2 the loop's idle pattern keeps its mid-code pair
and the input range loses less than half a step at either end; over delta/2 it loses a whole code of
the 3-bit range on one side. The project row `quantizer_offset` therefore holds the DC at the
quantizer input, worse of I and Q, under delta/2 = 14.3 mV in each of the image bench's ten
mismatch samples (tt, 2.4 GHz, the tone averaging out over the 200 ns window: one 5 MHz period). The
figure is withheld, like every closed-loop figure, when node M is not settled.

**Node M.** The settled check's 10 mV (section 12) also bounds node M's common-mode offset over
mismatch: the LNTA servo's offset (its input dividers tap 2/3 of rfout and V_CM, so the OTA's offset
counts 1.5 times) adds to the closed loop's systematic error, 1.0 mV at tt after the servo's repair
(failures 36; doc/blocks/lnta.md has the budget: sigma 1.63 mV over 30 samples).

**Conversion gain (RV13).** The gain's least margin is at ff_hot, 2.4 GHz: 15.48 dB against the
gain row's 15 dB, 0.48 dB (clean-clone sign-off run in the README, no mismatch). It rests on b1: the
gain goes as 1/(1 + T0), T0 from -0.24 to -0.39 (model bench), so 10 % of g_FB = gm2 I_u1 / I_u2
moves it about 0.46 dB, and mismatch moves gm2 and the DAC's b1 and b2 units of each path on their
own. The project row `gain_samples` judges the gain as the rx bench defines it (20 log10 of the
differential node-M amplitude at 5 MHz over the EMF, weaker of I and Q, the same 200 ns window and
settled check) in each of the image bench's ten mismatch samples (tt, 2.4 GHz), against 15 dB, from
those same runs (no run of its own). Runs (tt, 2.4 GHz): `signoff sim signoff/hinrex.toml image
--samples 2 -j 1 --at flo=2.4e9` (samples 1 and 2, before the bench's tolerance was mended; the row
reads them, "met", 16.17 dB); sample 6, the worst image sample, from signoff's own deck with
`.option seed=6` (failures 59, 60); signoff's deck of sample 2 with the kit's plain tt model sections
and no seed (no mismatch):

| run | reltol | gain I / Q (dB) | weaker | CPU-s |
|---|---|---|---|---|
| no mismatch (image deck, one tone) | 1e-2 | 16.22 / 16.23 | 16.22 | 525 |
| no mismatch (rx deck, two tones; section 11) | 1e-2 | 16.19 / 16.23 | 16.19 | 428 |
| sample 1 | 1e-2 | 16.38 / 16.49 | 16.38 | 554 |
| sample 2 | 1e-2 | 16.17 / 16.32 | 16.17 | 488 |
| sample 6 | 1e-2 | 16.45 / 16.23 | 16.23 | 930 (400 ns) |
| sample 6 | 1e-3 | 16.33 / 16.28 | 16.28 | 3963 (400 ns) |
| sample 1 | 1e-3 | 16.49 / 16.53 | 16.49 | 2316 |
| sample 4 | 1e-3 | 16.18 / 16.26 | 16.18 | 2217 |
| sample 6, the bench's 12 ps step (1e-2) | 1e-2 | 16.39 / 16.34 | 16.34 | 653 |

The image deck's gain agrees with the rx deck's at tt (16.22 against 16.19 dB for I, 16.23 for Q,
without mismatch), so the row measures the gain row's figure. Over the three samples the weaker path
lies 0.05 dB under to 0.16 dB over that nominal (figures at 1e-2 carry the tolerance's error: 0.12
dB on sample 6's I path, 0.11 dB on sample 1's); at 1e-3 sample 6's I and Q differ by 0.04 dB
(failures 60), so mismatch moves the two paths mostly together, and the weaker of the two follows
their common gain. The spread of three samples is no worst of ten: their standard deviation, 0.11
dB, puts the worst of ten normal draws about 1.5 of it under their mean, near 16.09 dB, 0.13 dB
under nominal (an estimate; at 1e-3 samples 1, 4 and 6 give 16.18-16.49 dB). The bench itself runs at
reltol 1e-2 with a 12 ps step (failures 60); the row's ten figures are in the README's sign-off run.

**The ff_hot margin against that spread.** Mismatch is run at tt only (as the specification's own
mismatch rows); carried to ff_hot unchanged, a spread of 0.13 dB under nominal leaves the worst of
ten samples near 15.35 dB, 0.35 dB over the row, and the observed worst (0.05 dB under nominal) leaves
0.43 dB. Neither is measured at ff_hot, and the spread's g_FB part scales with 1/(1 + T0), which is
not the same at every corner. The b1 path (bbgm, dac3 and bias) is a schematic with estimated wire
loads: its drawn devices and wiring move gm2 and the unit currents, hence g_FB and 1/(1 + T0), so
this margin is not claimed for a drawn b1 path.

**In the clean-clone CI run of commit 2efee69** (the shaped LNTA bias of section 14 in; README): the
ten samples' worst gain is 16.20 dB (row gain_samples) against 16.24 dB nominal at tt, 2.4 GHz, 0.04
dB under it; the gain at ff_hot, 2.4 GHz is 15.53 dB, 0.53 dB over the row, so that spread carried to
ff_hot leaves about 0.49 dB (not measured at ff_hot; the b1 path a schematic, as above).

## 14. S11 at ss_cold against the gain at ff_hot: the LNTA's input (RV12)

**Bench.** `benches/tb_lnta_zin.sp` runs the whole core switching exactly as the rx bench does
(tones, settled start, 200 ns window; its s11_db and gain_db are the rx bench's figures) and prints,
at f1 = flo + 5 MHz, the port's Z_in = R + jX (the bench's 200 fF pad included), the macro's input
admittance Y_mac = G + jB (pad removed), A = v(rf)/v(rfin), gm1 (a static copy of the LNTA with its
own bias cell, rfout at AC ground, 100 MHz), R_f (a copy of the rppd device at the corner), and the
split of Y_mac by the linear model

    Y_mac = (1 - A) (G_f + j w C_f) + Y_g,        Y_copy (A = 0) = G_f + j w C_f + Y_g

so that G_f + j w C_f = (Y_copy - Y_mac) / A: G_f is the feedback resistor as the circuit sees it
(printed beside 1/R_f as the model's check), C_f the capacitance from rfin to rf (MN's C_gd and
wiring: the Miller term), C_g the rest to ground (the gates through the coupling capacitors, their
bottom plates, wiring). The real part is printed term by term:

    G = (1 - Re A) G_f  +  w C_f Im A  +  G_rest

`signoff sim benches/drawn.toml lnta_zin --corner C --at flo=F` runs it on the drawn core's
extraction (the view of the whole-circuit rows); the same deck is in `benches/blocks.toml` for the
schematic core. CPU 360-720 s a run (the rx bench's run plus a static copy).

**Figures** (drawn core, R_f 350 ohm drawn, the design of commit ca81d36):

| corner, LO | S11 dB | gain dB | Z_in ohm | G mS | B mS | A | gm1 mS | R_f ohm | G_f mS | C_f fF | C_g fF | G: R_f / C_f / rest mS | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold, 2.4 GHz | -7.19 | 16.05 | 117.7 -31.2j | 7.94 | -0.92 | -0.81 +3.75j | 58.6 | 389 | 2.44 (2.57) | 56 | 445 | 4.64 / 3.15 / 0.15 | 535 |
| ss_hot, 2.4 GHz | -8.72 | 15.58 | 94.1 -31.1j | 9.57 | 0.14 | -1.51 +3.57j | 62.9 | 392 | 2.44 (2.55) | 57 | 440 | 6.41 / 3.10 / 0.07 | 399 |
| ff_hot, 2.4 GHz | -19.48 | 15.48 | 57.1 -8.9j | 17.10 | -0.34 | -3.43 +3.73j | 91.2 | 327 | 3.01 (3.06) | 61 | 448 | 13.56 / 3.45 / 0.09 | 720 |
| ss_cold, 0.9 GHz | -8.12 | 18.32 | 56.7 +45.0j | 10.83 | -9.73 | -2.58 +5.20j | 58.6 | 389 | 2.56 (2.57) | 50 | 452 | 9.21 / 1.46 / 0.15 | 363 |
| ss_cold devices with typical resistors, 2.4 GHz | -8.36 | 16.34 | 110.5 -10.6j | 8.97 | -2.16 | -0.96 +3.94j | 62.8 | 357 | 2.68 (2.80) | 56 | 446 | 5.50 / 3.32 / 0.15 | 481 |

(`signoff sim benches/drawn.toml lnta_zin --corner C --at flo=F --out build/hB/zin_C_F`; Z_in at the
port, G and B of the macro without the pad; gm1 of the drawn copy; G_f with 1/R_f in brackets; the
last row is the corner `ss_cold_rtyp` of benches/drawn.toml. Not run: tt, ff_hot and ss_hot at 0.9
GHz, tt at 2.4 GHz, the other corners with typical resistors.)

The linear model holds: G_f comes out within 0.4-5 % of 1/R_f in every run above. C_g (about 445
fF) holds the coupling capacitors' bottom plates (98 fF, the extraction's rfin to vss), the gates
of MN and MP through those capacitors, and wiring; the bench does not split it further.

**What S11 at ss_cold depends on.** At ss_cold, 2.4 GHz the macro's input susceptance is almost
nil (B = -0.9 mS): the R_f path's -Im(A)/R_f (-9.6 mS, inductive, from A's phase) cancels the gates'
C_g (+6.7 mS) and C_f. The port then sees the pad's 3.0 mS and G = 7.9 mS, and S11 is a matter of G
alone: at the port's 2.1 mS, -8 dB needs G >= 8.7 mS (+10 %) and -10 dB (the aimed 2 dB of margin)
G >= 10.6 mS (+33 %); the susceptance is worth 0.1 dB. Less capacitance to ground does not help
(100 fF less: -7.28 dB by the model; the bottom plates moved off rfin: -7.15 dB measured, failures
54). G has two parts of about equal weight at ss_cold: the feedback resistor's (1 - Re A)/R_f, 4.6
mS, and the Miller capacitance's w C_f Im A, 3.2 mS (C_f = 56 fF: with A rotated, C_f is a
conductance).

**Why A is small and rotated at ss_cold.** A = -0.81 + j3.75 at ss_cold against -3.43 + j3.73 at
ff_hot: the same imaginary part, a real part four times smaller. Read as A = -(gm1 - G_f) / Y_L, the
RF node's load at flo + 5 MHz is Y_L = 3.1 + j14.3 mS at ss_cold and 11.8 + j12.8 mS at ff_hot: about the
same susceptance (0.85-0.95 pF: drains, switches, the mixer's rf wiring, and node M's capacitance
translated), a conductance a quarter as large. A reading not separated by a run: the tone at 5 MHz
sits above node M's pole, whose resistance b1 raises most at the slow corners (section 12), and R_on
(27 ohm at ss_cold) adds to the switch path. So at ss_cold the LNTA drives a mostly capacitive load, A is mostly imaginary, and (1 - Re A) is 1.8
where it is 4.4 at ff_hot.

**R^2.** The rppd corner alone (ss_cold devices, supply and temperature with typical resistors: R_f
389 -> 357 ohm, gm1 58.6 -> 62.8 mS through the constant-gm bias) moves S11 from -7.19 to -8.36 dB
and the gain from 16.05 to 16.34 dB: the resistor's 10 % is worth 1.2 dB of S11 through both R_f
and gm1, as the review's (R_f + Z_L)/(1 + gm1 Z_L) says. The rest of the miss is the devices, 1.08 V
and -40 C: gm1 is 58.6 mS at ss_cold against 91.2 mS at ff_hot (the drawn copy; the schematic
block bench gives 62.1 / 79.0 / 97.1 mS at ss_cold / tt / ff_hot), while the LNTA's current falls
to 3.57 mA (6.03 mA at tt). The constant-gm core holds the gm of its own L = 1 um devices in
moderate inversion, not MN's at L = 0.13 um; that their gm/ID moves apart at -40 C is the reading
consistent with these currents, not a separate measurement.

**What moves the gain at ff_hot.** At ff_hot G = 17.1 mS (R_in 58 ohm): anything that adds input
conductance there lowers the input voltage (1/|1 + 50 Y_port|; 1 mS is 0.2 dB) faster than it adds
transconductance. Measured on the rx bench: R_f 350 -> 300 ohm, 14.78 dB (-0.70 dB, failures 42);
the LNTA's bias current x 1.21 (gm1 +8 %), 15.22 dB (-0.26 dB); x 0.86, 15.61 dB (+0.13 dB). So the
ff_hot gain wants less gm1 and a larger R_f, the ss_cold S11 more gm1 and a smaller R_f.

**Which levers break the dependence.** A lever is judged by the input conductance it adds at
ss_cold against what it adds at ff_hot:
- R_f: (1 - Re A) dG_f, 1.8 against 4.4: the worst ratio; every R_f that meets S11 at ss_cold takes
  the ff_hot gain under 15 dB (failures 30, 42).
- C_f (a capacitor from rfin to rfout): w dC_f Im A, 3.75 against 3.73, and the MIM's own corner
  (x1.1 at ss_cold, x0.9 at ff_hot): even. But it costs the ss_cold gain (40 fF: S11 -9.14 dB,
  gain 14.96 dB at ss_cold; failures 55).
- Input capacitance (plates, gates): none; B is already near zero at ss_cold (failures 54).
- gm1 at the slow corners only: adds G at ss_cold and nothing at ff_hot, and raises the ss_cold
  gain as well. The LNTA's bias current x 1.21 at ss_cold (gm1 +10 % on the schematic block bench)
  gave S11 -8.29 dB and gain 16.48 dB; x 0.86 at ff_hot gave 15.61 dB (failures 56). Scaled at every
  corner the same way it is no lever: x 1.21 takes the ff_hot gain to 15.22 dB, MN's VDS margin at
  ss_hot from 18 to 2 mV and the replica MNR into triode (-25 mV), for 1.4 mW more at tt.
- A per-die trim of R_f or gm1: the same gm1 shape picked by code, for new pins and a mode
  (below).

**The lever kept: MN's bias shaped over corners** (`cells/bias.spice`, the vbn branch; failures 58).
The LNTA's current wants about +20 % at ss_cold, nothing at ss_hot (MN's VDS margin there is 18 mV)
and less at ff_hot. The vbn diode now takes a fifth of its current from the constant-gm core as
before (XMPN, 30 uA at tt) and the rest, I_x = 110 uA at tt, from a copy of the core current through
a PMOS mirror degenerated by rhigh on its input and rppd on its output: with 0.2 V across each
resistor against the devices' V_SG spread, I_x = I_c R_h/R_p. rhigh's corner (+25 % at wcs, -25 % at
bcs) and its temperature coefficient (-2300 ppm/K) against rppd's (+-10 %, 170 ppm/K) make R_h/R_p
about 1.34 at ss_cold, 0.98 at ss_hot and 0.72 at ff_hot, which offsets the core's 0.59 / 0.94 /
1.57 (its current against tt). The first cut, with the mirror's devices at 5 uA/um, lost 13 % at
ss_hot: its output device sat at the edge of saturation at 1.08 V (V_SG 0.77 V, V_SD 0.20 V); at
1.25 uA/um (V_SG 0.61 V) the shape comes out as designed, though the output device is still at the
edge of saturation at the slow corners (doc/blocks/lnta.md). The mirror is schematic (the bias cell is not drawn): no redraw of the LNTA.
The lnta block bench (schematic, `signoff sim benches/blocks.toml lnta --corner C`), before / after:

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| LNTA current, mA | 6.01 / 6.68 | 3.56 / 4.54 | 5.67 / 5.67 | 9.44 / 8.99 |
| gm1, mS | 78.8 / 83.1 | 61.9 / 70.4 | 67.1 / 67.0 | 96.7 / 94.5 |
| VDS - VDSAT of MN, mV | 57 / 48 | 78 / 62 | 18 / 18 | 31 / 36 |
| VDS - VDSAT of MC, mV | 137 / 140 | 249 / 257 | 177 / 177 | 35 / 33 |
| VDS - VDSAT of MNR, mV | 223 / 195 | 133 / 81 | 31 / 32 | 308 / 324 |

Every locked row that the LNTA's bias touches, rechecked with the change (the whole circuit with the
drawn core extracted; before = the README's clean-clone run of commit 98f4ab3, same cells otherwise;
`signoff sim signoff/hinrex.toml BENCH --corner C [--at flo=F] --out build/hB/...`):

| row (limit) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain 2.4 / 0.9 GHz (>= 15 dB), before | 16.19 / 18.21 | 16.05 / 18.32 | 15.58 / 17.46 | 15.48 / 17.04 |
| gain 2.4 / 0.9 GHz, after | 16.25 / 18.11 | 16.57 / 18.43 | 15.57 / 17.47 | 15.54 / 17.16 |
| S11 2.4 / 0.9 GHz (<= -8 dB), before | -13.00 / -11.56 | **-7.19** / -8.12 | -8.72 / -10.95 | -19.48 / -16.97 |
| S11 2.4 / 0.9 GHz, after | -13.98 / -12.48 | -8.63 / -9.53 | -8.71 / -10.94 | -19.75 / -16.05 |
| rejection 2.4 / 0.9 GHz (>= 12 dB), after | 16.57 / 17.44 | 19.29 / 19.67 | 19.25 / 19.34 | 14.22 / 14.66 |
| rx CPU s, 2.4 / 0.9 GHz | 548.5 / 299.2 | 337.2 / 339.6 | 364.4 / 339.6 | 562.0 / 408.6 |
| stability, least loop (>= 45 deg), before / after | 64.43 / 64.42 | 53.82 / 57.52 | 64.63 / 64.63 | 61.77 / 61.78 |
| LNTA servo, run / pre mode, after | 73.0 / 65.5 | 61.5 / 57.5 | 81.2 / 77.4 | 76.9 / 83.8 |
| stability CPU s | 16.9 | 29.1 | 17.2 | 17.5 |
| startup (<= 0.3 us), before / after | 0.0192 / 0.0109 | 0.0423 / 0.0267 | 0.0577 / 0.0391 | 0.0359 / 0.0218 |
| startup CPU s | 153.0 | 129.5 | 133.8 | 157.4 |
| pdown_current at ff_hot (<= 5 uA), before / after | | | | 4.83 / 4.865 (169.8 CPU-s) |
| power at tt, 2.4 GHz (<= 30 mW), before / after | 22.31 / 23.14 (502.5 CPU-s) | | | |
| wake-up at 0.9 GHz (<= 1 us), before / after | | 0.684 / 0.715 (1493.8 CPU-s) | 0.612 / 0.686 (1259.9 CPU-s) | |
| ready_late (>= 0 us), before / after | | 0.425 / 0.368 | 0.672 / 0.247 | |
| LNTA wake-up block bench: pre, ns, before / after | 425 / 425 | 475 / 500 | 450 / 500 | 400 / 400 |
| same: node M - vcm after pre, mV, after | -14.4 / +0.5 | -8.2 / +0.6 | -5.2 / +4.3 | -1.0 / +2.6 |
| same: servo preset error (so at pre rising - final), mV, before / after | +18 / +0.5 | -59 / -127 | -92 / -111 | +53 / +61 |

The power-down current rises 35 nA (the mirror's output device, 88 um at L = 1u, off with its gate
at vdd): 0.135 uA of margin at ff_hot where there was 0.17 (review RV15 has that margin as an open
point). The servo's preset (the precharge of its integrator while the bias runs) tracks the trim
current less well with the LNTA's current shaped: pre lasts 25-50 ns longer at ss_cold and ss_hot
on the block bench (`signoff sim benches/blocks.toml lnta_wake --corner C`, 13-22 CPU-s a run).

Not rerun: the wake-up bench at tt and ff_hot (19-24 CPU-minutes a corner; the LNTA's own wake-up
block bench above stands in), the noise bench (being reworked), the image and model benches, the crossed
corners. The noise figure was not measured with the change. From the rx figures: at ss_hot, where
the nf row is closest (5.36 dB at 0.9 GHz against 5.5), the LNTA's current, gain and S11 are
unchanged (5.67 mA, 17.47 dB, -10.94 dB); at tt and ss_cold gm1 rises 5 % and 14 % for the same R_f,
which lowers the LNTA's input-referred noise (eq. 20); at ff_hot gm1 falls 2 % (NF 3.95 / 4.56 dB
there).

**Conclusion.** S11 at ss_cold and the gain at ff_hot are both met with the shaped bias, S11 -8.63
dB at ss_cold and 15.54 dB at ff_hot (2.4 GHz), with 0.63 dB and 0.54 dB of margin: short of the
aimed 2 dB and 1 dB. More of the same shape is bounded by ss_hot, where MN has 18 mV of VDS margin
and its current cannot rise, and by the mirror's output device, already at its V_DSAT at 1.08 V
(V_SD 0.12-0.15 V over vbn at ss_hot and ss_cold, PSP's vdss 0.15-0.22 V; less drop on R_p would
give it room at the cost of the ratio's accuracy: not tried). What is left for the margins: a
per-die trim of MN's bias (a 2-3 bit code on the vbn mirror, picked by a search bench at each corner
as the method proposes for its adjustable components; it costs the user a trim step at power-up, the
code from a one-time measurement of the LNTA's current or of S11, two or three pins or a register,
and a mode in the sequencer), or a reference that the macro does not have (failures 57). Not built.
