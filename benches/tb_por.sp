* tb_por: power-on clear (cells/por.spice) at one corner, every case in one transient of 112 us
* Supplies ramp from 0 V at t = 0 to the corner's vdd and stay there; each case has its own source,
* so that its current is its own. por_n carries 10 fF (an AND2 input and its wire).
*   x1  10 us ramp, en = vdd (en tied to the ramp)      -> v_rel_v, early_v, early_frac; arm_v,
*                                                          d_trip_v, i_trip_ua, i_peak_ua
*   x2 100 us ramp, en = vdd                            -> v_rel_slow_v
*   x3   1 us ramp, en = vdd                            -> v_rel_fast_v
*   x4  10 us ramp, en held at 1.2 V from t = 0         -> v_rel_hold_v
*   x5  vdd steady, en rising at 5 us (100 ps edge)     -> t_rel_ns; en high, steady: i_on_ua
*   x6  vdd steady, en low                              -> i_off_na
*   x7  10 us ramp up, held to 30 us, 10 us ramp down   -> v_fall_v (the release level falling)
*   x8  vdd steady at 0.65 V, en rising at 5 us         -> glitch_v (no release below V_rel)
* V_rel is VDD where por_n first rises through VDD/2 once VDD > 0.2 V; early_v is the largest por_n
* while VDD < V_rel - 50 mV over the four ramps (x1 to x4), early_frac the largest por_n / VDD there
* with VDD above 0.1 V.
.param ven_hold = 1.2
.param vlow = 0.65
v1 v1 0 pwl(0 0 10u {vdd})
v2 v2 0 pwl(0 0 100u {vdd})
v3 v3 0 pwl(0 0 1u {vdd})
v4 v4 0 pwl(0 0 10u {vdd})
v5 v5 0 {vdd}
v6 v6 0 {vdd}
v7 v7 0 pwl(0 0 10u {vdd} 30u {vdd} 40u 0)
v8 v8 0 {vlow}
ve4 e4 0 {ven_hold}
ve5 e5 0 pwl(0 0 5u 0 5.0001u {vdd})
ve8 e8 0 pwl(0 0 5u 0 5.0001u {vlow})
x1 v1 p1 v1 0 por
x2 v2 p2 v2 0 por
x3 v3 p3 v3 0 por
x4 e4 p4 v4 0 por
x5 e5 p5 v5 0 por
x6 0 p6 v6 0 por
x7 v7 p7 v7 0 por
x8 e8 p8 v8 0 por
c1 p1 0 10f
c2 p2 0 10f
c3 p3 0 10f
c4 p4 0 10f
c5 p5 0 10f
c6 p6 0 10f
c7 p7 0 10f
c8 p8 0 10f
.control
set num_threads=1
option method=gear reltol=1e-5 rshunt=1e12
save v(v5) v(v1) v(v2) v(v3) v(v4) v(v7) v(p1) v(p2) v(p3) v(p4) v(p5) v(p7) v(p8) i(v1) i(v5) i(v6)
save v(x1.c) v(x1.d) @n.x1.xmp.nsg13_lv_pmos[ids]
tran 10n 112u 0 20n
* every measure starts from a sentinel: a failed measure leaves it (kit notes)
let vfin = v(v5)[0]
* release levels: por_n - VDD/2 rising through zero after VDD passes 0.2 V
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let h1 = v(p1) - 0.5 * v(v1)
let h2 = v(p2) - 0.5 * v(v2)
let h3 = v(p3) - 0.5 * v(v3)
let h4 = v(p4) - 0.5 * v(v4)
let f1 = 0.2 / vfin * 10u
let f2 = 0.2 / vfin * 100u
let f3 = 0.2 / vfin * 1u
meas tran t1 when h1=0 rise=1 from=$&f1
meas tran t2 when h2=0 rise=1 from=$&f2
meas tran t3 when h3=0 rise=1 from=$&f3
meas tran t4 when h4=0 rise=1 from=$&f1
let v_rel_v = (t1 gt 0) * vfin * t1 / 10u
let v_rel_slow_v = (t2 gt 0) * vfin * t2 / 100u
let v_rel_fast_v = (t3 gt 0) * vfin * t3 / 1u
let v_rel_hold_v = (t4 gt 0) * vfin * t4 / 10u
* early pulse: largest por_n (and por_n / VDD, VDD > 0.1 V) while VDD < V_rel - 50 mV
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let q1 = v(p1) / (v(v1) + 1e-9)
let q2 = v(p2) / (v(v2) + 1e-9)
let q3 = v(p3) / (v(v3) + 1e-9)
let q4 = v(p4) / (v(v4) + 1e-9)
let g1 = 0.1 / vfin * 10u
let g2 = 0.1 / vfin * 100u
let g3 = 0.1 / vfin * 1u
let u1 = (v_rel_v - 0.05) / vfin * 10u
let u2 = (v_rel_slow_v - 0.05) / vfin * 100u
let u3 = (v_rel_fast_v - 0.05) / vfin * 1u
let u4 = (v_rel_hold_v - 0.05) / vfin * 10u
if t1 gt 0
  meas tran e1 max v(p1) from=0 to=$&u1
  meas tran r1 max q1 from=$&g1 to=$&u1
