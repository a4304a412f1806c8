Hinrex noise bench, switching run: the mixer running, node M with its baseband side's linear stand-in
* Run by benches/noise.py between the frozen deck's two stages (benches/noise.sp). The RF side as the
* top level wires it (bias, V_CM block, LNTA, LO drivers, the mixer's mixsw and cmarr), the
* specification's source and LO; node M's baseband side (bbgm, DAC, integrator 2, the loop closed by
* its noiseless linear equivalent) replaced by the admittance the frozen deck's BB copy measured at
* 5 MHz (stage 1): a conductance gx and a capacitance cx a half circuit, either sign, on each pair.
* benches/noise.py appends gx_i cx_i gx_q cx_q (S, F) as .param lines; they have no defaults here.
* Prints the measured figures of the consistency check: node M's 5 MHz tone (gain), the mixer's input
* admittance Y_mix = I_mix / V(rfm) at flo + 5 MHz, S11 from V and I at RFIN (as the rx bench); and
* node M's half-circuit impedance at 10 MHz with the mixer running (the load its baseband noise sees).
.param pdbm = -35
.param tmx = 25p
.param vemf = {sqrt(8 * 50 * 1e-3 * 10 ** (pdbm / 10))}
.param vcm0 = {vdd / 4}
.csparam flo = {flo}
.csparam vemf = {vemf}
.csparam tmx = {tmx}

vdd vdd 0 {vdd}

* ---- RF source (benches/lib/env.inc): EMF + 50 ohm, ideal DC block, 200 fF at the port; vim: port current
vemf1 s1 0 sin(0 {vemf} {flo + 5e6})
rsrc s1 x1 50
cblk x1 x2 1
vim x2 rfin 0
cpad rfin 0 200f

* ---- LO (benches/lib/env.inc's breakpoint-free clocks, 30 ps edges), all four held low until 1 ns: every
* switch on while the operating point settles node M on the RF node
.param lsk = {2 * 1.0986 / (2 * 3.14159265 * flo * 30p)}
bloip loip 0 v = ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time)))) * max(0, min(1, (time - 1n) / 30e-12))
bloqp loqp 0 v = ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - pi / 2)))) * max(0, min(1, (time - 1n) / 30e-12))
bloin loin 0 v = ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - pi)))) * max(0, min(1, (time - 1n) / 30e-12))
bloqn loqn 0 v = ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - 3 * pi / 2)))) * max(0, min(1, (time - 1n) / 30e-12))

* ---- the macro's RF side, wired as cells/hinrex.spice wires it (en high, precharge off, pull-downs off)
xbias vdd vbn vb vbp vref bok vdd 0 bias
* V_CM block: its node-M and integrator-2 sense resistors (231 kohm each) are in the stand-in (the BB
* copy has them), so its sense pins sit on its own output here
xvcm vdd 0 vcm vcm cms cmok vcm vcm vcm vcm vcm vcm vcm vcm pbus pbus vdd 0 vcm
xlnta rfin rf rf vbn vcm vdd 0 vdd 0 lnta
xlo loip loin loqp loqn vdd gip gqp gin gqn lok vdd 0 lodrv
cw_rf rf 0 15f
* vimix: the mixer's input current I_mix
vimix rf rfm 0
xsw rfm gip gqp gin gqn mip mqp min mqn 0 0 mixsw
xcm mip mqp min mqn 0 cmarr
cw_mip mip 0 20f
cw_mqp mqp 0 20f
cw_min min 0 20f
cw_mqn mqn 0 20f

* ---- node M's baseband side: the BB copy's differential half-circuit admittance at 5 MHz less the mixer's
* own cells (gx + j 2 pi 5 MHz cx a half circuit), as a floating VCCS and a floating capacitor on each pair
* (half of each: the pair's differential voltage is twice the half circuit's); common mode untouched
* node M's load as the baseband noise sees it: a differential test current of 10 uA at 10 MHz into the
* I pair (+ into M+, - from M-), read over the same window (coherent: two periods); 10 uA gives tens of
* mV at node M, under the 5 MHz tone's hundred
iti 0 mip sin(0 10u 10e6)
itn min 0 sin(0 10u 10e6)
gxi mip min mip min {gx_i / 2}
cxi mip min {cx_i / 2}
gxq mqp mqn mqp mqn {gx_q / 2}
cxq mqp mqn {cx_q / 2}

