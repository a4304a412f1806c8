Hinrex power bench: supply power with the loops running, LO 2.4 GHz, typical corner
* Specification, How each figure is measured: power. Mean current of the macro's VDD source times
* VDD over 100 ns from 100 ns on (240 LO cycles at 2.4 GHz, 40 quantizer cycles), loops closed with
* the -35 dBm tone at flo + 5 MHz, settled start as the rx bench. Bench loads, quantizers and the
* sequencer's RTL draw nothing from this source; the sequencer's logic power is added from its
* Liberty figure (p_logic_mw below; the logic runs as RTL, docs: design, logic power).
* Prints p_mw (total), p_analog_mw (transistors simulated), p_logic_mw (Liberty).
.param pdbm = -35
.param dacon = 1
.param lorun = 1
.param tlos = 0
.param lohigh = 1
.param tone2 = 0
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc
.include $ROOT/benches/lib/core_run.inc
* Liberty estimate of the sequencer at tt, 1.2 V, 40 MHz in READY (docs: design, logic power):
.csparam p_logic_mw = 0.02
.csparam vdd = {vdd}

.control
set num_threads=1
save i(vdd)
tran 10p 200n 100n 10p
linearize
let p_analog_mw = -mean(i(vdd)) * vdd * 1e3
let p_mw = p_analog_mw + p_logic_mw
echo "p_analog_mw = $&p_analog_mw"
echo "p_logic_mw = $&p_logic_mw"
echo "p_mw = $&p_mw"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
