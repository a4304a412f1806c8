Hinrex noise bench: DSB noise figure, frozen switches

.param fbb = 5e6
.param frf = {flo + fbb}
.param vcmb = {vdd / 4}
.param delta = {0.2 / 7}
.csparam flo = {flo}
.csparam fbb = {fbb}
.csparam frf = {frf}
.csparam delta = {delta}
* constants of the control section (.csparam vectors stay visible in every plot)
.csparam kb = 1.380649e-23
.csparam t0 = 290
.csparam rs = 50
.csparam gam = 0.20264236728467555
.csparam wrf = {6.283185307179586 * frf}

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
* the mixer's switch cell alone (no C_M): the on switch's node-M side carries the translated termination
xsw_r rf_r gip_r gqp_r gin_r gqn_r mt_r vcmb vcmb vcmb 0 0 mixsw
* wire loads as in cells/hinrex.spice
cw_rf_r rf_r 0 15f
* termination Z_t (noiseless): conductance gt_r, and ct_r (B > 0) or lt_r with a DC block (B < 0)
gt_r mt_r vcmb mt_r vcmb 1e-3
ct_r mt_r vcmb 1e-18
lt_r mt_r lx_r 1e3
cbl_r lx_r vcmb 1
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
* integrator 2 capacitors as in the top level (C_2 = 14 pF a side)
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
* differential-mode test current: +1 into M+, -1 from M- (Z_BB probe and noise input)
iacp vcmb mip dc 0 ac 1
iacn min vcmb dc 0 ac 1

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
* ---- 2. Z_s = R_sw + Z_RF at the on switch's node-M side: termination open, EMF shorted
alter gt_r gain = 0
alter ct_r = 1e-18
alter lt_r = 1e3
alter vemf_r acmag = 0
alter iz_r acmag = 1
let fa = frf
ac lin 1 $&fa $&fa
let a = real(v(mt_r))
set zsr = "$&a"
let a = imag(v(mt_r))
set zsi = "$&a"
let a = real(1 / v(mt_r))
set ysp = "$&a"
let fa = flo - fbb
ac lin 1 $&fa $&fa
let a = real(1 / v(mt_r))
set ysm = "$&a"
* Z_sh from eq. 26: conjugate terms at i = 3, 7, 11, 15, direct ones at 5, 9, 13
set yshr = 0
set yshi = 0
foreach n 3 7 11 15
  let fa = $n * flo
  ac lin 1 $&fa $&fa
  let y = 1 / ($n * $n * conj(v(mt_r)))
  let a = $yshr + real(y)
  let b = $yshi + imag(y)
  set yshr = "$&a"
  set yshi = "$&b"
end
foreach n 5 9 13
  let fa = $n * flo
  ac lin 1 $&fa $&fa
  let y = 1 / ($n * $n * v(mt_r))
  let a = $yshr + real(y)
  let b = $yshi + imag(y)
  set yshr = "$&a"
  set yshi = "$&b"
end
alter iz_r acmag = 0
alter vemf_r acmag = 1
*
* ---- 3. BB side: RF side seen from node M, G_up = gamma Re(Y_s(flo) + Y_sh); operating point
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
* Z_BB: differential-mode half circuit at 5 MHz, loop closed; the RF side's G_up removed
let fa = fbb
ac lin 1 $&fa $&fa
let zl = (v(mip) - v(min)) / 2
let zbb = 1 / (1 / zl - $gup)
let a = real(zbb)
let b = imag(zbb)
set zbbr = "$&a"
set zbbi = "$&b"
*
* ---- 4. RF termination: Y_t = 1/(gamma Z_BB) + Y_sh at f_rf
let yt = 1 / (gam * ($zbbr + j($zbbi))) + $yshr + j($yshi)
let gt = real(yt)
let bt = imag(yt)
alter gt_r gain = $&gt
if bt > 0
  let ct = bt / wrf
  alter ct_r = $&ct
else
  let lt = -1 / (wrf * bt)
  alter lt_r = $&lt
end
set gtv = "$&gt"
set btv = "$&bt"
let fa = frf
ac lin 1 $&fa $&fa
let a = mag(v(mt_r))
set vtv = "$&a"
let zin = v(rfin_r) / (v(s_r) - v(rfin_r)) * rs
let a = 20 * log10(mag((zin - rs) / (zin + rs)))
set s11v = "$&a"
let a = mag(v(rf_r) / v(mt_r))
set vrf_vt = "$&a"
*
* ---- 5. RF noise at f_rf, output V_t (termination node against the AC ground vcmb)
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
* ---- 6. BB noise at 5 MHz, output V(M+) - V(M-)
let fa = fbb
noise v(mip, min) iacp lin 1 $&fa $&fa 1
let g2 = (pi^2 / 2) * $vtv^2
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
* ---- 7. figures
let f_rf = $frfv
let f_total = f_rf + f_bb_added
let nf_db = 10 * log10(f_total) + 10 * log10(pi^2 / 8)
let gain_lin_db = 10 * log10(g2)
echo "nf_db = $&nf_db"
echo "f_rf = $&f_rf"
echo "f_bb_added = $&f_bb_added"
echo "f_total = $&f_total"
echo "gain_lin_db = $&gain_lin_db"
echo "s11_frozen_db = $s11v"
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
echo "zbb_re_ohm = $zbbr"
echo "zbb_im_ohm = $zbbi"
echo "gt_s = $gtv"
echo "bt_s = $btv"
echo "vrf_over_vt = $vrf_vt"
echo "iu_b1_ua = $iu1"
echo "iu_b2_ua = $iu2"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
