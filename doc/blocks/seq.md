# seq: wake-up sequencer, its reset test and its run through the stock OpenROAD flow

`module seq (clk, en, bias_ok, cm_ok, lo_ok, bias_en, lo_en, pre, dac_en, ready)` (rtl/seq.sv; its
states and cases in doc/design.md, section 9). This note covers the reset test, the flow and the
figures taken from the flow's netlist.

## Reset test (locked row seq_reset)

`rtl/tb_seq_reset.sv` under Icarus Verilog (`iverilog -g2012`; `make seq-reset`, bench `seq_reset`:
`make -s seq-reset-figures`). Two copies of seq, every input X at t = 0 and the outputs X until reset:

| copy | clock during reset | sequence |
|---|---|---|
| u_stop | stopped (the macro's clock gate closed; X until 3 ns, then low) | en low at 3 ns with bias_ok, cm_ok, lo_ok X; flags low at 203 ns; en high at 253 ns and the gate opened at 263 ns, while CLK40 is low; after 1 us in operation, en low again with the flags X and the clock stopped |
| u_run | CLK40 running (X until 12.5 ns, first rising edge at 25 ns) | en low at 18 ns, the state still X, with the flags X; flags low at 268 ns; en high at 293 ns; after 1 us, en low again with the flags X and the clock running |

From the moment en falls, every output bit of both copies is sampled on a 1 ns grid (0.7 ns off the
stimulus), through reset, after en rises with the flags low, and through the second reset; a bit
found X or Z counts once a sample. The deck prints `seq_reset: N checks, M unknown`; the make target
prints `checks = N` and `unknown_outputs = M`, and exits non-zero on a failed compile or run, a
missing line or zero checks. Run `signoff sim signoff/hinrex.toml seq_reset` (no corners): 16895
checks, unknown_outputs = 0, about 0.2 CPU-seconds.

Planted fault `tests/faults/seq_state_reset_slip.patch` (the state register left out of the reset
branch): the same run on a patched copy printed unknown_outputs = 2770 (by hand: `patch -p1` on a
copy, `make -s seq-reset-figures`). The state holds its power-up X through a reset with the clock
stopped or running, and with it every output decoded from the state.

## Flow (locked rows flow_setup, flow_hold, flow_route)

`flow/flow.sh` runs the stock ORFS flow at `$FLOW_HOME` (platform ihp-sg13g2, sg13g2_stdcell) on
`flow/config.mk` into `build/flow/` (never committed), one thread (NUM_CORES = 1, OpenROAD -threads 1).
`make flow` remakes it only when rtl/seq.sv or a flow/ input changes; `make test` builds it before the
sign-off runs. Settings and why:

- CORNERS = slow fast with the kit's Liberty (`$PDK_ROOT/.../sg13g2_stdcell/lib`: slow 1.08 V 125 C,
  fast 1.32 V -40 C); HOLD_SLACK_MARGIN = 0.1 ns, since sign-off judges each corner alone.
- SDC `flow/seq.sdc`: 25 ns on clk (CLK40); 5 % derate early and late; 0.2 ns setup and 0.05 ns hold
  uncertainty. Input delay 5 ns max (20 % of the period: a driver and about 1 mm of wire across the
  macro), 0 min, driven by sg13g2_buf_4. The RTL relies on no timing relation between CLK40 and its
  inputs (en clears at once and is released through two flops; bias_ok, cm_ok and lo_ok enter
  two-flop synchronisers): the budget only keeps each path to its first flop, and en's recovery and
  removal, bounded within the cycle. Output delay 5 ns max (the analog blocks' level shifters and
  switch drivers settle within it; ready is taken by the microcontroller on its next edge), 0 min;
  20 fF load. The en paths are timed as recovery and removal to the flops they clear.
