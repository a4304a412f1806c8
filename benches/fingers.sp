Hinrex finger bench: one multi-finger device against its fingers
.param vgs = 0.5
.param vds = 0.6
vd d 0 {vds}
vg1 g1 0 dc {vgs} ac 1
vg2 g2 0 dc {vgs} ac 1
vg3 g3 0 dc {vgs} ac 1
* the LNTA's MN as drawn (65 fingers of 2 um): schematic, merged extraction, finger by finger;
* gate capacitance at 1 GHz, drain at AC ground
xsch d g1 0 0 sg13_lv_nmos w=130u l=0.13u ng=65
xmrg d g2 0 0 sg13_lv_nmos w=130u l=0.13u ng=65 ad=25p as=25p pd=157u ps=157u pre_layout=0
xfng d g3 0 0 fing m=65
.subckt fing d g s b
xf d g s b sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u pre_layout=0
.ends fing

.control
set num_threads=1
ac lin 1 1e9 1e9
let cgg_sch_ff = -1e15 * imag(i(vg1)) / (2 * pi * 1e9)
let cgg_merged_ff = -1e15 * imag(i(vg2)) / (2 * pi * 1e9)
let cgg_fingers_ff = -1e15 * imag(i(vg3)) / (2 * pi * 1e9)
echo "cgg_sch_ff = $&cgg_sch_ff"
echo "cgg_merged_ff = $&cgg_merged_ff"
echo "cgg_fingers_ff = $&cgg_fingers_ff"
.endc
.end
