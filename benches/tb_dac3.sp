* dac bench: static transfer, settling, residue
.param vcm0=0.3 tq=2.5n tr=30p
.option reltol=1e-4 method=gear
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vddb vddb 0 {vdd}
iref vddb vref 10u
XMref vref vref 0 0 sg13_lv_nmos w=2u l=1u
ven en 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vcm vcm 0 {vcm0}
vmp m_p 0 {vcm0}
vmn m_n 0 {vcm0}
vip i2_p 0 {vcm0}
vin i2_n 0 {vcm0}
* code sequence, one code per 2.5 ns (edges 30 ps): 0 7 0 3 4 1 6 2 5 0 7 5 ... then 0 when en falls
* step 0 -> 7 at 2.5 ns and 7 -> 0 at 5 ns for settling
vd0 d0 0 dc 0 pwl(0 0 2.5n 0 2.53n {vdd} 5n {vdd} 5.03n 0 7.5n 0 7.53n {vdd} 10n {vdd} 10.03n 0
+ 12.5n 0 12.53n {vdd} 15n {vdd} 15.03n 0 20n 0 20.03n {vdd} 22.5n {vdd} 22.53n 0 25n 0 25.03n {vdd} 27.5n {vdd} 27.53n 0)
vd1 d1 0 dc 0 pwl(0 0 2.5n 0 2.53n {vdd} 5n {vdd} 5.03n 0 7.5n 0 7.53n {vdd} 10n {vdd} 10.03n 0
+ 15n 0 15.03n {vdd} 20n {vdd} 20.03n 0 25n 0 25.03n {vdd} 27.5n {vdd} 27.53n 0)
vd2 d2 0 dc 0 pwl(0 0 2.5n 0 2.53n {vdd} 5n {vdd} 5.03n 0 10n 0 10.03n {vdd} 12.5n {vdd} 12.53n 0
+ 15n 0 15.03n {vdd} 17.5n {vdd} 17.53n 0 20n 0 20.03n {vdd} 27.5n {vdd} 27.53n 0)
Xdut d0 d1 d2 m_p m_n i2_p i2_n vref vcm en vdd vss dac3
* Xsu: start-up from power-down (en rises at 100 ns, code 7, outputs held at V_CM), its own supply
vddsu vddsu 0 {vdd}
irefsu vddsu vrefsu 10u
XMrefsu vrefsu vrefsu 0 0 sg13_lv_nmos w=2u l=1u
vensu ensu 0 pwl(0 0 100n 0 100.1n {vdd})
vsmp smp 0 {vcm0}
vsmn smn 0 {vcm0}
vsip sip 0 {vcm0}
vsin sin 0 {vcm0}
Xsu vddsu vddsu vddsu smp smn sip sin vrefsu vcm ensu vddsu vss dac3
.control
set num_threads=1
* ---- static transfer ----
let k = vector(8)
let i1 = vector(8)
let i2 = vector(8)
let pw = vector(8)
let j = 0
while j < 8
  alter vd0 dc = ( j % 2 ) * vddc
  alter vd1 dc = ( floor(j / 2) % 2 ) * vddc
  alter vd2 dc = floor(j / 4) * vddc
  op
  let i1[j] = (i(vmp) - i(vmn)) / 2
  let i2[j] = (i(vip) - i(vin)) / 2
  let pw[j] = -i(vdd) * v(vdd)
  let icm1 = (i(vmp) + i(vmn)) / 2
  let icm2 = (i(vip) + i(vin)) / 2
  let j = j + 1
