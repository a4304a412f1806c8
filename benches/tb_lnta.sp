* lnta bench: gm1, match, noise, servo, headroom
.param rl=1e12
Vdl vddl 0 {vdd}
Vcm vcm 0 dc {vdd/4} ac 0 pulse({vdd/4} {vdd/4+0.01} 1u 10n 10n 1 2)
Ven en 0 {vdd}
Vdb vddb 0 {vdd}
X2 en vbn vb vbp vref bok vddb 0 bias
X1 rfin rfout rfout vbn vcm en 0 vddl 0 lnta
* source and pad
Vs src 0 dc 0 ac 1
Rs src ps 50
Rsq ps p 1m noisy=0
Cpad p 0 200f
Cblk p rfin 1
* RF-node load
Csw rfout 0 200f
Rl rfout xl {rl} noisy=0
Cl xl 0 1
* servo load: node M through the switches (emulated in AC and step checks); off in the RF checks
Rm rfout xm 20 noisy=0
Cm xm 0 1f
* test current into rfout (Z_RF) and power-down pull-down standing for the mixer's
Iz 0 rfout dc 0 ac 0
Rpd rfout 0 1e12 noisy=0
.control
set num_threads=1
option reltol=1e-4
save all
op
let i_ma = -1e3*i(vdl)
let gmn = @n.x1.xmn.nsg13_lv_nmos[gm]
let gmp = @n.x1.xmp.nsg13_lv_pmos[gm]
let gm1_ms = 1e3*(gmn+gmp)
let gmn_ms = 1e3*gmn
let gmp_ms = 1e3*gmp
let gdsn = @n.x1.xmn.nsg13_lv_nmos[gds]
let gdsp = @n.x1.xmp.nsg13_lv_pmos[gds]
let ro_ohm = 1/(gdsn+gdsp)
let vout_dc = v(rfout)
let vgn = v(x1.gn)
let vgp = v(x1.gp)
let vso = v(x1.so)
let itrim_ua = 1e6*@n.x1.xmnt.nsg13_lv_nmos[ids]
let irep_ua = 1e6*@n.x1.xmnr.nsg13_lv_nmos[ids]
let itail_ua = -1e6*@n.x1.xm5.nsg13_lv_pmos[ids]
print gmn_ms gmp_ms ro_ohm vgn vgp vso itrim_ua irep_ua itail_ua
* --- headroom: |VDS| - VDSAT of every biased device (switches and power-down devices left out) ---
let hm = 1e3*(abs(@n.x1.xmn.nsg13_lv_nmos[vds]) - abs(@n.x1.xmn.nsg13_lv_nmos[vdss]))
set hd_mn = $&hm
let hm = 1e3*(abs(@n.x1.xmc.nsg13_lv_pmos[vds]) - abs(@n.x1.xmc.nsg13_lv_pmos[vdss]))
set hd_mc = $&hm
let hm = 1e3*(abs(@n.x1.xmp.nsg13_lv_pmos[vds]) - abs(@n.x1.xmp.nsg13_lv_pmos[vdss]))
set hd_mp = $&hm
let hm = 1e3*(abs(@n.x1.xmb1.nsg13_lv_pmos[vds]) - abs(@n.x1.xmb1.nsg13_lv_pmos[vdss]))
set hd_mb1 = $&hm
let hm = 1e3*(abs(@n.x1.xmb2.nsg13_lv_pmos[vds]) - abs(@n.x1.xmb2.nsg13_lv_pmos[vdss]))
set hd_mb2 = $&hm
let hm = 1e3*(abs(@n.x1.xmbs.nsg13_lv_nmos[vds]) - abs(@n.x1.xmbs.nsg13_lv_nmos[vdss]))
set hd_mbs = $&hm
let hm = 1e3*(abs(@n.x1.xmpr.nsg13_lv_pmos[vds]) - abs(@n.x1.xmpr.nsg13_lv_pmos[vdss]))
set hd_mpr = $&hm
let hm = 1e3*(abs(@n.x1.xmnr.nsg13_lv_nmos[vds]) - abs(@n.x1.xmnr.nsg13_lv_nmos[vdss]))
set hd_mnr = $&hm
let hm = 1e3*(abs(@n.x1.xmnt.nsg13_lv_nmos[vds]) - abs(@n.x1.xmnt.nsg13_lv_nmos[vdss]))
set hd_mnt = $&hm
let hm = 1e3*(abs(@n.x1.xm1.nsg13_lv_pmos[vds]) - abs(@n.x1.xm1.nsg13_lv_pmos[vdss]))
set hd_m1 = $&hm
let hm = 1e3*(abs(@n.x1.xm2.nsg13_lv_pmos[vds]) - abs(@n.x1.xm2.nsg13_lv_pmos[vdss]))
set hd_m2 = $&hm
let hm = 1e3*(abs(@n.x1.xm3.nsg13_lv_nmos[vds]) - abs(@n.x1.xm3.nsg13_lv_nmos[vdss]))
set hd_m3 = $&hm
let hm = 1e3*(abs(@n.x1.xm4.nsg13_lv_nmos[vds]) - abs(@n.x1.xm4.nsg13_lv_nmos[vdss]))
set hd_m4 = $&hm
let hm = 1e3*(abs(@n.x1.xm5.nsg13_lv_pmos[vds]) - abs(@n.x1.xm5.nsg13_lv_pmos[vdss]))
set hd_m5 = $&hm
let hm = 1e3*(abs(@n.x1.xm6.nsg13_lv_pmos[vds]) - abs(@n.x1.xm6.nsg13_lv_pmos[vdss]))
set hd_m6 = $&hm
let hm = 1e3*(abs(@n.x1.xm7.nsg13_lv_nmos[vds]) - abs(@n.x1.xm7.nsg13_lv_nmos[vdss]))
set hd_m7 = $&hm
let gcv = v(x1.gc)
set gc_v = $&gcv
set gm1_ms = $&gm1_ms
set i_ma = $&i_ma
set vout_dc = $&vout_dc
let p_mw = i_ma*v(vddl)
set p_mw = $&p_mw
* --- open-circuit RF voltage per EMF: rfout loaded only by the 200 fF ---
ac lin 3 0.9e9 2.4e9
let voc = mag(v(rfout))
let aop = mag(v(rfout)/v(rfin))
let t0 = voc[0]
let t1 = voc[2]
set voc_per_emf_0g9 = $&t0
set voc_per_emf_2g4 = $&t1
let t0 = aop[0]
let t1 = aop[2]
set a_open_0g9 = $&t0
set a_open_2g4 = $&t1
* --- in band: S11 with rl solved for |A| = 5.5, 6, 7 (secant on the load conductance, 7 steps) ---
foreach f 0.9e9 2.4e9
  set ao = $a_open_0g9
  set fn = _0g9
  if $f > 1e9
    set ao = $a_open_2g4
    set fn = _2g4
  end
  foreach a 5.5 6 7
    set gl = 1e-3
    repeat 7
      let rv = 1/$gl
      set rv_s = $&rv
      alter rl $&rv
      ac lin 1 $f $f
      let aa = mag(v(rfout)/v(rfin))
      let num = $ao/$a - 1
      let den = $ao/aa - 1
      if num < 1e-3
        let num = 1e-3
      end
      let gn = $gl*num/den
      set gl = $&gn
    end
    let s11 = db(2*v(p)-1)
    echo "s11 at $f Hz, A = $&aa (rl = $rv_s ohm): $&s11 dB"
    let am = $a
    if am = 6
      echo "s11_db$fn = $&s11"
      if $f < 1e9
        set rl_a6_0g9 = $rv_s
      end
    end
    if am = 5.5
      echo "s11_db_a5p5$fn = $&s11"
    end
    if am = 7
      echo "s11_db_a7$fn = $&s11"
    end
  end
