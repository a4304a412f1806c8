# Design failures met, with cause and fix

Each entry names the run that showed it. "Open" means not fixed yet; it is then also on
`signoff/pending` where a row or part stands behind it.

## First stage and gain

1. **LNTA output impedance ten times below the plan (R1).** First cut: Z_RF 37-63 ohm at 2.4 GHz,
   open-circuit RF voltage per EMF 3.05 at tt (`tb_lnta.sp`, all corners). Cause: the matched shunt
   feedback sets the output impedance to about (R_f + R_s)/(1 + gm1 R_s), and at 2.4 GHz the Miller
   admittance of C_gd is as large as 1/R_f. Fix (second cut): PMOS cascode, R_f 440 -> 610 ohm, denser
   NMOS, 10 pF gate coupling: 4.16 at tt. Still short of the method's T0 >= 1 (design, section 3).
2. **Gain row missed in the first closed-loop run.** `rx.sp`, tt, 2.4 GHz: 12.8 dB, S11 -6.2 dB (b1 of
   10 uA as negative feedback, 60 pF C_M, 144 um switches). Cause: G_BB at 2.4 GHz is only about
   15 dB on this kit, and negative feedback (T0 = +0.36) took 2.6 dB of it; the low RF voltage gain
   left the input under-matched. Fix: 96 um switches (+1.1 dB of G_BB), C_M 40 pF (+0.9 dB at 5 MHz),
   b1 = b2/8 wired to add in band (T0 = -0.13): 16.8 dB, S11 -8.3 dB (`rx.sp`, tt, 2.4 GHz).
3. **Switch width against capacitance.** 144 um switches (18 ohm at ss_cold, eq. 29 met) put 0.44 pF
   on the RF node and gave G_BB 14.0 dB at 2.4 GHz with an ideal 80 mS transconductor (`tb_mixer.sp`,
   tt). Fix for the gain row: 96 um. Open: R_on 27 ohm at ss_cold exceeds eq. 29's 19.5 ohm.

## LO drivers

4. **The planned NOR3 gating gave no pulse at ss_cold, 2.5 GHz** (`tb_lodrv.sp`, ss_cold). Cause:
   three series PMOS (126 uA/um at ss_cold) took 60 ps of the 100 ps pulse, and each further stage ate
   more. Fix: the 25% pulse is formed by a NAND one stage before the switch gate; only 50% clocks
   cross the other stages (`docs/blocks/lodrv.md`).
5. **Open: overlap at ff_hot and narrow pulses at ss_cold.** -6.3 ps overlap at ff_hot, 15.5% width at
   the switch threshold at ss_cold (`tb_lodrv.sp`, 2.5 GHz). Every skew tried moved ss_cold three times
   as far as ff_hot.

## Power-down

6. **LNTA leakage 0.68 uA at ff_hot** (`tb_lnta.sp`, ff_hot). Cause: 180 um PMOS with 1.32 V across.
   Fix: the cascode, gate to vdd in power-down, stacks a second off device: 0.195 uA.
7. **A toggling DAC code drew 1.36 uA a DAC in power-down** (`pdown.sp`, ff_hot: 5.06 uA against
   5 uA; per-block supply meters in a scratch copy of the top level). Cause: the bench's quantizer keeps
   sampling in power-down, and its code toggled the decoder and the 14 cell drivers. Fix: the code is
   gated by the DAC's enable at its input (NAND2 with en next to VSS, then an inverter).
8. **The power-down bench ran with the LO running and without the sequencer.** Causes: the LO's
   hold parameter had a default in the shared include, which overrode the deck's setting; and the
   d_cosim library path used $ROOT inside an included file, which the hand-run script does not
   expand, so the sequencer did not load. Fix: the decks set the LO parameters and define the d_cosim
   model themselves.

## Baseband blocks (open, found by the block benches)

9. DAC: the NMOS sinks at 0.3 V have ro I of only about 2.3 V: 8.5 kohm of sink-side output
   resistance on integrator 2 (`tb_dac3.sp`, tt). Settling 0.56 ns at ss_cold against 0.5 ns.
10. DAC: Mna's drain first sat at 0.69 V against the sinks' 0.29 V, which made the sources 17%
    stronger than the sinks (`tb_dac3.sp`, tt). Fix: cascode Mcn holds it near 0.3 V.
11. bbgm: the conductance cancellation of the cross-coupled loads over-cancels at ss_cold (-216 kohm)
    (`tb_bbgm.sp`, ss_cold). Open.
12. vcm: precharge to cm_ok takes 189 ns at ss_cold (150 ns planned), and V_CM moves +-30 mV with the
    supply (`tb_vcm.sp`). Open; the wake-up row is the judge.

## Benches and simulation cost (R8)

13. **A closed-loop run cost over an hour.** First rx run at tt, 2.4 GHz: 20 ns of transient took
    353 s (18,746 accepted steps, about 1 ps each). Causes: the LO sources' PULSE breakpoints (16 per LO
    period), reltol = 1e-4, and ngspice lowering trtol from 7 to 1 once XSPICE elements are in the
    circuit. Fix: breakpoint-free LO sources (tanh of a sine with the 30 ps 10-90% edges), gear with
    reltol = 1e-2 and `xtrtol = 7`. Checked at tt, 2.4 GHz on the same circuit: gain 12.84 / 12.86 /
    12.86 dB, rejection 17.56 / 17.51 / 17.58 dB, S11 -6.16 / -6.16 / -6.15 dB at reltol 1e-2 / 3e-3 /
    1e-3; xtrtol = 7 against 1: 14.41 against 14.40 dB.
14. The bench quantizer first used floor() in a B source: its output jumped in zero time at every
    threshold crossing. Replaced by XSPICE comparators (adc_bridge at each threshold) and digital
    encoding, with a continuous analog difference as the only analog element.
15. A deck parameter named `vcm` clashed with the subcircuit `vcm` once the cell existed ("undefined"
    parameter). Decks use `vcm0`.
16. The LO-activity flag first took gip through a two-inverter buffer, to keep its load off the
    switch gate: at ss_cold, 2.5 GHz, the buffer ate the 100 ps pulse and lo_ok never rose
    (`tb_lodet.sp`, ss_cold). Fix: the detector's coupling capacitor hangs on gip directly; since
    its far side is nearly floating at GHz, gip sees only about 5 fF (4 % of the switch gate).
