* Input impedance of the LNTA at f1 = flo + 5 MHz from a switching run (benches/tb_lnta_zin.sp):
* phasors of v(rfin), i(vim) (the current into the port) and v(xdut.rf) over the linearized window,
* the macro's admittance, A, and the split by the linear model with the static copy's figures.
* Needs: vector flo; variables rf_s (R_f, ohm), gm1_s (mS), c0_s (fF) and g0_s (mS) of the copy;
* vector settled (benches/lib/settled.ctl). Prints r_f_ohm, gm1_ms, c_0_ff always, the rest only
* when settled.
.control
let t = time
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
.endc
