Hinrex pdown bench: power-down current and levels
.param pdbm = -35
* quantizer idle (one edge): with the outputs at VSS its code is static, and the DAC code is gated by en
.param qper = 1
.param tone2 = 0
.param flo = 2.4e9
.param lorun = 0
.param tlos = 0
.param lohigh = 1
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc
.include $ROOT/benches/lib/macro.inc
.model seq_rtl d_cosim(simulation="$ROOT/build/seq/seq_cosim.so" delay=10p)
ven en 0 0
* Liberty bound of the sequencer's leakage at 1.35 V, 125 C (above ff_hot): 0.1 uA (docs: design)
.csparam i_logic_ua = 0.1

.control
set num_threads=1
let i_worst = 0
let dev_worst = 0
foreach held 1 0
  alterparam lohigh = $held
  reset
  save i(vdd) v(xdut.xcore.mip) v(xdut.xcore.min) v(xdut.xcore.mqp) v(xdut.xcore.mqn) v(outip) v(outin) v(outqp) v(outqn)
  tran 50p 1.2u 1.0u 1n
  linearize
  let i_ua = -mean(i(vdd)) * 1e6
  let dev = 0
  foreach n xdut.xcore.mip xdut.xcore.min xdut.xcore.mqp xdut.xcore.mqn outip outin outqp outqn
    let d = vecmax(abs(v($n))) * 1e3
    if d > dev
      let dev = d
    end
  end
  echo "lo_held_$held: i_analog_ua = $&i_ua dev_mv = $&dev"
  if i_ua > i_worst
    let i_worst = i_ua
  end
  if dev > dev_worst
    let dev_worst = dev
  end
end
let i_ua = i_worst + i_logic_ua
echo "i_ua = $&i_ua"
echo "bb_dev_mv = $&dev_worst"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
