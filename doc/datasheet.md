# Hinrex datasheet: RF front end of a direct delta-sigma receiver, IHP SG13G2

Hinrex is a hard macro: the first, hybrid RF/baseband stage of a direct delta-sigma receiver for a
wireless microcontroller, tunable from 0.8 to 2.5 GHz. It takes a single-ended RF input matched to
50 ohm, downconverts it with a 25 % quadrature passive mixer whose baseband capacitors are the
loop's first integrator (node M), and integrates again in a gm-C stage (integrator 2). The
microcontroller's 3-bit quantizer, clocked at 400 MHz, reads integrator 2's outputs and closes each
loop through the macro's own feedback current DAC: one array into node M (b1) and one into
integrator 2 (b2), a second-order loop for I and for Q. Enable, power-down and wake-up are handled
inside by a sequencer clocked from a 40 MHz reference; READY rises only after the gain has settled.
It is designed by "A Systematic Design Method for Direct Delta-Sigma Receivers" (Englund et al.,
IEEE TCAS-I, 2018); the numbers of that method on this kit are in the design notes (doc/design.md).

```
 RFIN --+-- LNTA (inverter, R_f match, --RF--+-- 4 NMOS 25 % switches --> node M (I+ Q+ I- Q-, C_M)
        |   servo to V_CM)                   |                               |  ^ b1 (DAC)
 LOIP LOIN LOQP LOQN --> 25 % pulse gating + drivers                   gm2 (pseudo-diff., CMFF)
                                                                              |  ^ b2 (DAC)
 FBI[2:0], FBQ[2:0] --> decoder, 7 unary cells, arrays b1 and b2              v
                                                                   integrator 2 (C_2) --> OUTI+/-, OUTQ+/-
 CLK40 -> clock gate (EN) -> sequencer -> bias, LO, precharge, DAC enable, READY
 EN -> power-on clear (EN AND VDD past its release level) -> the sequencer's enable and clear, READY gate
```

## Pins

| pin | direction | what | level |
|---|---|---|---|
| RFIN | in | RF input, single-ended; AC-coupled to the LNTA's gates inside, R_f match | 50 ohm source through the pad's 200 fF |
| LOIP, LOQP, LOIN, LOQN | in | quadrature LO, 50 % duty, at the RF carrier | 0 to VDD, 30 ps edges (10-90 %); phases I+ 0, Q+ 90, I- 180, Q- 270 degrees |
| FBI2 FBI1 FBI0, FBQ2 FBQ1 FBQ0 | in | the quantizer's code of the I and Q loops, binary, k = 4 FB2 + 2 FB1 + FB0 | 0 / VDD |
| EN | in | enable, asynchronous; low = power-down, clears the sequencer at once; may be high before and while VDD ramps (the power-on clear holds the sequencer in OFF) | 0 / VDD |
| CLK40 | in | 40 MHz reference clock for the sequencer (gated inside by EN) | 0 to VDD |
| OUTIP OUTIN, OUTQP OUTQN | out | integrator 2's differential outputs, to the quantizer and the next stage | common mode V_CM = VDD/4 when running, VSS in power-down |
| READY | out | the gain has settled; stays high while the LO and node M's common mode hold; low while the power-on clear holds (gated by it) | 0 / VDD |
| VDD, VSS | supply | one 1.2 V supply for the whole macro | 1.08-1.32 V |

## Operating conditions

| quantity | range | note |
|---|---|---|
| supply VDD | 1.08 to 1.32 V | one supply; sg13_lv devices only |
| temperature | -40 to 85 C | |
| LO frequency | 0.8 to 2.5 GHz | the rows are judged at 0.9 and 2.4 GHz |
| RF source | 50 ohm, 200 fF of pad and ESD capacitance at RFIN | |
| tone level for the rows | -35 dBm | the loop's full scale is +-100 mV differential at the quantizer |
| process corners judged | tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C), ff_hot (1.32 V, 85 C) | passives and HBT at wcs for ss, bcs for ff |

## What the integrator must provide

- **Quantizer, one per path:** 3 bits, clocked at 400 MHz, seven thresholds symmetric about zero at
  (j - 4) delta, delta = 200 mV / 7 = 28.6 mV differential on (OUTxP - OUTxN); its code
  k = number of thresholds exceeded (0 to 7), in binary on FBx2..FBx0. Offset at its input: under
  delta / 2 (14.3 mV) with the macro's own offset (project row quantizer_offset, below).