end
let kk = vector(8)
let lsb1 = (i1[7] - i1[0]) / 7
let lsb2 = (i2[7] - i2[0]) / 7
let err1 = (i1 - i1[0] - kk * lsb1) / lsb1
let err2 = (i2 - i2[0] - kk * lsb2) / lsb2
let inl1 = vecmax(abs(err1))
let inl2 = vecmax(abs(err2))
let dnl1 = vecmax(abs((i1[1] - i1[0]) / lsb1 - 1))
let inl_lsb = max(inl1, inl2)
let i_unit_b1_ua = lsb1 / 2 * 1e6
let i_unit_b2_ua = lsb2 / 2 * 1e6
let fs_b1_ua = i1[7] * 1e6
let fs_b2_ua = i2[7] * 1e6
let icm_b1_ua = icm1 * 1e6
let icm_b2_ua = icm2 * 1e6
let p_static_mw = mean(pw) * 1e3
print i1 i2
echo "inl_lsb = $&inl_lsb"
echo "inl_b1_lsb = $&inl1"
echo "inl_b2_lsb = $&inl2"
echo "i_unit_b1_ua = $&i_unit_b1_ua"
echo "i_unit_b2_ua = $&i_unit_b2_ua"
echo "fs_b1_ua = $&fs_b1_ua"
echo "fs_b2_ua = $&fs_b2_ua"
echo "icm_b1_ua = $&icm_b1_ua"
echo "icm_b2_ua = $&icm_b2_ua"
echo "p_static_mw = $&p_static_mw"
* output resistance at code 7 (m_p and i2_p carry 7 sources, m_n and i2_n 7 sinks): +10 mV on each
let ip7 = i(vmp)
let in7 = i(vmn)
let jp7 = i(vip)
let jn7 = i(vin)
set ip7v = $&ip7
set in7v = $&in7
set jp7v = $&jp7
set jn7v = $&jn7
alter vmp dc = 0.31
alter vmn dc = 0.31
alter vip dc = 0.31
alter vin dc = 0.31
op
let rout_b1_src_kohm = -0.01 / (i(vmp) - $ip7v) / 1e3
let rout_b1_snk_kohm = -0.01 / (i(vmn) - $in7v) / 1e3
let rout_b2_src_kohm = -0.01 / (i(vip) - $jp7v) / 1e3
let rout_b2_snk_kohm = -0.01 / (i(vin) - $jn7v) / 1e3
alter vmp dc = 0.3
alter vmn dc = 0.3
alter vip dc = 0.3
alter vin dc = 0.3
echo "rout_b1_src_kohm = $&rout_b1_src_kohm"
echo "rout_b1_snk_kohm = $&rout_b1_snk_kohm"
echo "rout_b2_src_kohm = $&rout_b2_src_kohm"
echo "rout_b2_snk_kohm = $&rout_b2_snk_kohm"
* ---- code-step transient, power, en low ----
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
save i(vmp) i(vmn) i(vip) i(vin) i(vdd)
* step limit 20 ps (30 ps code edges): 124 against 300 CPU-seconds at 5 ps, settling 0.540 against 0.553 ns,
* the rest unchanged (dac, tt)
tran 5p 130n 0 20p
let id1 = (i(vmp) - i(vmn)) / 2
let id2 = (i(vip) - i(vin)) / 2
* settling: last time within the 2.5 ns window that the current is off its final value by more than
* 1/4 LSB per side (LSB per side = 2 I_u), counted from the code edge
meas tran fin1_up find id1 at=4.9n
meas tran fin2_up find id2 at=4.9n
meas tran fin1_dn find id1 at=7.4n
meas tran fin2_dn find id2 at=7.4n
* the 0 -> 7 step is 7 LSB: 1/4 LSB = step / 28
let tol1 = abs(fin1_up - fin1_dn) / 28
let tol2 = abs(fin2_up - fin2_dn) / 28
let tt = time
let w_up = (tt gt 2.5n) and (tt lt 4.9n)
let w_dn = (tt gt 5n) and (tt lt 7.4n)
let bad = w_up * ((abs(id1 - fin1_up) gt tol1) or (abs(id2 - fin2_up) gt tol2))
let ts_up = vecmax(bad * tt) - 2.5n
let bad = w_dn * ((abs(id1 - fin1_dn) gt tol1) or (abs(id2 - fin2_dn) gt tol2))
let ts_dn = vecmax(bad * tt) - 5n
let t_settle_ns = max(ts_up, ts_dn) * 1e9
echo "t_settle_ns = $&t_settle_ns"
* power over the running code pattern (2.5 ns .. 27.5 ns, 10 quantizer cycles)
meas tran iavg avg i(vdd) from=2.5n to=27.5n
let p_mw = -iavg * vddc * 1e3
echo "p_mw = $&p_mw"
* en low from 30.1 ns; current after 90 ns of settling (the bias nodes discharge)
meas tran ioff avg i(vdd) from=120n to=130n
let i_off_ua = -ioff * 1e6
echo "i_off_ua = $&i_off_ua"
* ---- start-up: en rising at 100 ns; the last time either array's differential current is more than
* 1 % off its value at 1.19 us ----
save i(vsmp) i(vsmn) i(vsip) i(vsin)
tran 0.5n 1.2u
let is1 = (i(vsmp) - i(vsmn)) / 2
let is2 = (i(vsip) - i(vsin)) / 2
meas tran fs1 find is1 at=1.19u
meas tran fs2 find is2 at=1.19u
let tt = time
let bad = (tt gt 100n) * ((abs(is1 - fs1) gt abs(fs1) / 100) or (abs(is2 - fs2) gt abs(fs2) / 100))
let t_start_ns = (vecmax(bad * tt) - 100n) * 1e9
echo "t_start_ns = $&t_start_ns"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
