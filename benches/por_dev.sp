* por_dev: the device figures behind cells/por.spice's sizes, at one corner (no cell instance)
*   vsg_trip_v   V_SG of MP (sg13_lv_pmos W=2u L=4u) at I_trip = 4.7 uA, V_SD = 0.4 V (9.4 uA/sq)
*   gmid_trip    its gm/I_D there (1/V), from V_SG at 4.7 uA and 5.2 uA
*   vsg_arm_v    V_SG of MC (W=1u L=4u) at 0.23 uA, V_SD = 0.5 V: the arm level's device drop
*   r_d_kohm     rppd W=0.5u L=160u (R_D);  r_c_mohm  rhigh W=0.5u L=744u (R_C)
*   mr_ratio_03, mr_ratio_12  reset PMOS XMR (1u/0.13u, V_SG = V) over the latch's NMOS stack
*                (2 x 0.15u/0.13u, V_GS = V), both at V_DS = V/2, for V = 0.3 V and 1.2 V
*   set_ratio    set stack (2 x 2u/0.13u, V_GS = V) over XMR (V_SG = V), V_DS = V/2, V = vdd
vs s 0 1.2
vd d 0 0.8
vgp gp 0 0.4
xmp d gp s s sg13_lv_pmos w=2u l=4u
vs2 s2 0 1.2
vd2 d2 0 0.7
vgc gc 0 0.7
xmc d2 gc s2 s2 sg13_lv_pmos w=1u l=4u
vr1 r1 0 0.1
xrd r1 0 0 rppd w=0.5u l=160u
vr2 r2 0 0.1
xrc r2 0 0 rhigh w=0.5u l=744u
* ratio devices, supply vx swept
vx x 0 {vdd}
bhx hx 0 v = v(x) / 2
xmr hx 0 x x sg13_lv_pmos w=1u l=0.13u
xn1 hx x n1 0 sg13_lv_nmos w=0.15u l=0.13u
xn2 n1 x 0 0 sg13_lv_nmos w=0.15u l=0.13u
xs1 hx x s1 0 sg13_lv_nmos w=2u l=0.13u
xs2 s1 x 0 0 sg13_lv_nmos w=2u l=0.13u
.control
set num_threads=1
save @n.xmp.nsg13_lv_pmos[ids] @n.xmc.nsg13_lv_pmos[ids] i(vr1) i(vr2) @n.xmr.nsg13_lv_pmos[ids] @n.xn1.nsg13_lv_nmos[ids] @n.xs1.nsg13_lv_nmos[ids] v(gp) v(gc)
* MP: gate swept, V_SG = 1.2 - v(gp)
dc vgp 0.8 0 -0.001
let ip = abs(@n.xmp.nsg13_lv_pmos[ids])
let vsg = 1.2 - v(gp)
let m1 = -1
let m2 = -1
meas dc m1 find vsg when ip=4.7e-6
meas dc m2 find vsg when ip=5.2e-6
let vsg_trip_v = m1
let gmid_trip = ln(5.2 / 4.7) / (m2 - m1)
set vsg_trip_v = "$&vsg_trip_v"
set gmid_trip = "$&gmid_trip"
* MC
dc vgc 1.0 0 -0.001
let ic = abs(@n.xmc.nsg13_lv_pmos[ids])
let vsgc = 1.2 - v(gc)
let m3 = -1
meas dc m3 find vsgc when ic=0.23e-6
set vsg_arm_v = "$&m3"
* resistors and ratios
op
let r_d_kohm = 0.1 / abs(i(vr1)) / 1e3
let r_c_mohm = 0.1 / abs(i(vr2)) / 1e6
set r_d_kohm = "$&r_d_kohm"
set r_c_mohm = "$&r_c_mohm"
dc vx 0.3 1.2 0.9
let imr = abs(@n.xmr.nsg13_lv_pmos[ids])
let inn = abs(@n.xn1.nsg13_lv_nmos[ids])
let mr = imr / inn
let mr_ratio_03 = mr[0]
let mr_ratio_12 = mr[1]
set mr_ratio_03 = "$&mr_ratio_03"
set mr_ratio_12 = "$&mr_ratio_12"
op
let set_ratio = abs(@n.xs1.nsg13_lv_nmos[ids]) / abs(@n.xmr.nsg13_lv_pmos[ids])
echo "vsg_trip_v = $vsg_trip_v"
echo "gmid_trip = $gmid_trip"
echo "vsg_arm_v = $vsg_arm_v"
echo "r_d_kohm = $r_d_kohm"
echo "r_c_mohm = $r_c_mohm"
echo "mr_ratio_03 = $mr_ratio_03"
echo "mr_ratio_12 = $mr_ratio_12"
echo "set_ratio = $&set_ratio"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