- **Code timing:** the code is valid 0.5 ns after the quantizer's sampling edge, with 30 ps edges, and
  held for the rest of the 2.5 ns period (zero-order hold). The macro does not retime the code: the
  DAC's cells switch when the code's bits switch, and the DAC settles in 0.54 ns (`dac` bench, tt).
  The b2 loop's noise-shaping pole is set with this delay and the hold in it (doc/design.md,
  section 7).
- **Loop sign:** drive FBI from the quantizer of (OUTIP - OUTIN) and FBQ from (OUTQP - OUTQN) as
  the pins are named: b2 then closes a negative loop around integrator 2 and b1 adds to node M's
  signal in band, as designed (T0 from -0.24 to -0.39 over the corners and LOs, measured by the
  model bench; doc/design.md section 3, doc/blocks/model.md).
- **Output loads:** each output pair drives the next stage's transconductor, a copy of the macro's
  own bbgm (PMOS inputs at V_CM), biased and fed from the next stage's own supply; every figure below
  is measured with that load and 30 fF of wire a pin inside the macro. Other loads are not
  characterised.
- **LO:** four clocks, 50 % duty, 30 ps edges, phase order I+ (0), Q+ (90), I- (180), Q- (270
  degrees); the macro makes its own 25 % pulses from them. Held high or low in power-down.
- **CLK40:** 40 MHz, running in power-down is allowed (the macro gates it; one input toggles).
- **EN:** may change at any time, also before and while VDD ramps (tied to VDD, or high from another
  supply domain): a power-on clear holds the sequencer in OFF, and READY low, until VDD passes its
  release level, and the sequencer synchronises its release.

## Power-down and wake-up

EN low clears the sequencer at once: bias, LNTA, LO drivers, gm stages and DACs are cut and node M,
the RF node, integrator 2 and the outputs are pulled to VSS, their defined level. The code inputs are
gated inside, so a quantizer that keeps toggling draws nothing.

