* int2_hold bench: integrator 2 with the DAC off
.param vcm0 = {vdd / 4}
.option method=gear reltol=1e-4
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ib vddb vb 10u
xmb vb vb 0 0 sg13_lv_nmos w=2u l=1u
iref vddb vref 10u
xmr vref vref 0 0 sg13_lv_nmos w=2u l=1u
vm m 0 {vcm0}
vpd pd 0 0
vdoff doff 0 0
xgm m m op on vb pd vdd 0 bbgm
xdac 0 0 0 m m op on vref m doff vdd 0 dac3
cop op 0 14p
con on 0 14p
* next stage: a bbgm input pair on the outputs, its outputs held
vddl vddl 0 {vdd}
xld op on lp ln vb pd vddl 0 bbgm
vlp lp 0 {vcm0}
vln ln 0 {vcm0}
* disturbance: 1 uA from on into op for 100 ns
ik on op pwl(0 0 100n 0 101n 1u 200n 1u 201n 0)
.control
set num_threads=1
save v(op) v(on) v(m)
tran 10n 20.2u 0 10n
let vod = (v(op) - v(on)) * 1e3
let voc = (v(op) + v(on)) / 2
meas tran vod0 max vod from=0.2u to=0.3u
meas tran vodend avg vod from=19.2u to=20.2u
meas tran vocend avg voc from=19.2u to=20.2u
meas tran vmend avg v(m) from=19.2u to=20.2u
* differential resistance from the decay (or growth) after the kick: vod ~ exp(-t / (R C))
meas tran vda find vod at=0.25u
meas tran vdb find vod at=0.45u
let rr = vda / vdb
if rr > 0
  let r_diff_kohm = 0.2u / ln(rr) / 14p / 1e3
  echo "r_diff_kohm = $&r_diff_kohm"
else
  echo "int2_hold: vod changed sign in the window: no r_diff figure"
end
let vod_kick_mv = vod0
let vod_end_mv = abs(vodend)
let cm_dev_mv = (vocend - vmend) * 1e3
echo "vod_kick_mv = $&vod_kick_mv"
echo "vod_end_mv = $&vod_end_mv"
echo "cm_dev_mv = $&cm_dev_mv"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
