* lnta_gm: LNTA transconductance into 20 ohm and open-circuit RF voltage per EMF

.param v_cm={vdd/4}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre pre 0 0
vcm vcm 0 {v_cm}
* vbn: a diode as the bias cell's output branch
ibn vdd vbn 140u
XRN vbn vbn 0 0 sg13_lv_nmos w=2.7u l=0.13u ng=2
* rfin through an ideal DC block, fb on rfout, rfout into 20 ohm to V_CM
vs src 0 dc 0 ac 1
cblk src rfin 1
xdut rfin rfout rfout vbn vcm en pre vdd 0 lnta
rload rfout ld 20
vld ld 0 {v_cm}
* second copy: EMF, 50 ohm and 200 fF pad in, 200 fF of switches on rfout
ve e2 0 dc 0 ac 1
rs2 e2 p2 50
cp2 p2 0 200f
cb2 p2 rfin2 1
xdut2 rfin2 rfout2 rfout2 vbn vcm en pre vdd 0 lnta
csw2 rfout2 0 200f

.options reltol=1e-4
.control
set num_threads=1
op
let vo = v(rfout)
set vout_dc = $&vo
ac lin 1 2.4e9 2.4e9
let g1 = 1e3 * mag(i(vld)) / mag(v(rfin))
set gm_ms = $&g1
let vo2 = mag(v(rfout2))
set voc_emf = $&vo2
ac lin 1 100e6 100e6
let g2 = 1e3 * mag(i(vld)) / mag(v(rfin))
set gm100_ms = $&g2
echo "gm_ms = $gm_ms"
echo "gm100_ms = $gm100_ms"
echo "vout_dc = $vout_dc"
echo "voc_emf = $voc_emf"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