- IHP traps (`signoff help closing`): CTS_CLUSTER_SIZE = 8 (Liberty's fanout limit), CTS_BUF_DISTANCE =
  100, tracks at 0.48/0.42 um on Metal1-Metal5 (`flow/tracks.tcl`), global-route layer adjustment 0.3
  (`flow/fastroute.tcl`), FILL_CELLS without decaps, SKIP_CTS_REPAIR_TIMING = 1 with the repair in
  `flow/post_cts.tcl` (clock_tree_built, the SDC again, repair_timing_helper, detailed_placement).
- Synthesis by the slang front end (read_slang, built into yosys).

Timing as sign-off judges it (`flow/sta.tcl`, `make flow-figures`): the final database with one
Liberty corner loaded alone, parasitics extracted afresh by OpenRCX with the platform's rules, RC
scaled 1.11 at slow and 0.89 at fast, the SDC with its derate and the propagated tree.
`flow/figures.py` takes the worst setup and hold slack of the two corners and the detailed router's
violations (the last count before "Complete detail routing" in 5_2_route.log, and no fewer than the
entries of 5_route_drc.rpt); a missing report or line exits non-zero (tests/test_flow_figures.py).

`signoff sim signoff/hinrex.toml flow` (from an empty build/flow, empty HOME):

| figure | slow | fast | row |
|---|---|---|---|
| setup slack (ns) | 18.222 | 19.128 | >= 0, met |
| hold slack (ns) | 0.339 | 0.112 (cm_run[0] to itself) | >= 0, met |
| detailed-route violations | 0 | | <= 0, met |

The netlist: 17 flip-flops (sg13g2_dfrbpq_1: 8 synchroniser, 3 state, 4 count, 2 cm_run), 106 cells
in all (8 hold buffers after the tree, 20 repair buffers in all, 5 clock buffers), 1695 um2 of cells
in a 104 x 104 um die (17.5 um ring margin). CPU time: 83.6 s, flow and both timing runs (cpu_s of
the run above; the flow alone 1.4 CPU-minutes, about 80 s of wall time).
Noted, not judged: report_check_types lists min-capacitance misses of 0.00 on the tree's dummy loads
(clkload0-2, inverters with no load).

## Logic power from the flow's netlist (doc/design.md, section 10)

`make flow-power` (`flow/power.tcl`, OpenSTA on the routed database with the flow's nominal SPEF,
one Liberty at a time):

| case | library | figure |
|---|---|---|
| idle at 40 MHz: inputs static, only CLK40 toggles (READY, or any waiting state) | typ 1.2 V 25 C | 46.0 uW |
| busy: 10 % of the clock's toggles on every input (far above the wake-up's few edges) | typ | 54.2 uW |
| leakage, clock stopped (power-down) | fast 1.32 V -40 C | 47.1 nW (36 nA at 1.32 V) |
| leakage, clock stopped | slow 1.35 V 125 C (the hot bound for ff_hot's 85 C) | 147.6 nW (109 nA at 1.35 V) |

Against the benches' former Liberty estimates (replaced: the pdown and power benches now run this
netlist in transistors, doc/design.md section 10): the power bench added p_logic_mw = 0.02, under
half the idle figure (0.046 mW: the flow's netlist has 17 flops, a clock tree and hold buffers where
the estimate counted 13 flops); the pdown bench added i_logic_ua = 0.1, about the hot bound (0.11 uA)
and three times the fast library's -40 C figure. In the idle case, a duty of 1 on the static inputs made
OpenSTA give toggles to nets behind the flops (83 uW); the figures use a duty of 0.5 with no toggles.

### The routed netlist on the kit's standard-cell SPICE views (block bench seq_gates)

`benches/tb_seq_gates.sp` (`signoff sim benches/blocks.toml seq_gates --corner C`; netlist from `make
build/flow/seq_gates.spice`: write_cdl of the routed database, the kit's sg13g2_stdcell.spice
subcircuits; the runs in the table below carried no wire capacitance, and since RV15 the netlist
carries each net's routing capacitance from the flow's SPEF, `flow/spef_caps.py`): power-down for 300 ns (en low, clock stopped, flags low), then en,
CLK40 and every flag high; READY 410 ns after en at every corner run. i_pd_na is the mean supply current
over the last 100 ns of power-down, p_idle_uw the mean power over four CLK40 periods in READY.

| corner | i_pd_na | p_idle_uw | t_ready_ns | cpu_s |
|---|---|---|---|---|
| tt | 16.95 | 22.29 | 410.3 | 105.3 |
| ss_hot | 13.58 | 17.28 | 410.8 | 84.8 |
| ff_hot | 825.4 | 29.90 | 410.1 | 96.7 |

At tt the leakage agrees with OpenSTA's typical Liberty (22 nW, 18 nA at 1.2 V). At ff_hot, the corner
that judges pdown_current, the kit's ff models give 0.83 uA: eight times the 0.1 uA that the pdown bench
adds, which came from the slow-process library at 1.35 V, 125 C (a slow process leaks far less than
ff at 85 C: about 3.7 nA/um of NMOS width, kit notes). With it the pdown figure at ff_hot (4.12 uA in
the README's run) would read about 4.85 uA against 5 uA. The idle power without wires is half of
OpenSTA's 46 uW with the routed wires; both are under 0.05 mW. With the SPEF's 276 fF on its 108
nets (RV15) the netlist gives 23.38 uW idle and the same 16.95 nA of leakage at tt, READY at
410.4 ns (`signoff sim benches/blocks.toml seq_gates --corner tt`, 87 CPU-s): the routed
capacitance is on the clock and state nets, which are static in power-down behind the macro's
clock gate.