end
* --- noise factor with the A = 6 load of 0.9 GHz: output noise / (output noise - output noise without R_s) ---
alter rl $rl_a6_0g9
noise v(rfout) vs lin 3 0.9e9 2.4e9
setplot previous
let na = onoise_spectrum^2
let t0 = na[0]
let t1 = na[2]
set na0 = $&t0
set na1 = $&t1
alter rs 1m
alter rsq 50
noise v(rfout) vs lin 3 0.9e9 2.4e9
setplot previous
let nb = onoise_spectrum^2
let t0 = 10*log10($na0/({$na0}-nb[0]))
let t1 = 10*log10($na1/({$na1}-nb[2]))
set nf_db_0g9 = $&t0
set nf_db_2g4 = $&t1
alter rs 50
alter rsq 1m
* --- Z_RF: current into rfout, source terminated, 200 fF switch capacitance, no mixer resistance ---
alter rl 1e12
alter vs acmag=0
alter iz acmag=1
ac lin 3 0.9e9 2.4e9
let zrf = mag(v(rfout))
let zre = real(v(rfout))
let t_zrf_ohm_0g9 = zrf[0]
set zrf_ohm_0g9 = $&t_zrf_ohm_0g9
let t_zrf_ohm_2g4 = zrf[2]
set zrf_ohm_2g4 = $&t_zrf_ohm_2g4
let t_zrf_re_2g4 = zre[2]
set zrf_re_2g4 = $&t_zrf_re_2g4
* --- Norton current: rfout shorted at RF, per volt of EMF ---
alter rl 1m
alter vs acmag=1
alter iz acmag=0
ac lin 3 0.9e9 2.4e9
let gnort = 1e3*mag(v(rfout)/1m)
let t_gm_norton_ms_0g9 = gnort[0]
set gm_norton_ms_0g9 = $&t_gm_norton_ms_0g9
let t_gm_norton_ms_2g4 = gnort[2]
set gm_norton_ms_2g4 = $&t_gm_norton_ms_2g4
* --- servo: node M (280 pF through 20 ohm) on rfout, RF load removed; vcm -> rfout closed-loop response ---
alter rl 1e12
alter cm 280p
alter vcm acmag=1
alter vs acmag=0
ac dec 40 1e3 1e8
let hcm = db(v(rfout))
meas ac servo_peak_db max hcm
meas ac servo_bw_hz when hcm=-3
set servo_peak_db = $&servo_peak_db
set servo_bw_khz = $&servo_bw_hz
* 10 mV step on vcm at 1 us: overshoot and 1 % settling of rfout
tran 2n 6u
let dv = v(rfout) - v(rfout)[0]
meas tran vpk max dv from=1u to=6u
meas tran vend avg dv from=5.5u to=6u
let err = abs(dv - vend)
meas tran tset when err=0.1m cross=last
let servo_ovs_pct = 100*(vpk-vend)/vend
let servo_tset_ns = (tset-1u)*1e9
set servo_ovs_pct = $&servo_ovs_pct
set servo_tset_ns = $&servo_tset_ns
* --- power-down: en low (bias cell off too), rfout pulled low by the mixer's switches ---
alter ven dc=0
alter rpd 100
op
let ipd_ua = -1e6*i(vdl)
set ipd_ua = $&ipd_ua
echo "gm1_ms = $gm1_ms"
echo "i_ma = $i_ma"
echo "p_mw = $p_mw"
echo "vout_dc = $vout_dc"
echo "voc_per_emf_0g9 = $voc_per_emf_0g9"
echo "voc_per_emf_2g4 = $voc_per_emf_2g4"
echo "a_open_0g9 = $a_open_0g9"
echo "a_open_2g4 = $a_open_2g4"
echo "rl_a6_0g9 = $rl_a6_0g9"
echo "nf_db_0g9 = $nf_db_0g9"
echo "nf_db_2g4 = $nf_db_2g4"
echo "zrf_ohm_0g9 = $zrf_ohm_0g9"
echo "zrf_ohm_2g4 = $zrf_ohm_2g4"
echo "zrf_re_2g4 = $zrf_re_2g4"
echo "gm_norton_ms_0g9 = $gm_norton_ms_0g9"
echo "gm_norton_ms_2g4 = $gm_norton_ms_2g4"
echo "servo_peak_db = $servo_peak_db"
echo "servo_bw_hz = $servo_bw_khz"
echo "servo_ovs_pct = $servo_ovs_pct"
echo "servo_tset_ns = $servo_tset_ns"
echo "ipd_ua = $ipd_ua"
echo "vds_margin_mv_mn = $hd_mn"
echo "vds_margin_mv_mc = $hd_mc"
echo "vds_margin_mv_mp = $hd_mp"
echo "vds_margin_mv_mb1 = $hd_mb1"
echo "vds_margin_mv_mb2 = $hd_mb2"
echo "vds_margin_mv_mbs = $hd_mbs"
echo "vds_margin_mv_mpr = $hd_mpr"
echo "vds_margin_mv_mnr = $hd_mnr"
echo "vds_margin_mv_mnt = $hd_mnt"
echo "vds_margin_mv_m1 = $hd_m1"
echo "vds_margin_mv_m2 = $hd_m2"
echo "vds_margin_mv_m3 = $hd_m3"
echo "vds_margin_mv_m4 = $hd_m4"
echo "vds_margin_mv_m5 = $hd_m5"
echo "vds_margin_mv_m6 = $hd_m6"
echo "vds_margin_mv_m7 = $hd_m7"
echo "vgc_v = $gc_v"
.endc
.end
