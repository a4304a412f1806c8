Design review table
===================

Every finding of the four reviews: the review of the plan (R1-R9), its second review (cases 1-3),
the review of the first cut (RV1-RV10) and the review of the built brief (RV11-RV15), each with its
failing case, severity, the fix taken (or the reason for none) and the test or run that covers it.
Runs are ``signoff sim`` runs of the named bench at the named corner unless a sign-off run is named;
"sign-off run 2" is the run recorded in the README (its commit and figures) for the first three
reviews, "sign-off run 3" the clean-clone CI run of this change, also in the README. Items still
open are on ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Z_RF on this kit is ten times lower than the method's; the loop cannot set the gain
     - high
     - Measured: Z_RF 70.8 ohm stand-alone, 32 ohm with the switches running; T0 >= 1 at 2.4 GHz is
       out of reach (doc/design.md, section 3). The b1 array adds in band (RV9); C_M and b1 are sized
       from the settled closed loop (section 12).
     - ``stage1`` (tt), ``rx`` at every corner and both LOs (sign-off run 2)
   * - R2
     - The running 40 MHz clock breaks the power-down row
     - high
     - CLK40 gated in transistors at the macro input; the sequencer cleared at once on en low; the
       logic's leakage counted from Liberty until synthesised
     - ``pdown`` at ff_hot (sign-off run 2)
   * - R3
     - The frozen-switch noise bench has no operating point; a series capacitor inflates DAC noise
     - medium
     - LNTA DC-coupled to the switches; the loop closed by its noiseless linear equivalent; the static
       DAC residue cancelled; node M's operating-point error printed
     - ``noise`` at every corner and both LOs (sign-off run 2)
   * - R4
     - The self-biased inverter and a constant-gm DAC drift apart over corners
     - high
     - vbn from a replica of the LNTA's NMOS in the constant-gm core; DAC and gm2 from the same core
     - ``lnta`` block bench at the four corners (doc/blocks/lnta.md); ``rx`` at every corner
   * - R5
     - Switch overdrive at ss_cold was overstated
     - medium
     - V_CM = vdd/4; R_on from the kit with body effect; lodrv timing at ff_hot and ss_cold
     - ``mixer_ron`` and ``lodrv_width`` (configurations mixer and lodrv); eq. 29 and the pulse width
       at ss_cold are open (pending: switch_eq29, lo_driver_timing)
   * - R6
     - Node M and integrator 2 hold no common mode against the DAC
     - high
     - One DC loop on node M (the LNTA servo through the switches); the DAC's reference drain matched
       to its sinks' (residue under 2.6 uA at every corner); bbgm's diode loads set integrator 2
     - project row ``dac_cm_residue`` (``dac`` bench, every corner); node M's and integrator 2's common
       mode printed by every closed-loop run (``settled``)
   * - R7
     - Nothing precharges 0.25 nF in time; a fixed count lets ready rise early
     - high
     - Switched precharge driver; cm_ok qualified on three clocks; ready waits for bias_ok, cm_ok and
       the LO, then counts
     - ``vcm`` and ``lnta_wake`` block benches; ``wakeup`` (sign-off run 2); ``seq`` testbench
   * - R8
     - The simulation budget fits 8 cores, not a 2-core CI
     - high
     - Settled starts, fewer steps where nothing moves (power-down bench), each deck's CPU time in the
       README
     - sign-off run 2 (README, CPU table)
   * - R9
     - A type-0 bench loop barely shapes the quantization noise
     - medium
     - b2 array into integrator 2 (CIFB)
     - every ``rx`` run closes both loops; the ``model`` bench at every corner and both LOs: SNDR
       47.5-54.6 dB against the 60 dB stretch row (pending: sndr_stretch; doc/blocks/model.md)

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - PMOS gm2 biased by VDD - V_CM sets the gain
     - high
     - bbgm's sources on a node regulated to a replica at the input common mode, from the constant-gm
       current; regulator headroom mended
     - project row ``gm2_tracking`` (``gm2`` bench, every corner): met at tt, ss_cold and ff_hot,
       missed at ss_hot (pending, with its reason)
   * - 2
     - READY rises with no gain if the LO is still held when en rises
     - high
     - lodrv's LO-activity flag gates the settling count, which restarts when it drops
     - ``lodet`` block bench; ``seq`` testbench (late and stopped LO) in every run; the whole
       circuit with the LO starting 0.8 us after en as ``make late-lo`` (outside the sign-off run):
       met, ready 0.219 us after the gain settled at 0.914 us (tt, commit b0e362d's cells, the whole
       core extracted, 22.5 CPU-minutes)
   * - 3
     - Two common-mode servos on one DC node through the switches
     - medium
     - The DAC has no common-mode loop; the LNTA servo is node M's only DC loop
     - ``dac`` bench (project row ``dac_cm_residue``); ``stability`` (each loop broken on its own)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RV1
     - The closed-loop decks held node M by ``.ic``, which opened the LNTA servo's loop in the
       operating point: node M drifted through the window at every corner
     - critical
     - The operating point is taken with the LO held low (all four switches on) and the DAC on, so
       the servo settles node M with the DAC's residue in; ``benches/lib/settled.ctl`` prints node
       M's and integrator 2's common mode and drift and withholds every figure unless node M is
       within 10 mV of V_CM and drifts less than 5 mV over the window
     - ``rx``, ``image``, ``power`` (every run prints ``settled``); pytest
       ``tests/test_settled_ctl.py``
   * - RV2
     - The LNTA runs out of headroom at 1.08 V (MP in triode at ss_hot)
     - high
     - Cascode gate biased from two PMOS diodes, cascode doubled with its body on its source
     - ``lnta`` block bench: VDS - VDSAT of every device at the four corners (doc/blocks/lnta.md)
   * - RV3
     - At wake-up the servo restarts from vss and the precharge cannot hold node M
     - critical
     - Every LNTA bias node set during the BIAS state: servo integrator preset from a replica of the
       trim device, gate bypasses, a fast servo mode while pre is high
     - ``lnta_wake`` block bench at the four corners; ``wakeup`` (sign-off run 2); still open where
       the wake-up row misses (pending)
   * - RV4
     - The LNTA servo is nearly unstable at ss_cold (25-30 degrees)
     - high
     - A zero resistor in series with the integrator capacitor (27 kohm; 20 kohm with 7.2 pF after
       the servo's offset repair, failures 36)
     - ``stability`` at every corner (locked row)
   * - RV5
     - Precharge ends on one unqualified sample of cm_ok; ready ignores node M after it
     - medium-high
     - cm_ok read only in precharge, three consecutive samples, watched while counting and in READY
     - ``seq`` testbench: glitch before precharge, one- and two-sample glitches in precharge, drop
       while counting, drop in READY (16 checks)
   * - RV6
     - No schematic carried an estimated wire load
     - medium
     - Estimated loads on the routes between blocks (RF node, node M, integrator 2) in the top
       level; the drawn core (lnta, lodrv, the mixer's mixsw and cmarr) carries its extracted
       capacitance, the LO gate routes included, in every whole-circuit row
     - every whole-circuit bench (``cells/hinrex.spice``; doc/design.md, section 12;
       doc/blocks/layout.md)
   * - RV7
     - The main function did not gate CI; stability and start-up had no row
     - high
     - Locked rows gain_typical, startup, stability and the logic's rows; benches ``startup`` and
       ``stability`` built
     - sign-off run 2
   * - RV8
     - The sign-off run does not fit a 2-core CI
     - high
     - Power-down bench with the idle quantizer's clock stopped (7.5 to about 2 CPU-minutes), the
       closed-loop decks' step limit 25 ps (checked against 10 ps), the extracted cells' fingers
       merged into one device each (the kit model's form; 30 % off each closed-loop run), the KLU
       solver (11 %), the wake-up run ended 0.4 us after ready, breakpoint-free bench clocks (17 % off
       each closed-loop run); each deck's CPU time in the README; what remains over 200 CPU-minutes
       is on the pending list (sim_budget)
     - the sign-off run in the README (CPU table); ``rx`` at tt with ``rusage`` (doc/design.md,
       section 11)
   * - RV9
     - The first stage runs with positive feedback (T0 = -0.13)
     - method
     - Kept: T0 >= 1 at 2.4 GHz is out of reach (R1); the b1 array adding in band is what holds the
       gain at the slow corners; its cost (sensitivity, first-order in-band shaping) in doc/design.md,
       section 3
     - ``rx`` at every corner; the ``model`` bench quantifies it: b1 adding in band costs 2.7 dB of
       SNDR and buys 2.2 dB of gain (tt, 2.4 GHz; doc/blocks/model.md)
   * - RV10
     - The wake-up figure was measured against an end that had not settled
     - high
     - ``wakeup_post.py`` refuses a figure unless the envelope moves by at most 0.1 dB over the last
       200 ns and node M sits at V_CM there
     - pytest ``tests/test_wakeup_post.py`` (still-rising envelope, slow tail, short run, garbled and
       missing inputs)

Review of the built brief
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RV11
     - The noise row's figures at 0.9 GHz (and at ss_cold, 2.4 GHz) came from a linear equivalent
       11-18 dB off the circuit
     - critical
     - The noise bench (``benches/noise.py``) makes its own short switching run (the RF side in
       transistors, node M's baseband side as a measured linear stand-in) and fits the frozen
       equivalent's RF termination to the running mixer's measured input admittance; nf_db is printed
       only when the frozen gain is within 0.5 dB and the frozen S11 within 1 dB of the switching run's.
       Only the switches' channel current translates, not the mixer's whole input current (doc/failures.md
       51-53; doc/blocks/noise.md)
     - ``noise`` at every corner and both LOs, all eight checks passed (sign-off run 3); the NF curve at
       tt, 0.8-2.5 GHz, every point checked (doc/curves.md); pytest ``tests/test_noise.py``
   * - RV12
     - S11 at ss_cold and the gain at ff_hot could not both be met: both ride on R_f and gm1 under
       one resistor
     - high
     - Input-impedance bench ``lnta_zin`` (``benches/drawn.toml``, the drawn core's extraction) and
       the analysis (doc/design.md, section 14): the input susceptance is near zero at ss_cold and only
       the conductance moves S11; gm1's bias spread was the lever. Attempts with the coupling
       capacitors' bottom plates, a feedback capacitor, the bias current scaled and other references
       recorded (doc/failures.md 54-57); kept: the LNTA's vbn current shaped over corners by a mirror
       degenerated by rhigh and rppd (doc/failures.md 58). S11 at ss_cold -8.63 dB, gain at ff_hot
       15.54 dB at 2.4 GHz: met, with less than the aimed margins (pending lnta_bias_shape)
     - ``rx`` at every corner and both LOs (sign-off run 3); ``lnta_zin`` at ss_cold, ss_hot, ff_hot
       (2.4 GHz) and ss_cold (0.9 GHz); pytest ``tests/test_zin_ctl.py``
   * - RV13
     - The gain's margin at ff_hot rests on b1's positive feedback, and no mismatch row covered it
     - medium
     - The image bench prints the conversion gain (the rx definition, weaker of I and Q) in each of
       its ten mismatch samples, judged by the project row gain_samples (15 dB, worst of ten, no extra
       run); the ff_hot margin against that spread in doc/design.md, section 13. The b1 path (bbgm,
       dac3, bias) is a schematic: the margin is not claimed for a drawn b1 path (pending gain_b1_drawn)
     - row gain_samples, ten samples at tt, 2.4 GHz (sign-off run 3); pytest
       ``tests/test_image_deck.py``
   * - RV14
     - The image figure's explanation (the loop's noise realisation) was unsupported
     - medium
     - The worst sample rerun with the same draw at reltol 1e-3 and the LO unchanged: 52.1 against
       26.4 dB, and from the I/Q complex gains (tones at flo + 5 and flo - 5 MHz) 47.1 dB of receiver
       image rejection. The figure was the integration's error at the 25 ps step (5 degrees of I/Q
       phase); the explanation is withdrawn (doc/failures.md 47, 60). The image bench now runs with a
       12 ps step (50.4 dB for that draw; 1.2x the CPU)
     - the hand runs of doc/failures.md 59-60 (seed 6: reltol 1e-2, 3e-3, 1e-3; steps 25, 16, 12, 8
       ps); ``image`` ten samples (sign-off run 3); ``benches/image_iq.py`` with pytest
       ``tests/test_image_iq.py``
   * - RV15
     - The power-down margin rested on capacitance that nothing estimated
     - medium
     - The sequencer's routed netlist carries each net's capacitance from the flow's SPEF
       (``flow/spef_caps.py``); wire estimates on the clock gate's nets; with them ckb alone cost
       0.13 uA (4.96 uA), so ckb's inverter is now headed off by en low and no net charged from VDD
       toggles in power-down: 4.76 uA at ff_hot on the cells before the shaped bias (doc/failures.md
       61; doc/design.md, section 10)
     - ``pdown`` at ff_hot (sign-off run 3); ``wakeup`` at tt (the clock gate on wake); pytest
       ``tests/test_spef_caps.py``
   * - RV16
     - Documents: a 5 uA b1 unit; the gain unstated at ff, 1.08 V, 85 C
     - low
     - b1 = 10 uA = b2/4 (9.48 uA at tt); the gain at 2.4 GHz fails 15 dB at that crossing (pending
       crossed_lnta_lowv)
     - documents only, no run
   * - RV17
     - No power-on clear: READY high at power-up with EN high
     - high
     - A POR cell's por_n (EN AND VDD past 0.78-0.87 V) drives the sequencer's en pin in every view
       and gates READY (doc/failures.md 63)
     - project row powerup_ready (fails on commit 802e86d); block bench por
