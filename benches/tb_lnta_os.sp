* lnta servo offset over mismatch
Vdl vddl 0 {vdd}
Vcm vcm 0 {vdd/4}
Ven en 0 {vdd}
Vdb vddb 0 {vdd}
X2 en vbn vb vbp vref bok vddb 0 bias
X1 rfin rfout rfout vbn vcm en 0 vddl 0 lnta
* source, pad and DC block; node M through the on switches (20 ohm)
Rs src 0 50
Cpad src 0 200f
Cblk src rfin 1
Csw rfout 0 200f
Rm rfout xm 20
Cm xm 0 26p
.control
set num_threads=1
option reltol=1e-5
op
* offset of rfout (= node M: no DC current through the switches here) against vcm
let os_mv = 1e3*(v(rfout) - v(vcm))
* divider ratios: sense (fb -> sen) and reference (vcm -> ref); their part at rfout
let kf = v(x1.sen)/v(rfout)
let kc = v(x1.ref)/v(vcm)
let div_mv = 1e3*v(vcm)*(kc/kf - 1)
* OTA input offset (sen - ref) referred to rfout
let ota_mv = 1e3*(v(x1.sen) - v(x1.ref))/kf
* its parts from the threshold shifts: pair, mirror (through gm3/gm1); rest = finite gain, current factors
let vt1 = abs(@n.x1.xm1.nsg13_lv_pmos[vth])
let vt2 = abs(@n.x1.xm2.nsg13_lv_pmos[vth])
let vt3 = @n.x1.xm3.nsg13_lv_nmos[vth]
let vt4 = @n.x1.xm4.nsg13_lv_nmos[vth]
let g1 = @n.x1.xm1.nsg13_lv_pmos[gm]
let g3 = @n.x1.xm3.nsg13_lv_nmos[gm]
let pair_mv = 1e3*(vt1 - vt2)/kf
let mirror_mv = 1e3*(vt4 - vt3)*(g3/g1)/kf
let rest_mv = ota_mv - pair_mv - mirror_mv
* OTA levels and headroom of its output branch and tail, VDS - VDSAT (mV)
let so_v = v(x1.so)
let x1_v = v(x1.x1)
let gm1_us = 1e6*g1
let gm3_us = 1e6*g3
let hm2 = 1e3*(abs(@n.x1.xm2.nsg13_lv_pmos[vds]) - abs(@n.x1.xm2.nsg13_lv_pmos[vdss]))
let hm4 = 1e3*(abs(@n.x1.xm4.nsg13_lv_nmos[vds]) - abs(@n.x1.xm4.nsg13_lv_nmos[vdss]))
let hm5 = 1e3*(abs(@n.x1.xm5.nsg13_lv_pmos[vds]) - abs(@n.x1.xm5.nsg13_lv_pmos[vdss]))
echo "os_mv = $&os_mv"
echo "div_mv = $&div_mv"
echo "ota_mv = $&ota_mv"
echo "pair_mv = $&pair_mv"
echo "mirror_mv = $&mirror_mv"
echo "rest_mv = $&rest_mv"
echo "so_v = $&so_v"
echo "x1_v = $&x1_v"
echo "gm1_us = $&gm1_us"
echo "gm3_us = $&gm3_us"
echo "vds_margin_mv_m2 = $&hm2"
echo "vds_margin_mv_m4 = $&hm4"
echo "vds_margin_mv_m5 = $&hm5"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
