* vcm bench: precharge, V_CM and cm_ok
.param tpre=300n
.option reltol=1e-4 method=gear
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
vpre pre 0 pwl(0 0 {tpre} 0 {tpre+0.1n} {vdd} 800n {vdd} 800.1n 0)
Xa en pre vcm vcm cms cmok mip min mqp mqn oip oin oqp oqn pbus pbus vdda 0 vcm
cm1 mip 0 60p
cm2 min 0 60p
cm3 mqp 0 60p
cm4 mqn 0 60p
co1 oip 0 17p
co2 oin 0 17p
co3 oqp 0 17p
co4 oqn 0 17p
* light load on vcm: 2 uA to vss (the LNTA servo input is a gate)
ivl vcm 0 2u
Xb 0 vddb vcmb vcmb cmsb cmokb b1 b2 b3 b4 b5 b6 b7 b8 pbusb pbusb vddb 0 vcm
.ic v(mip)=0 v(min)=0 v(mqp)=0 v(mqn)=0 v(oip)=0 v(oin)=0 v(oqp)=0 v(oqn)=0
.control
set num_threads=1
save v(vcm) v(cmok) v(cms) v(mip) v(oip) v(pbus) v(xa.vmid) i(vdda) i(vddb)
tran 0.2n 1000n uic
meas tran vcm_v find v(vcm) at=290n
meas tran vmid_v find v(xa.vmid) at=290n
meas tran tok when v(cmok)=0.6 rise=1 from=300n
let t_pre_ns = (tok - 300n) * 1e9
meas tran vm_end find v(mip) at=790n
meas tran vo_end find v(oip) at=790n
meas tran cms_end find v(cms) at=790n
let dev_m_mv = (vm_end - vcm_v) * 1e3
let dev_o_mv = (vo_end - vcm_v) * 1e3
meas tran ipk min i(vdda) from=300n to=800n
let i_pre_peak_ma = -ipk * 1e3
meas tran ipre avg i(vdda) from=700n to=790n
let i_pre_idle_ma = -ipre * 1e3
meas tran iidle avg i(vdda) from=900n to=1000n
let i_pre_low_ua = -iidle * 1e6
meas tran ioff avg i(vddb) from=900n to=1000n
let i_en_low_ua = -ioff * 1e6
echo "vcm_v = $&vcm_v"
echo "vmid_v = $&vmid_v"
echo "t_pre_ns = $&t_pre_ns"
echo "dev_m_mv = $&dev_m_mv"
echo "dev_o_mv = $&dev_o_mv"
echo "i_pre_peak_ma = $&i_pre_peak_ma"
echo "i_pre_idle_ma = $&i_pre_idle_ma"
echo "i_pre_low_ua = $&i_pre_low_ua"
echo "i_en_low_ua = $&i_en_low_ua"
.endc
.end