end
if t2 gt 0
  meas tran e2 max v(p2) from=0 to=$&u2
  meas tran r2 max q2 from=$&g2 to=$&u2
end
if t3 gt 0
  meas tran e3 max v(p3) from=0 to=$&u3
  meas tran r3 max q3 from=$&g3 to=$&u3
end
if t4 gt 0
  meas tran e4 max v(p4) from=0 to=$&u4
  meas tran r4 max q4 from=$&g1 to=$&u4
end
* max(a, b) = (a + b + |a - b|) / 2
let ea = (e1 + e2 + abs(e1 - e2)) / 2
let eb = (e3 + e4 + abs(e3 - e4)) / 2
let early_v = (ea + eb + abs(ea - eb)) / 2
let ra = (r1 + r2 + abs(r1 - r2)) / 2
let rb = (r3 + r4 + abs(r3 - r4)) / 2
let early_frac = (ra + rb + abs(ra - rb)) / 2
* en rising at 5 us, VDD steady: delay to por_n at VDD/2
let t5 = -1
let vhalf = vfin / 2
meas tran t5 when v(p5)=$&vhalf rise=1 from=5u
let t_rel_ns = (t5 gt 0) * (t5 - 5u) * 1e9
* falling release level (x7: VDD falls from 30 us to 40 us)
* (VDD falls monotonically after 30 us: the highest VDD with por_n below VDD/2 is where it first
* fell; 0 if por_n never fell below VDD/2)
let h7 = v(p7) - 0.5 * v(v7)
let f7 = v(v7) * (time gt 30u) * (h7 lt 0)
meas tran vf7 max f7 from=30u to=40u
let v_fall_v = vf7
* no release with en rising at VDD = vlow (below every release level)
let gl = -1
meas tran gl max v(p8) from=5u to=112u
let glitch_v = gl
* static currents, en high (x5) and en low (x6), over the last 10 us
meas tran ion avg i(v5) from=102u to=112u
meas tran ioff avg i(v6) from=102u to=112u
let i_on_ua = -ion * 1e6
let i_off_na = -ioff * 1e9
* operating points on the 10 us ramp (x1): the arm level (c through VDD/2), and d and MP's current
* 10 mV of VDD before the release; the largest supply current of the cell before the release
let hc = v(x1.c) - 0.5 * v(v1)
let tc = -1
meas tran tc when hc=0 rise=1 from=$&f1
let arm_v = (tc gt 0) * vfin * tc / 10u
let tb = -1
let ob = -1
let ib = -1
let ipk = -1
let tq = t1 - 0.01 / vfin * 10u
let imp = abs(@n.x1.xmp.nsg13_lv_pmos[ids])
if t1 gt 0
  meas tran ob find v(x1.d) at=$&tq
  meas tran ib find imp at=$&tq
  meas tran ipk min i(v1) from=0 to=$&t1
end
let d_trip_v = ob
let i_trip_ua = ib * 1e6
let i_peak_ua = -ipk * 1e6
echo "arm_v = $&arm_v"
echo "d_trip_v = $&d_trip_v"
echo "i_trip_ua = $&i_trip_ua"
echo "i_peak_ua = $&i_peak_ua"
echo "v_rel_v = $&v_rel_v"
echo "v_rel_slow_v = $&v_rel_slow_v"
echo "v_rel_fast_v = $&v_rel_fast_v"
echo "v_rel_hold_v = $&v_rel_hold_v"
echo "v_fall_v = $&v_fall_v"
echo "early_v = $&early_v"
echo "early_frac = $&early_frac"
echo "t_rel_ns = $&t_rel_ns"
echo "glitch_v = $&glitch_v"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
