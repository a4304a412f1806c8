* dac_match bench: DAC arrays INL and DNL, one mismatch sample
.param vcm0 = {vdd / 4}
.option method=gear reltol=1e-5
.csparam vddc = {vdd}
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vddb vref 10u
xmref vref vref 0 0 sg13_lv_nmos w=2u l=1u
ven en 0 {vdd}
vcm vcm 0 {vcm0}
vmp m_p 0 {vcm0}
vmn m_n 0 {vcm0}
vip i2_p 0 {vcm0}
vin i2_n 0 {vcm0}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
xdut d0 d1 d2 m_p m_n i2_p i2_n vref vcm en vdd 0 dac3
.control
set num_threads=1
let i1 = vector(8)
let i2 = vector(8)
let j = 0
while j < 8
  alter vd0 dc = (j % 2) * vddc
  alter vd1 dc = (floor(j / 2) % 2) * vddc
  alter vd2 dc = floor(j / 4) * vddc
  op
  let i1[j] = (i(vmp) - i(vmn)) / 2
  let i2[j] = (i(vip) - i(vin)) / 2
  let j = j + 1
end
let kk = vector(8)
let kd = vector(7)
let lsb1 = (i1[7] - i1[0]) / 7
let lsb2 = (i2[7] - i2[0]) / 7
let inl_b1_lsb = vecmax(abs((i1 - i1[0] - kk * lsb1) / lsb1))
let inl_b2_lsb = vecmax(abs((i2 - i2[0] - kk * lsb2) / lsb2))
let s1 = vector(7)
let s2 = vector(7)
let j = 0
while j < 7
  let s1[j] = (i1[j + 1] - i1[j]) / lsb1 - 1
  let s2[j] = (i2[j + 1] - i2[j]) / lsb2 - 1
  let j = j + 1
end
let dnl_b1_lsb = vecmax(abs(s1))
let dnl_b2_lsb = vecmax(abs(s2))
let inl_lsb = max(inl_b1_lsb, inl_b2_lsb)
let dnl_lsb = max(dnl_b1_lsb, dnl_b2_lsb)
let lsb_b1_ua = lsb1 * 1e6
let lsb_b2_ua = lsb2 * 1e6
echo "lsb_b1_ua = $&lsb_b1_ua"
echo "lsb_b2_ua = $&lsb_b2_ua"
echo "inl_b1_lsb = $&inl_b1_lsb"
echo "dnl_b1_lsb = $&dnl_b1_lsb"
echo "inl_b2_lsb = $&inl_b2_lsb"
echo "dnl_b2_lsb = $&dnl_b2_lsb"
echo "inl_lsb = $&inl_lsb"
echo "dnl_lsb = $&dnl_lsb"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
