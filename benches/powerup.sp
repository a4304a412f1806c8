Hinrex powerup bench: READY at power-up with EN high, the sequencer's registers starting in a live state
* The macro's control in transistors: its clock gate, power-on clear and READY gate (hinrex_ctl of
* cells/hinrex.spice) and the sequencer as the flow's routed netlist on the kit's standard-cell views
* (make build/flow/seq_gates.spice), on the macro's supply. VDD ramps from 0 to vdd over tramp from
* t0; EN is high from time zero (enmode 0: driven high by another supply domain before the macro's
* supply; enmode 1: tied to VDD, following the ramp). CLK40 starts tclk after the ramp, as a
* microcontroller's clock that starts once its supply is up. The analog flags bias_ok, cm_ok and
* lo_ok are held low (the blocks are not simulated: READY needs all three after a start from OFF),
* so in this run every READY high is early; the wake-up bench runs the whole sequence.
*
* The registers' power-up state: silicon leaves each latch where its imbalance tips it. The bench
* tips each of the sequencer's flip-flops (master and slave latch) with ipre into one storage node
* while VDD is under 0.35 V, towards the state of the case: 0.5 uA, about 1 % of a latch's drive at
* 1.2 V; from 0.35 V up the latches hold what they took (a latch regenerates from about 0.1 V), and
* no bench current fights a clear where the logic starts to work (0.5-0.6 V at ss_cold).
* Cases: 1 READY with the synchronisers at 1; 2 SETTLE with count 9 and the synchronisers at 1 (the
* first edge gives READY); 3 as 1 with EN tied to VDD.
*
* Figure: t_early_ns, the time READY is above vdd/2 (the level a reader on the 1.2 V supply takes as
* high) in the run, worst of the three cases; the row asks for none. Each case also prints READY's
* highest level and whether the run was valid (benches/lib/powerup.ctl).
.param tramp = 1u
.param t0 = 0.1u
.param tclk = 0.1u
.csparam tramp = {tramp}
.csparam t0 = {t0}
.csparam tclk = {tclk}
* to 100 ns after CLK40 starts: the synchroniser's two edges and BIAS (53 ns) are in it
.csparam tstop = {t0 + tramp + tclk + 100n}
.csparam vset = {vdd}
.param enmode = 0
.param ipre = 0.5u
* flip-flop presets, +1 = Q high, -1 = Q low (case 1 values; the control section sets each case)
.param ps0 = -1
.param ps1 = -1
.param ps2 = 1
.param pc0 = -1
.param pc1 = -1
.param pc2 = -1
.param pc3 = -1
.param psy = 1
.param pcr = -1
.include $ROOT/cells/hinrex.spice
.include $ROOT/build/flow/seq_gates.spice
.options method=gear

* ---- supply, enable, flags
vdd vdd 0 pwl(0 0 {t0} 0 {t0 + tramp} {vdd})
bven en 0 v = {enmode} > 0.5 ? v(vdd) : {vdd}
vbok bias_ok 0 0
vcok cm_ok 0 0
vlok lo_ok 0 0
* ---- CLK40 from tclk after the ramp: the env's breakpoint-free clock, held low before (it starts
* at a low point of the sine: rising through vdd/2 at 3.05 ns + k 25 ns)
.param tck = {t0 + tramp + tclk}
bclk40 clk40 0 v = time < {tck} ? 0 : {vdd} / 2 * (1 + tanh(87.4 * sin(2 * pi * 40e6 * (time - 3.05e-9))))

