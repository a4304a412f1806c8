# Review table

Each finding of the design review of the plan (R1-R9) and of its second review (cases 1-3), with
the test or run that covers it and what that run showed. Runs are hand runs of `benches/` decks at
the named corner (`benches/run DECK CORNER`) unless a sign-off run is named. "Pending" items are on
`signoff/pending`.

## Design review of the plan

| finding | covered by | what it showed |
|---|---|---|
| R1 Z_RF ten times lower; the loop cannot set the gain | `gmid.sp` (eta, gm1 minimum), `tb_lnta.sp` (Z_RF, V_oc/EMF), `stage1.sp` (open-loop G_BB, switches running, DAC off, both LOs), `rx.sp` | Z_RF 70.8 ohm at 2.4 GHz, open-loop G_BB at 5 MHz 15.6 dB (2.4 GHz) and 17.9 dB (0.9 GHz) (`stage1.sp`, tt); T0 >= 1 at 2.4 GHz is out of reach within 30 mW (design, section 3). The first stage runs at T0 = -0.13 (2.4 GHz) and -0.14 (0.9 GHz) (b1 adding in band) and meets the gain row at tt: 16.8 / 19.2 dB at 2.4 / 0.9 GHz (sign-off run 1); ss_hot misses (9.7 dB), pending |
| R2 the running 40 MHz clock breaks power-down | `pdown.sp` (CLK40 running, LO held high and held low), transistor clock gate in `cells/hinrex.spice`, Liberty figure of the logic added | 2.55 uA at ff_hot (sign-off run 1; LO held high 2.44 uA, held low 2.31 uA of transistors, plus 0.1 uA of logic); a toggling DAC code first drew 1.36 uA a DAC and is now gated (failures, 7); the logic's leakage is a Liberty bound (0.1 uA) until the sequencer is synthesised (flow pending) |
| R3 no operating point in the frozen-switch noise bench; a series capacitor inflates DAC noise | `noise.sp`: LNTA DC-coupled to the switches, the loop closed by a noiseless VCCS, static DAC residue cancelled by a noiseless bench current, node M's operating-point error printed, DAC noise on M+ and M- | nf 3.24 / 3.05 dB at 2.4 / 0.9 GHz, tt, worst 4.23 dB at ss_hot (sign-off run 1); vm_op_err_mv 0.26 (tt, 2.4 GHz) |
| R4 self-biased inverter and constant-gm DAC drift apart | bias: vbn from a replica of the LNTA NMOS in the constant-gm core (`tb_lnta.sp` over corners: gm1 64-94 mS), DAC and gm2 from the same core; `rx.sp` at the corners is the judge | gm1 tracks the core to -17%/+20% at ss_hot/ff_hot (the NMOS replica sits at VDS = VGS, the LNTA NMOS at 0.3 V); the gain row at the corners is pending (next issue) |
| R5 switch overdrive at ss_cold overstated | V_CM = 0.3 V; `tb_lodrv.sp` (R_on with body effect per corner, pulse overlap at ff_hot and width at ss_cold, 2.5 GHz) | R_on 12.9 ohm tt, 27 ohm ss_cold (96 um); overlap -6.3 ps at ff_hot and 15.5% width at ss_cold: pending |
| R6 node M and integrator 2 hold no common mode | one DC loop (LNTA servo) through the switches; DAC sinks fixed copies of the source reference (`tb_dac3.sp`: common-mode residue of the arrays), bbgm diode loads set the output level (`tb_bbgm.sp`) | b2 common-mode residue 1.5 uA at tt, 7.2 uA at ff_hot, -5.3 uA at ss_cold (sign-off run 1, project row dac_cm_residue, pending); outputs at 324 mV with open outputs (bbgm bench); rx runs start and stay at V_CM (pdown/rx logs) |
| R7 nothing precharges 0.25 nF in time; a fixed count lets ready rise early | switched precharge driver in `vcm`, cm_ok window, sequencer waits bias_ok and cm_ok then counts (`tb_seq.sv`, `wakeup.sp`) | `tb_vcm.sp`: precharge to cm_ok in 101 ns (tt), 189 ns (ss_cold); `wakeup.sp` (sign-off run 1): ready at 0.58 us but the gain settles at 1.33 us at tt, because the LNTA servo slews from vss after the precharge (failures, 17); ready never rose at ss_cold and ss_hot; pending; testbench: ready stays low when bias_ok never rises |
| R8 the simulation budget fits 8 cores, not 2 | CPU time of each bench measured (README), settled starts, reltol/trtol checked (`failures.md`, 13) | about 323 CPU-minutes for a whole sign-off run (README), over 200: pending as sim_budget; about 80 minutes of wall time on 8 cores |
| R9 a type-0 loop barely shapes quantization noise | b2 array into integrator 2 (CIFB), loops closed in every rx run | loops stable at tt (rx); the in-band shaping with b1 adding in band (design, section 3) is the model's to quantify: model pending |

## Second review of the plan (cases 1-3)

| case | held for the plan? | covered by | result |
|---|---|---|---|
| 1 PMOS gm2 biased by VDD - V_CM sets the gain | yes: a source at VDD gives VSG = VDD - V_CM, and gm2 enters the gain through g_FB = gm2 I_b1/I_b2 | `tb_bbgm.sp` at tt, ss_cold, ff_hot; project row `gm2` over the corners | fixed: the input sources sit on a node regulated to a replica at the input common mode, fed from the constant-gm current; gm2 4.51 / 4.72 / 4.33 mS at tt / ss_cold / ff_hot with an ideal reference |
| 2 READY rises with no gain if the LO is still held when en rises | yes: the sequencer saw no LO activity | `tb_lodet.sp` (the flag at tt, ss_cold, ff_hot, 0.8 and 2.5 GHz), `tb_seq.sv` (LO starting 2 us after en; LO stopping while ready), project row `ready_late_lo_start` (`wakeup.sp` with the LO starting 0.8 us after en, tt) | fixed: lodrv's LO-activity flag lo_ok (edge-kicked detector on gip) gates the sequencer's settling count, which restarts when the flag drops; the flag works (`tb_lodet.sp`: up within 5 ns, down 54-78 ns after the LO stops) and ready waited for the late LO (1.06 us), but the gain settled at 1.80 us, so the row misses by 0.74 us for the wake-up row's own cause (the LNTA servo): pending |
| 3 two common-mode servos on the same DC node through the switches | yes, for the plan's DAC CMFB | the DAC has no CMFB; its sinks are fixed copies (`tb_dac3.sp`); the LNTA's servo is the only DC loop on node M | fixed by construction; the arrays' own residue is 1.5 uA at tt (7.2 uA at ff_hot: pending) (`tb_dac3.sp`) |
