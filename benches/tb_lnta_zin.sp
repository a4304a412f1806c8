Hinrex LNTA input impedance with its real load: Z_in = R + jX at rfin, its split, gm1 and R_f
* The whole core switching as the rx bench runs it (same tones, settled start and 200 ns window), so
* its s11_db is the rx bench's own figure; the LNTA's load is the running mixer, node M and the loop.
* At f1 = flo + 5 MHz it prints the port's impedance Z_in = R + jX (with the bench's 200 fF pad), the
* macro's input admittance Y_mac = G + jB without the pad, A = v(rf)/v(rfin), and the split of Y_mac
* by the linear model
*   Y_mac = (1 - A) (G_f + j w C_f) + Y_g
* G_f the feedback resistor (compared with 1/R_f, R_f from a copy of the rppd device at the corner),
* C_f the capacitance from rfin to rf (MN's C_gd, wiring), Y_g the rest to ground (gates through the
* coupling capacitors, their bottom plates, wiring). A copy of the LNTA with its own bias cell, an ideal
* V_CM and rfout at AC ground (A = 0) gives Y_copy = G_f + j w C_f + Y_g, so
* G_f + j w C_f = (Y_copy - Y_mac) / A, and gm1 = |i_out / v_in| + 1/R_f at 100 MHz. The copy is static.
* G is printed term by term: (1 - Re A)/R_f, w C_f Im A (the Miller capacitance with a rotated A is a
* conductance), the rest. Levers, each alone, from the same model (s11_db_est_*: estimates; the kept
* lever is confirmed on the rx bench): C_f removed, 100 fF less to ground, gm1 x 1.1 (A scaled by
* (1.1 gm1 - G_f)/(gm1 - G_f)).
.param pdbm = -35
.param qper = 2.5n
.param dacon = 1
.param lorun = 1
.param tlos = 1n
.param lohigh = 0
.param tone2 = 1
.param tmx = 25p
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc

.include $ROOT/benches/lib/core_run.inc
.csparam flo = {flo}
.csparam vemf = {vemf}
.csparam tmx = {tmx}

* ---- copy of the LNTA for gm1 and C_0: own bias cell, ideal V_CM, rfout to AC ground through 1 F
vdd2 vdd2 0 {vdd}
ven2 en2 0 {vdd}
vpre2 pre2 0 0
vcm2 vcm2 0 {vdd / 4}
xb2 en2 vbn2 vb2 vbp2 vref2 bok2 vdd2 0 bias
vs2 s2a 0 dc 0 ac 1
cb2 s2a rfin2 1
xl2 rfin2 rfout2 rfout2 vbn2 vcm2 en2 pre2 vdd2 0 lnta
csh rfout2 sh 1
vsh sh 0 0
* ---- R_f at the corner: a copy of the feedback resistor with 1 uA through it
xrft rt 0 0 rppd w=2u l=2.5u
irt 0 rt dc 1u

.control
set num_threads=1
* ---- the copy: gm1 (100 MHz, rfout at AC ground) and C_0 (at f1), at the operating point
op
let rfo = v(rt) / 1u
set rf_s = $&rfo
ac lin 1 100e6 100e6
let g1 = 1e3 * (mag(i(vsh)) / mag(v(rfin2)) + 1 / $rf_s)
set gm1_s = $&g1
let f1 = flo + 5e6
set f1_s = $&f1
ac lin 1 $f1_s $f1_s
let y2 = -i(vs2) / v(rfin2)
let c0 = 1e15 * imag(y2) / (2 * pi * $f1_s)
let g0 = 1e3 * real(y2)
set c0_s = $&c0
set g0_s = $&g0
* ---- the switching core
save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(rfin) i(vim) v(xdut.rf) v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
tran 2.5p 260n 60n $&tmx
linearize
source $ROOT/benches/lib/settled.ctl
let t = time
let di = v(xdut.mip) - v(xdut.min)
let dq = v(xdut.mqp) - v(xdut.mqn)
let w5 = 2 * pi * 5e6
let ai5 = 2 * sqrt(mean(di * cos(w5 * t)) ^ 2 + mean(di * sin(w5 * t)) ^ 2)
let aq5 = 2 * sqrt(mean(dq * cos(w5 * t)) ^ 2 + mean(dq * sin(w5 * t)) ^ 2)
let gain_db = 20 * log10(ai5 / vemf)
if aq5 < ai5
  let gain_db = 20 * log10(aq5 / vemf)