.nodeset v(mip)={vcm0} v(min)={vcm0} v(mqp)={vcm0} v(mqn)={vcm0}
* the rx bench's tolerances (benches/lib/env.inc: gain and S11 within 0.02 dB of reltol 1e-3)
.options method=gear reltol=1e-2 klu

.control
set num_threads=1
save v(mip) v(min) v(mqp) v(mqn) v(rfm) i(vimix) v(rfin) i(vim) v(vcm)
* 60 ns to settle (as the rx bench), then one period of 5 MHz: coherent for 5 MHz and for flo + 5 MHz
* (flo a multiple of 5 MHz)
tran 2.5p 260n 60n $&tmx
linearize
let t = time
let wb = 2 * pi * 5e6
let wr = 2 * pi * (flo + 5e6)
* phasors X = 2 mean(x cos) - 2 j mean(x sin) (x = |X| cos(w t + arg X)); the EMF is vemf sin(wr t)
let di = v(mip) - v(min)
let dq = v(mqp) - v(mqn)
let vmi = 2 * mean(di * cos(wb * t)) - 2 * j(mean(di * sin(wb * t)))
let vmq = 2 * mean(dq * cos(wb * t)) - 2 * j(mean(dq * sin(wb * t)))
let vrf = 2 * mean(v(rfm) * cos(wr * t)) - 2 * j(mean(v(rfm) * sin(wr * t)))
let imx = 2 * mean(i(vimix) * cos(wr * t)) - 2 * j(mean(i(vimix) * sin(wr * t)))
let vin = 2 * mean(v(rfin) * cos(wr * t)) - 2 * j(mean(v(rfin) * sin(wr * t)))
let iin = 2 * mean(i(vim) * cos(wr * t)) - 2 * j(mean(i(vim) * sin(wr * t)))
let vmt = 2 * mean(di * cos(2 * wb * t)) - 2 * j(mean(di * sin(2 * wb * t)))
* the test current 10 uA sin(2 wb t) is the phasor -j 10 uA; half circuit: half the pair's voltage
let zn = vmt / 2 / (-j(10e-6))
let zn_re = real(zn)
let zn_im = imag(zn)
let ymix = imx / vrf
let gain_sw_i_db = 20 * log10(mag(vmi) / vemf)
let gain_sw_q_db = 20 * log10(mag(vmq) / vemf)
let imix_sw_db = 20 * log10(mag(imx) / vemf)
let ymix_re = real(ymix)
let ymix_im = imag(ymix)
* S11 at flo + 5 MHz from the reflected wave at RFIN, a = (V + 50 I)/2, b = (V - 50 I)/2
let s11_sw_db = 20 * log10(mag(vin - 50 * iin) / mag(vin + 50 * iin))
* settled: node M's common mode against the V_CM block over the window, and its drift (doc/design.md,
* section 12: 10 mV, 5 mV)
let cm_m = (v(mip) + v(min) + v(mqp) + v(mqn)) / 4
let nq = floor(length(cm_m) / 4)
let nl = length(cm_m) - 1
let n3 = nl - nq
let cm_m_err_mv = (mean(cm_m) - mean(v(vcm))) * 1e3
let cm_m_drift_mv = (mean(cm_m[$&n3,$&nl]) - mean(cm_m[0,$&nq])) * 1e3
let settled = (abs(cm_m_err_mv) <= 10) & (abs(cm_m_drift_mv) <= 5)
echo "gain_sw_i_db = $&gain_sw_i_db"
echo "gain_sw_q_db = $&gain_sw_q_db"
echo "imix_sw_db = $&imix_sw_db"
echo "ymix_re = $&ymix_re"
echo "ymix_im = $&ymix_im"
echo "s11_sw_db = $&s11_sw_db"
echo "zn_re = $&zn_re"
echo "zn_im = $&zn_im"
echo "cm_m_err_mv = $&cm_m_err_mv"
echo "cm_m_drift_mv = $&cm_m_drift_mv"
echo "settled = $&settled"
* (its CPU time: benches/noise.py measures each ngspice run)
.endc
.end
