Hinrex power bench: supply power, loops running
.param pdbm = -35
.param qper = 2.5n
.param dacon = 1
.param lorun = 1
.param tlos = 1n
.param lohigh = 0
.param tone2 = 0
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc
.include $ROOT/benches/lib/core_run.inc
* The sequencer in the kit's standard-cell transistors (the flow's routed netlist), on the macro's supply,
* clocked by the macro's gated CLK40 with the core's flags; its outputs drive 20 fF each (the flow's
* load) while bench sources hold the core's controls (settled start). Its own enable releases at 5 ns,
* so it starts from reset and counts through its states in the window, as a running sequencer does
* (in the macro its enable is the power-on clear's output, released here: the core's POR cell, with
* en high and VDD up, draws its static current in this run).
.include $ROOT/build/flow/seq_gates.spice
vseqen seqen 0 pwl(0 0 5n 0 5.05n {vdd})
xseq sq_bias_en bias_ok clk_g cm_ok sq_dac_en seqen sq_lo_en lo_ok sq_pre sq_ready vdd 0 seq
csq1 sq_bias_en 0 20f
csq2 sq_lo_en 0 20f
csq3 sq_pre 0 20f
csq4 sq_dac_en 0 20f
csq5 sq_ready 0 20f
.csparam vdd = {vdd}

.control
set num_threads=1
save i(vdd) v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
* window 53-103 ns: two CLK40 periods from a rising edge, 120 LO and 20 quantizer periods
tran 10p 103n 53n 25p
linearize
source $ROOT/benches/lib/settled.ctl
let p_mw = -mean(i(vdd)) * vdd * 1e3
* no figure unless node M is settled at V_CM
if settled > 0.5
  echo "p_mw = $&p_mw"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