end
* phasors at f1 = flo + 5 MHz: V = 2 (mean(v cos) - j mean(v sin))
let w = 2 * pi * (flo + 5e6)
let va = mean(v(rfin) * cos(w * t))
let vb = -mean(v(rfin) * sin(w * t))
let ia = mean(i(vim) * cos(w * t))
let ib = -mean(i(vim) * sin(w * t))
let pa = mean(v(xdut.rf) * cos(w * t))
let pb = -mean(v(xdut.rf) * sin(w * t))
* the port: Z = V / I, Y = I / V (the current into rfin through the pad and the macro)
let zd = ia ^ 2 + ib ^ 2
let rin_ohm = (va * ia + vb * ib) / zd
let xin_ohm = (vb * ia - va * ib) / zd
let yd = va ^ 2 + vb ^ 2
let yr = (ia * va + ib * vb) / yd
let yi = (ib * va - ia * vb) / yd
let s11_db = 10 * log10(((1 - 50 * yr) ^ 2 + (50 * yi) ^ 2) / ((1 + 50 * yr) ^ 2 + (50 * yi) ^ 2))
* the macro alone: the pad (200 fF, benches/lib/env.inc) taken off
let ymi = yi - w * 200e-15
let g_mac_ms = 1e3 * yr
let c_mac_ff = 1e15 * ymi / w
let r_mac_ohm = 1 / yr
* A = v(rf) / v(rfin)
let a_re = (pa * va + pb * vb) / yd
let a_im = (pb * va - pa * vb) / yd
* split, from the linear model Y_mac = (1 - A)(G_f + j w C_f) + Y_g and the copy (A = 0):
* Y_copy = G_f + j w C_f + Y_g, so G_f + j w C_f = (Y_copy - Y_mac) / A (G_f to compare with 1/R_f)
let r_f_ohm = $rf_s
let gm1_ms = $gm1_s
let c_0_ff = $c0_s
let y2r = $g0_s * 1e-3
let y2i = w * $c0_s * 1e-15
let nr = y2r - yr
let ni = y2i - ymi
let ad = a_re ^ 2 + a_im ^ 2
let gfr = (nr * a_re + ni * a_im) / ad
let gfi = (ni * a_re - nr * a_im) / ad
let g_f_ms = 1e3 * gfr
let c_f_ff = 1e15 * gfi / w
let c_g_ff = c_0_ff - c_f_ff
* the real part of Y_mac term by term: R_f path (1 - Re A)/R_f, feedback capacitance w C_f Im A, the rest
let g_rf_ms = 1e3 * (1 - a_re) / r_f_ohm
let g_cf_ms = 1e3 * gfi * a_im
let g_rest_ms = g_mac_ms - g_rf_ms - g_cf_ms
* levers, each alone, from the same linear model (estimates; the kept lever is confirmed on the rx bench):
* the feedback capacitance removed, 100 fF less to ground, gm1 x 1.1 (A x (1.1 gm1 - G_f)/(gm1 - G_f))
let yx = ymi + w * 200e-15 - gfi * (1 - a_re)
let gx = yr - gfi * a_im
let s11_db_est_no_cf = 10 * log10(((1 - 50 * gx) ^ 2 + (50 * yx) ^ 2) / ((1 + 50 * gx) ^ 2 + (50 * yx) ^ 2))
let yx = yi - w * 100e-15
let s11_db_est_cg_less_100f = 10 * log10(((1 - 50 * yr) ^ 2 + (50 * yx) ^ 2) / ((1 + 50 * yr) ^ 2 + (50 * yx) ^ 2))
let k = (1.1 * gm1_ms - 1e3 / r_f_ohm) / (gm1_ms - 1e3 / r_f_ohm)
let gx = yr - (k - 1) * (a_re * gfr - a_im * gfi)
let yx = yi - (k - 1) * (a_re * gfi + a_im * gfr)
let s11_db_est_gm1_x1p1 = 10 * log10(((1 - 50 * gx) ^ 2 + (50 * yx) ^ 2) / ((1 + 50 * gx) ^ 2 + (50 * yx) ^ 2))
echo "r_f_ohm = $&r_f_ohm"
echo "gm1_ms = $&gm1_ms"
echo "c_0_ff = $&c_0_ff"
* no figure of the switching run unless node M is settled at V_CM
if settled > 0.5
  echo "gain_db = $&gain_db"
  echo "s11_db = $&s11_db"
  echo "rin_ohm = $&rin_ohm"
  echo "xin_ohm = $&xin_ohm"
  echo "g_mac_ms = $&g_mac_ms"
  echo "r_mac_ohm = $&r_mac_ohm"
  echo "c_mac_ff = $&c_mac_ff"
  echo "a_re = $&a_re"
  echo "a_im = $&a_im"
  echo "g_f_ms = $&g_f_ms"
  echo "c_f_ff = $&c_f_ff"
  echo "c_g_ff = $&c_g_ff"
  echo "g_rf_ms = $&g_rf_ms"
  echo "g_cf_ms = $&g_cf_ms"
  echo "g_rest_ms = $&g_rest_ms"
  echo "s11_db_est_no_cf = $&s11_db_est_no_cf"
  echo "s11_db_est_cg_less_100f = $&s11_db_est_cg_less_100f"
  echo "s11_db_est_gm1_x1p1 = $&s11_db_est_gm1_x1p1"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
