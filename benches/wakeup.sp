Hinrex wakeup bench: enable to settled gain
.param pdbm = -35
.param qper = 2.5n
.param lorun = 1
.param tlos = 0
.param lohigh = 1
.param tone2 = 0
.param ten = 20n
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc
.include $ROOT/benches/lib/macro.inc
.model seq_rtl d_cosim(simulation="$ROOT/build/seq/seq_cosim.so" delay=10p)
ven en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})
.csparam ten = {ten}
.csparam tstop = {1.5u + tlos}
.csparam tpost = 0.4u
.csparam vhalf = {vdd / 2}
.csparam vemf = {vemf}

.control
set num_threads=1
save v(xdut.xcore.mip) v(xdut.xcore.min) v(xdut.xcore.mqp) v(xdut.xcore.mqn) v(xdut.xcore.vcm) v(ready)
save v(en) v(xdut.bias_en) v(xdut.lo_en) v(xdut.pre) v(xdut.dac_en)
* the run ends 0.4 us after ready rises, or at tstop: the settled check needs 0.4 us after the gain
stop when v(ready) > $&vhalf
tran 0.1n $&tstop 0 40p
let tend = tstop
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-12
  let tend = tlast + tpost
  delete all
  if tend < tstop
    stop when time > $&tend
  else
    let tend = tstop
  end
  resume
end
let di = v(xdut.xcore.mip) - v(xdut.xcore.min)
let dq = v(xdut.xcore.mqp) - v(xdut.xcore.mqn)
let cmm = (v(xdut.xcore.mip) + v(xdut.xcore.min) + v(xdut.xcore.mqp) + v(xdut.xcore.mqn)) / 4
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat di dq v(ready) cmm v(xdut.xcore.vcm)
* the sequencer's steps, for the datasheet's wake-up curve (doc/curves.py)
wrdata wakeup_seq.dat v(en) v(xdut.bias_en) v(xdut.lo_en) v(xdut.pre) v(xdut.dac_en) v(ready)
echo "ten_s = $&ten"
echo "tstop_s = $&tend"
echo "vemf_v = $&vemf"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
