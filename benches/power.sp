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
* Liberty estimate of the sequencer at tt, 1.2 V, 40 MHz in READY (docs: design, logic power):
.csparam p_logic_mw = 0.02
.csparam vdd = {vdd}

.control
set num_threads=1
save i(vdd) v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
tran 10p 100n 60n 25p
linearize
source $ROOT/benches/lib/settled.ctl
let p_analog_mw = -mean(i(vdd)) * vdd * 1e3
let p_mw = p_analog_mw + p_logic_mw
echo "p_analog_mw = $&p_analog_mw"
echo "p_logic_mw = $&p_logic_mw"
* no figure unless node M is settled at V_CM
if settled > 0.5
  echo "p_mw = $&p_mw"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
