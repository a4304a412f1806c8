* hinrex: top level, core transistors and the sequencer
.include mixer.spice

.subckt hinrex_ctl en clk40 clk_g por_n ready_q ready vdd vss
* ---- power-on clear (cells/por.spice): por_n = en AND (VDD has passed the cell's release level),
* low while en is low and, with en high, while VDD ramps up to that level; it is the sequencer's
* clear and enable (the sequencer's en pin), so the registers stay in OFF while VDD ramps whatever
* EN does, and their release is synchronised as on en rising
xpor en por_n vdd vss por

* ---- CLK40 clock gate: latch (transparent while clk40 low) + NAND. In power-down no net charged from
* VDD toggles: ckb's inverter has a header cut by en low, so ckb stays low (the NMOS pulls it down at
* the first clk40 high), which is the latch's hold state (keeper on, input stage off) with xb held
* high by both; en rising restores ckb = not clk40, glitch-free: ckb = 0 is the opaque phase.
xen1 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xen2 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u
xckh ckh enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; header: 2x the inverter's PMOS, off in power-down
xck1 ckb clk40 ckh vdd sg13_lv_pmos w=0.3u l=0.13u
xck2 ckb clk40 vss vss sg13_lv_nmos w=0.15u l=0.13u
* estimated wire loads of the clock gate's nets that toggle (0.12 fF/um, as the core's wire
* estimates): CLK40 from the macro's pin to the gate, 100 um (the bench's clock charges it); ckb, the
* inverter to its two gates in the latch, 20 um; clk_g, the gate to the sequencer's clock pin, 20 um
* (the sequencer's own routing is in its netlist). In power-down only clk40 toggles.
cw_clk40 clk40 vss 12f
cw_ckb ckb vss 2.4f
cw_clkg clk_g vss 2.4f
* tristate input stage: xb = not en while clk40 is low
xl1 l1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl2 xb clk40 l1 vdd sg13_lv_pmos w=0.3u l=0.13u
xl3 xb ckb l2 vss sg13_lv_nmos w=0.15u l=0.13u
xl4 l2 en vss vss sg13_lv_nmos w=0.15u l=0.13u
* inverter: enl = latched enable
xl5 enl xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl6 enl xb vss vss sg13_lv_nmos w=0.15u l=0.13u
* keeper tristate: xb = not enl while clk40 is high
xl7 k1 enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl8 xb ckb k1 vdd sg13_lv_pmos w=0.3u l=0.13u
xl9 xb clk40 k2 vss sg13_lv_nmos w=0.15u l=0.13u
xl10 k2 enl vss vss sg13_lv_nmos w=0.15u l=0.13u
* NAND(clk40, enl), clk40 on the output-side NMOS
xg1 gb clk40 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg2 gb enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg3 gb clk40 g1 vss sg13_lv_nmos w=0.3u l=0.13u
xg4 g1 enl vss vss sg13_lv_nmos w=0.3u l=0.13u
xg5 clk_g gb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg6 clk_g gb vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- READY pin = the sequencer's ready AND por_n: while the power-on clear holds, READY is pulled low
* directly by por_n (no register state in the path), also at the low supply where the clear has not
* yet reached every flip-flop through the sequencer's input buffers (slow devices, fast ramp)
xr1 rn ready_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; NAND at minimum size: it drives only the pin driver
xr2 rn por_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr3 rn ready_q r1 vss sg13_lv_nmos w=0.3u l=0.13u
xr4 r1 por_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xr5 ready rn vdd vdd sg13_lv_pmos w=1u l=0.13u          ; pin driver: 20 fF of pin and wire in about 0.1 ns
xr6 ready rn vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends hinrex_ctl

.subckt hinrex_core rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok por_n ready_q ready vdd vss

* ---- the sequencer's clock gate, power-on clear and READY gate (hinrex_ctl, above)
xctl en clk40 clk_g por_n ready_q ready vdd vss hinrex_ctl

* ---- bias and V_CM
xbias bias_en vbn vb vbp vref bias_ok vdd vss bias
xvcm bias_en pre vcm vcm cm_sense cm_ok mip min mqp mqn outip outin outqp outqn pbus pbus vdd vss vcm

* pd = not lo_en: baseband pull-downs released when precharge starts
xmpdp pd lo_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpdn pd lo_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- RF path: LNTA drives the RF node, four switches commutate it into node M
xlnta rfin rf rf vbn vcm lo_en pre vdd vss lnta
xlo loip loin loqp loqn lo_en gip gqp gin gqn lo_ok vdd vss lodrv
xmix rf gip gqp gin gqn mip mqp min mqn pd vss mixer

* ---- estimated wire loads of the routes between blocks (doc/design.md, wire loads); the LO gate
* routes are drawn inside lodrv and mixsw (extracted), which abut
cw_rf rf vss 15f
cw_mip mip vss 20f
cw_mqp mqp vss 20f
cw_min min vss 20f
cw_mqn mqn vss 20f
cw_oip outip vss 30f
cw_oin outin vss 30f
cw_oqp outqp vss 30f
cw_oqn outqn vss 30f

* ---- baseband: node M -> gm2 (inverting) -> integrator 2; b2 negative around integrator 2,
* b1 adding in band at node M (T0 = -0.13, doc/design.md, first stage)
xgmi mip min outip outin vb pd vdd vss bbgm
xgmq mqp mqn outqp outqn vb pd vdd vss bbgm
xdaci fbi0 fbi1 fbi2 min mip outin outip vref vcm dac_en vdd vss dac3
xdacq fbq0 fbq1 fbq2 mqn mqp outqn outqp vref vcm dac_en vdd vss dac3

* integrator 2: C_2 = 3 x 2.34 pF = 7.0 pF a side (1.5 fF/um2), 9.7 pF with its loads (doc/design.md, section 7)
xc2ip outip vss cap_cmim w=39.5u l=39.5u m=3
xc2in outin vss cap_cmim w=39.5u l=39.5u m=3
xc2qp outqp vss cap_cmim w=39.5u l=39.5u m=3
xc2qn outqn vss cap_cmim w=39.5u l=39.5u m=3

.ends hinrex_core

.subckt hinrex rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn ready vdd vss
xcore rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok por_n ready_q ready vdd vss
+ hinrex_core
* wake-up sequencer (rtl/seq.sv) as RTL through d_cosim
* its clear (en low) is por_n: the macro's en qualified by the power-on clear (hinrex_ctl)
aseqin [clk_g por_n bias_ok cm_ok lo_ok] [d_clk d_en d_bok d_cok d_lok] seq_adc
aseq [d_clk d_en d_bok d_cok d_lok] [d_bias_en d_lo_en d_pre d_dac_en d_ready] seq_rtl
aseqout [d_bias_en d_lo_en d_pre d_dac_en d_ready] [bias_en lo_en pre dac_en ready_q] seq_dac
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
.ends hinrex

* The macro with its sequencer as the flow's routed netlist on the kit's standard-cell SPICE views
* (subcircuit seq of build/flow/seq_gates.spice, which the deck includes: make build/flow/seq_gates.spice).
* The power-down bench runs this one, so the logic's leakage is simulated, not estimated.
.subckt hinrex_gl rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn ready vdd vss
xcore rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok por_n ready_q ready vdd vss
+ hinrex_core
* its clear (en low) is por_n: the macro's en qualified by the power-on clear (hinrex_ctl)
xseq bias_en bias_ok clk_g cm_ok dac_en por_n lo_en lo_ok pre ready_q vdd vss seq
.ends hinrex_gl
