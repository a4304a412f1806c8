Hinrex wakeup bench: enable to settled gain, with the sequencer acting
* Specification, How each figure is measured: wakeup, ready_late. flo = 0.9 GHz; the LO, the 40 MHz
* reference and a -35 dBm tone at flo + 5 MHz run from t = 0; the macro starts in power-down (operating
* point with en low: node M, integrator 2 and outputs at VSS) and en rises at 20 ns. The whole macro
* acts: bias start-up, the sequencer (RTL through d_cosim), precharge, cm_ok, release, settling count.
* The deck writes node M's differential voltages and ready to wakeup.dat; benches/wakeup_post.py
* takes the 5 MHz envelope (one-period sliding DFT, referred to the window's centre), finds the time
* it enters and stays within 1 dB of its final value (the last 200 ns of the run), and prints t_us
* (from en rising) and ready_margin_us (ready rising minus that time). tlos > 0 starts the LO after
* en (second review, case 2): the run is 1.5 us + tlos long.
.param pdbm = -35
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
.csparam vemf = {vemf}

.control
set num_threads=1
save v(xdut.xcore.mip) v(xdut.xcore.min) v(xdut.xcore.mqp) v(xdut.xcore.mqn) v(ready)
tran 0.1n $&tstop 0 20p
linearize
let di = v(xdut.xcore.mip) - v(xdut.xcore.min)
let dq = v(xdut.xcore.mqp) - v(xdut.xcore.mqn)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat di dq v(ready)
echo "ten_s = $&ten"
echo "tstop_s = $&tstop"
echo "vemf_v = $&vemf"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
