Hinrex noise bench, frozen equivalent: DSB noise figure (run by benches/noise.py)
* Stage 1: the baseband side's node-M admittance at 5 MHz, for the switching run's linear stand-in.
* Stage 2: the RF termination fitted to the switching run's measured mixer input admittance Y_mix, the
* frozen equivalent's gain and S11 for the consistency check, and the two .noise runs.
* benches/noise.py appends stage, ymix_re and ymix_im (S), zn_re and zn_im (ohm: node M's half-circuit
* impedance at 10 MHz in the switching run), and stage 1's RF-side figures zs_re, zs_im, ys_p, ys_m,
* ysh_re, ysh_im for stage 2, as .param lines; they have no defaults here.
* Method and translation: doc/blocks/noise.md.

.param fbb = 5e6
.param frf = {flo + fbb}
.param vcmb = {vdd / 4}
.param delta = {0.2 / 7}
.csparam flo = {flo}
.csparam fbb = {fbb}
.csparam frf = {frf}
.csparam delta = {delta}
.csparam stage = {stage}
.csparam ymr = {ymix_re}
.csparam ymi = {ymix_im}
.csparam p_zsr = {zs_re}
.csparam p_zsi = {zs_im}
.csparam p_ysp = {ys_p}
.csparam p_ysm = {ys_m}
.csparam p_yshr = {ysh_re}
.csparam p_yshi = {ysh_im}
.csparam znr = {zn_re}
.csparam zni = {zn_im}
.csparam ftest = 10e6
* constants of the control section (.csparam vectors stay visible in every plot)
.csparam kb = 1.380649e-23
.csparam t0 = 290
.csparam rs = 50
.csparam gam = 0.20264236728467555
.csparam wrf = {6.283185307179586 * frf}
.csparam wbb = {6.283185307179586 * fbb}
* termination conductances of the fit: g1 known, gbig stands for a short (1 kS against 0.1 S of switch)
.csparam g1 = 0.01
.csparam gbig = 1000

vdd vdd 0 {vdd}
* bench V_CM (AC ground of both copies): the V_CM block's own value, vdd/4
vcmb vcmb 0 {vcmb}

