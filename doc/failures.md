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
18. **(Closed by the review of the first cut) at ss_cold and ss_hot ready never rose** (sign-off run 1): the sequence stopped before the
    settling count; not diagnosed yet (corners are the next issue's).
19. **(Diagnosed: RV1, entry 20) at ss_hot the gain was 9.7 / 10.8 dB and S11 -3.8 / -4.1 dB** (2.4 / 0.9 GHz, sign-off run 1),
    7 dB under tt; bbgm's gm2 is 3.66 mS there (4.51 at tt). The loss is in the first stage itself:
    `stage1.sp` at ss_hot, 2.4 GHz (DAC off) gives G_BB 8.8 dB (15.6 at tt), the RF node 1.35 x EMF
    (2.96 at tt) and 18 ohm with the switches running (32 at tt), while the LNTA alone holds
    V_oc/EMF 3.59 there (`tb_lnta.sp`, with an ideal 0.3 V for vcm). A lead, not yet checked: in the
    macro V_CM is vdd/4 = 0.27 V at 1.08 V, so the LNTA's NMOS sits at 0.27 V of VDS at 85 C.

## Corners, the settled loop and the drawn core (review of the first cut)

20. **Every closed-loop figure came from a drifting node M** (RV1). `.ic` held node M during the
    operating point, which opened the LNTA servo's loop: the servo integrator started wherever its
    OTA left it and node M drifted through the window. Fix: the operating point is taken with the LO
    held low (all four switches on, the DAC on), so the servo settles node M; every closed-loop run
    prints node M's common mode and drift and withholds its figures unless settled (doc/design.md,
    section 12). A first attempt cut the DAC during the operating point and released it at 0.5 ns:
    node M then drifted 6.5 mV over the window (the DAC's common-mode residue arriving after the
    servo had settled) and integrator 2's common mode 150 mV (`rx`, tt and ss_hot).
21. **The wake-up post-processing took an unsettled end as the final gain** (RV10). Fix: it refuses a
    figure unless the envelope moves by at most 0.1 dB over the last 200 ns and node M sits at V_CM
    there; pytest cases with a still-rising envelope and a slow tail.
22. **The LNTA's PMOS in triode at 1.08 V** (RV2): with the cascode gate at vss its source sat at
    VSG(MC), about 0.82 V. Fix: cascode doubled with its body on its source, gate from two PMOS
    diodes (doc/blocks/lnta.md).
23. **The servo at about 32 degrees at ss_cold** (RV4): node M and MP's gate add second poles. Fix:
    a 27 kohm zero resistor (1.4 to 58 kohm tried). A fast pre mode with 12x and 6x tail gave 38 and
    43 degrees; 3x kept.
24. **V_CM jumped 40-110 mV at each pre edge**: the precharge driver's tail switch on the source side
    kicked the shared bias node. Fix: switch on the drain side.
25. **An idle fast servo pair cost 18 mV of servo error at ss_hot** through weak-inversion leakage.
    Fix: a series switch isolates it. A wider replica NMOS (1.5 um) railed the servo at ff_hot: kept
    1.2 um.
26. **Wake-up slow on four LNTA nodes, not one** (RV3): servo integrator from vss, MN's gate charging
    10 pF through a weak bypass, MP's gate bypass nearly off near vdd, cascode gate pulled by 14 uA.
    Fix: every LNTA bias node set during the BIAS state (integrator preset from a replica of the trim
    device, transmission-gate bypasses, 7x cascode bias). Tried and not kept: the servo integrating
    the precharge driver's own current with a class-AB driver; at ss_cold the driver's tail fell to
    50 uA and the driver became class B with a dead band (node M drifted 40-50 mV, pre lasted
    725-1075 ns). The wake bench's sequencer emulation was one clock early on two edges: fixed.
27. **The DAC never started when its enable rose** (first cut too; the benches started with en high):
    a zero-current state of the reference branch. Fix: a start-up circuit; 350 ns (tt) to 514 ns
    (ss_cold) to 1 % of the current, set by nb charging 1.4 pF from 10 uA.
28. **The DAC's common-mode residue, -5.3 to +7.2 uA over corners**: its reference copy's drain sat at
    0.23-0.40 V against the sinks' 0.29 V. Fix: the reference drain held at the sinks' level.
29. **gm2 follows gm/ID's 1/T with a fixed reference current**: the bbgm regulator's offset is mended,
    but gm2 is 3.81 mS at ss_hot against the project's 4.0 mS (open, gm2_tracking). The "over-
    cancelled" -216 kohm at ss_cold was a held-output reading; free outputs do not latch.
30. **The gain at the slow corners and S11, with node M settled**: 13.4 dB and -5.7 dB at ss_hot,
    -7.9 dB of S11 at tt (2.4 GHz). Three recorded attempts, each a `signoff sim ... rx` sweep in
    scratch copies (doc/design.md, section 12): (1) C_M 40.4 -> 30 pF: ss_hot 15.2 dB, S11 -6.5 dB;
    (2) b1 = b2/4 (and 3 b2/8): ss_hot 16.3 (16.4) dB but S11 -5.7 (-6.8) dB; (3) R_f 610 -> 454,
    350, 290 ohm: S11 -7.0, -8.6, -10.4 dB at ss_hot for 16.1, 15.7, 15.0 dB. Chosen: C_M 26.3 pF,
    b1 = b2/4, R_f 350 ohm, which meets both rows on the schematic with under the aimed margins.
31. **Mixer switch R_on at ss_cold, 27.1 ohm against 19.5 ohm of eq. 29** (three attempts): (1) the
    first cut's 144 um switch (18.1 ohm) cost 1.1 dB of G_BB at 2.4 GHz (`tb_mixer.sp`, tt); (2) V_CM
    lowered to vdd/4 for overdrive (first cut, kept); (3) 96 um kept with C_M and b1 resized (entry 30)
    instead: the gain row holds, eq. 29's blocker bound does not at ss_cold. Open (mixer:spec:ron).
