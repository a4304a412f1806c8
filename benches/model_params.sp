* model_params: the behavioural model's parameters, measured on the blocks
* Run by model/bench.py after the corner's header and the cells' netlist. Figures in SI units as
* "name = value".
.param vcm0 = {vdd / 4}
.csparam vddc = {vdd}
.csparam flo = {flo}

* ---- supply, the macro's bias core, V_CM (ideal vdd/4, the vcm cell's divider ratio)
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en vbn vb vbp vref bok vdd 0 bias
vcm vcm 0 {vcm0}
vpd pd 0 0

* ---- RF node alone: source, pad, LNTA, the switch quad with every gate low, rf wire
vemf s 0 dc 0 ac 1
rsrc s x1 50
cblk x1 rfin 1
cpad rfin 0 200f
xl rfin rf rf vbn vcm en 0 vdd 0 lnta
xsw rf 0 0 0 0 vcm vcm vcm vcm pd 0 mixsw
cw_rf rf 0 15f
* test current into the RF node (Z_RF)
iz 0 rf dc 0 ac 0

* ---- switch on-resistance: 1 mV across each phase's switch, gate at vdd, node M at V_CM
vr1 r1 0 {vcm0 + 1m}
vron1 ra 0 {vcm0}
vron2 rb 0 {vcm0}
vron3 rc 0 {vcm0}
vron4 rd 0 {vcm0}
xr1 r1 vdd 0 0 0 ra 0 0 0 pd 0 mixsw
xr2 r1 0 vdd 0 0 0 rb 0 0 pd 0 mixsw
xr3 r1 0 0 vdd 0 0 0 rc 0 pd 0 mixsw
xr4 r1 0 0 0 vdd 0 0 0 rd pd 0 mixsw

* ---- node M of the I path: C_M array, the switch quad (off, rf at V_CM), gm2 stage, DAC b1 (code 4),
* wire; driven differentially (+-0.5 V), Q pair at AC ground; gm2's outputs held
vrfm rfm 0 {vcm0}
vmip mip 0 dc {vcm0} ac 0.5
vmin min 0 dc {vcm0} ac 0.5 180
vmqp mqp 0 {vcm0}
vmqn mqn 0 {vcm0}
xcm mip mqp min mqn 0 cmarr
xswm rfm 0 0 0 0 mip mqp min mqn pd 0 mixsw
xgm mip min gop gon vb pd vdd 0 bbgm
vgop gop 0 {vcm0}
vgon gon 0 {vcm0}
vc4 c4 0 {vdd}
xdm 0 0 c4 min mip dm2p dm2n vref vcm en vdd 0 dac3
vdm2p dm2p 0 {vcm0}
vdm2n dm2n 0 {vcm0}
cw_mip mip 0 20f
cw_min min 0 20f

* ---- integrator 2 of the I path: C_2 (3 x 4.7 pF a side), gm2's outputs (inputs at V_CM), DAC b2
* (code 4), the bench's load (a bbgm copy), wire; driven differentially
vop op 0 dc {vcm0} ac 0.5
von on 0 dc {vcm0} ac 0.5 180
xc2p op 0 cap_cmim w=39.5u l=39.5u m=3
xc2n on 0 cap_cmim w=39.5u l=39.5u m=3
xg2 vcm vcm op on vb pd vdd 0 bbgm
xd2 0 0 c4 d2mp d2mn on op vref vcm en vdd 0 dac3
vd2mp d2mp 0 {vcm0}
vd2mn d2mn 0 {vcm0}
xld op on lp ln vb pd vdd 0 bbgm
vlp lp 0 {vcm0}
vln ln 0 {vcm0}
cw_op op 0 30f
cw_on on 0 30f

* ---- DAC levels: one path's arrays at codes 0 and 7 (k = 4 d2 + 2 d1 + d0), outputs held at V_CM
xdk0 0 0 0 kmp0 kmn0 kip0 kin0 vref vcm en vdd 0 dac3
vkmp0 kmp0 0 {vcm0}
vkmn0 kmn0 0 {vcm0}
vkip0 kip0 0 {vcm0}
vkin0 kin0 0 {vcm0}
xdk7 vdd vdd vdd kmp7 kmn7 kip7 kin7 vref vcm en vdd 0 dac3
vkmp7 kmp7 0 {vcm0}
vkmn7 kmn7 0 {vcm0}
vkip7 kip7 0 {vcm0}
vkin7 kin7 0 {vcm0}

.control
set num_threads=1
option reltol=1e-4
op
* LNTA input devices by their schematic names (model/bench.py renames them for an extraction)
let gm1 = @n.xl.xmn.nsg13_lv_nmos[gm] + @n.xl.xmp.nsg13_lv_pmos[gm]
echo "gm1 = $&gm1"
* switch R_on of each phase
let r_a = 1m / abs(i(vron1))
let r_b = 1m / abs(i(vron2))
let r_c = 1m / abs(i(vron3))
let r_d = 1m / abs(i(vron4))
let r_sw = (r_a + r_b + r_c + r_d) / 4
let r_sw_max = max(max(r_a, r_b), max(r_c, r_d))
echo "r_sw = $&r_sw"
echo "r_sw_max = $&r_sw_max"
let v_rf = v(rf)
echo "v_rf_dc = $&v_rf"
* DAC levels: each side's current, b1 (node M) and b2 (integrator 2)
foreach k 0 7
  let i1 = (i(vkmp$k) - i(vkmn$k)) / 2
  let i2 = (i(vkip$k) - i(vkin$k)) / 2
  echo "i_b1_$k = $&i1"
  echo "i_b2_$k = $&i2"
end
* baseband admittances and gm2 at 5 MHz (both circuits driven at once)
ac lin 1 5e6 5e6
let w = 2 * pi * 5e6
let ym = -i(vmip) / 0.5
let c_m = imag(ym) / w
let g_m = real(ym)
let gm2 = abs(i(vgop) - i(vgon))
let y2 = -i(vop) / 0.5
let c_2 = imag(y2) / w
let g_2 = real(y2)
echo "c_m = $&c_m"
echo "g_m = $&g_m"
echo "gm2 = $&gm2"
echo "c_2 = $&c_2"
echo "g_2 = $&g_2"
* RF node: open-circuit voltage per EMF at flo, then Z_RF at flo and its odd harmonics (3 to 39)
ac lin 1 $&flo $&flo
let voc_re = real(v(rf))
let voc_im = imag(v(rf))
echo "voc_re = $&voc_re"
echo "voc_im = $&voc_im"
alter vemf acmag = 0
alter iz acmag = 1
let f39 = 39 * flo
ac lin 20 $&flo $&f39
let zr = real(v(rf))
let zi = imag(v(rf))
let j = 0
foreach n 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 33 35 37 39
  let a = zr[j]
  let b = zi[j]
  echo "zrf_re_$n = $&a"
  echo "zrf_im_$n = $&b"
  let j = j + 1
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
