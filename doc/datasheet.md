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
```

## Pins

| pin | direction | what | level |
|---|---|---|---|
| RFIN | in | RF input, single-ended; AC-coupled to the LNTA's gates inside, R_f match | 50 ohm source through the pad's 200 fF |
| LOIP, LOQP, LOIN, LOQN | in | quadrature LO, 50 % duty, at the RF carrier | 0 to VDD, 30 ps edges (10-90 %); phases I+ 0, Q+ 90, I- 180, Q- 270 degrees |
| FBI2 FBI1 FBI0, FBQ2 FBQ1 FBQ0 | in | the quantizer's code of the I and Q loops, binary, k = 4 FB2 + 2 FB1 + FB0 | 0 / VDD |
| EN | in | enable, asynchronous; low = power-down, clears the sequencer at once | 0 / VDD |
| CLK40 | in | 40 MHz reference clock for the sequencer (gated inside by EN) | 0 to VDD |
| OUTIP OUTIN, OUTQP OUTQN | out | integrator 2's differential outputs, to the quantizer and the next stage | common mode V_CM = VDD/4 when running, VSS in power-down |
| READY | out | the gain has settled; stays high while the LO and node M's common mode hold | 0 / VDD |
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
  signal in band, as designed (T0 = -0.13, doc/design.md, section 3).
- **Output loads:** each output pair drives the next stage's transconductor, a copy of the macro's
  own bbgm (PMOS inputs at V_CM), biased and fed from the next stage's own supply; every figure below
  is measured with that load and 30 fF of wire a pin inside the macro. Other loads are not
  characterised.
- **LO:** four clocks, 50 % duty, 30 ps edges, phase order I+ (0), Q+ (90), I- (180), Q- (270
  degrees); the macro makes its own 25 % pulses from them. Held high or low in power-down.
- **CLK40:** 40 MHz, running in power-down is allowed (the macro gates it; one input toggles).
- **EN:** may change at any time; the sequencer synchronises its release.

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

RESULTS_TIMING

## Results

RESULTS_TABLE

## Main curves

CURVES

## Limits of this release

PENDING