32. **The drawn core's slips** (doc/blocks/layout.md): LO tracks coupled 12 fF phase to phase (vss
    shields added); I-Q coupling of 329 fF between the capacitor arrays' tracks (4 um pitch,
    alternating neighbours: 63 fF); lodrv's pulse width at ss_cold fell to 19.1 % with 0.4 um line
    gaps (0.8 um: 20.7 %); LNTA latch-up rule LU.a (six cascode parts with a tie each); LNTA vdd split
    in LVS (one rail over all ties); rfout beside gn and rfin (Miller coupling; shielded tracks: V_oc/EMF
    3.67 -> 3.85, schematic 4.12); C_N of 82 um square over the MIM's 5625 um2 limit (MIM.g): two
    58 um units; a `.param` named `sin` broke a deck.
33. **The extracted LO drivers collapsed the gain at the slow corners, 2.4 GHz** (`rx`, ss_cold and
    ss_hot, lnta and lodrv extracted): one path fell to -4..+5 dB and node M drifted 23-28 mV, where
    the schematic gave 15-16 dB. Cause: the drawn lodrv's narrowest pulse at the switch threshold
    was 9.85 % of the period at ss_cold (schematic 15.8 %): 23 fF of wire on each NAND output and the
    mixer's 34 fF LO routes on each switch gate. Fix: wider driver and NAND (final inverter 123/50 um,
    NAND 43/46 um, footer 108 um, line inverters 62/29 um), redrawn at the same slice pitch: 18.5-19.4 %
    at ss, gain at ss_cold 15.6 / 16.0 dB with node M settled (`rx`, ss_cold, 2.4 GHz). Left open:
    20 % at ss_cold and no overlap at ff_hot (+5.4 ps) are not met together by sizing (16 variants:
    each step moves the ss_cold width three times as far as the ff_hot overlap); the drivers now take
    14.6 mW at tt, 2.4 GHz, and their power-down leakage rose to 2.6 uA at ff_hot (block bench).
34. **lodrv_width gave no figure for a pulse that never reached the threshold**, and a power line that
    reused an operating-point voltage failed after the transient. Fix: a peak-level check gives width 0;
    the stored half-vdd value is used.
35. **Node M's common mode 17.9 and 22.3 mV off V_CM in two mismatch samples** (image bench, tt,
    2.4 GHz, samples 7 and 9 of 10 in the sign-off run of commit 98d4761): the settled-state check
    refused those runs' figures (limit 10 mV). Cause: the LNTA servo's offset over mismatch (its input pair and dividers)
    adds to the systematic 4-8 mV the closed loop shows at the corners. Open (servo_offset_mismatch):
    a larger servo input pair or a chopper-free trim is the next attempt.
36. **The LNTA servo's offset over mismatch** (entry 35; `lnta_os` block bench, 30 samples at tt):
    sigma 6.06 mV at rfout, from the mirror (5.1), the pair (3.1), the dividers (2.1), and 5.35 mV
    systematic from the OTA's finite gain (27: gds barely falls with L on this kit), through which
    the trim replica's spread also passes. Fix: divider tap at 2/3 (six 1.5u x 74u rhigh units), pair
    6u/5u, mirror 4u/20u, XCS removed (the pair's gates filter RF), R_z / C_c 20 kohm / 7.2 pF (same
    zero), XMNT 10u, fast-pair tail 4x: mean 1.29 mV, sigma 1.63 mV; node M 1.04 mV off V_CM in the
    rx bench at tt (was 5.55). Tried and not kept: PMOS cascodes with the gate at ref (17 mV of
    headroom left at ss_hot, -6.4 mV), a self-cascoded NMOS mirror (in triode: -4.6 mV at tt),
    halving dividers with the large devices (52.2 degrees in pre mode at ss_cold), mirror 3u/15u
    (sigma 1.90 mV), XMNT 8u (so's preset 70 mV off at ss_cold), fast-pair tail 3x (pre 25-50 ns
    longer). Cost: the servo's least phase margin 53.7 degrees (pre mode, ss_cold; was 58.7), pre
    50-75 ns longer at tt, ss_cold and ff_hot (doc/blocks/lnta.md).
37. **The extracted cells were simulated finger by finger** (every whole-circuit row up to the
    sign-off run of commit 98d4761): Magic writes each finger as a device, and the kit's model gives
    each its own outer fringe (`cfrw = 2e-16 / ng`): 51 fF more gate capacitance on the LNTA's MN alone
    (`fingers` block bench: 149.1 against 98.2 fF merged, 143.2 fF schematic), 0.7 dB less gain at
    tt, 2.4 GHz, and 30 % more CPU. Fix: `make extract` merges each device's fingers into one device of
    ng fingers (layout/merge_fingers.py), the form the kit's model is written for; the
    blocks' own configurations keep Magic's netlist (doc/blocks/layout.md).
38. **gm2 spread with a fixed reference current** (entry 29): gm/ID of bbgm's input device is 1.35 /
    0.87 / 0.80 of tt at ss_cold / ss_hot / ff_hot, so the current must follow about 0.74 / 1.15 /
    1.25; a fixed current leaves 1.39x against the 1.25x window, and the macro's own vb (0.61-1.55x of
    tt) would have widened it. Three attempts (hand operating points, then `signoff sim
    signoff/hinrex.toml gm2 --corner C`): (1) a constant-gm loop at M1's density (8u/0.5u, K = 4,
    plain mirror): 4.93 / 4.26 / 4.02 / 5.53 mS (tt / ss_cold / ss_hot / ff_hot), 1.38x: the loop
    constant moves with inversion level and the mirror's drain mismatch; (2) a PTAT/R loop in weak
    inversion (Ma 40u, K = 8) with a self-cascoded mirror: 0.87 / 0.87 / 1.13 of tt, from the
    regulator's offset (-5.6 mV at ss_hot) and replica drains at vss; (3) kept: (2) with a replica
    drain diode, a 480 um pass device, amplifier loads copying the pass device, the tail from the loop
    and a cascoded mirror: 4.490 / 4.102 / 4.049 / 4.940 mS, met (doc/blocks/bbgm.md). A start-up that
    sensed one mirror node took a dead loop for a live one (0.001 mS at ss_cold): a cascoded sensor.
