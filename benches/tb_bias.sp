* tb_bias: bias core at one corner: en 0 -> 1 at 50 ns, currents, bias_ok time, power-down current
Vd vdd 0 {vdd}
Ven en 0 pulse(0 {vdd} 50n 100p 100p 1 2)
X1 en vbn vb vbp vref bias_ok vdd 0 bias
.control
set num_threads=1
option reltol=1e-4 method=gear
save all @n.x1.xm1.nsg13_lv_nmos[ids] @n.x1.xmnb.nsg13_lv_nmos[ids] @n.x1.xmnr.nsg13_lv_nmos[ids] @n.x1.xmpp.nsg13_lv_pmos[ids] @n.x1.xmnn.nsg13_lv_nmos[ids] @n.x1.xmpk.nsg13_lv_pmos[ids]
op
let ipd_ua = -1e6*i(vd)
set ipd_ua = $&ipd_ua
tran 0.5n 1u
meas tran tok when v(bias_ok)=0.6 rise=1
let t_ok_ns = (tok-50n)*1e9
set t_ok_ns = $&t_ok_ns
meas tran ivdd avg i(vd) from=0.8u to=1u
let p_mw = -ivdd*1e3*v(vdd)[0]
set p_mw = $&p_mw
let icore_ua = 1e6*@n.x1.xm1.nsg13_lv_nmos[ids]
let ivb_ua = 1e6*@n.x1.xmnb.nsg13_lv_nmos[ids]
let ivref_ua = 1e6*@n.x1.xmnr.nsg13_lv_nmos[ids]
let ivbp_ua = 1e6*@n.x1.xmpp.nsg13_lv_pmos[ids]
let ivbn_ua = 1e6*@n.x1.xmnn.nsg13_lv_nmos[ids]
let iok_ua = 1e6*@n.x1.xmpk.nsg13_lv_pmos[ids]
meas tran icore_ua find icore_ua at=0.99u
meas tran ivb_ua find ivb_ua at=0.99u
meas tran ivref_ua find ivref_ua at=0.99u
meas tran ivbp_ua find ivbp_ua at=0.99u
meas tran ivbn_ua find ivbn_ua at=0.99u
meas tran iok_ua find iok_ua at=0.99u
meas tran vbn_v find v(vbn) at=1u
meas tran vb_v find v(vb) at=1u
meas tran vbp_v find v(vbp) at=1u
meas tran vref_v find v(vref) at=1u
meas tran vok_v find v(x1.vok) at=1u
echo "t_ok_ns = $t_ok_ns"
echo "p_mw = $p_mw"
echo "ipd_ua = $ipd_ua"
.endc
.end