EN high starts the sequence (CLK40 periods of 25 ns): two flops synchronise the release -> BIAS
(the bias core starts; the LNTA presets its servo from replicas) -> bias_ok -> PRE (LO gating on, a
switched driver precharges node M to V_CM, the LNTA servo in its fast mode) -> node M's common mode
within its window on three consecutive CLK40 edges -> SETTLE (DAC enabled, loop closed; ten CLK40
periods, 250 ns, counted only while the LO runs and node M's common mode holds) -> READY. A slow
corner delays READY instead of letting it rise early; a LO that stops drops READY and restarts the
count.

Wake-up at tt, LO 0.9 GHz (`wakeup` bench, the run behind the wake-up curve below, doc/curves.md):

| event, after EN rises | time |
|---|---|
| bias_en (BIAS) | 0.058 us |
| lo_en and pre (PRE) | 0.133 us |
| pre released, DAC enabled (SETTLE) | 0.533 us |
| gain within 1 dB of its final value and staying there | 0.628 us (row: at most 1 us) |
| READY | 1.033 us (0.405 us after the gain settled; row: not before it) |

Power-up: EN may be high before and while VDD ramps (tied to VDD, or driven from another supply).
A power-on clear holds the sequencer in OFF, and READY low directly (READY is the sequencer's
ready AND the clear's output), until VDD passes its release level, 0.78 to 0.87 V at the four
corners on a 10 us ramp (0.78-0.88 V on 1 to 100 us ramps; 0.71-0.94 V at the crossed
corners; block bench `por`, doc/blocks/por.md), then the sequence runs as on EN rising. It draws at
most 0.85 uA while EN is high and only leakage while EN is low (8 nA at ff_hot), and adds at most
8.5 ns to the wake-up. It clears at power-up and when EN goes low, not on a supply dip: once
released it stays released until VDD falls to about 0.3 V (to 0 V at the ss corners); after a
supply drop, keep VDD at 0 V for 5 us before the next ramp (a 1 us gap released at 0.54 V at
ss_cold). Row powerup_ready (READY never high at power-up with the registers started in READY or in
SETTLE, 1 us ramp): READY stays low at the four corners (results table).

At every corner the wake-up and READY's margin are in the results table. Power-down is immediate:
EN low clears the sequencer asynchronously. The power-down current is judged at ff_hot with the LO
held high and held low (the worse counts) and CLK40 running; the sequencer's leakage is in it, its
routed netlist simulated in the kit's standard-cell transistors.

## Results

From the sign-off run of the clean-clone CI run of commit 16ffa94 (2026-12-21; README, Results),
generated by `doc/results_table.py` from that run's figures. "from" says where each figure comes
from: the whole circuit with the RF core (LNTA, LO drivers, mixer) extracted and fingers merged and
the other blocks schematic; a schematic block bench; the behavioural model on blocks measured at the
corner; the macro's control (clock gate, power-on clear, READY gate and the routed sequencer) in
transistors; the sequencer's RTL or its OpenROAD flow. Two LOs: 2.4 / 0.9 GHz. Samples rows: the
worst of their mismatch samples at tt.

| row (limit) | tt | ss_cold | ss_hot | ff_hot | from |
|---|---|---|---|---|---|
| gain, 2.4 / 0.9 GHz (>= 15 dB) | 16.23 / 18.10 | 16.57 / 18.43 | 15.58 / 17.47 | 15.49 / 17.16 | whole circuit, core extracted |
| reject, 2.4 / 0.9 GHz (>= 12 dB) | 16.72 / 17.20 | 19.30 / 19.66 | 18.89 / 19.34 | 13.97 / 14.49 | whole circuit, core extracted |
| s11, 2.4 / 0.9 GHz (<= -8 dB) | -14.04 / -12.50 | -8.64 / -9.53 | -8.71 / -10.94 | -19.57 / -16.10 | whole circuit, core extracted |
| nf, 2.4 / 0.9 GHz (<= 5.5 dB) | 3.69 / 3.49 | 3.47 / 3.21 | 4.68 / 4.34 | 3.96 / 3.78 | whole circuit, core extracted |
| power, 2.4 GHz (<= 30 mW) | 23.16 |  |  |  | whole circuit, core extracted |
| pdown_current (<= 5 uA) |  |  |  | 4.81 | whole circuit, core extracted |
| pdown_levels (<= 10 mV) | 0.00578 | 0.00194 | 0.00572 | 0.0607 | whole circuit, core extracted |
| wakeup, 0.9 GHz (<= 1 us) | 0.662 | 0.716 | 0.685 | 0.653 | whole circuit, core extracted |
| ready_late, 0.9 GHz (>= 0 us) | 0.396 | 0.368 | 0.248 | 0.23 | whole circuit, core extracted |
| image (stretch), 2.4 GHz, worst of 10 samples (>= 30 dB) | 36.32 |  |  |  | whole circuit, core extracted |
| sndr (stretch), 2.4 / 0.9 GHz (>= 60 dB) | 54.68 / 54.27 | 48.00 / 47.57 | 52.85 / 52.99 | 54.99 / 54.21 | model (blocks measured at the corner) |
| model_gain, 2.4 / 0.9 GHz (<= 1 dB) | 0.407 / 0.176 | 0.697 / 0.265 | 0.87 / 0.362 | 0.0742 / 0.0028 | model (blocks measured at the corner) |
| gain_typical, 2.4 / 0.9 GHz (>= 15 dB) | 16.23 / 18.10 |  |  |  | whole circuit, core extracted |
| startup (<= 0.3 us) | 0.0109 | 0.0267 | 0.0391 | 0.0218 | schematic block |
| stability (>= 45 deg) | 64.42 | 57.52 | 64.63 | 61.78 | whole circuit, core extracted |
| seq_bench (<= 0) | 0 |  |  |  | RTL (Verilator) |
| seq_reset (<= 0) | 0 |  |  |  | RTL (Icarus) |
| flow_setup (>= 0 ns) | 18.22 |  |  |  | OpenROAD flow |
| flow_hold (>= 0 ns) | 0.112 |  |  |  | OpenROAD flow |
| flow_route (<= 0) | 0 |  |  |  | OpenROAD flow |
| powerup_ready (<= 0 ns) | 0 | 0 | 0 | 0 | control in transistors (schematic) |
| gm2_tracking (4.0-5.0 mS) | 4.49 | 4.10 | 4.05 | 4.94 | schematic block |
| dac_cm_residue (<= 3.8 uA) | -0.361 | -0.211 | -0.31 | -0.939 | schematic block |
| dac_inl_b2, worst of 10 samples (<= 0.0067 LSB) | 0.00547 |  |  |  | schematic block |
| dac_inl_b1, worst of 10 samples (<= 0.035 LSB) | 0.0142 |  |  |  | schematic block |
| dac_dnl, worst of 10 samples (<= 0.5 LSB) | 0.00914 |  |  |  | schematic block |
| quantizer_offset, 2.4 GHz, worst of 10 samples (<= 14.3 mV) | 2.93 |  |  |  | whole circuit, core extracted |
| gain_samples, 2.4 GHz, worst of 10 samples (>= 15 dB) | 16.25 |  |  |  | whole circuit, core extracted |

Reading the table: gain and S11 are the weaker of I and Q; model_gain is the model's conversion gain
against the transistors' (same definition, same corner and LO); each noise figure is printed only
where the noise bench's frozen equivalent agrees with its own switching run (gain within 0.5 dB, S11
within 1 dB; all eight did). Supply power 23.2 mW at tt, LO 2.4 GHz, loops running, the sequencer in
transistors; power-down current 4.81 uA at ff_hot (LO held, CLK40 running), the sequencer's routing
and the clock gate's wires included.

## Main curves

All at tt, the RF core simulated from its extraction (doc/curves.md names each run and its CPU time;
`make curves` remakes them).

![Conversion gain and S11 against LO frequency](img/curve_gain_s11.png)

Conversion gain (I and Q) falls from 18.2 dB at 0.8 GHz to 16.0 dB at 2.5 GHz; S11 stays between
-11.5 and -14.3 dB over the band (rx bench, eight LOs).

![Gain against tone offset](img/curve_offset.png)

The N-path filter's shape at node M: 3 dB under the 5 MHz gain near 14 MHz (0.9 GHz) and 15 MHz
(2.4 GHz) offset; from 70 MHz on the points carry 1-2 dB of the loop's own noise (crosses: the same
tones 6 dB lower).