39. **bbgm's start-up slowed to 99 / 127 / 439 / 380 ns** (from 19-26 ns; pd falling to M1's current
    within 1 %, hand transients) with the PTAT/R loop. The PMOS bias diode back at L = 2u and a stronger
    start-up mended tt and ss_cold. Not kept: an 8x sensor (475 ns), 2x the cascode-bias branch
    (363 ns), a self-cascoded loop (461 ns, gm2 +10 %), cascode bias from vb (278 / 385 ns, and vb
    back). Its effect on the wake-up rows is in the sign-off run.
40. **DAC INL over the SNDR bound** (b2 0.0168, b1 0.0482 LSB): from the kit's mismatch (NMOS 3.9
    mV um, PMOS 2.2 mV um) and a worst-of-10 factor of 2.3 (calibrated on the old b2 figure) the b2
    sink needs at least 56 um^2 (the sources' share included). Fix: b2 sinks 24u/4u, b1 6u/4u, on a
    local 40 uA diode at their own length, its drain held at the sinks' level; the sink gates (7.2 pF)
    replace the 1.4 pF decoupling. INL b2 0.00547, b1 0.0142, DNL 0.0091 LSB (`signoff sim
    signoff/hinrex.toml dac_match --samples 10`); the DAC starts faster (179-384 ns from 377-536 ns,
    `dac` bench); 0.05 mW more a path.
41. **The mixer could not be simulated from its drawing in the noise bench** (its RF copy needs the
    switches without C_M). Fix: the mixer drawn as two cells, mixsw (switches, pull-downs, LO and
    node-M routes) and cmarr (the C_M arrays), placed by the mixer cell. First split: cmarr had no
    substrate tie, and Magic left its substrate as a floating net with 0.58 pF to vss (a ptap1 strip
    along the plane's edge). First rx run: the top level still added its 34 fF LO-gate wire estimate
    on top of mixsw's extracted 33.7 fF (removed).
42. **The drawn mixer cost gain and S11 at 2.4 GHz** (rx, whole core extracted, fingers merged,
    R_f 350 ohm): ss_cold 16.03 dB and S11 -7.21 dB, ss_hot 15.56 dB and -8.74 dB. Cause: the rf
    node's own wiring in mixsw, 80.5 fF (64 fF of it to node M, the switches' finger metal), worth
    0.32 dB in the noise bench at tt; moving the rf bus 0.5 um further from the node-M segments took
    it to 75.4 fF, about 0.02 dB (not kept). Fourth S11 attempt (after entry 30's three): R_f 350 ->
    300 ohm (`signoff sim signoff/hinrex.toml rx --corner C --at flo=2.4e9` in a scratch copy, then the
    sign-off run of commit dde76e4): S11 -8.29 dB at ss_cold and -10.24 dB at ss_hot (met),
    but the gain fell to 15.10 dB at ss_hot and 14.78 dB at ff_hot, where R_f 350 ohm gives 15.48 dB
    (and S11 -19.6 dB). Not kept: R_f moves the ss_cold S11 and the ff_hot gain in opposite
    directions with no value meeting both (S11 -8 dB at ss_cold wants about 310 ohm, where ff_hot
    gives about 14.9 dB). R_f stays 350 ohm; S11 at ss_cold, 2.4 GHz, stays unmet (-7.21 dB). The
    lever left is the LNTA's transconductance at ss_cold (its input resistance is (R_f + Z_L)/(1 +
    gm1 Z_L)), with its power and a redraw of MN and MP.
43. **Two bench slips in the merge of the helpers' work.** The noise bench summed bbgm's contributors
    by the old device names (xmb1, xmo5) after bbgm's new bias: ngspice stopped on the missing vectors
    and the nf row had no figure (`noise`, tt, 2.4 GHz). Fix: the sum lists every device of the new
    cell, and the DAC's new diode devices too. The quantizer_offset row first had no LO of its own:
    signoff ran ten more image samples without flo, all voided (sign-off run of commit dde76e4). Fix:
    `at = {flo = 2.4e9}`, the image row's runs serve both rows.
