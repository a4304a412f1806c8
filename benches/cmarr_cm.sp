* cmarr_cm: node-M capacitance of the C_M array cell, I against Q

.csparam fbb = 5e6

* each pair driven differentially in turn (+-0.5 V ac), the other pair at AC ground
vmip mip 0 dc 0 ac 0
vmin min 0 dc 0 ac 0
vmqp mqp 0 dc 0 ac 0
vmqn mqn 0 dc 0 ac 0
xdut mip mqp min mqn 0 cmarr

.control
set num_threads=1
* I pair: differential capacitance, I(mip) / (w * 1 V)
alter vmip acmag = 0.5
alter vmin acmag = 0.5
alter vmin acphase = 180
ac lin 1 $&fbb $&fbb
let a = abs(imag(i(vmip))) / (2 * pi * fbb)
set ci = "$&a"
* Q pair
alter vmip acmag = 0
alter vmin acmag = 0
alter vmqp acmag = 0.5
alter vmqn acmag = 0.5
alter vmqn acphase = 180
ac lin 1 $&fbb $&fbb
let cq = abs(imag(i(vmqp))) / (2 * pi * fbb)
let cdi = 1e12 * $ci
let cdq = 1e12 * cq
let iq = 200 * abs($ci - cq) / ($ci + cq)
echo "cdm_i_pf = $&cdi"
echo "cdm_q_pf = $&cdq"
echo "cm_iq_pct = $&iq"
* each phase alone: its total capacitance, every other node-M net at AC ground
alter vmqp acmag = 0
alter vmqn acmag = 0
alter vmqn acphase = 0
alter vmin acphase = 0
set cmin = 1
set cmax = 0
foreach v vmip vmqp vmin vmqn
  alter $v acmag = 1
  ac lin 1 $&fbb $&fbb
  let c = abs(imag(i($v))) / (2 * pi * fbb)
  let lo = min(c, $cmin)
  let hi = max(c, $cmax)
  set cmin = "$&lo"
  set cmax = "$&hi"
  alter $v acmag = 0
end
let a = 1e12 * $cmin
let b = 1e12 * $cmax
echo "cm_min_pf = $&a"
echo "cm_max_pf = $&b"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
