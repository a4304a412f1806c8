* mixer bench: open-loop first stage with an ideal transconductor
.include $ROOT/cells/mixer.spice

.param v_cm=0.3
.param gm1=80m
.param fbb=5e6
.param frf={flo+fbb}
.param tper={1/flo}
.param tedge={30p/0.8}
.param pwlo={tper/2 - tedge}

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpd pd 0 0
vcm cm 0 {v_cm}

* LO: four ideal 50% clocks, 30 ps 10-90% edges
vloip loip 0 pulse(0 {vdd} 0 {tedge} {tedge} {pwlo} {tper})
vloqp loqp 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {pwlo} {tper})
vloin loin 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {pwlo} {tper})
vloqn loqn 0 pulse(0 {vdd} {3*tper/4} {tedge} {tedge} {pwlo} {tper})

* RF source and ideal LNTA model (bench only)
vs emf 0 dc 0 sin(0 10m {frf})
rs emf vin 50
rin vin 0 50
glna 0 rf vin 0 {gm1}
rout rf cm 300
cout rf 0 0.1p

xdrv loip loin loqp loqn en gip gqp gin gqn lok vdd 0 lodrv
xmix rf gip gqp gin gqn mip mqp min mqn pd 0 mixer
.ic v(mip)={v_cm} v(mqp)={v_cm} v(min)={v_cm} v(mqn)={v_cm} v(rf)={v_cm}

* standalone Z_RF copy: same LNTA model, switches held off, node M at V_CM (AC only)
vzac rfz2 rfz dc 0 ac 1
rout2 rfz cm 300
cout2 rfz 0 0.1p
vzb rfz2 0 dc {v_cm}
xmixz rfz 0 0 0 0 cm cm cm cm 0 0 mixer

* R_on copy: one switch on (gate at vdd), node M side at V_CM, 1 mV across
vron rfr 0 {v_cm+1m}
xmixr rfr vdd 0 0 0 cm cm cm cm 0 0 mixer

* frequencies as node voltages, for the control section
vfl fl 0 {flo}
vfr fr 0 {frf}

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let ron_ohm = abs(1m/i(vron))
set ron = $&ron_ohm
set f0 = $&v(fl)
set f1 = $&v(fr)
set vd0 = $&v(vdd)
ac lin 1 $f0 $f0
let yz = i(vzac)
let zrf = 1/abs(yz)
let crf = abs(imag(yz))/(2*pi*$f0)
set zrf = $&zrf
set crf = $&crf
save v(mip) v(min) v(mqp) v(mqn) v(rf) v(vin) vdd#branch
tran 10p 300n 100n 10p
meas tran ivdd avg vdd#branch from=100n to=300n
set ivd = $&ivdd
linearize v(mip) v(min) v(mqp) v(mqn) v(rf) v(vin)
let wb = 2*pi*5e6
let wr = 2*pi*$f1
let vd = v(mip) - v(min)
let vq = v(mqp) - v(mqn)
let ad = 2*sqrt(mean(vd*cos(wb*time))^2 + mean(vd*sin(wb*time))^2)
let aq = 2*sqrt(mean(vq*cos(wb*time))^2 + mean(vq*sin(wb*time))^2)
let arf = 2*sqrt(mean(v(rf)*cos(wr*time))^2 + mean(v(rf)*sin(wr*time))^2)
let avin = 2*sqrt(mean(v(vin)*cos(wr*time))^2 + mean(v(vin)*sin(wr*time))^2)
let gbb_db = 20*log10(ad/10m)
let gbbq_db = 20*log10(aq/10m)
let gbb_vin_db = 20*log10(ad/avin)
let zin_ohm = arf/(80m*avin)
let p_lo_mw = abs($ivd)*$vd0*1e3
let vbbdc_mv = mean(v(mip))*1e3
echo "gbb_db = $&gbb_db"
echo "gbbq_db = $&gbbq_db"
echo "gbb_vin_db = $&gbb_vin_db"
echo "zin_ohm = $&zin_ohm"
echo "zrf_ohm = $zrf"
let crf_ff = $crf*1e15
echo "crf_ff = $&crf_ff"
echo "p_lo_mw = $&p_lo_mw"
echo "ron_ohm = $ron"
echo "vbbdc_mv = $&vbbdc_mv"
.endc
.end
