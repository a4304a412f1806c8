* bbgm bench: gm2, output resistance, power-down
.param vcm0=0.3
.option reltol=1e-4 method=gear
vddb vddb 0 {vdd}
ib vddb vb 10u
XMb vb vb 0 0 sg13_lv_nmos w=2u l=1u
vpd0 pd0 0 0
vpd1 pd1 0 {vdd}
* inputs of Xa: DC at V_CM, AC set per analysis
vip inp 0 dc {vcm0} ac 0.5
vin inn 0 dc {vcm0} ac 0.5 180
vdda vdda 0 {vdd}
Xa inp inn opa ona vb pd0 vdda 0 bbgm
vop opa 0 dc {vcm0} ac 0
von ona 0 dc {vcm0} ac 0
* Xb: common-mode step of +20 mV on both inputs at 20 ns
vcb incb 0 pwl(0 {vcm0} 20n {vcm0} 20.1n {vcm0+0.02})
vddb2 vdd2 0 {vdd}
Xb incb incb opb onb vb pd0 vdd2 0 bbgm
cb1 opb 0 12p
cb2 onb 0 12p
* Xc: power-down
vddc vdd3 0 {vdd}
Xc 0 0 opc onc vb pd1 vdd3 0 bbgm
.control
set num_threads=1
* ---- DC ----
op
let vout_cm_mv = (v(opb) + v(onb)) / 2 * 1e3
let vout_diff_mv = (v(opb) - v(onb)) * 1e3
let p_mw = -i(vddb2) * v(vdd2) * 1e3
let vs_v = v(xb.vs)
echo "vout_cm_mv = $&vout_cm_mv"
echo "vout_diff_mv = $&vout_diff_mv"
echo "vs_v = $&vs_v"
echo "p_mw = $&p_mw"
* ---- gm2: differential input (1 V diff), outputs held ----
ac dec 10 100k 1g
let gmm = mag(i(vop) - i(von))
meas ac gm2 find gmm at=1meg
let gm2_ms = gm2 * 1e3
meas ac gm100 find gmm at=100meg
let gm2_100m_ms = gm100 * 1e3
echo "gm2_ms = $&gm2_ms"
echo "gm2_100m_ms = $&gm2_100m_ms"
* ---- output resistance: outputs driven (differential 1 V, then common mode 1 V), inputs AC 0 ----
alter vip acmag=0
alter vin acmag=0
alter vop acmag=0.5
alter von acmag=0.5
alter @von[acphase]=180
ac lin 1 100k 100k
let rout_kohm = -0.5 / real(i(vop)) / 1e3
echo "rout_kohm = $&rout_kohm"
alter @von[acphase]=0
ac lin 1 100k 100k
let rout_cm_kohm = -0.5 / real(i(vop)) / 1e3
echo "rout_cm_kohm = $&rout_cm_kohm"
* ---- common-mode input (1 V on both), outputs held: common-mode output transconductance ----
alter vop acmag=0
alter von acmag=0
alter vip acmag=1
alter vin acmag=1
alter @vin[acphase]=0
ac lin 1 1meg 1meg
* by construction the output common mode follows the input common mode through the diode loads
* (vs follows the input common mode); what reaches integrator 2 differentially is the figure
let gm_cm = abs((i(vop) + i(von)) / 2)
let gm_cd = abs(i(vop) - i(von))
let gm_cm_us = gm_cm * 1e6
let gm_cd_us = gm_cd * 1e6
echo "gm_cm_us = $&gm_cm_us"
echo "gm_cd_us = $&gm_cd_us"
* ---- transient: common-mode step (Xb), power-down current (Xc) ----
save v(opb) v(onb) i(vddc)
tran 20p 120n
let vocm = (v(opb) + v(onb)) / 2
meas tran vcm0 find vocm at=19n
meas tran vcmmax max vocm from=20n to=120n
meas tran vcmend find vocm at=119n
let vod = v(opb) - v(onb)
meas tran vodmax max vod from=20n to=120n
meas tran vodmin min vod from=20n to=120n
let cm_step_out_mv = (vcmmax - vcm0) * 1e3
let cm_step_end_mv = (vcmend - vcm0) * 1e3
let cm_step_diff_mv = max(abs(vodmax), abs(vodmin)) * 1e3
echo "cm_step_out_mv = $&cm_step_out_mv"
echo "cm_step_end_mv = $&cm_step_end_mv"
echo "cm_step_diff_mv = $&cm_step_diff_mv"
meas tran ipd avg i(vddc) from=100n to=120n
let i_pd_ua = -ipd * 1e6
echo "i_pd_ua = $&i_pd_ua"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