44. **The logic's Liberty estimates were low.** The pdown bench added 0.1 uA for the sequencer (the
    slow-process library at 1.35 V, 125 C, 13 flops). The routed netlist (17 flops, 106 cells) on the
    kit's standard-cell transistor views leaks 0.83 uA at ff_hot (`signoff sim benches/blocks.toml
    seq_gates --corner ff_hot`): the ff models at 85 C leak far more than the slow library. The power
    bench's 0.02 mW was under OpenSTA's 0.046 mW idle at typical (`make flow-power`). Fix: the pdown
    and power benches now run the routed netlist in transistors (`hinrex_gl`, and an instance in
    the power bench); neither adds an estimate.
45. **The reset test, first cut.** The running-clock copy's reset came after CLK40's first rising
    edge, when an X state had already decoded to S_OFF through the `default` branch, so the reset
    never started from X; the stopped-clock copy's clock gate opened on en's own edge (a race). Fix:
    reset at 18 ns, before the first edge; the gate opens 10 ns after en while CLK40 is low. The
    planted fault then went from 1250 to 2770 unknown samples.
46. **Logic power with a duty of 1 on the static inputs.** OpenSTA then toggled nets behind the flops
    (83 uW idle). A duty of 0.5 with no toggles gives 46 uW (`make flow-power`).
47. **Simulation budget: three cuts measured, two not taken** (tt, this session). (a) A shorter
    measurement window (least-squares fit of the tones over 100-150 ns instead of the 200 ns DFT,
    from one rx run's and two image samples' waveforms): gain within 0.03 dB over 150 ns, but the
    rejection and S11 moved by up to 0.15 dB and the image figure by up to 3 dB at the 30 dB level
    (sample 2: 32.7 dB over 200 ns, 29.2-33.1 dB over 150 ns windows); the specification also sets
    a coherent 200 ns window for the gain. Not taken. (Amended by entry 60: those image figures came
    from reltol 1e-2, where the solver's tolerance, not the circuit, makes the image; their spread
    over windows is that error moving, and the reading that the image follows the loop's noise
    realisation by 2-3 dB is withdrawn.) (b) The wake-up deck's step limit from 40 to
    67 ps: the same figures (0.6277 us, margin 0.4055 us) for 13 % less CPU (1397 against 1605 s):
    the steps follow the LO's 30 ps edges, not the limit. Not taken (too little for the change).
    (c) The DAC bench's code transient at a 20 ps limit instead of the 5 ps print step: 124 against
    300 CPU-seconds, the same figures but the settling time (0.540 against 0.553 ns). Taken. Tolerances
    (vntol 1e-5, abstol 1e-10) gave 4 % (`rx`, tt, 30 ns, 4.9 Newton iterations a point, 91 % of the
    time in device evaluation).
48. **Behavioural model, first cuts** (`model` bench, tt; doc/blocks/model.md). (1) Eq. 26 as the text
    writes it (sums inside the reciprocals) diverges for any switch resistance: replaced by
    Z_sh = 1 / sum 1/(i^2 Z_s), which gives the ideal 4-path limits (Z_s/(pi^2/8 - 1), sinc^2(pi/4));
    known-answer tests. (2) C_BB read as one net puts the pole at twice the charge-balance value; read
    as the two nets of a path (test of the ideal filter's 4 R C). (3) The parameter deck first swept the
    DAC code over eight instances with an analysis per harmonic: 125, then 59 CPU-s (each operating point
    about 15 s with eight DACs); now two DAC instances (codes 0 and 7) and one swept analysis, 12-34
    CPU-s. (4) `source` of a generated control file inside .control replaced the circuit (ngspice loads
    a sourced file as a circuit): the LNTA's device names are substituted into the deck instead. (5) The
    model reads 0.01-0.85 dB low (worst ss_hot, 2.4 GHz): an exact one-period computation with ideal
    switches finds eqs. 22/26 up to 1.0 dB high at 2.4 GHz for a capacitive RF node, and the LO pulse
    width worth 1-2 dB either way; neither is in the model yet (it needs the drivers' gate waveform at
    each corner and LO). model_gain is met at every corner.
49. **Datasheet curves: the offset bench's tone levels** (`benches/curves_offset.sp`, tt, twelve tones
    at flo + 5 to 200 MHz at once). Kept: -47 dBm each; halving each tone's EMF moves the gain by at
    most 0.23 dB (0.9 GHz) and 0.60 dB (2.4 GHz) up to 50 MHz, with no consistent sign; from 70 MHz
    on by up to 1.4 and 2.3 dB either way (the loop's noise at node M in a 5 MHz bin). Not kept: the
    tones from 50 MHz on at -35 dBm: at 2.4 GHz node M's common mode sat 14.4 mV off V_CM and drifted
    -29.9 mV over the window, and the settled check refused the run. The curve draws the halved-level
    points to show the uncertainty above 50 MHz (doc/curves.md).
50. **The noise bench's frozen-switch model holds only at 2.4 and 2.5 GHz** (`signoff sim
    signoff/hinrex.toml noise --corner tt --at flo=F`, eight LOs from 0.8 to 2.5 GHz; doc/curves.md).
    Its linear gain is within 0.12 dB of the rx gain at 2.4 and 2.5 GHz and 6.2-18.5 dB high from 0.8
    to 2.1 GHz, where its NF reads 3.48-14.11 dB (14.11 at 1.2 GHz, 11.28 at 1.8 GHz). The translated
    termination's conductance is negative at every LO (gt_s -1.47 mS at 1.8 GHz to -0.55 mS at 2.5
    GHz): the cause noted at 0.9 GHz (pending noise_0g9) is not confined to 0.9 GHz, and the 2.4 GHz
    figures rest on the same termination. Not mended: pending key noise_model. Superseded by the
    bench of entries 51-53: its RF termination is fitted to the running mixer's measured input
    admittance and nf_db stands on a check against the switching run (doc/blocks/noise.md).

## The noise figure on a model of the running mixer (review of the built brief, RV11)

51. **The fitted RF termination first moved the noise bench's operating point** (`signoff sim
    signoff/hinrex.toml noise --corner tt --at flo=0.9e9`, first cut of the switching check). The
    bilinear fit sets the termination to 0, 10 mS and 1 kS in turn; the termination's conductance
    sat on the node at DC as well, so 1 kS tied the on switch's node-M side to the bench's V_CM source
    (1.15 mV from the V_CM block's level) and the LNTA's servo and the switch saw another operating
    point in that AC run. The fit then found a termination whose frozen input admittance was
    20.0 + j2.9 mS where the switching run measured -1.75 + j6.39 mS (frozen S11 1.2 dB off). Fix:
    the termination behind an ideal 1 F DC block, its inductor giving the inner node its DC level;
    the frozen input admittance now matches the measured one within 0.1 % in every run. The old
    bench also held its (translated, negative) termination conductance at DC; whether that was part
    of the mismatch that review RV11's AC check found at ss_hot, 905 MHz, was not tested.
52. **The noise bench's first check translated the mixer's whole input current** (same runs, tt):
    the frozen gain as |I_mix / E| |Z_dd| / (pi sqrt 2), I_mix the current into the mixer's rf pin
    and Z_dd node M's differential impedance from the BB copy with the ideal-window harmonic shunt,
    read 8.0 dB above the switching run at 2.4 GHz (24.33 against 16.36 dB) and 2.4 dB at 0.9 GHz.
    Cause: only the switches' channel current translates, and I_mix also charges the switch cell's
    own capacitance at its rf pin (the channel current I_t = Y_t V_t is 0.34 of |I_mix| at tt,
    2.4 GHz, and 0.70 at 0.9 GHz); with I_t the same prediction reads 1.3 dB (2.4 GHz) and 0.7 dB
    (0.9 GHz) under the switching run, the ideal windows' harmonic shunt loading node M less than
    the real pulses do (one LO period of the switching run's gates at tt, 2.4 GHz, the switching deck
    run by hand with the gates saved, 53 CPU-s: 30 ps edges that cross near 0.75 V). Kept: the
    window's voltage translation, V(M+) - V(M-) = (pi / sqrt 2) V_t, on the fitted termination
    (+0.06 to +0.25 dB from the switching run in all fourteen runs of doc/blocks/noise.md); the BB
    copy's prediction is printed beside it (`gain_bb_model_db`: -3.4 to +0.8 dB off over those
    runs) and enters no figure.
53. **Two slips in the first noise-bench runs.** (a) The control section set the AC frequency once
    and reused it after the next analysis: a vector lives in its plot, and each AC run makes a new
    current plot, so the next `ac` had no frequency (ngspice's defaults) and the fit divided by zero.
    Fix: the frequency set before every analysis, as the old deck did. (b) The decks' `cpu_s` line
    from `benches/lib/cpu.sh` was written into ngspice's stdout while ngspice still held buffered
    text (the kit's resistor-model warnings), so it came out glued to the end of a warning line and
    the driver read no CPU time (nan). Fix: benches/noise.py measures each ngspice run's user and
    system time itself (as the model bench does) and prints cpu_s for the three.

## S11 at ss_cold against the gain at ff_hot (review of the built brief, RV12)

Each attempt: `signoff sim signoff/hinrex.toml rx --corner C --at flo=2.4e9` in a scratch copy with
the change named (the drawn core extracted, fingers merged); the reference is the unchanged design,
S11 -7.19 dB at ss_cold and gain 15.48 dB at ff_hot (README; the lnta_zin bench gives the same
-7.19 dB and 15.48 dB). The analysis is in doc/design.md, section 14.

54. **The coupling capacitors' bottom plates moved off rfin** (the 98 fF of Metal5 to substrate that
    the extraction puts on rfin; top plates on rfin, bottom plates on gn and gp; redrawn and
    extracted: rfin to vss 28 fF): S11 -7.15 dB at ss_cold (406.7 CPU-s), gain 15.52 dB at ff_hot
    (573.6 CPU-s). Cause: gn and gp are tied to rfin through 10 pF and 5 pF (6.6 and 13 ohm at 2.4
    GHz), so a plate's capacitance at the gate is at rfin all the same; and S11 at ss_cold is a
    conductance problem, not a capacitance one (the macro's input susceptance is -0.9 mS there, the
    R_f path's inductive part cancelling the gates). Not kept.
55. **A feedback capacitor of 40 fF from rfin to rfout** (cap_cmim 5.16 x 5.16 um in the extracted
    and schematic cells of a scratch copy): the Miller capacitance with a rotated A is a conductance
    at the input, w C_f Im A, and Im A is the same at ss_cold and ff_hot (3.75 and 3.73), where the
    R_f path's (1 - Re A) is 1.8 against 4.4; so C_f adds input conductance 2.5 times more evenly
    than a lower R_f. S11 at ss_cold -9.14 dB, but the ss_cold gain fell to 14.96 dB (-1.09 dB;
    385.5 CPU-s): the better match lowers the input voltage (the model puts the macro's input
    conductance at about 12 mS against 7.9 mS, about 0.7 dB less input voltage), and the capacitor
    feeds input current forward into the RF node against gm1's. Not kept; at 15-20 fF (estimate, not
    run) it would keep part of the S11 and cost about 0.5 dB of gain at ss_cold, no better than R_f.
56. **The LNTA's bias current scaled** (XMPN, the vbn mirror in `cells/bias.spice`, 14 -> 17 fingers,
    x 1.21; and 14 -> 12, x 0.86; scratch copies). x 1.21: S11 -8.29 dB and gain 16.48 dB at ss_cold
    (400.2 CPU-s), but 15.22 dB at ff_hot (611.4 CPU-s), and on the lnta block bench (schematic)
    MN's VDS margin at ss_hot 18 -> 2 mV, the replica MNR at -25 mV (triode), MNT 6 mV, MP 25 mV, MN
    at ff_hot 31 -> 11 mV, 8.68 mW at tt (7.21). x 0.86 at ff_hot: 15.61 dB, S11 -19.34 dB (607.8
    CPU-s). Cause: gm1 raises the input conductance at every corner, which S11 at ss_cold wants and
    the ff_hot gain does not (doc/design.md, section 14). Not kept as a uniform change; the two runs
    together give the shape a bias would need (+21 % at ss_cold, -14 % at ff_hot, none at ss_hot):
    S11 -8.29 dB at ss_cold and 15.61 dB at ff_hot, met with 0.29 and 0.61 dB of margin.
57. **Biases for that shape considered and not built** (estimates from the gm/ID table, no run).
    (1) A constant-gm loop on MN's own device (L = 0.13 um at MN's current density, V_GS about
    0.69 V at tt and more at ss_cold) under a PMOS mirror (V_SG about 0.55-0.6 V at L = 1 um) needs
    1.2-1.3 V at ss_cold against 1.08 V. (2) A threshold-referenced V_GS/R branch stacks two
    gate-source drops under its mirror: the same headroom, and with rppd its current falls at ss_hot
    (V_GS lower hot), where MN has no margin to give. (3) The HBT's V_BE over rppd: about 1.45 V
    under a PMOS mirror, and CTAT, about 20 % low at ss_hot. (4) The core's resistor in rsil (3100
    ppm/K) or a rppd-rsil mix: more current at -40 C, but the core also sets gm2 (gm2_tracking 4.05
    mS at ss_hot against 4.0), the DAC and V_CM, and rsil is 35 % high at ss_hot.
58. **Kept: the vbn current shaped by a mirror degenerated by rhigh and rppd** (doc/design.md,
    section 14). First cut (57 % of vbn's current through the mirror, its devices at 5 uA/um): on
    the lnta block bench the LNTA's current rose 9 % at ss_cold and fell 13 % at ss_hot (gm1 63.0
    against 67.2 mS): at 1.08 V and 85 C the output device sat at the edge of saturation (V_SG 0.77
    V, V_SD 0.20 V over vbn, op point of the scratch cell). Fix: the mirror's devices at 1.25 uA/um
    (input 16u, output 88u, L = 1u) and 80 % of vbn's current through it: +27 % at ss_cold, -0.4 %
    at ss_hot, -5 % at ff_hot, +11 % at tt. rx at 2.4 GHz: S11 -8.63 dB and gain 16.57 dB at ss_cold
    (337.2 CPU-s), gain 15.54 dB and S11 -19.75 dB at ff_hot (562.0 CPU-s); the other corners and
    rows in doc/design.md, section 14. Left open: the mirror's output device at its V_DSAT at
    ss_cold and ss_hot (V_SD 0.15 / 0.12 V against PSP's vdss 0.15 / 0.22 V; doc/blocks/lnta.md).

## Mismatch: the gain and the image figure (review of the built brief, RV13, RV14)

59. **One mismatch sample could not be drawn alone.** `signoff sim signoff/hinrex.toml image
    --samples 1` is refused ("--samples 0, or 2 or more"), and `--seed S` draws samples S x 10000 + k
    (seen in the generated decks: `.option seed=60001` for `--seed 6`), so neither reruns sample 6 of a
    sign-off run. signoff writes sample k of a row as its deck with `.option seed=k`
    (`build/.../spec/image/tt_flo_2400000000.0_sample_k/run.sp`). Fix for the investigation runs: the
    deck signoff generated (with its cells and its `.spiceinit`, found through SPICE_USERINIT_DIR),
    the seed line set to 6, run by ngspice in a folder of its own. It gave 26.4115 dB, the sign-off
    run's sample-6 figure (26.41 dB), so the draw is the same. The check of the gain row ran two
    samples (`--samples 2 -j 1`).
60. **The image figure was the solver's tolerance, not the circuit** (RV14). The image row's worst
    sample (sample 6: 26.41 dB at tt, 2.4 GHz, in the clean-clone sign-off run) rerun from signoff's
    own deck with the same draw (entry 59), the LO unchanged, the tone at flo + 5 MHz, over 400 ns:
    three 200 ns windows from 60, 160 and 260 ns (a scratch copy of the deck; `benches/image_iq.py`
    and a sliding window on the written waveforms):

    | run (sample 6) | image, windows from 60 / 160 / 260 ns (dB) | g (dB) | theta (deg) | gain I / Q (dB) | CPU-s |
    |---|---|---|---|---|---|
    | reltol 1e-2, 400 ns | 26.41 / 27.11 / 26.92 | -0.21 to -0.23 | -4.7 to -5.3 | 16.45 / 16.23 | 930 |
    | reltol 3e-3, 200 ns | 45.10 | -0.032 | -0.60 | 16.40 / 16.37 | 1123 |
    | reltol 1e-3, 400 ns | 52.14 / 48.76 / 46.86 | -0.04 to -0.07 | +0.03 to -0.23 | 16.33 / 16.28 | 3963 |
    | reltol 1e-3, 200 ns, tone at flo - 5 MHz | 47.98 | -0.049 | +0.32 | 17.23 / 17.18 | 1999 |

    g e^(j theta) is the Q path's complex gain over the I path's, less the ideal quadrature; gains from
    the first window (the bench's), g and theta over window starts 60-260 ns in 20 ns steps. At
    1e-2 the image is a phase error of about 5 degrees between I and Q; at 1e-3 the same draw has
    almost none, and its image comes from a gain error of 0.04-0.07 dB. From the two 1e-3 runs, the
    receiver's image rejection (the flo + 5 MHz tone's wanted component at -5 MHz of I + jQ over the
    flo - 5 MHz tone's component in that same bin, the same EMF) is 47.09 dB; the flo - 5 MHz tone sees
    0.9 dB more gain. Cause: reltol bounds each node's error relative to its level, 3 mV of node M's
    0.3 V at 1e-2, which is the size of the 3.5 mV image component the 1e-2 run shows; the rx bench's
    gain, rejection and S11 agree within 0.02 dB at 1e-2 and 1e-3 (the bench environment's note), but
    the image is a -26 to -50 dB residue of two such waveforms. The explanation that the figure follows
    the loop's noise realisation by 2-3 dB does not survive: the earlier 28.75 dB (commit b0e362d)
    against 26.41 dB, and the window spread of entry 47, were the tolerance's error moving with the
    bench clocks and the window; the behavioural model with matched I and Q (65-73 dB in this window,
    RV14) agrees that the loop's quantization cannot make a -26 dB image. The window's start (about four
    node-M time constants after the start, RV14) does not set the figure either: at 1e-3 every 200 ns
    window starting between 60 and 260 ns reads 46.9-52.2 dB. First fix, not kept: the image bench
    at reltol 1e-3 (its own `.options` line after the bench environment): 3.8x the CPU, 37-39
    CPU-minutes a sample on a shared machine, about 300 CPU-minutes more a sign-off run.
    Convergence: in the bench's window the image component falls from 3.52 mV (1e-2) to 0.41 mV (3e-3)
    in the same direction (phase error -5.3, then -0.6 degrees), 8.5 times for a tolerance 3.3 times
    tighter; at 1e-3 it is 0.18 mV in another direction, a gain error with no phase error. If the
    solver's part keeps falling at least in proportion to reltol, at most 0.14 mV of it is left at
    1e-3, and the figure is 47 dB or more in that window. Open: a run at 1e-4 (about four times 1e-3's
    CPU again) was not made, and at 1e-3 the image component rises with the window's start (0.18 to
    0.33 mV, 52.1 to 46.9 dB; the Q gain drifts 0.03 dB over 400 ns, a slow settling or the
    solver's). The mended bench (signoff's deck of sample 1, reltol 1e-3, run by ngspice as in entry
    59): 53.27 dB (39.07 dB at 1e-2), gain 16.49 / 16.53 dB, quantizer offset 2.83 mV, 2316 CPU-s.
    Sample 4, the other sample under 30 dB at 1e-2 (29.89 dB): 38.28 dB at 1e-3 (g +0.08 dB, theta
    -1.29 degrees), gain 16.18 / 16.26 dB, 0.76 mV, 2217 CPU-s.
    The error is the integration's, set by the step: the same draw (signoff's deck of sample 6, seed
    6, reltol 1e-2, 260 ns, run by ngspice as in entry 59, only the transient's step limit changed)
    reads 44.2 dB at 16 ps (image component 0.455 mV, 539 CPU-s), 50.4 dB at 12 ps (0.222 mV, gains
    16.39 / 16.34 dB, 653 CPU-s) and 53.6 dB at 8 ps (0.155 mV, 16.39 / 16.36 dB, 842 CPU-s), against
    26.4 dB at 25 ps and 52.1 dB at 25 ps with reltol 1e-3 (the table). A run with trtol 1 at 25 ps
    (the truncation-error bound tightened, not the step) was stopped after 25 CPU-minutes without a
    figure. Kept: the image bench's step limit 12 ps, reltol 1e-2 (1.2x the CPU of 25 ps): 1.7 dB
    pessimistic against 1e-3 in sample 6 and about 3 dB against 8 ps, where the limit is 30 dB. The
    ten samples with it are in the clean-clone sign-off run in the README. The rx bench keeps 25 ps:
    its figures are one path's amplitude, not a residue of two (section 11 of the design notes: 0.11
    dB against 10 ps).
    In that sign-off run (commit 2efee69: the shaped LNTA bias and the clock gate's header in) the ten
    samples read 35.18-48.71 dB, sample 6 38.65 dB where the same seed read 50.4 dB on the earlier
    cells: a seed draws the mismatch of the devices in netlist order, and the new bias and gate
    devices come before others, so a seed is not the same sample on the two netlists. Sample 1 of the
    CI run's own deck: 38.84 dB in the bench, 39.58 dB at reltol 1e-3 with 25 ps (2086 CPU-s) and
    36.64 dB at 3e-3 with 12 ps (1053 CPU-s; both run by ngspice from that deck, entry 59's way): the
    bench's figure lies within 0.7 dB of the 1e-3 run there, and that sample's image is the circuit's
    own, not the solver's (pending image_converge: no finer run than these).

## Power-down (review of the built brief, RV15)

61. **The power-down margin rested on capacitance that nothing estimated** (RV15). The clock gate's
    inverted clock ckb, the one net charged from VDD in power-down, had no wire load, and the
    sequencer's routed netlist carried no routing capacitance. With both in (ckb 2.4 fF, CLK40 12 fF
    and clk_g 2.4 fF of estimated wire in the top level; each of the sequencer's 108 nets with its
    total from the flow's SPEF, 276 fF in all, `flow/spef_caps.py`), the current at ff_hot rose from
    4.833 to 4.960 uA (`signoff sim signoff/hinrex.toml pdown --corner ff_hot`, LO held high; 0.127 uA,
    the 2.4 fF at 1.32 V and 40 MHz): 0.8 % under the 5 uA row. Fix: ckb's inverter gets a header that
    en low cuts (and an inverter for en), so ckb rests low in power-down, the latch's hold state; no
    net charged from VDD toggles. 4.764 uA at ff_hot with every estimate in (same bench; LO held low
    4.587 uA), 0.24 uA under the row.

## Wake-up (review of the built brief)

62. **The wake-up run at ss_hot was refused by its own settled check** (clean-clone CI run of commit
    2efee69: `wakeup`, ss_hot, 0.9 GHz, after the LNTA's bias was shaped, entry 58, and the clock
    gate's header, entry 61). The deck stops 0.4 us after ready (section 11 of the design notes), and
    the post needs the envelope within 0.1 dB over the run's last 200 ns; node M's I envelope moved
    0.101 dB there (86.8 mV at 1.0 us, 85.9 mV at 1.2 us; Q 0.026 dB). tt, ss_cold and ff_hot passed
    (last-200-ns spreads 0.02-0.03 dB). Cause: with the shaped bias the ss_hot gain settles within
    1 dB by 0.69 us but keeps falling slowly, about 0.2 dB over the next 0.6 us, so 0.4 us after ready
    is too short to judge the final value there. The same deck (signoff's, from that run) run by
    ngspice to 0.8 us after ready (tstop 1.75 us, 1834 CPU-s): the post accepts it, 0.685 us, ready
    0.248 us later, the last 200 ns within 0.05 dB (I 85.0 mV, Q 85.1 mV at 1.6 us). The deck's
    tail is still 0.4 us. In the clean-clone CI run of commit 7266a1e (power-on clear and READY
    gate in) the ss_hot run ended at 1.253 us and the post accepted it: 0.6854 us, ready 0.248 us
    later, as the longer run; last-200-ns spreads 0.054 dB (I) and 0.062 dB (Q) against 0.1 dB. The
    two rows left the pending list; the settled check's margin at ss_hot is about 0.04 dB, and a
    longer tail (about 30 % more CPU a wake-up run) would widen it.


## Power-up with EN high

63. **READY could be high at power-up** (issue: no power-on clear). The sequencer's registers were
    cleared only by en low (every register's clear on en, `sg13g2_dfrbpq_1` RESET_B on en in the
    flow's netlist). With EN high while VDD ramps (tied to VDD, or driven by another supply domain),
    no clear reached them and they kept whatever state the latches powered up in. Shown by the
    project row `powerup_ready` (`benches/powerup.sp`: the clock gate and the sequencer's routed
    netlist in transistors, VDD ramping over 1 us, EN high, CLK40 starting after the ramp, each
    latch tipped towards the case's state while VDD < 0.35 V) on the design of commit 802e86d (the
    bench's deck with that commit's clock gate and netlist, `signoff sim ... powerup`, scratch
    worktree): registers started in READY, READY high for 628.6 ns at tt (from VDD = 0.6 V, 0.6 us
    into the ramp, to CLK40's third edge); started in SETTLE with count 9 and the synchronisers at
    1, 49.7 ns at ss_cold from the first edge; started in READY with EN tied to VDD, 627.7 ns at
    ss_cold. The other three runs of that design stopped with "timestep too small" at CLK40's first
    edges, after READY had been high for 23.5-603 ns (158 and 480 CPU-s for the three cases at tt
    and ss_cold). Fix: a power-on clear cell (`cells/por.spice`) whose output por_n = EN AND (VDD
    has passed its release level) drives the sequencer's en pin, its clear and enable, in every view
    of the macro (the d_cosim RTL in hinrex, the flow's netlist in hinrex_gl and so the power-down
    bench); the RTL and its netlist are unchanged. The cell is cut while en is low, so power-down
    draws only its leakage. With that alone the row was met at tt, ss_hot and ff_hot (0 ns) and
    **missed at ss_cold**: registers started in READY, READY above 0.54 V for 33 ns at VDD =
    0.57-0.60 V on the 1 us ramp (highest 0.62 V). por_n was low, but below VDD = 0.54 V every node
    of the sequencer sat at 0.1-0.25 V, and its clear input path (the flow's hold delay cell and
    three buffers on en) passed por_n's low on only from VDD = 0.56 V (hold cell) to 0.58 V (the
    registers' clear), while the register started in READY held its state from 0.49 V and drove the
    sequencer's ready up from 0.57 V; READY fell at 0.60 V (`powerup`, ss_cold, case 1 with the
    clear path's nodes saved, hand run). Both paths start to work at the same supply, so the clear
    cannot win that race inside the sequencer. Second part of the fix: the READY pin is the
    sequencer's ready AND por_n (a NAND and a pin driver in hinrex_ctl), so por_n holds READY low
    directly, with no register in the path: 0 ns at all four corners (hand runs; the same in the
    clean-clone CI run of commit 16ffa94, README). That gate was first taken out (commit 55a5d10)
    because the clean-clone CI run of commit ba5e1f2 timed out the power-down bench at all four
    corners (20 minutes; 2 CPU-minutes without the gate). Cause, found later: KLU, the matrix solver
    set by the benches' shared options. By hand (the ff_hot deck cut to 0.3 us, one LO state): 19 s
    without the gate and with two inverters in its place; with the gate as built (the sequencer's
    ready on the NAND's output side) 8 of its first 12 time steps were rejected and the run stopped
    with "timestep too small" at 10 fs ("cause unrecorded"); a transmission gate and pull-down
    stopped at 5 fs; a NAND with por_n on the output side crawled (29 time points in the first 2 ns,
    8 s) and had not reached 0.3 us after 2 minutes. That NAND with the Sparse 1.3 solver: 27 s to
    0.3 us, as the deck without the gate with Sparse (27 s), 4.792 against 4.789 uA. With KLU,
    neither its pivot threshold (pivrel 1e-2, 1e-1), a shunt on every node (rshunt 1e12, 1e14), gmin
    1e-10, trap, abstol nor vntol up to 0.1 mV let the gate's deck run (each stopped at its start,
    or its 0.3 us cut had not ended after 3-5 minutes against 1 minute); vntol = 1 mV did, so some
    node's Newton iterates did not settle within 0.1 mV (the node was not found). The power-down
    bench now runs with Sparse, its relative pivot threshold at 1e-9 (`.options sparse pivrel=1e-9`
    after the shared options): at ss_cold Sparse's default threshold (1e-3) re-pivoted to 103k
    fill-ins against 15k at ff_hot and the bench took 827 CPU-s; at 1e-9, 58k fill-ins and 297 CPU-s
    with the same figures (0.020922 uA); 108-130 CPU-s at the other corners (hand runs). The
    power-up bench's stop with "timestep too small" at ss_cold without the gate (CLK40's first
    falling edge, node _010_) is not the solver's: that deck stopped at the same time with `.options
    sparse` as with its default. With the gate in, the power-up bench runs to its end at every
    corner.
    - First tried: por_n as a second input of the RTL, ANDed with en into the clear. Its netlist (a
      different mapping: mux2, xnor2, or4 cells) made the power-down bench run past its 20-minute
      time-out at ff_hot, against 2 CPU-minutes with the old netlist and the same top level
      (`signoff sim ... pdown --corner ff_hot`, and the same deck by hand with each netlist); the
      cause was not found, and that version was not kept.
    - A first bench on the whole macro (every block in transistors, the sequencer's outputs driving
      them) stopped with "timestep too small" whenever a preset state enabled the blocks during the
      ramp or the sequence reached PRE (`signoff sim ... powerup`, tt, five variants of tolerance,
      step and source). The row's bench simulates the control alone, with the analog flags held low,
      which is all that READY's start-up depends on.
    - The bench's tip currents first ran up to VDD = 0.5 V: at ss_cold (first netlist) READY reached
      0.61 V for 28.5 ns (`powerup`, ss_cold), read as the tip current still fighting the clear where
      the slow logic starts to work (not shown apart). They now stop at 0.35 V, where a latch already
      holds its state.
