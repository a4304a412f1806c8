* mixer_ron: switch on-resistance of the mixer switch cell, each phase

.param v_cm=0.3
.param onip=0 onqp=0 onin=0 onqn=0

* 1 mV across each switch in turn, gate at vdd, node M at V_CM
vrf rf 0 {v_cm+1m}
vmip mip 0 {v_cm}
vmqp mqp 0 {v_cm}
vmin min 0 {v_cm}
vmqn mqn 0 {v_cm}
vgip gip 0 {vdd*onip}
vgqp gqp 0 {vdd*onqp}
vgin gin 0 {vdd*onin}
vgqn gqn 0 {vdd*onqn}
vpd pd 0 0
xdut rf gip gqp gin gqn mip mqp min mqn pd 0 mixsw

.control
set num_threads=1
let rmax = 0
alterparam onip=1
reset
op
let r = 1m / abs(i(vmip))
if r > rmax
  let rmax = r
end
alterparam onip=0
alterparam onqp=1
reset
op
let r = 1m / abs(i(vmqp))
if r > rmax
  let rmax = r
end
alterparam onqp=0
alterparam onin=1
reset
op
let r = 1m / abs(i(vmin))
if r > rmax
  let rmax = r
end
alterparam onin=0
alterparam onqn=1
reset
op
let r = 1m / abs(i(vmqn))
if r > rmax
  let rmax = r
end
echo "ron_ohm = $&rmax"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
