Hinrex seq gates: power-down leakage and 40 MHz power of the routed netlist
* The flow's netlist on the kit's standard-cell views (make build/flow/seq_gates.spice).
.include $ROOT/build/flow/seq_gates.spice
vdd vdd 0 {vdd}
* power-down to 303 ns (en low, CLK40 stopped by the macro's gate, flags low); then en high, CLK40
* running and every flag high: READY after 2 + 1 + 1 + 3 + 10 edges (about 0.45 us)
ven en 0 pwl(0 0 303n 0 303.1n {vdd})
vclk clk 0 pulse(0 {vdd} 312.5n 100p 100p 12.4n 25n)
vbok bias_ok 0 pwl(0 0 303n 0 303.1n {vdd})
vcok cm_ok 0 pwl(0 0 303n 0 303.1n {vdd})
vlok lo_ok 0 pwl(0 0 303n 0 303.1n {vdd})
xdut bias_en bias_ok clk cm_ok dac_en en lo_en lo_ok pre ready vdd 0 seq
* 20 fF on each output: the SDC's load (a level shifter's gate and 100 um of wire)
cl1 bias_en 0 20f
cl2 lo_en 0 20f
cl3 pre 0 20f
cl4 dac_en 0 20f
cl5 ready 0 20f
.control
set num_threads=1
option method=gear
save i(vdd) v(vdd) v(ready)
tran 0.1n 1u 0 1n
* leakage: the last 100 ns of power-down
meas tran ipd avg i(vdd) from=200n to=300n
* READY, idle: four CLK40 periods from a rising edge
meas tran iidle avg i(vdd) from=887.5n to=987.5n
meas tran vready find v(ready) at=880n
meas tran tready when v(ready)=0.5 rise=1
let i_pd_na = -ipd * 1e9
let p_idle_uw = -iidle * v(vdd)[0] * 1e6
let t_ready_ns = (tready - 303n) * 1e9
echo "i_pd_na = $&i_pd_na"
echo "p_idle_uw = $&p_idle_uw"
echo "t_ready_ns = $&t_ready_ns"
echo "ready_v = $&vready"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
