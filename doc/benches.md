# Benches

What each deck measures and how (moved here from the decks' own headers, which now carry a title only).

## rx (`benches/rx.sp`)

Hinrex rx bench: conversion gain, rejection and S11 from one closed-loop transient
Specification, How each figure is measured: gain, reject, s11. Two -35 dBm tones at flo + 5 MHz and flo + 100 MHz; I and Q loops closed by the bench's 3-bit 400 MHz quantizers; each output pair loaded by a copy of the baseband transconductor. The macro runs in its operating state from a settled, precharged start (benches/lib/core_run.inc); the coherent window is the 200 ns from 60 ns on (one period of 5 MHz, twenty of 100 MHz, a whole number of LO cycles at 0.9 and 2.4 GHz). Prints gain_db (the weaker of I and Q), rej_db (the smaller of I and Q), s11_db, and each path's.

## image (`benches/image.sp`)

Hinrex image bench: image rejection of I + jQ at node M, one mismatch sample a run
Specification, How each figure is measured: image (stretch). One -35 dBm tone at flo + 5 MHz (flo = 2.4 GHz), loops closed, untrimmed; signoff draws the mismatch sample (fixed seeds). Same settled start and 200 ns coherent window as the rx bench. Step limit: 12 ps (the deck's tmx; the other closed-loop decks take 25 ps): at 25 ps the integration error made a 5 degree phase error between I and Q and read 26.41 dB where 12 ps reads 50.4 dB and 8 ps 53.6 dB (sample 6; doc/failures.md 60); about 11 CPU-minutes a sample. I = V(mip) - V(min), Q = V(mqp) - V(mqn). With the specification's LO phase order (Q+ at 90 degrees, lagging I+), the 25% pulses give Q = -sin where I = cos for a tone above the LO, so the wanted tone lies at -5 MHz of I + jQ and its image at +5 MHz (docs: review, image definition). Prints irr_db = 20 log10(|wanted| / |image|) = the -5 MHz over the +5 MHz component, and both components (z_m5, z_p5) so that the sign convention can be read off the log. Also prints qoff_mv, the project row quantizer_offset: integrator 2's differential DC (the quantizer input) over the same window, the worse of I and Q (qoff_i_mv, qoff_q_mv), withheld like irr_db unless node M is settled (doc/design.md, section 13). Also prints gain_db, the project row gain_samples: the conversion gain as the rx bench defines it (20 log10 of the peak differential node-M amplitude at 5 MHz over the EMF amplitude, weaker of I and Q, gain_i_db and gain_q_db, same window), withheld likewise; the ten samples of the image row give the gain over mismatch with no run of their own (doc/design.md, section 13). It prints the single-bin DFT sums of each path (ic, is, qc, qs: mean(I cos wt), mean(I sin wt), mean(Q cos wt), mean(Q sin wt), w = 2 pi 5 MHz), from which `benches/image_iq.py` takes the I and Q paths' complex gains: given the logs of two runs of one sample, one with the bench's tone at flo + 5 MHz and one with the tone at flo - 5 MHz (`--at f1=2.395e9`, which overrides the bench environment's tone frequency), it prints each run's quadrature error g e^(j theta) (the Q path's complex gain over the I path's, less the ideal +-90 degrees), the image rejection it implies, |1 + g e^(j theta)|^2 / |1 - g e^(j theta)|^2, beside the direct figure (equal by identity for the flo + 5 MHz run), and the receiver's image rejection from both runs: the wanted tone's component at -5 MHz of I + jQ over the flo - 5 MHz tone's component in that same bin (doc/failures.md 47). Run: signoff sim signoff/hinrex.toml image --samples 2 --at flo=2.4e9 (about 11 CPU-minutes a sample; --samples takes 0 or 2 or more; sample k runs with `.option seed=k`, doc/failures.md 59).

## power (`benches/power.sp`)

Hinrex power bench: supply power with the loops running, LO 2.4 GHz, typical corner
Specification, How each figure is measured: power. Mean current of the macro's VDD source times VDD over 40 ns from 60 ns on (96 LO cycles at 2.4 GHz, 16 quantizer cycles; the rx bench settles by 60 ns), loops closed with the -35 dBm tone at flo + 5 MHz, settled start as the rx bench. Bench loads and quantizers draw nothing from this source; the sequencer runs on it as the flow's routed netlist in transistors, clocked by the macro's gated CLK40 and counting from reset through the window. Prints p_mw, only when node M is settled at V_CM.

## pdown (`benches/pdown.sp`)

Hinrex pdown bench: power-down current and baseband levels, LO held high and held low
Specification, How each figure is measured: pdown_current, pdown_levels. en low from the start, the 40 MHz reference clock running, LO held (first all four LO inputs high, then all low); the current is the mean of the macro's VDD source over 200 ns (eight CLK40 cycles) after 1 us in power-down, the worse of the two LO states. The sequencer runs as the flow's routed netlist in the kit's standard-cell transistors (hinrex_gl), so its leakage is in the measured current. The deck uses the Sparse 1.3 matrix solver with its relative pivot threshold at 1e-9: with KLU its time steps were rejected from the first time point once the READY gate was in (doc/failures.md 63). About 2 CPU-minutes a corner, 5 at ss_cold. bb_dev_mv: the largest distance of node M (four nets), integrator 2 and the outputs (four nets) from their documented power-down level, VSS, over the same window, both LO states.

## wakeup (`benches/wakeup.sp`)

Hinrex wakeup bench: enable to settled gain, with the sequencer acting
Specification, How each figure is measured: wakeup, ready_late. flo = 0.9 GHz; the LO, the 40 MHz reference and a -35 dBm tone at flo + 5 MHz run from t = 0; the macro starts in power-down (operating point with en low: node M, integrator 2 and outputs at VSS) and en rises at 20 ns. The whole macro acts: bias start-up, the sequencer (RTL through d_cosim), precharge, cm_ok, release, settling count. The run stops 0.4 us after ready rises (at most 1.5 us + tlos): ready may not rise before the gain has settled, so a passing run holds 0.4 us of settled envelope, and a failing one is refused by the final-value check rather than cut short. The deck writes node M's differential voltages and ready at the simulator's own points to wakeup.dat; benches/wakeup_post.py takes them onto a uniform 0.1 ns grid, takes the 5 MHz envelope (one-period sliding DFT, referred to the window's centre), finds the time it enters and stays within 1 dB of its final value (the last 200 ns of the run), and prints t_us (from en rising) and ready_margin_us (ready rising minus that time). tlos > 0 starts the LO after en (second review, case 2). It also writes en, the sequencer's steps (bias_en, lo_en, pre, dac_en) and ready to wakeup_seq.dat, for the datasheet's wake-up curve (doc/curves.md).

## offset (`benches/curves_offset.sp`, configuration `benches/curves.toml`)

Hinrex offset bench: gain against tone offset (the N-path filter's shape), for the datasheet (doc/curves.md); no row. The rx bench's macro, environment and settled start (cells/hinrex.spice, benches/lib/env.inc, benches/lib/core_run.inc, the same 200 ns window from 60 ns on and the same node-M check), with twelve tones at once at flo + 5, 10, 15, 20, 30, 40, 50, 70, 100, 130, 160 and 200 MHz, each of pdbm (default -47 dBm; -53.02 dBm, half the EMF, for the linearity check). The 5 MHz tone is env.inc's own source; the others are ideal current sources of vemf / 50 into the source's 50 ohm side of the DC block (node x1), which is the same as an EMF of vemf in series with the source (Norton), so env.inc stays as every bench has it. Phases after Schroeder (-180 k (k - 1) / 12 degrees, k = 1..12) keep the sum's crest factor low. Each offset is read by a single-bin DFT of V(M+) - V(M-) of I and of Q over the window (a whole number of 5 MHz periods, so every tone is orthogonal to the others) and printed as gain_i_F and gain_q_F (dB, node M over one tone's EMF), F in MHz, only when node M is settled. Its configuration benches/curves.toml lists the drawn cells' merged extraction as signoff/hinrex.toml does. Run: signoff sim benches/curves.toml offset --corner tt --at flo=2.4e9 (about 9 CPU-minutes).

## noise (`benches/noise.py` with `benches/noise.sp` and `benches/noise_sw.sp`)

Hinrex noise bench: DSB noise figure from .noise on the frozen mixer's linear equivalent, checked
against a short switching run. Specification, How each figure is measured: nf (noise.nf_db). A
command bench (`python3 benches/noise.py`; signoff passes the corner's header and the cells' netlist)
that makes three ngspice runs: the frozen deck's first stage (node M's baseband side at 5 MHz, the
RF side's Z_s), the switching run (the RF side in transistors with the specification's LO, node M's
baseband side as a linear stand-in, a -35 dBm tone at flo + 5 MHz: node M's tone, the mixer's input
admittance, S11, node M's impedance with the mixer running), and the frozen deck's second stage (the
RF termination fitted to the measured input admittance, the two .noise runs). nf_db is printed only
when the frozen equivalent's gain is within 0.5 dB and its S11 within 1 dB of the switching run's.
The method, the translation and the results are in `doc/blocks/noise.md`. Run: `signoff sim
signoff/hinrex.toml noise --corner C --at flo=F` (2.3-3.3 CPU-minutes).

## stage1 (`benches/stage1.sp`)

Hinrex stage1 bench: the open-loop first stage, switches running, DAC off
The first stage on its own (the method's eqs. 21-27; design review R1): the macro at its operating point with dac_en low (both DAC arrays cut, the loop open), the LO running, a -35 dBm tone at flo + 5 MHz from the 50 ohm source, and a small test current (iinj, 20 uA peak) into the RF node at flo + 15 MHz. Over the 200 ns window from 60 ns on it prints: gbb_db        open-loop G_BB at 5 MHz: 20 log10(|V(mip) - V(min)| / EMF), the weaker of I and Q vrf_per_emf   the RF node's amplitude at flo + 5 MHz per EMF zrf_run_ohm   |V(rf)/I| at flo + 15 MHz: the RF node's impedance with the switches running (LNTA output, R_f and source, in parallel with the N-path's in-band input impedance) The LNTA's stand-alone Z_RF (switches not running) is the LNTA bench's (benches/tb_lnta.sp). Design bench: not a sign-off row. Run: signoff sim signoff/hinrex.toml noise --corner C --at flo=F --corner tt flo=2.4e9

## tb_lnta (`benches/tb_lnta.sp`)

tb_lnta: LNTA at one corner: operating point, gm1, open-circuit RF voltage per EMF, S11, noise factor,
Z_RF, Norton gm, servo, power-down current. Source: EMF + 50 ohm + 200 fF pad, ideal DC block. RF-node load: 200 fF of switch capacitance; for the in-band checks a resistor rl (noiseless, AC-coupled) stands for the mixer, solved at each frequency for |A| = |V(rfout)/V(rfin)| = 5.5, 6 and 7 (the closed loop sets A ~ G1/1.11). The servo sees 280 pF through 20 ohm (node M through the switches) in its own checks. i_ma is the whole LNTA supply (core, replica, servo). vbn comes from the bias cell (own supply Vdb, not counted in i_ma).

## tb_lodrv (`benches/tb_lodrv.sp`)

tb_lodrv: 25% pulse gating and drivers, loaded by the mixer's switch gates
Three copies of lodrv + mixer, each on its own supply source: run : en high, LO running at flo: pulse overlap and width, supply power pdh : en low, LO held high (all four inputs at vdd), mixer pd high: power-down current pdl : en low, LO held low (all four inputs at 0), mixer pd high: power-down current Overlap and width are read at the switch threshold V_CM + Vth (Vth of the mixer's switch geometry with VSB = 0.3 V, from an operating point at the corner), width also at vdd/2. Figures: overlap_ps (largest overlap of adjacent pulses at the switch threshold, 0 if none), gap_ps (smallest gap, negative = overlap), width_pct (narrowest pulse at the threshold, % of the LO period), width50_pct (at vdd/2), trise_ps (gate 10-90%), p_lo_mw (running copy's supply power), ipd_ua (worse of the two power-down copies), ipdh_ua, ipdl_ua, vthr (threshold, V), ron_ohm (mixer switch on-resistance, DC, VGS = vdd - 0.3 V, VSB = 0.3 V), vbb_pd_mv (node M in power-down, LO held high). Usage: signoff sim benches/blocks.toml lodrv --corner ff_hot --at flo=2.5e9 signoff sim benches/blocks.toml lodrv --corner tt --at flo=2.4e9

## tb_lodet (`benches/tb_lodet.sp`)

Hinrex lodrv bench: the LO-activity flag lo_ok (second review, case 2)
lodrv with its switch-gate loads; the LO runs for 100 ns and is then held (I+ and Q+ high, I- and Q- low, so gqp sticks high), en high throughout. Prints t_up (lo_ok rising after the LO starts), t_dn (falling after it stops), vmin_run (lo_ok's lowest level while running, 40-95 ns) and vmax_held (highest level 70-100 ns after the stop). Run: signoff sim signoff/hinrex.toml noise --corner C --at flo=F --corner CORNER flo=0.8e9 (and 2.5e9); a few seconds each.

## tb_mixer (`benches/tb_mixer.sp`)

tb_mixer: open-loop first stage, mixer + lodrv driven by an ideal RF transconductor
The LNTA is modelled (bench only) by a VCCS of gm1 = 80 mS from the matched input node, with an output resistance of 300 ohm to V_CM and 0.1 pF on the RF node. The 300 ohm to an ideal 0.3 V source also holds rf at V_CM, standing in for the LNTA's servo. No DAC, no R_BB: node M carries only C_M, started at V_CM by .ic. RF source: EMF of 10 mV at flo + 5 MHz in series with 50 ohm into a 50 ohm match (the LNTA input), so vin = EMF/2. Figures: gbb_db      20 log10 |V(mip) - V(min)| at 5 MHz / EMF (the specification's gain definition, open loop), from a coherent 200 ns window after 100 ns of settling gbbq_db     the same for Q (mqp - mqn) gbb_vin_db  the same over vin (the node at the transconductor's input) zin_ohm     |V(rf)| at flo + 5 MHz / |gm1 vin|: the RF node's total impedance with the mixer running (Z_RF in parallel with the mixer's input), same window zrf_ohm     standalone Z_RF at flo: AC of a second copy with the four switches held off (LNTA model + switch drain capacitance), and crf_ff its capacitance p_lo_mw     lodrv supply power over whole LO cycles of the window ron_ohm     switch on-resistance from a DC bench at this corner (VGS = vdd - 0.3 V, VSB = 0.3 V) Usage: signoff sim benches/blocks.toml mixer --corner tt --at flo=2.4e9      (and flo=0.9e9)

## tb_bias (`benches/tb_bias.sp`)

tb_bias: bias core at one corner: en 0 -> 1 at 50 ns, currents, bias_ok time, power-down current

## tb_vcm (`benches/tb_vcm.sp`)

tb_vcm: precharge of 4 x 60 pF (node M) + 4 x 17 pF (integrator 2: 15 pF + a bbgm input) from 0 V,
time from pre rising to cm_ok, V_CM, supply current with pre low, en-low current. Xa: en high from 0, pre high from 300 ns to 800 ns (the sequencer would end pre at cm_ok; held here to show the settled level). Xb: en low throughout (power-down current). Bench caps are ideal.

## tb_bbgm (`benches/tb_bbgm.sp`)

tb_bbgm: gm2, output resistance, common-mode rejection, output DC, power and power-down current
Bench sources are ideal; vb from 10 uA (own supply vddb) into the kit diode W=2u L=1u. Xa: outputs held at V_CM by voltage sources (their currents are the output currents) for gm2, r_out and the common-mode transconductance.  Xb: outputs open on 12 pF (integrator 2) for the output DC, power and a common-mode input step.  Xc: pd high, inputs at vss (power-down state).

## tb_dac3 (`benches/tb_dac3.sp`)

tb_dac3: static transfer, code-step settling, power and en-low current of one DAC path
Bench sources are ideal: vref from 10 uA (own supply vddb) into the kit diode (W=2u L=1u), outputs held at V_CM = 0.3 V by voltage sources whose currents are the DAC output currents (positive = into the node).

## gmid (`benches/gmid.sp`)

gm/ID characterisation of sg13_lv for the LNTA and the bias mirrors
NMOS at VDS = 0.3 V (the LNTA output sits at V_CM = 0.3 V), PMOS at VSD = 0.9 V. Devices: the LNTA length candidates (W = 20u, 2u fingers, as in the LNTA) and the L = 1u mirror devices of the bias distribution. For each device and gm/ID target the deck prints VGS, ID/W, gm/gds, fT = gm/(2 pi Cgg) (Cgg with overlaps) and eta = S_id/(4 k T gm) from the model's channel-noise output, then eq. 20 of the method gives the minimum gm1. The LNTA uses L = 0.13u for both devices (XN1, XP1) at gm/ID = 9 (NMOS) and 6.5 (PMOS): the summary lines eta_n, eta_p and gm1_min_ms are taken there (set in the control block below).

## stability (`benches/stability.sp`)

stability: phase margin of the macro's feedback amplifiers
Cells as in cells/hinrex.spice, each loop opened at the port pair that the top level joins: LNTA servo      lnta fb    <- rf       (run: pre low; wake-up: pre high, precharge driver on node M) V_CM buffer     vcm  vfb   <- vcm      (pre low and pre high) precharge drv   vcm  psen  <- pbus     (pre high) bbgm regulator  bbgm's 0 V source vbrk on its sense gate (voltage injection at a gate node) Middlebrook's double injection at each break (series voltage, then shunt current; the other breaks closed): 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). Mixer frozen with its four switches on (node M's common mode on rf, 4 x C_M), bbgm and integrator 2 on node M, RF port terminated by 50 ohm and the pad.

## tb_lnta (`benches/tb_lnta.sp`)

tb_lnta: LNTA at one corner: operating point, gm1, open-circuit RF voltage per EMF, S11, noise factor,
Z_RF, Norton gm, servo, power-down current. Source: EMF + 50 ohm + 200 fF pad, ideal DC block. RF-node load: 200 fF of switch capacitance; for the in-band checks a resistor rl (noiseless, AC-coupled) stands for the mixer, solved at each frequency for |A| = |V(rfout)/V(rfin)| = 5.5, 6 and 7 (the closed loop sets A ~ G1/1.11). The servo sees 280 pF through 20 ohm (node M through the switches) in its own checks. i_ma is the whole LNTA supply (core, replica, servo). vbn comes from the bias cell (own supply Vdb, not counted in i_ma). vcm = vdd/4 as the vcm cell gives; fb joined to rfout and pre low, as in cells/hinrex.spice when running.

## powerup (`benches/powerup.sp`)

Hinrex powerup bench: READY at power-up with EN high, the sequencer's registers starting in a live state
Project row powerup_ready (powerup.t_early_ns, at most 0). The macro's control in transistors: the clock gate, the power-on clear and the READY gate (hinrex_ctl) and the sequencer's routed netlist, on a 1 us supply ramp with EN high from time zero (held at 1.2 V, or tied to VDD), CLK40 starting 100 ns after the ramp, the analog flags held low (so any READY high is early). Each flip-flop's two latches are tipped by 0.5 uA while VDD is under 0.35 V towards the case's state: READY with the synchronisers at 1; SETTLE with count 9 and the synchronisers at 1; READY with EN tied to VDD. The figure is the time READY spends above vdd/2, worst of the three cases; each run must reach its end with VDD at its value and bias_en high (benches/lib/powerup.ctl). About 3 CPU-minutes at tt, ss_hot and ff_hot, 9.5 at ss_cold.

## startup (`benches/startup.sp`)

Hinrex startup bench: bias core start-up time
Locked row startup (startup.t_us): time to the core current (M1 of the bias cell) within 5 % of its final value, the worse of (a) en rising on a settled supply, from en, and (b) en held high through a 10 us supply ramp from 0, from the ramp's end. Each case runs with the bias outputs' loads in the sequencer's BIAS state (LNTA, bbgm and DACs off: lo_en, dac_en low) and with every load enabled together with the bias; the figure is the worst of the four runs. Loads as in cells/hinrex.spice: vbn -> LNTA (gate resistor to MN, replica and servo bias), vb -> two bbgm, vref -> two dac3 (nb decoupling and sink gates); vbp has no load.

## tb_lnta_wake (`benches/tb_lnta_wake.sp`)

tb_lnta_wake: LNTA + vcm wake-up, node M emulated by 280 pF through 20 ohm
bias_en at tbe; the sequencer's timing emulated clock for clock (rtl/seq.sv): bias_ok through two flops, PRE (lo_en, pre) on the third edge; cm_ok through two flops, pre ends on the edge after three consecutive high samples taken in PRE. Prints t_pre_ns (pre rising to falling), node M minus vcm at the end of pre and its extremes after it, the servo output (x1.so) against its final value at pre rising and at the end of pre, and the last time node M is more than 3 mV off its final level.

## tb_lnta_os (`benches/tb_lnta_os.sp`)

tb_lnta_os: the LNTA servo's offset, one operating point a run (block bench lnta_os; `--samples 30` for mismatch)
LNTA and bias closed as in the macro (fb joined to rfout, pre low, vcm = vdd/4 ideal), node M as 26 pF through 20 ohm (no DC current: node M = rfout). Prints os_mv = rfout - vcm and its parts referred to rfout: div_mv, vcm (k_c/k_f - 1) from the two measured divider ratios; ota_mv, (sen - ref)/k_f, the OTA's input offset; of that pair_mv and mirror_mv from the threshold shifts of XM1/XM2 and XM3/XM4 (the mirror's through gm3/gm1), and rest_mv, the remainder (finite gain times x1 - so, current factors). Also so_v, x1_v, gm1_us, gm3_us and VDS - VDSAT of XM2, XM4 and the tail XM5. About 0.7 CPU-seconds a run.

## int2_hold (`benches/int2_hold.sp`)

Hinrex int2_hold bench: integrator 2 held by bbgm with the DAC off
bbgm driving integrator 2 (14 pF a side) with the b2 DAC attached and off (en low) and the next stage's bbgm on the outputs, inputs at V_CM = vdd/4: the outputs must stay at their common mode and not latch apart (bbgm's differential output conductance must stay positive). A 1 uA differential current for 100 ns (7 mV) disturbs the balance; the figures are taken 20 us later, and r_diff_kohm (per side) from the decay (or growth) over 0.25-0.45 us.

## dac_match (`benches/dac_match.sp`)

Hinrex dac_match bench: static linearity of the DAC arrays over mismatch
One DAC path (dac3) at one mismatch sample (signoff draws it): the static transfer at the 8 codes, outputs held at V_CM = vdd/4, reference 10 uA into the kit diode. Per array (b1 into node M, b2 into integrator 2) the per-side output (i_p - i_n)/2 against the code; LSB = one code step of the end-point line. inl = largest distance from that line, dnl = largest step error, both in LSB. Limit derivation: doc/blocks/dac3.md (mismatch).

## tb_bbgm (`benches/tb_bbgm.sp`)

tb_bbgm: gm2, output resistance, common-mode rejection, output DC, power and power-down current
Bench sources are ideal; vb from 10 uA (own supply vddb) into the kit diode W=2u L=1u. Xa: outputs held at V_CM by voltage sources (their currents are the output currents) for gm2, r_out and the common-mode transconductance.  Xb: outputs open on 12 pF (integrator 2) for the output DC, power and a common-mode input step.  Xc: pd high, inputs at vss (power-down state).

## tb_vcm (`benches/tb_vcm.sp`)

tb_vcm: precharge of 4 x 60 pF (node M) + 4 x 17 pF (integrator 2: 15 pF + a bbgm input) from 0 V,
time from pre rising to cm_ok, V_CM, supply current with pre low, en-low current. Xa: en high from 0, pre high from 300 ns to 800 ns (the sequencer would end pre at cm_ok; held here to show the settled level). Xb: en low throughout (power-down current). Bench caps are ideal.

## tb_dac3 (`benches/tb_dac3.sp`)

tb_dac3: static transfer, code-step settling, power and en-low current of one DAC path
Bench sources are ideal: vref from 10 uA (own supply vddb) into the kit diode (W=2u L=1u), outputs held at V_CM = 0.3 V by voltage sources whose currents are the DAC output currents (positive = into the node).

## mixer_ron (`benches/mixer_ron.sp`)

Switch on-resistance of the mixer's switch cell (mixsw, extracted), row ron of signoff/mixer.toml: 1 mV across each switch in turn (rf at V_CM + 1 mV, node M at V_CM = 0.3 V), its gate at vdd, the others at vss, pd low, body at vss; four operating points. Prints ron_ohm, the worst phase. Run: signoff sim signoff/mixer.toml ron --corner C.

## cmarr_cm (`benches/cmarr_cm.sp`)

Node-M capacitance of the C_M array cell (cmarr, extracted), row cm_iq of signoff/mixer.toml: AC at 5 MHz, each pair driven differentially (+-0.5 V) with the other pair at AC ground, C = Im(I)/(2 pi f); then each phase alone with the other three at AC ground. Prints cdm_i_pf and cdm_q_pf (the pairs' differential capacitance, C_M/2 plus the wiring), cm_iq_pct (their difference over their mean, %), cm_min_pf and cm_max_pf (a phase's total capacitance, least and most of the four). Run: signoff sim signoff/mixer.toml cm --corner C (under a second).

## fingers (`benches/fingers.sp`)

Hinrex finger bench: one multi-finger device against its fingers (block bench fingers)
The LNTA's MN (65 fingers of 2 um, L 0.13 um) at VGS 0.5 V, VDS 0.6 V in three forms: the schematic's
device (areas from the model, pre-layout estimates on), one device of 65 fingers with the drawn
diffusion (`pre_layout=0`, the merged extraction's form), and 65 single-finger devices with each
finger's share of it (Magic's form). Prints cgg_sch_ff, cgg_merged_ff, cgg_fingers_ff: the gate
capacitance at 1 GHz with the drain at AC ground. Under a CPU-second.

## lnta_zin (`benches/tb_lnta_zin.sp`, configuration `benches/drawn.toml`)

Hinrex LNTA input impedance with its real load (review RV12; doc/design.md, section 14). The whole
core switching as the rx bench runs it (same tones, settled start, 200 ns window), so its s11_db and
gain_db are the rx bench's own figures; at f1 = flo + 5 MHz it prints the port's Z_in = R + jX (with
the 200 fF pad), the macro's input admittance G + jB, the LNTA's voltage gain A = v(rf)/v(rfin), gm1,
R_f, and the split of G + jB by the linear model Y = (1 - A)(G_f + j w C_f) + Y_g, from a static copy
of the LNTA with rfout at AC ground; then each lever alone from that model (estimates, labelled
s11_db_est_*). The measurement is in `benches/lib/zin.ctl` (pytest `tests/test_zin_ctl.py`).
`benches/drawn.toml` runs block benches on the drawn core's extraction, as the whole-circuit rows do
(the schematic view in `benches/blocks.toml` lacks the drawn mixer's rf wiring and the coupling
capacitors' bottom plates); it judges no row. Run: `signoff sim benches/drawn.toml lnta_zin --corner
C --at flo=F` (6-12 CPU-minutes).
