* lodrv bench: pulse timing, power, power-down current
.include $ROOT/cells/mixer.spice

* flo (LO frequency) is given on the command line: flo=2.5e9 for the checks, 2.4e9 for power
.param tper={1/flo}
.param tedge={30p/0.8}
.param pwlo={tper/2 - tedge}
.param v_cm=0.3

* supplies (separate sources so each copy's current is seen alone)
vddr vddr 0 {vdd}
vddh vddh 0 {vdd}
vddl vddl 0 {vdd}
ven  en 0 {vdd}
vpd  pd 0 {vdd}
vcmr cmr 0 {v_cm}

* LO: four ideal 50% clocks, 30 ps 10-90% edges
vloip loip 0 pulse(0 {vdd} 0 {tedge} {tedge} {pwlo} {tper})
vloqp loqp 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {pwlo} {tper})
vloin loin 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {pwlo} {tper})
vloqn loqn 0 pulse(0 {vdd} {3*tper/4} {tedge} {tedge} {pwlo} {tper})

* running copy: mixer rf and node M held at V_CM by ideal sources (node M is an AC ground at LO)
xdrv loip loin loqp loqn en gip gqp gin gqn lok vddr 0 lodrv
xmix cmr gip gqp gin gqn cmr cmr cmr cmr 0 0 mixer

* power-down, LO held high
xdrvh vddh vddh vddh vddh 0 hip hqp hin hqn hok vddh 0 lodrv
xmixh rfh hip hqp hin hqn mhip mhqp mhin mhqn pd 0 mixer
* power-down, LO held low
xdrvl 0 0 0 0 0 lip lqp lin lqn lok2 vddl 0 lodrv
xmixl rfl lip lqp lin lqn mlip mlqp mlin mlqn pd 0 mixer

* R_on copy: the mixer cell with gip at vdd, 1 mV across the switch, node M at V_CM (DC, body at vss)
vron rfr 0 {v_cm+1m}
xmixr rfr vddr 0 0 0 cmr cmr cmr cmr 0 0 mixer

* threshold reference: one switch of the mixer's size, on, VSB = V_CM
vrd rd 0 {v_cm+1m}
XREF rd vddr cmr 0 sg13_lv_nmos w=144u l=0.13u ng=48

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vthr = 0.3 + @n.xref.nsg13_lv_nmos[vth]
let ron_ohm = abs(1m/i(vron))
set ron = $&ron_ohm
let vdd0 = v(vddr)
let vhalf = vdd0/2
let v10 = 0.1*vdd0
let v90 = 0.9*vdd0
set vt = $&vthr
set vh = $&vhalf
set vlo = $&v10
set vhi = $&v90
set vd0 = $&vdd0
save loip gip gqp gin gqn vddr#branch vddh#branch vddl#branch hip hqp hin hqn mhip rfh
tran 1p 5n 0 1p
meas tran ta when v(loip)=$vh rise=2
meas tran tb when v(loip)=$vh rise=3
let tp = tb - ta
let t0 = 2n
* pulse widths at the switch threshold and at vdd/2
let wmin = 1
let w50min = 1
foreach g gip gqp gin gqn
  meas tran tr when v($g)=$vt rise=1 td=2n
  meas tran tf when v($g)=$vt fall=1 td=$&tr
  meas tran tr5 when v($g)=$vh rise=1 td=2n
  meas tran tf5 when v($g)=$vh fall=1 td=$&tr5
  let w = (tf - tr)/tp
  let w5 = (tf5 - tr5)/tp
  if w < wmin
    let wmin = w
  end
  if w5 < w50min
    let w50min = w5
  end
end
* gaps between adjacent pulses at the threshold: next rise minus previous fall
let gmin = 1
meas tran trn when v(gip)=$vt rise=1 td=2n
let tdp = trn - tp/2
meas tran tfp when v(gqn)=$vt fall=1 td=$&tdp
let gmin = min(gmin, trn - tfp)
meas tran trn when v(gqp)=$vt rise=1 td=2n
let tdp = trn - tp/2
meas tran tfp when v(gip)=$vt fall=1 td=$&tdp
let gmin = min(gmin, trn - tfp)
meas tran trn when v(gin)=$vt rise=1 td=2n
let tdp = trn - tp/2
meas tran tfp when v(gqp)=$vt fall=1 td=$&tdp
let gmin = min(gmin, trn - tfp)
meas tran trn when v(gqn)=$vt rise=1 td=2n
let tdp = trn - tp/2
meas tran tfp when v(gin)=$vt fall=1 td=$&tdp
let gmin = min(gmin, trn - tfp)
meas tran t10 when v(gip)=$vlo rise=1 td=2n
meas tran t90 when v(gip)=$vhi rise=1 td=2n
* supply power of the running copy over whole LO cycles, power-down currents at the end
let t1 = t0 + 6*tp
meas tran ivdd avg vddr#branch from=$&t0 to=$&t1
meas tran ih avg vddh#branch from=4n to=5n
meas tran il avg vddl#branch from=4n to=5n
meas tran vmh max v(mhip) from=4n to=5n
let width_pct = 100*wmin
let width50_pct = 100*w50min
let gap_ps = gmin*1e12
let overlap_ps = 0
if gap_ps < 0
  let overlap_ps = -gap_ps
end
let trise_ps = (t90 - t10)*1e12
let p_lo_mw = -ivdd*$vd0*1e3
let ipdh_ua = -ih*1e6
let ipdl_ua = -il*1e6
let ipd_ua = ipdh_ua
if ipdl_ua > ipd_ua
  let ipd_ua = ipdl_ua
end
let vbb_pd_mv = vmh*1e3
echo "vthr = $vt"
echo "ron_ohm = $ron"
echo "overlap_ps = $&overlap_ps"
echo "gap_ps = $&gap_ps"
echo "width_pct = $&width_pct"
echo "width50_pct = $&width50_pct"
echo "trise_ps = $&trise_ps"
echo "p_lo_mw = $&p_lo_mw"
echo "ipdh_ua = $&ipdh_ua"
echo "ipdl_ua = $&ipdl_ua"
echo "ipd_ua = $&ipd_ua"
echo "vbb_pd_mv = $&vbb_pd_mv"
.endc
.end
