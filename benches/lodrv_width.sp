* lodrv_width: 25% gate pulse width at 2.5 GHz into the mixer's switch gates

.param flo=2.5e9
.param tper={1/flo}
.param tedge={30p/0.8}
.param pwlo={tper/2 - tedge}
.param v_cm=0.3

vdd vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {v_cm}
vloip loip 0 pulse(0 {vdd} 0 {tedge} {tedge} {pwlo} {tper})
vloqp loqp 0 pulse(0 {vdd} {tper/4} {tedge} {tedge} {pwlo} {tper})
vloin loin 0 pulse(0 {vdd} {tper/2} {tedge} {tedge} {pwlo} {tper})
vloqn loqn 0 pulse(0 {vdd} {3*tper/4} {tedge} {tedge} {pwlo} {tper})

xdut loip loin loqp loqn en gip gqp gin gqn lo_ok vdd 0 lodrv
* loads: a 96 um mixer switch (on, at V_CM) and the mixer's drawn LO route on each output

XLIP cm gip cm 0 sg13_lv_nmos w=96u l=0.13u ng=32
XLQP cm gqp cm 0 sg13_lv_nmos w=96u l=0.13u ng=32
XLIN cm gin cm 0 sg13_lv_nmos w=96u l=0.13u ng=32
XLQN cm gqn cm 0 sg13_lv_nmos w=96u l=0.13u ng=32
cwip gip 0 34f
cwqp gqp 0 34f
cwin gin 0 34f
cwqn gqn 0 34f

* threshold reference: the switch's geometry, on, VSB = V_CM
vrd rd 0 {v_cm+1m}
XREF rd vdd cm 0 sg13_lv_nmos w=96u l=0.13u ng=32

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vthr = 0.3 + @n.xref.nsg13_lv_nmos[vth]
let vhalf = v(vdd)/2
set vt = $&vthr
set vh = $&vhalf
save gip gqp gin gqn loip vdd#branch
tran 1p 4.4n 0 1p
meas tran ta when v(loip)=$vh rise=2
meas tran tb when v(loip)=$vh rise=3
let tp = tb - ta
let wmin = 1
let w50min = 1
let wfail = 0
foreach g gip gqp gin gqn
  meas tran gmax max v($g) from=2n to=4.4n
  if gmax < $vt
    let wfail = 1
  end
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
meas tran r1 when v(gip)=$vt rise=1 td=2n
meas tran f1 when v(gip)=$vt fall=1 td=$&r1
meas tran r2 when v(gqp)=$vt rise=1 td=$&r1
meas tran f2 when v(gqp)=$vt fall=1 td=$&r2
meas tran r3 when v(gin)=$vt rise=1 td=$&r2
meas tran f3 when v(gin)=$vt fall=1 td=$&r3
meas tran r4 when v(gqn)=$vt rise=1 td=$&r3
meas tran f4 when v(gqn)=$vt fall=1 td=$&r4
meas tran r5 when v(gip)=$vt rise=1 td=$&r4
let ov = vector(4)
let ov[0] = f1 - r2
let ov[1] = f2 - r3
let ov[2] = f3 - r4
let ov[3] = f4 - r5
let overlap_ps = 1e12*vecmax(ov) - 1e15*wfail
let width_pct = 100*w50min
let width_thr_pct = 100*wmin*(1 - wfail)
meas tran idd avg i(vdd) from=$&ta to=$&tb
let p_mw = -2e3*idd*$vh
echo "p_mw = $&p_mw"
echo "width_pct = $&width_pct"
echo "width_thr_pct = $&width_thr_pct"
echo "overlap_ps = $&overlap_ps"
echo "vthr = $vt"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