* ================= RF copy (f_rf) ===============================================================
xbias_r vdd vbn_r vb_r vbp_r vref_r bok_r vdd 0 bias
xvcm_r vdd 0 vcm_r vcm_r cms_r cmok_r vcmb vcmb vcmb vcmb vcmb vcmb vcmb vcmb pbus_r pbus_r vdd 0 vcm
* source: EMF (ac 1) + 50 ohm (the reference contributor), ideal DC block, 200 fF pad
vemf_r s_r 0 dc 0 ac 1
rsrc_r s_r x1_r 50
cblk_r x1_r rfin_r 1
cpad_r rfin_r 0 200f
xlnta_r rfin_r rf_r rf_r vbn_r vcm_r vdd 0 vdd 0 lnta
* LO held: loip = vdd, loin = 0, loqp = 0, loqn = vdd -> gip high, the others low
xlo_r vdd 0 0 vdd vdd gip_r gqp_r gin_r gqn_r lok_r vdd 0 lodrv
* the mixer's switch cell alone (no C_M): the on switch's node-M side carries the termination Y_t,
* fitted so that the frozen mixer's input admittance at rfm_r is the switching run's Y_mix
vimix_r rf_r rfm_r 0
xsw_r rfm_r gip_r gqp_r gin_r gqn_r mt_r vcmb vcmb vcmb 0 0 mixsw
* wire loads as in cells/hinrex.spice
cw_rf_r rf_r 0 15f
* termination Y_t (noiseless) behind an ideal DC block, so that no operating point sees it (a 1 kS
* conductance at DC would pull the RF node's servo): conductance gt_r (negative allowed), and ct_r
* (B > 0) or lt_r (B < 0); lt_r's 1 kH also gives tx_r its DC level
cbt_r mt_r tx_r 1
gt_r tx_r vcmb tx_r vcmb 0
ct_r tx_r vcmb 1e-18
lt_r tx_r vcmb 1e3
* Z_s probe (ac only while Z_s is measured)
iz_r vcmb mt_r dc 0 ac 0

* ================= BB copy (5 MHz) ==============================================================
xbias_b vdd vbn_b vb_b vbp_b vref_b bok_b vdd 0 bias
xvcm_b vdd 0 vcm_b vcm_b cms_b cmok_b mip min mqp mqn outip outin outqp outqn pbus_b pbus_b vdd 0 vcm
* the mixer's two cells: all four switches off, RF side at V_CM; C_M from the array cell
vrfb rfb vcmb 0
xsw_b rfb 0 0 0 0 mip mqp min mqn 0 0 mixsw
xcm_b mip mqp min mqn 0 cmarr
cw_mip mip 0 20f
cw_mqp mqp 0 20f
cw_min min 0 20f
cw_mqn mqn 0 20f
cw_oip outip 0 30f
cw_oin outin 0 30f
cw_oqp outqp 0 30f
cw_oqn outqn 0 30f
xgmi mip min outip outin vb_b 0 vdd 0 bbgm
xgmq mqp mqn outqp outqn vb_b 0 vdd 0 bbgm
* DACs at code 4 (d0 d1 d2 = 0 0 1), wired as the top level wires them
xdaci 0 0 vdd min mip outin outip vref_b vcm_b vdd vdd 0 dac3
xdacq 0 0 vdd mqn mqp outqn outqp vref_b vcm_b vdd vdd 0 dac3
* integrator 2 capacitors as in the top level (C_2 = 3 x 2.34 pF = 7.0 pF a side)
xc2ip outip 0 cap_cmim w=39.5u l=39.5u m=3
xc2in outin 0 cap_cmim w=39.5u l=39.5u m=3
xc2qp outqp 0 cap_cmim w=39.5u l=39.5u m=3
xc2qn outqn 0 cap_cmim w=39.5u l=39.5u m=3
* output loads: a copy of bbgm on each pair, bench-biased (as the rx bench's environment)
vddl vddl 0 {vdd}
ibl vddl vbl 10u
xmbl vbl vbl 0 0 sg13_lv_nmos w=2u l=1u
xldi outip outin lip lin vbl 0 vddl 0 bbgm
xldq outqp outqn lqp lqn vbl 0 vddl 0 bbgm
vlip lip 0 0.3
vlin lin 0 0.3
vlqp lqp 0 0.3
vlqn lqn 0 0.3
* loop: noiseless linear quantizer + DAC (gains set in the control section from the measured units)
gb1pi mip 0 outip outin 0.7m
gb1ni 0 min outip outin 0.7m
gb2pi outip 0 outip outin 2.8m
gb2ni 0 outin outip outin 2.8m
gb1pq mqp 0 outqp outqn 0.7m
gb1nq 0 mqn outqp outqn 0.7m
gb2pq outqp 0 outqp outqn 2.8m
gb2nq 0 outqn outqp outqn 2.8m
* static residue of code 4 cancelled: +I_u into m_p, -I_u from m_n, +I_u2 into i2_p, -I_u2 from i2_n
* (the top level wires m_p to min and m_n to mip: b1 adds to node M's signal in band)
icmip 0 mip dc 10u
icmin min 0 dc 10u
icoin outin 0 dc 40u
icoip 0 outip dc 40u
icmqp 0 mqp dc 10u
icmqn mqn 0 dc 10u
icoqn outqn 0 dc 40u
icoqp 0 outqp dc 40u
* RF side seen from node M: noiseless conductance to V_CM on each net (set in the control section)
gupip mip vcmb mip vcmb 2m
gupin min vcmb min vcmb 2m
gupqp mqp vcmb mqp vcmb 2m
gupqn mqn vcmb mqn vcmb 2m
* the RF side's load on node M as measured (stage 2): a noiseless admittance a net, AC only (behind an
* ideal DC block, so that the operating point keeps G_up): gc (either sign) and cc (either sign)
cdc_ip mip xip 1
gcip xip vcmb xip vcmb 0
ccip xip vcmb 1e-18
lcip xip vcmb 1e3
cdc_in min xin 1
gcin xin vcmb xin vcmb 0
ccin xin vcmb 1e-18
lcin xin vcmb 1e3
cdc_qp mqp xqp 1
gcqp xqp vcmb xqp vcmb 0
ccqp xqp vcmb 1e-18
lcqp xqp vcmb 1e3
cdc_qn mqn xqn 1
gcqn xqn vcmb xqn vcmb 0
ccqn xqn vcmb 1e-18
lcqn xqn vcmb 1e3
* differential-mode test current: +1 into M+, -1 from M- (Z_BB probe and noise input)
iacp vcmb mip dc 0 ac 1
iacn min vcmb dc 0 ac 1
* the same on the Q pair (stage 1 only: the stand-in of each pair)
iaqp vcmb mqp dc 0 ac 0
iaqn mqn vcmb dc 0 ac 0

* ================= passive copy (stage 1): the mixer's cells, switches off, with node M's wire loads ===
* what the switching run keeps of node M in transistors; the BB copy's admittance less this one is the
* stand-in (1 Gohm to V_CM only gives its floating nets a DC level: 1 nS)
vrfp rfp vcmb 0
xsw_p rfp 0 0 0 0 pip pqp pin pqn 0 0 mixsw
xcm_p pip pqp pin pqn 0 cmarr
cw_pip pip 0 20f
cw_pqp pqp 0 20f
cw_pin pin 0 20f
cw_pqn pqn 0 20f
rdc_pip pip vcmb 1g
rdc_pqp pqp vcmb 1g
rdc_pin pin vcmb 1g
rdc_pqn pqn vcmb 1g
iapp vcmb pip dc 0 ac 0
iapn pin vcmb dc 0 ac 0
iaqpp vcmb pqp dc 0 ac 0
iaqpn pqn vcmb dc 0 ac 0

.options method=gear reltol=1e-4

.control
set num_threads=1
*
* ---- 1. operating point: DAC unit currents -> residue cancellation and VCCS gains
op
let is1i = abs(@n.xdaci.xms1_1.nsg13_lv_pmos[ids])
let ik1i = abs(@n.xdaci.xmk1_1.nsg13_lv_nmos[ids])
let is2i = abs(@n.xdaci.xms2_1.nsg13_lv_pmos[ids])
let ik2i = abs(@n.xdaci.xmk2_1.nsg13_lv_nmos[ids])
let is1q = abs(@n.xdacq.xms1_1.nsg13_lv_pmos[ids])
let ik1q = abs(@n.xdacq.xmk1_1.nsg13_lv_nmos[ids])
let is2q = abs(@n.xdacq.xms2_1.nsg13_lv_pmos[ids])
let ik2q = abs(@n.xdacq.xmk2_1.nsg13_lv_nmos[ids])
let a = 1e6 * (is1i + ik1i) / 2
set iu1 = "$&a"
let a = 1e6 * (is2i + ik2i) / 2
set iu2 = "$&a"
let k1i = (is1i + ik1i) / delta
let k2i = (is2i + ik2i) / delta
let k1q = (is1q + ik1q) / delta
let k2q = (is2q + ik2q) / delta
let c1i = (is1i + ik1i) / 2
let c2i = (is2i + ik2i) / 2
let c1q = (is1q + ik1q) / 2
let c2q = (is2q + ik2q) / 2
alter gb1pi gain = $&k1i
alter gb1ni gain = $&k1i
alter gb2pi gain = $&k2i
alter gb2ni gain = $&k2i
alter gb1pq gain = $&k1q
alter gb1nq gain = $&k1q
alter gb2pq gain = $&k2q
alter gb2nq gain = $&k2q
alter icmip dc = $&c1i
alter icmin dc = $&c1i
alter icoin dc = $&c2i
alter icoip dc = $&c2i
alter icmqp dc = $&c1q
alter icmqn dc = $&c1q
alter icoqn dc = $&c2q
alter icoqp dc = $&c2q
*
*
* ---- 2. Z_s = R_sw + Z_RF at the on switch's node-M side: termination open, EMF shorted
* (stage 1; stage 2 takes them from stage 1's figures: the same circuit, the same corner)
if stage < 1.5
  alter gt_r gain = 0
  alter ct_r = 1e-18
  alter lt_r = 1e3
  alter vemf_r acmag = 0
  alter iz_r acmag = 1
* flo - 5 MHz, flo, flo + 5 MHz in one AC run
  let fa = flo - fbb
  let fb = frf
  ac lin 3 $&fa $&fb
  let zz = v(mt_r)
  let a = real(zz[2])
  set zsr = "$&a"
  let a = imag(zz[2])
  set zsi = "$&a"
  let a = real(1 / zz[2])
  set ysp = "$&a"
  let a = real(1 / zz[0])
  set ysm = "$&a"
* harmonic shunt Y_sh = sum 1/(i^2 Z_s(i flo)), i = 3, 5, ... 15 in one AC run (a linear grid of
* step 2 flo): conjugate terms at i = 3, 7, 11, 15, direct at 5, 9, 13
  let fa = 3 * flo
  let fb = 15 * flo
  ac lin 7 $&fa $&fb
  let zh = v(mt_r)
  let yc = 1 / conj(zh)
  let ysh = yc[0] / 9 + 1 / (25 * zh[1]) + yc[2] / 49 + 1 / (81 * zh[3]) + yc[4] / 121 + 1 / (169 * zh[5]) + yc[6] / 225
  let a = real(ysh)
  let b = imag(ysh)
  set yshr = "$&a"
  set yshi = "$&b"
  alter iz_r acmag = 0
  alter vemf_r acmag = 1
else
  let a = p_zsr
  set zsr = "$&a"
  let a = p_zsi
  set zsi = "$&a"
  let a = p_ysp
  set ysp = "$&a"
  let a = p_ysm
  set ysm = "$&a"
  let a = p_yshr
  set yshr = "$&a"
  let a = p_yshi
  set yshi = "$&a"
end
alter gt_r gain = 0
*
* ---- 3. BB copy: node M loaded by the whole RF side as a baseband noise current sees it,
* G_up = gamma Re(Y_s(flo +- 5 MHz) + Y_sh) to V_CM on each net (it also holds node M's common mode at
* DC); operating point and its errors
let a = gam * (($ysp + $ysm) / 2 + $yshr)
set gup = "$&a"
alter gupip gain = $gup
alter gupin gain = $gup
alter gupqp gain = $gup
alter gupqn gain = $gup
op
let vcmv = v(vcm_b)
let em = abs(v(mip) - vcmv)
if abs(v(min) - vcmv) > em
  let em = abs(v(min) - vcmv)
end
if abs(v(mqp) - vcmv) > em
  let em = abs(v(mqp) - vcmv)
end
if abs(v(mqn) - vcmv) > em
  let em = abs(v(mqn) - vcmv)
end
let a = 1000 * em
set opv1 = "$&a"
let a = 1000 * (v(mip) - v(min))
set opv2 = "$&a"
let a = 1000 * (v(outip) - v(outin))
set opv3 = "$&a"
let a = 1000 * (v(rf_r) - v(vcm_r))
set opv4 = "$&a"
let a = 1000 * vcmv
set opv5 = "$&a"
let a = 1000 * (v(mt_r) - v(vcmb))
set opv6 = "$&a"
* Y_BB: node M's differential half-circuit admittance at 5 MHz, loop closed, with G_up taken out again
* (a shunt at the driven node): what node M presents with no RF side at all
if stage < 1.5
  alter iaqp acmag = 1
  alter iaqn acmag = 1
  alter iapp acmag = 1
  alter iapn acmag = 1
  alter iaqpp acmag = 1
  alter iaqpn acmag = 1
end
let fa = fbb
ac lin 1 $&fa $&fa
let ybb = 2 / (v(mip) - v(min)) - $gup
let a = real(ybb)
let b = imag(ybb)
set ybbr = "$&a"
set ybbi = "$&b"
if stage < 1.5
* ---- stage 1: the stand-in Y_x = Y_BB - Y_pass on each pair (Y_pass: the cells the switching run keeps)
  let ybq = 2 / (v(mqp) - v(mqn)) - $gup
  let ypi = 2 / (v(pip) - v(pin))
  let ypq = 2 / (v(pqp) - v(pqn))
  let yx_g_i = real(ybb - ypi)
  let yx_b_i = imag(ybb - ypi)
  let yx_g_q = real(ybq - ypq)
  let yx_b_q = imag(ybq - ypq)
  let ypass_c_pf = 1e12 * imag(ypi) / wbb
  echo "yx_g_i = $&yx_g_i"
  echo "yx_b_i = $&yx_b_i"
  echo "yx_g_q = $&yx_g_q"
  echo "yx_b_q = $&yx_b_q"
  echo "ypass_c_pf = $&ypass_c_pf"
  echo "ybb_re_s = $ybbr"
  echo "ybb_im_s = $ybbi"
  echo "g_up_s = $gup"
  echo "vm_op_err_mv = $opv1"
  echo "zs_re = $zsr"
  echo "zs_im = $zsi"
  echo "ys_p = $ysp"
  echo "ys_m = $ysm"
  echo "ysh_re = $yshr"
  echo "ysh_im = $yshi"
* (its CPU time: benches/noise.py measures each ngspice run)
  quit
end
*
* ---- 4. RF termination fitted to the switching run: the frozen mixer's input admittance at rfm_r is a
* bilinear map of Y_t, Y_in = (Y_0 + b Y_t) / (1 + d Y_t); three AC runs (Y_t = 0, g1, gbig) give it,
* then Y_t for Y_in = Y_mix. Y_in = I_mix / V(rfm_r) does not depend on the source.
let fa = frf
ac lin 1 $&fa $&fa
let y = i(vimix_r) / v(rfm_r)
let a = real(y)
let b = imag(y)
set y0r = "$&a"
set y0i = "$&b"
alter gt_r gain = $&g1
let fa = frf
ac lin 1 $&fa $&fa
let y = i(vimix_r) / v(rfm_r)
let a = real(y)
let b = imag(y)
set y1r = "$&a"
set y1i = "$&b"
alter gt_r gain = $&gbig
let fa = frf
ac lin 1 $&fa $&fa
let y = i(vimix_r) / v(rfm_r)
let a = real(y)
let b = imag(y)
set ybr = "$&a"
set ybi = "$&b"
let y0 = $y0r + j($y0i)
let y1 = $y1r + j($y1i)
let yinf = $ybr + j($ybi)
let ym = ymr + j(ymi)
let dd = (y0 - y1) / (g1 * (y1 - yinf))
let yt = (y0 - ym) / (dd * (ym - yinf))
let gt = real(yt)
let bt = imag(yt)
set gtv = "$&gt"
set btv = "$&bt"
alter gt_r gain = $&gt
if bt > 0
  let ct = bt / wrf
  alter ct_r = $&ct
else
  let lt = -1 / (wrf * bt)
  alter lt_r = $&lt
end
* the termination's theory for comparison (printed only): Y_t = (Y_BB + gamma Y_sh) / gamma
let a = ($ybbr + gam * $yshr) / gam
set ytgth = "$&a"
let a = ($ybbi + gam * $yshi) / gam
set ytbth = "$&a"
*
* ---- frozen figures at f_rf: its Y_in (against Y_mix), I_mix / E, S11, and the frozen conversion gain
* G = (pi / sqrt 2) |V_t / E| (the 25 % window's voltage translation: V(M+) - V(M-) at 5 MHz is pi/sqrt 2
* times the on switch's node-M side at flo + 5 MHz). Printed beside it, not checked: the baseband
* copy's own prediction |I_t| |Z_dd| / (pi sqrt 2), I_t = Y_t V_t the on switch's channel current (only
* it translates: I_t is 0.26-0.74 of |I_mix| over the corners and LOs, the rest the switch cell's
* capacitive current at rfm),
* Z_dd = 2 / (Y_BB + gamma Y_sh) node M's differential impedance with the harmonic shunt
let fa = frf
ac lin 1 $&fa $&fa
let y = i(vimix_r) / v(rfm_r)
let a = real(y)
set yinr = "$&a"
let a = imag(y)
set yini = "$&a"
let a = mag(i(vimix_r))
set imixv = "$&a"
let a = mag(v(mt_r))
set vtv = "$&a"
let zin = v(rfin_r) / (v(s_r) - v(rfin_r)) * rs
let a = 20 * log10(mag((zin - rs) / (zin + rs)))
set s11v = "$&a"
let a = mag(v(rfm_r) / v(mt_r))
set vrf_vt = "$&a"
let zdd = 2 / ($ybbr + j($ybbi) + gam * ($yshr + j($yshi)))
let gbbm = mag(v(mt_r) * ($gtv + j($btv))) * mag(zdd) / (pi * sqrt(2))
let a = 20 * log10(gbbm)
set gbbmv = "$&a"
let a = mag(zdd)
set zddv = "$&a"
let a = (pi / sqrt(2)) * $vtv
set gfrv = "$&a"
*
* ---- 5. RF noise at f_rf, output V_t (termination node against the AC ground vcmb): every RF-side
* contributor reaches node M only through the on switch's current, so the ratio at V_t is the ratio at
* node M
let fa = frf
noise v(mt_r) vemf_r lin 1 $&fa $&fa 1
let nref = 4 * kb * t0 * rs * $vtv^2
let a = 1 + (onoise_spectrum^2 - onoise_rsrc_r^2) / nref
set frfv = "$&a"
let a = onoise_rsrc_r^2 / nref
set pv0 = "$&a"
* RF contributors (noise factor parts, referred to 4 k T0 R_s); the drawn LNTA and drivers are
* extracted (devices renumbered), so they count together in rf_lnta_and_drivers; rf_switch is the
* extracted switch cell's nine devices (fingers merged, XM0-XM8): four switches, five pull-downs
let q_sw = 0
let k = 0
while k < 9
  set nm = onoise_n.xsw_r.xm{$&k}.nsg13_lv_nmos
  let q_sw = q_sw + $nm^2
  let k = k + 1
end
let a = q_sw / nref
set pv6 = "$&a"
let a = $frfv - 1 - $pv6
set pv7 = "$&a"
*
* ---- 6. node M's load from the RF side, as the baseband noise sees it, measured: the switching run's
* half-circuit impedance Z_n at 10 MHz (a differential test current into the I pair) against this
* copy's with G_up (predicted, printed); the difference set as an AC-only admittance on each net
let fa = ftest
ac lin 1 $&fa $&fa
let zmod = (v(mip) - v(min)) / 2
let zmeas = znr + j(zni)
let dy = 1 / zmeas - 1 / zmod
let a = mag(zmod)
set zmodv = "$&a"
let a = real(dy)
set dyg = "$&a"
let a = imag(dy) / (2 * pi * ftest)
set dyc = "$&a"
let a = real(1 / zmeas) - real(1 / zmod) + $gup
set gupcal = "$&a"
alter gcip gain = $dyg
alter gcin gain = $dyg
alter gcqp gain = $dyg
alter gcqn gain = $dyg
alter ccip = $dyc
alter ccin = $dyc
alter ccqp = $dyc
alter ccqn = $dyc
let fa = ftest
ac lin 1 $&fa $&fa
let a = mag((v(mip) - v(min)) / 2)
set zcalv = "$&a"
*
* ---- 7. BB noise at 5 MHz, output V(M+) - V(M-), node M loaded as measured; the source's share through
* the frozen gain from both sidebands
let fa = fbb
noise v(mip, min) iacp lin 1 $&fa $&fa 1
let g2 = $gfrv^2
let nrefb = 2 * 4 * kb * t0 * rs * g2
let f_bb_added = onoise_spectrum^2 / nrefb
* BB contributors: DAC I (unit cells, its bias devices), bbgm I, V_CM sense resistors, bias
let q_dac = 0
let q_src1 = 0
let q_snk1 = 0
foreach j 1 2 3 4 5 6 7
  set nm = onoise_n.xdaci.xms1_{$j}.nsg13_lv_pmos
  let q_src1 = q_src1 + $nm^2
  set nm = onoise_n.xdaci.xmk1_{$j}.nsg13_lv_nmos
  let q_snk1 = q_snk1 + $nm^2
  foreach d xms1_ xmsp1_ xmsn1_ xms2_ xmsp2_ xmsn2_
    set nm = onoise_n.xdaci.{$d}{$j}.nsg13_lv_pmos
    let q_dac = q_dac + $nm^2
  end
  foreach d xmk1_ xmkn1_ xmkp1_ xmk2_ xmkn2_ xmkp2_
    set nm = onoise_n.xdaci.{$d}{$j}.nsg13_lv_nmos
    let q_dac = q_dac + $nm^2
  end
end
let q_dacb = 0
foreach d xmna.nsg13_lv_nmos xmcn.nsg13_lv_nmos xmvc.nsg13_lv_nmos xmvcp.nsg13_lv_pmos xmpd.nsg13_lv_pmos xmpass.nsg13_lv_nmos xmpl.nsg13_lv_pmos xmplsw.nsg13_lv_pmos xmcl.nsg13_lv_nmos xmnlsw.nsg13_lv_nmos xmnl.nsg13_lv_nmos
  let q_dacb = q_dacb + {onoise_n.xdaci.$d}^2
end
let q_gm = 0
foreach d xmpi.nsg13_lv_pmos xmni.nsg13_lv_nmos xma.nsg13_lv_pmos xmbk.nsg13_lv_pmos xrg.nr1 xmbsw.nsg13_lv_nmos xmvcp.nsg13_lv_pmos xmvcd.nsg13_lv_nmos xmn1b.nsg13_lv_nmos xmn1t.nsg13_lv_nmos xmn2b.nsg13_lv_nmos xmn2t.nsg13_lv_nmos xmst.nsg13_lv_nmos xmst2.nsg13_lv_nmos xmstp.nsg13_lv_pmos xmstt.nsg13_lv_nmos xmstn.nsg13_lv_nmos xmsto.nsg13_lv_nmos xmpao.nsg13_lv_pmos xmnlo.nsg13_lv_nmos xmb1b.nsg13_lv_nmos xmb1t.nsg13_lv_nmos xmb2.nsg13_lv_pmos xmpbo.nsg13_lv_pmos xmrs.nsg13_lv_pmos xmr1.nsg13_lv_pmos xmr2.nsg13_lv_pmos xmrd.nsg13_lv_nmos xmo1.nsg13_lv_nmos xmo2.nsg13_lv_nmos xmo3.nsg13_lv_pmos xmo4.nsg13_lv_pmos xmh3.nsg13_lv_pmos xmh4.nsg13_lv_pmos xmo5b.nsg13_lv_nmos xmo5t.nsg13_lv_nmos xmhd.nsg13_lv_pmos xmpass.nsg13_lv_pmos xmoxo.nsg13_lv_pmos xm1.nsg13_lv_pmos xm2.nsg13_lv_pmos xmf1.nsg13_lv_pmos xmf2.nsg13_lv_pmos xmd.nsg13_lv_nmos xms1.nsg13_lv_nmos xms2.nsg13_lv_nmos xmld1.nsg13_lv_pmos xmld2.nsg13_lv_pmos xmlx1.nsg13_lv_pmos xmlx2.nsg13_lv_pmos xmpo1.nsg13_lv_nmos xmpo2.nsg13_lv_nmos
  let q_gm = q_gm + {onoise_n.xgmi.$d}^2
end
let q_vcm = 0
foreach d xrc1.nr1 xrc2.nr1 xrc3.nr1 xrc4.nr1
  let q_vcm = q_vcm + {onoise_n.xvcm_b.$d}^2
end
let q_bias = 0
foreach d xmnr.nsg13_lv_nmos xmpr.nsg13_lv_pmos xm1.nsg13_lv_nmos xm2.nsg13_lv_nmos xm3.nsg13_lv_pmos xm4.nsg13_lv_pmos xr1.nr1 xmpb.nsg13_lv_pmos xmnb.nsg13_lv_nmos xmvb.nsg13_lv_nmos xmnc.nsg13_lv_nmos xmpp.nsg13_lv_pmos
  let q_bias = q_bias + {onoise_n.xbias_b.$d}^2
end
let pb_dac_cells = q_dac / nrefb
let pb_dac_b1_src = q_src1 / nrefb
let pb_dac_b1_snk = q_snk1 / nrefb
let pb_dac_bias = q_dacb / nrefb
let pb_bbgm = q_gm / nrefb
let pb_vcm_sense = q_vcm / nrefb
let pb_bias = q_bias / nrefb
let pb_rest = f_bb_added - pb_dac_cells - pb_dac_bias - pb_bbgm - pb_vcm_sense - pb_bias
*
*
* ---- 8. figures: benches/noise.py prints nf_db from nf_frozen_db only when the check passes
let f_rf = $frfv
let f_total = f_rf + f_bb_added
let nf_frozen_db = 10 * log10(f_total) + 10 * log10(pi^2 / 8)
let gain_frozen_db = 20 * log10($gfrv)
let imix_fr_db = 20 * log10($imixv)
let zdd_ohm = $zddv
let zn_sw_ohm = mag(znr + j(zni))
echo "nf_frozen_db = $&nf_frozen_db"
echo "f_rf = $&f_rf"
echo "f_bb_added = $&f_bb_added"
echo "f_total = $&f_total"
echo "gain_frozen_db = $&gain_frozen_db"
echo "s11_frozen_db = $s11v"
echo "imix_fr_db = $&imix_fr_db"
echo "zdd_ohm = $&zdd_ohm"
echo "gain_bb_model_db = $gbbmv"
echo "zn_sw_ohm = $&zn_sw_ohm"
echo "zn_model_ohm = $zmodv"
echo "zn_set_ohm = $zcalv"
echo "g_up_measured_s = $gupcal"
echo "c_up_measured_f = $dyc"
echo "yin_fr_re_s = $yinr"
echo "yin_fr_im_s = $yini"
echo "yt_g_s = $gtv"
echo "yt_b_s = $btv"
echo "yt_theory_g_s = $ytgth"
echo "yt_theory_b_s = $ytbth"
echo "vm_op_err_mv = $opv1"
echo "vm_dm_err_mv = $opv2"
echo "vout_dm_mv = $opv3"
echo "vrf_op_err_mv = $opv4"
echo "vt_op_err_mv = $opv6"
echo "vcm_mv = $opv5"
echo "rf_src_at_tckt = $pv0"
echo "rf_switch = $pv6"
echo "rf_lnta_and_drivers = $pv7"
echo "bb_dac_cells = $&pb_dac_cells"
echo "bb_dac_b1_sources = $&pb_dac_b1_src"
echo "bb_dac_b1_sinks = $&pb_dac_b1_snk"
echo "bb_dac_bias = $&pb_dac_bias"
echo "bb_bbgm = $&pb_bbgm"
echo "bb_vcm_sense = $&pb_vcm_sense"
echo "bb_bias = $&pb_bias"
echo "bb_rest = $&pb_rest"
echo "zs_re_ohm = $zsr"
echo "zs_im_ohm = $zsi"
echo "ysh_re_s = $yshr"
echo "ysh_im_s = $yshi"
echo "g_up_s = $gup"
echo "ybb_re_s = $ybbr"
echo "ybb_im_s = $ybbi"
echo "vrf_over_vt = $vrf_vt"
echo "iu_b1_ua = $iu1"
echo "iu_b2_ua = $iu2"
* (its CPU time: benches/noise.py measures each ngspice run)
.endc
.end