![Noise figure against LO](img/curve_nf.png)

The noise figure (DSB, .noise on the frozen mixer plus 0.91 dB of folding) is 3.5-3.8 dB at tt over
0.8-2.5 GHz; each point passed the bench's check against its own switching run. The curve's runs are
on the cells before the LNTA's bias was shaped; with it the sign-off runs read 3.69 / 3.49 dB at 2.4 /
0.9 GHz, tt (doc/curves.md).

![Wake-up with READY](img/curve_wakeup.png)

![The drawn core](img/curve_layout.png)

The drawn RF core: LNTA, LO drivers, the mixer (switch quad and its node-M capacitor arrays in common
centroid). The baseband blocks, the DAC, bias and V_CM are schematics in this release.

## Limits of this release

Every open item is on the sign-off's pending list, printed by each sign-off run. In short:
- **Wake-up at ss_hot:** met (0.685 us, READY 0.248 us later), but the gain there still falls
  slowly after it has settled within 1 dB, and the bench's settled check (envelope within 0.1 dB over
  the run's last 200 ns) passed with about 0.04 dB to spare (doc/failures.md 62).
- **Margins:** S11 at ss_cold, 2.4 GHz is met by 0.64 dB and the gain at ff_hot, 2.4 GHz by 0.49 dB,
  short of the 2 dB and 1 dB aimed at; the gain's margin rests on the b1 path (bbgm, DAC, bias),
  which is a schematic with estimated wire loads in this release.
- **Noise split:** the first stage's noise factor is 2.22 at ss_hot, 2.4 GHz, over the method's
  budget of 2; the noise figure row holds there (4.68 dB).
- **Stretch rows** (gate nothing): image rejection over mismatch is met (36.3 dB at worst) with a
  simulation step not yet shown converged; the model's peak SNDR in 10 MHz, 47.6-55.0 dB against
  60 dB (first-order in-band shaping: the first stage runs with b1 adding in band, T0 about -0.3).
- **Mixer switch resistance** at ss_cold above the method's eq. 29 value; the LO drivers' pulse width
  at the slow corners just under 20 % of the period; the crossed corners (fast devices at 1.08 V,
  85 C; slow devices with fast passives) are not all met and were not rerun with the shaped bias
  (doc/crossed_corners.md). With fast devices at 1.08 V, 85 C the conversion gain at 2.4 GHz fails
  its 15 dB limit.
- **Power-down current** at ff_hot sits 4 % under its 5 uA limit, with every toggling net's wire in.
- **Power-on clear:** its release level has 8-9 mV of margin to its design window at the crossed
  corners and less than 3 sigma of mismatch there; it needs 5 us at 0 V between supply ramps and
  does not clear on a supply dip; the cell is a schematic (pending por_margin).
- **Simulation cost:** a whole sign-off run costs more than the 200 CPU-minutes planned.
- Not characterised: other output loads, LO duty cycles or edges than the benches', blocker levels,
  linearity (IIP3, compression) beyond the offset curve's level check.
