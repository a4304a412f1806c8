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
   cross the other stages (`doc/blocks/lodrv.md`).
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

## Wake-up

17. **The gain settled 1.3 us after en (1 us allowed), and ready rose 0.74 us before it** (`wakeup.sp`,
    tt, sign-off run 1; a second run saving the LNTA's nodes showed why). After the precharge released
    node M, its common mode sagged to 0.11 V and recovered over microseconds. Cause: the LNTA servo's
    integrator starts from vss after power-down and slews at 0.46 V/us (2.5 uA into 5.4 pF); during the
    precharge the driver holds node M, so the servo sees no error and does not move. Attempted fix
    (second attempt at the wake-up row): while pre is high, the integrator is preset to the gate voltage of a copy of the trim device fed with the trim
    the replica ratio needs, and the gate-bias resistors are 3 kohm instead of 9.9 kohm (32 ns instead of
    106 ns on MN's gate). Result (hand run of `wakeup.sp`, tt, in a scratch copy): worse. The preset
    (0.3 of the replica current; so = 0.326 V, where run 1's servo was heading for about 0.4 V) left
    the LNTA pulling node M to 0.257 V against the precharge driver, outside cm_ok's +-10 mV window, so
    the sequence stopped in precharge and ready never rose. The preset is not in the product; the
    wake-up and ready rows stay pending. Next attempt: preset from a measured trim (a replica of the
    whole PMOS-current loop, not a fixed share), or a servo that slews faster at the same bandwidth.
18. **Open: at ss_cold and ss_hot ready never rose** (sign-off run 1): the sequence stopped before the
    settling count; not diagnosed yet (corners are the next issue's).
19. **Open: at ss_hot the gain is 9.7 / 10.8 dB and S11 -3.8 / -4.1 dB** (2.4 / 0.9 GHz, sign-off run 1),
    7 dB under tt; bbgm's gm2 is 3.66 mS there (4.51 at tt). The loss is in the first stage itself:
    `stage1.sp` at ss_hot, 2.4 GHz (DAC off) gives G_BB 8.8 dB (15.6 at tt), the RF node 1.35 x EMF
    (2.96 at tt) and 18 ohm with the switches running (32 at tt), while the LNTA alone holds
    V_oc/EMF 3.59 there (`tb_lnta.sp`, with an ideal 0.3 V for vcm). A lead, not yet checked: in the
    macro V_CM is vdd/4 = 0.27 V at 1.08 V, so the LNTA's NMOS sits at 0.27 V of VDS at 85 C.
