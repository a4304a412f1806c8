* tb_por_mc: release level over mismatch, 16 instances of cells/por.spice on one 10 us ramp (en = vdd)
* Run with --samples N: every instance draws its own mismatch, so a sample gives 16 release levels;
* prints their mean, standard deviation, least and greatest. 12 us of transient.
v1 v1 0 pwl(0 0 10u {vdd})
x1 v1 p1 v1 0 por
c1 p1 0 10f
x2 v1 p2 v1 0 por
c2 p2 0 10f
x3 v1 p3 v1 0 por
c3 p3 0 10f
x4 v1 p4 v1 0 por
c4 p4 0 10f
x5 v1 p5 v1 0 por
c5 p5 0 10f
x6 v1 p6 v1 0 por
c6 p6 0 10f
x7 v1 p7 v1 0 por
c7 p7 0 10f
x8 v1 p8 v1 0 por
c8 p8 0 10f
x9 v1 p9 v1 0 por
c9 p9 0 10f
x10 v1 p10 v1 0 por
c10 p10 0 10f
x11 v1 p11 v1 0 por
c11 p11 0 10f
x12 v1 p12 v1 0 por
c12 p12 0 10f
x13 v1 p13 v1 0 por
c13 p13 0 10f
x14 v1 p14 v1 0 por
c14 p14 0 10f
x15 v1 p15 v1 0 por
c15 p15 0 10f
x16 v1 p16 v1 0 por
c16 p16 0 10f
.control
set num_threads=1
option method=gear reltol=1e-5 rshunt=1e12
save v(v1) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15) v(p16)
tran 10n 12u 0 20n
let vfin = v(v1)[length(v(v1)) - 1]
let f1 = 0.2 / vfin * 10u
let vr = vector(16)
let k = 0
let t1 = -1
let h = v(p1) - 0.5 * v(v1)
meas tran t1 when h=0 rise=1 from=$&f1
let vr[0] = vfin * t1 / 10u
let t2 = -1
let h = v(p2) - 0.5 * v(v1)
meas tran t2 when h=0 rise=1 from=$&f1
let vr[1] = vfin * t2 / 10u
let t3 = -1
let h = v(p3) - 0.5 * v(v1)
meas tran t3 when h=0 rise=1 from=$&f1
let vr[2] = vfin * t3 / 10u
let t4 = -1
let h = v(p4) - 0.5 * v(v1)
meas tran t4 when h=0 rise=1 from=$&f1
let vr[3] = vfin * t4 / 10u
let t5 = -1
let h = v(p5) - 0.5 * v(v1)
meas tran t5 when h=0 rise=1 from=$&f1
let vr[4] = vfin * t5 / 10u
let t6 = -1
let h = v(p6) - 0.5 * v(v1)
meas tran t6 when h=0 rise=1 from=$&f1
let vr[5] = vfin * t6 / 10u
let t7 = -1
let h = v(p7) - 0.5 * v(v1)
meas tran t7 when h=0 rise=1 from=$&f1
let vr[6] = vfin * t7 / 10u
let t8 = -1
let h = v(p8) - 0.5 * v(v1)
meas tran t8 when h=0 rise=1 from=$&f1
let vr[7] = vfin * t8 / 10u
let t9 = -1
let h = v(p9) - 0.5 * v(v1)
meas tran t9 when h=0 rise=1 from=$&f1
let vr[8] = vfin * t9 / 10u
let t10 = -1
let h = v(p10) - 0.5 * v(v1)
meas tran t10 when h=0 rise=1 from=$&f1
let vr[9] = vfin * t10 / 10u
let t11 = -1
let h = v(p11) - 0.5 * v(v1)
meas tran t11 when h=0 rise=1 from=$&f1
let vr[10] = vfin * t11 / 10u
let t12 = -1
let h = v(p12) - 0.5 * v(v1)
meas tran t12 when h=0 rise=1 from=$&f1
let vr[11] = vfin * t12 / 10u
let t13 = -1
let h = v(p13) - 0.5 * v(v1)
meas tran t13 when h=0 rise=1 from=$&f1
let vr[12] = vfin * t13 / 10u
let t14 = -1
let h = v(p14) - 0.5 * v(v1)
meas tran t14 when h=0 rise=1 from=$&f1
let vr[13] = vfin * t14 / 10u
let t15 = -1
let h = v(p15) - 0.5 * v(v1)
meas tran t15 when h=0 rise=1 from=$&f1
let vr[14] = vfin * t15 / 10u
let t16 = -1
let h = v(p16) - 0.5 * v(v1)
meas tran t16 when h=0 rise=1 from=$&f1
let vr[15] = vfin * t16 / 10u
let v_rel_mean_v = mean(vr)
let dv = vr - v_rel_mean_v
let v_rel_sigma_mv = 1e3 * sqrt(mean(dv * dv) * 16 / 15)
let v_rel_min_v = vecmin(vr)
let v_rel_max_v = vecmax(vr)
echo "v_rel_mean_v = $&v_rel_mean_v"
echo "v_rel_sigma_mv = $&v_rel_sigma_mv"
echo "v_rel_min_v = $&v_rel_min_v"
echo "v_rel_max_v = $&v_rel_max_v"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
