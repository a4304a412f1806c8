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
source $ROOT/benches/lib/zin.ctl
if settled > 0.5
  echo "gain_db = $&gain_db"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