* ---- the control: clock gate, power-on clear and READY gate, the sequencer (its en pin on por_n,
* its ready into the READY gate, as in the macro); 20 fF on each output (the SDC's load)
xctl en clk40 clk_g por_n ready_q ready vdd 0 hinrex_ctl
xseq bias_en bias_ok clk_g cm_ok dac_en por_n lo_en lo_ok pre ready_q vdd 0 seq
cl1 bias_en 0 20f
cl2 lo_en 0 20f
cl3 pre 0 20f
cl4 dac_en 0 20f
cl5 ready_q 0 20f
cl6 ready 0 20f

* ---- presets: into the slave's node net5 (Q follows it) and the master's net4 (which the slave
* copies), +ipre towards Q high, -ipre towards Q low, while VDD is under 0.35 V. A name that is not in
* the netlist leaves a current source on a node of its own: the run fails (no DC path).
.subckt ptip s m vdd p=1 ipre=0.5u
bs 0 s i = {ipre} * {p} * 0.5 * (1 - tanh((v(vdd) - 0.35) / 0.01))
bm 0 m i = {ipre} * {p} * 0.5 * (1 - tanh((v(vdd) - 0.35) / 0.01))
.ends ptip
xt_s0 xseq.xstate_0___dffe_pn0p_.net5 xseq.xstate_0___dffe_pn0p_.net4 vdd ptip p={ps0} ipre={ipre}
xt_s1 xseq.xstate_1___dffe_pn0p_.net5 xseq.xstate_1___dffe_pn0p_.net4 vdd ptip p={ps1} ipre={ipre}
xt_s2 xseq.xstate_2___dffe_pn0p_.net5 xseq.xstate_2___dffe_pn0p_.net4 vdd ptip p={ps2} ipre={ipre}
xt_c0 xseq.xcount_0___dffe_pn0p_.net5 xseq.xcount_0___dffe_pn0p_.net4 vdd ptip p={pc0} ipre={ipre}
xt_c1 xseq.xcount_1___dffe_pn0p_.net5 xseq.xcount_1___dffe_pn0p_.net4 vdd ptip p={pc1} ipre={ipre}
xt_c2 xseq.xcount_2___dffe_pn0p_.net5 xseq.xcount_2___dffe_pn0p_.net4 vdd ptip p={pc2} ipre={ipre}
xt_c3 xseq.xcount_3___dffe_pn0p_.net5 xseq.xcount_3___dffe_pn0p_.net4 vdd ptip p={pc3} ipre={ipre}
xt_r0 xseq.xcm_run_0___dff_pn0_.net5 xseq.xcm_run_0___dff_pn0_.net4 vdd ptip p={pcr} ipre={ipre}
xt_r1 xseq.xcm_run_1___dff_pn0_.net5 xseq.xcm_run_1___dff_pn0_.net4 vdd ptip p={pcr} ipre={ipre}
xt_e0 xseq.xen_sync_0___dff_pn0_.net5 xseq.xen_sync_0___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_e1 xseq.xen_sync_1___dff_pn0_.net5 xseq.xen_sync_1___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_b0 xseq.xbok_sync_0___dff_pn0_.net5 xseq.xbok_sync_0___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_b1 xseq.xbok_sync_1___dff_pn0_.net5 xseq.xbok_sync_1___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_k0 xseq.xcok_sync_0___dff_pn0_.net5 xseq.xcok_sync_0___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_k1 xseq.xcok_sync_1___dff_pn0_.net5 xseq.xcok_sync_1___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_l0 xseq.xlok_sync_0___dff_pn0_.net5 xseq.xlok_sync_0___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}
xt_l1 xseq.xlok_sync_1___dff_pn0_.net5 xseq.xlok_sync_1___dff_pn0_.net4 vdd ptip p={psy} ipre={ipre}

.control
set num_threads=1
let early = 0
let ok = 1
foreach cs 1 2 3
  if $cs = 1
    alterparam ps0 = -1
    alterparam ps1 = -1
    alterparam ps2 = 1
    alterparam pc0 = -1
    alterparam pc3 = -1
    alterparam enmode = 0
  end
  if $cs = 2
    alterparam ps0 = 1
    alterparam ps1 = 1
    alterparam ps2 = -1
    alterparam pc0 = 1
    alterparam pc3 = 1
    alterparam enmode = 0
  end
  if $cs = 3
    alterparam ps0 = -1
    alterparam ps1 = -1
    alterparam ps2 = 1
    alterparam pc0 = -1
    alterparam pc3 = -1
    alterparam enmode = 1
  end
  reset
  save v(vdd) v(ready) v(bias_en)
  tran 0.1n $&tstop 0 0.5n
  source $ROOT/benches/lib/powerup.ctl
  echo "case $cs: valid $&pu_valid ready_high_ns $&pu_hi_ns ready_max_v $&pu_vmax"
  if pu_valid = 0
    let ok = 0
  end
  if pu_hi_ns > early
    let early = pu_hi_ns
  end
end
if ok = 1
  echo "t_early_ns = $&early"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
