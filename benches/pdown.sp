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
* the Sparse 1.3 matrix solver in place of KLU (env.inc): with the READY gate in, KLU's time steps
* were rejected from the first time point (at ff_hot and ss_cold). Its relative pivot threshold at
* 1e-9 in place of 1e-3: at ss_cold the default re-pivoted to 7x the fill-in and 6x the time, with
* the same figures to 5 digits (doc/failures.md 63)
.options sparse pivrel=1e-9
* the macro with its sequencer in the kit's standard-cell transistors (the flow's routed netlist):
* the logic's leakage is part of the measured supply current
.include $ROOT/build/flow/seq_gates.spice
xdut rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn ready vdd 0 hinrex_gl
ven en 0 0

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
  echo "lo_held_$held: i_macro_ua = $&i_ua dev_mv = $&dev"
  if i_ua > i_worst
    let i_worst = i_ua
  end
  if dev > dev_worst
    let dev_worst = dev
  end
end
let i_ua = i_worst
echo "i_ua = $&i_ua"
echo "bb_dev_mv = $&dev_worst"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
